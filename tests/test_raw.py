import math
import shutil
import subprocess

import numpy as np
import pytest

from rawfile import write_plots, write_raw
from ronhold.raw import RawFileError, read_plot, read_raw

DECK = """tiny rc for the raw reader
v1 in 0 dc 0 pulse(0 1 10p 5p 5p 50p 100p) ac 1
r1 in out 1k
c1 out 0 10f
vb b 0 0.8
vc c 0 2
xq c b 0 cell
.subckt cell c b e
qnpn13g2 c b e qm
.ends
.model qm npn
.save all @q.xq.qnpn13g2[ie]
.control
set num_threads=1
tran 1p 200p
write tran.raw time v(out) i(v1) v(in)
write device.raw time i(vb) i(vc) @q.xq.qnpn13g2[ie]
set filetype=ascii
write tran_ascii.raw time v(out) i(v1) v(in)
set filetype=binary
ac dec 5 1e6 1e12
write ac.raw frequency v(out) i(v1)
set filetype=ascii
write ac_ascii.raw frequency v(out) i(v1)
set filetype=binary
noise v(out) v1 dec 5 1e6 1e10
ac dec 5 1e6 1e10
set acplot = $curplot
setplot noise1
write noise.raw onoise_spectrum
setplot $acplot
set appendwrite
write noise.raw frequency v(out) v(in)
.endc
.end
"""

RC = 1e3 * 10e-15
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# real ngspice files

@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_transient_from_ngspice(ngspice_runs, name):
    plot = read_plot(ngspice_runs / name)
    assert plot.plotname == "Transient Analysis" and not plot.is_complex
    t = plot["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(200e-12)

    # the source current flows into its + pin, so it is minus the resistor current
    assert np.allclose(plot["i(v1)"], -(plot["v(in)"] - plot["v(out)"]) / 1e3, atol=1e-12)
    assert np.interp(65e-12, t, plot["V(IN)"]) == pytest.approx(1.0)
    assert np.interp(65e-12, t, plot["out"]) == pytest.approx(1 - math.exp(-4.75), abs=0.01)
    assert np.array_equal(plot["v1#branch"], plot["i(v1)"])


def test_device_vector_from_ngspice(ngspice_runs):
    plot = read_plot(ngspice_runs / "device.raw")
    name = plot.find("xq.qnpn13g2[ie]")
    assert name == "i(@q.xq.qnpn13g2[ie])"

    # the emitter current is minus the base and collector currents into the device
    emitter = plot["@q.xq.qnpn13g2[ie]"]
    assert np.all(emitter < -1e-6)
    assert np.allclose(emitter, plot["i(vb)"] + plot["i(vc)"], rtol=1e-6)


def test_binary_and_ascii_agree(ngspice_runs):
    binary = read_plot(ngspice_runs / "tran.raw")
    ascii = read_plot(ngspice_runs / "tran_ascii.raw")
    for name in ("time", "v(out)", "i(v1)"):
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-30)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_ac_from_ngspice(ngspice_runs, name):
    plot = read_plot(ngspice_runs / name)
    assert plot.is_complex
    freq = plot["frequency"]
    assert freq.dtype == float and freq[0] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * freq * RC)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9, atol=1e-12)


def test_two_plots_in_one_file(ngspice_runs):
    path = ngspice_runs / "noise.raw"
    plots = read_raw(path)
    assert [plot.plotname for plot in plots] == ["Noise Spectral Density Curves", "AC Analysis"]
    spectrum = read_plot(path, holding="onoise_spectrum")
    response = read_plot(path, holding="v(out)")
    assert np.allclose(spectrum["frequency"], response["frequency"])
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert spectrum["onoise_spectrum"][0] == pytest.approx(thermal, rel=0.01)
    with pytest.raises(RawFileError, match="expected one plot"):
        read_plot(path)
    with pytest.raises(RawFileError, match="expected one plot holding"):
        read_plot(path, holding="frequency")


# damaged files

def damaged_copy(source, folder, damage):
    target = folder / ("damaged_" + source.name)
    target.write_bytes(damage(source.read_bytes()))
    return target


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw", "ac.raw", "noise.raw"])
def test_truncated_copy_fails(ngspice_runs, tmp_path, name):
    path = damaged_copy(ngspice_runs / name, tmp_path, lambda data: data[:-37])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: ", b"No. Points: x"),
    (b"Flags: real", b"Flags: rubbish"),
    (b"Variables:\n", b"Variables:\nthis line is not a variable\n"),
    (b"Plotname: ", b"Plot name "),
    (b"\t1\tv(out)", b"\t7\tv(out)"),
])
def test_garbled_header_fails(ngspice_runs, tmp_path, old, new):
    source = ngspice_runs / "tran.raw"
    assert old in source.read_bytes()
    path = damaged_copy(source, tmp_path, lambda data: data.replace(old, new, 1))
    with pytest.raises(RawFileError, match="garbled|no 'plotname'|neither real"):
        read_raw(path)


def test_trailing_junk_fails(ngspice_runs, tmp_path):
    path = damaged_copy(ngspice_runs / "tran.raw", tmp_path, lambda data: data + b"\x01\x02junk")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_nan_in_binary_fails_only_where_used(ngspice_runs, tmp_path):
    def poison(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        position = start + (10 * 4 + 1) * 8
        return data[:position] + np.array([np.nan], "<f8").tobytes() + data[position + 8:]

    plot = read_plot(damaged_copy(ngspice_runs / "tran.raw", tmp_path, poison))
    assert np.all(np.isfinite(plot["v(in)"]))
    with pytest.raises(RawFileError, match="NaN or inf"):
        plot["v(out)"]


def test_nan_in_ascii_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    values = np.sin(t * 1e9)
    values[3] = np.nan
    plot = read_plot(write_raw(tmp_path / "nan.raw", [("time", t), ("v(x)", values)],
                               binary=False))
    with pytest.raises(RawFileError, match="NaN or inf"):
        plot["v(x)"]


def test_missing_vector_and_file(ngspice_runs, tmp_path):
    plot = read_plot(ngspice_runs / "tran.raw")
    with pytest.raises(RawFileError, match="no vector v\\(outp\\).*v\\(out\\)"):
        plot["v(outp)"]
    with pytest.raises(RawFileError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


# the test writer itself

@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip(tmp_path, binary):
    freq = np.logspace(6, 9, 7)
    response = 1 / (1 + 1j * freq / 1e8)
    t = np.linspace(0, 1e-9, 5)
    path = write_plots(tmp_path / "both.raw", [
        ("Transient Analysis", [("time", t), ("v(a)", 2 * t)]),
        ("AC Analysis", [("frequency", freq.astype(complex)), ("v(b)", response)]),
    ], binary=binary)
    first, second = read_raw(path)
    assert np.array_equal(first["v(a)"], 2 * t)
    assert np.allclose(second["v(b)"], response, rtol=1e-14)


def test_ngspice_is_on_the_path():
    assert shutil.which("ngspice"), "ngspice is needed to write the reader's reference files"
