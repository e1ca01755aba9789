import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossed_trim.py"
spec = importlib.util.spec_from_file_location("crossed_trim", SCRIPT)
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

COLD, HOT = crossed.PARTS["fast passives"]


def holdft_text(values):
    return "\n".join(f"holdft {crossing} trim_code={code}.0: ft_db={db}, ft_phase_deg=12.5, "
                     f"ft_untrimmed_db=-29.1, q1_off_margin_v=0.6"
                     for (crossing, code), db in values.items())


def v_shape(null_code, null_db, slope=4.0):
    return lambda code: null_db + slope * abs(code - null_code)


def sweep(shapes):
    return {(crossing, code): shape(code) for crossing, shape in shapes.items() for code in crossed.CODES}


def test_parse_reads_every_crossing_and_code():
    values = sweep({crossing: v_shape(5, -40) for crossing in crossed.CROSSINGS})
    found = crossed.parse(holdft_text(values), "holdft", "ft_db", crossed.CROSSINGS, crossed.CODES)
    assert found == values


def test_a_missing_code_fails():
    values = sweep({crossing: v_shape(5, -40) for crossing in crossed.CROSSINGS})
    del values[(HOT, 11)]
    with pytest.raises(crossed.CrossedTrimError, match=f"{HOT} code 11"):
        crossed.parse(holdft_text(values), "holdft", "ft_db", crossed.CROSSINGS, crossed.CODES)


def test_a_run_without_its_figure_fails():
    values = sweep({crossing: v_shape(5, -40) for crossing in crossed.CROSSINGS})
    text = holdft_text(values) + f"\nholdft {COLD} trim_code=16.0: layout of ronhold_core: there is no file"
    with pytest.raises(crossed.CrossedTrimError, match="no single ft_db"):
        crossed.parse(text, "holdft", "ft_db", crossed.CROSSINGS, range(17))


def test_a_garbled_figure_fails():
    text = f"sfdr {COLD} trim_code=6.0: sfdr_db=52.1, ft_read_db=nan, ft_read_ratio=0.02"
    with pytest.raises(crossed.CrossedTrimError, match="no single ft_read_db"):
        crossed.parse(text, "sfdr", "ft_read_db", [COLD], [6])


def test_sfdr_figures_over_several_lines():
    text = (f"sfdr {COLD} trim_code=6.0: sfdr_db=52.1, ft_read_db=-33.12, ft_read_ratio=0.022\n"
            f"sfdr {COLD} trim_code=6.0: worst HBT: xdut.xcore.xqdn")
    assert crossed.parse(text, "sfdr", "ft_read_db", [COLD], [6]) == {(COLD, 6): -33.12}


@pytest.mark.parametrize("swap", [False, True])
def test_the_pair_takes_the_least_worse_code_in_both_orders(swap):
    # the cold null at 5, the hot one deeper at 9: the worse of the two is least at 7, where
    # neither is at its own null
    shapes = [v_shape(5, -40), v_shape(9, -42)]
    if swap:
        shapes.reverse()
    holdft = sweep(dict(zip((COLD, HOT), shapes)))
    assert crossed.pair_choice(holdft, (COLD, HOT)) == 7
    assert crossed.pair_choice(holdft, (HOT, COLD)) == 7


@pytest.mark.parametrize("swap", [False, True])
def test_the_read_choice_takes_the_least_worse_code_in_both_orders(swap):
    reads = {(COLD, 6): -35.0, (HOT, 6): -31.0, (COLD, 7): -33.0, (HOT, 7): -33.5, (COLD, 8): -30.0}
    if swap:
        reads = {((HOT if crossing == COLD else COLD), code): value for (crossing, code), value in reads.items()}
    assert crossed.part_at_read(reads, (COLD, HOT)) == 7


def counted(shape):
    read = []

    def reader(code):
        read.append(code)
        return shape(code)
    return reader, read


@pytest.mark.parametrize("start, null", [(7, 10), (7, 4)])
def test_the_walk_stops_at_the_first_code_that_meets_the_read_row(start, null):
    reader, read = counted(v_shape(null, -38.0, slope=2.0))
    found = crossed.walk(reader, start)
    step = 1 if null > start else -1
    assert crossed.closest(found) == start + step
    assert found[start + step] == pytest.approx(-34.0)
    assert sorted(read) == [start - 1, start, start + 1]


def test_the_walk_finds_the_null_when_no_code_meets_the_row():
    reader, read = counted(v_shape(12, -31.0, slope=0.5))
    found = crossed.walk(reader, 8)
    assert crossed.closest(found) == 12
    assert sorted(read) == [7, 8, 9, 10, 11, 12, 13]


def test_the_walk_ends_at_the_range():
    reader, read = counted(lambda code: -10.0 - code)
    found = crossed.walk(reader, 12)
    assert crossed.closest(found) == 15
    assert max(read) == 15


def test_no_walk_when_the_start_meets_the_row():
    reader, read = counted(v_shape(6, -36.0))
    assert crossed.walk(reader, 6) == {6: -36.0}
    assert read == [6]


def test_fill_reads_every_code_between_the_two_nulls():
    reads = {(COLD, 4): -33.0, (COLD, 5): -35.0, (COLD, 6): -33.5,
             (HOT, 7): -32.0, (HOT, 8): -34.5, (HOT, 9): -33.0}
    assert sorted(crossed.fill_between((COLD, HOT), reads)) == sorted(
        [(COLD, 7), (COLD, 8), (HOT, 5), (HOT, 6)])
