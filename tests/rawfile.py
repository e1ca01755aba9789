"""Small ngspice raw file writer for synthetic test waveforms."""

import numpy as np


def plot_bytes(plotname, vectors, binary=True, title="synthetic"):
    """One plot; vectors is a list of (name, array), the scale first."""
    arrays = [np.asarray(values) for _, values in vectors]
    is_complex = any(np.iscomplexobj(array) for array in arrays)
    points = len(arrays[0])
    assert all(len(array) == points for array in arrays)

    lines = [f"Title: {title}",
             "Date: Thu Jan  1 00:00:00  1970",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(vectors)}",
             f"No. Points: {points}",
             "Variables:"]
    for index, (name, _) in enumerate(vectors):
        kind = "time" if name == "time" else "frequency" if name == "frequency" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    table = np.column_stack([array.astype(complex if is_complex else float)
                             for array in arrays])
    if binary:
        lines.append("Binary:")
        header = ("\n".join(lines) + "\n").encode()
        if is_complex:
            table = np.stack((table.real, table.imag), axis=-1)
        return header + table.astype("<f8").tobytes()

    lines.append("Values:")
    for point, row in enumerate(table):
        fields = [f"{value.real:.17e},{value.imag:.17e}" if is_complex else f"{value:.17e}"
                  for value in row]
        lines.append(f" {point}\t{fields[0]}")
        lines.extend(f"\t{field}" for field in fields[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, vectors, plotname="Transient Analysis", binary=True):
    path.write_bytes(plot_bytes(plotname, vectors, binary))
    return path


def write_plots(path, plots, binary=True):
    """Several plots in one file; plots is a list of (plotname, vectors)."""
    path.write_bytes(b"".join(plot_bytes(name, vectors, binary) for name, vectors in plots))
    return path
