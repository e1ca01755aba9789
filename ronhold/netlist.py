"""HBT instances of a simulated deck, with their nets as ngspice names them."""

import re
from dataclasses import dataclass, field
from pathlib import Path

HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
GROUND_NETS = ("0", "gnd")
MAXIMUM_DEPTH = 32


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Hbt:
    name: str
    collector: str
    emitter: str
    # The base came later than the other nets and is left out of comparisons, so a
    # device written with its collector and emitter alone still matches.
    base: str = field(default=None, compare=False)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def find_hbts(deck):
    """Every npn13G2 instance below the top of the deck, flattened."""
    deck = Path(deck)
    lines = _logical_lines(deck, deck.parent.resolve(), is_top=True, visited=set())
    top, subcircuits, global_nets = _parse(deck, lines)

    hbts = []
    _flatten(top.instances, {}, "", subcircuits, global_nets, hbts, depth=0)
    return hbts


def _logical_lines(path, folder, is_top, visited):
    resolved = path.resolve()
    if resolved in visited:
        raise NetlistError(f"{path} is included twice")
    visited.add(resolved)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    physical = text.splitlines()
    if is_top:
        # the first line of a deck is its title
        physical = physical[1:]

    lines = []
    in_control = False
    for raw_line in physical:
        line = _strip_comment(raw_line).strip()
        if not line:
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    expanded = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) >= 2:
            target = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            # Only the run folder's own files hold our circuits; kit models are skipped.
            if target.resolve().parent != folder:
                continue
            if not target.is_file():
                raise NetlistError(f"{path}: included file {target} is missing")
            expanded.extend(_logical_lines(target, folder, is_top=False, visited=visited))
        else:
            expanded.append(line)
    return expanded


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"\s\$|;|//", line, maxsplit=1)[0]
    return line


def _tokens(line):
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def _parse(deck, lines):
    top = Subcircuit("(top)", [], [])
    subcircuits = {}
    global_nets = set()
    stack = [top]
    for line in lines:
        words = _tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{deck}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            if words[1] in subcircuits:
                raise NetlistError(f"{deck}: subcircuit {words[1]} is defined twice")
            subcircuit = Subcircuit(words[1], ports, [])
            subcircuits[words[1]] = subcircuit
            stack.append(subcircuit)
        elif keyword == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"{deck}: .ends without .subckt")
            stack.pop()
        elif keyword == ".global":
            global_nets.update(words[1:])
        elif keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(fields) < 2:
                raise NetlistError(f"{deck}: instance line '{line[:60]}' names no subcircuit")
            stack[-1].instances.append((keyword, fields[:-1], fields[-1]))
    if len(stack) != 1:
        raise NetlistError(f"{deck}: subcircuit {stack[-1].name} has no .ends")
    return top, subcircuits, global_nets


def _flatten(instances, port_map, prefix, subcircuits, global_nets, hbts, depth):
    if depth > MAXIMUM_DEPTH:
        raise NetlistError(f"subcircuits nest deeper than {MAXIMUM_DEPTH} levels at {prefix}")

    def net_name(net):
        if net in GROUND_NETS:
            return "0"
        if net in global_nets:
            return net
        if net in port_map:
            return port_map[net]
        return prefix + net

    for name, nodes, model in instances:
        path = prefix + name
        if model in HBT_MODELS:
            if len(nodes) < 3:
                raise NetlistError(f"HBT {path} has {len(nodes)} nodes, expected c b e bn")
            hbts.append(Hbt(path, net_name(nodes[0]), net_name(nodes[2]), net_name(nodes[1])))
            continue
        subcircuit = subcircuits.get(model)
        if subcircuit is None:
            continue
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(
                f"{path} has {len(nodes)} nodes and {model} has {len(subcircuit.ports)} ports")
        inner_map = {port: net_name(node) for port, node in zip(subcircuit.ports, nodes)}
        _flatten(subcircuit.instances, inner_map, path + ".", subcircuits, global_nets, hbts,
                 depth + 1)
