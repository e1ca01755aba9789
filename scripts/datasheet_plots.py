#!/usr/bin/env python3
"""The datasheet's plots, from a sign-off run's own results, the model spectra and the trim sweep."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ronhold import measure, post  # noqa: E402
from ronhold.raw import read_plot  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
TRIM_ROW = re.compile(r"^(\d+)\s+(-?[\d.]+)\s+(-?[\d.]+)", re.M)
SIZE = (6.4, 3.6)


def figure(title, source):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=6.5, color="0.35")
    axes.grid(True, color="0.85")
    return fig, axes


def save(fig, name):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def track_plot(spec, source):
    fig, axes = figure("Track-mode response, source EMF to comparator inputs", source)
    for corner in CORNERS:
        plot = read_plot(spec / "track" / corner / "track.raw")
        freq = np.real(plot["frequency"])
        gain = np.abs(plot["v(outp)"] - plot["v(outn)"])
        axes.semilogx(freq / 1e9, 20 * np.log10(gain),
                      label=f"{corner}, {measure.bandwidth_ghz(freq, gain):.1f} GHz")
    axes.axvline(12, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(0.1, 60)
    axes.set_ylim(-20, 6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=7, title="corner, -3 dB", title_fontsize=7)
    save(fig, "datasheet_track.png")


def sfdr_plot(spec, source):
    folder = spec / "sfdr" / "tt"
    plot = read_plot(folder / "sfdr.raw")
    t = plot["time"]
    edges = post.record_edges(t, post.pin_clock(plot), "sfdr")
    samples = measure.read_at(t, plot["v(outp)"] - plot["v(outn)"], edges + post.READ_DELAY_PS * post.PS)
    amplitude = np.abs(np.fft.rfft(samples)) / post.RECORD
    amplitude[1:post.RECORD // 2] *= 2
    level = 20 * np.log10(amplitude / amplitude[post.SFDR_CYCLES] + 1e-12)
    freq = np.arange(len(level)) * post.CLOCK_HZ / post.RECORD / 1e9

    fig, axes = figure(f"Held output, 4.84375 GHz full scale, tt: SFDR "
                       f"{measure.coherent_sfdr_db(samples, post.SFDR_CYCLES):.1f} dB", source)
    axes.vlines(freq, -120, level, linewidth=2)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (GHz), 64 samples at 10 GS/s")
    axes.set_ylabel("Level (dBc)")
    save(fig, "datasheet_sfdr_spectrum.png")


def trim_plot(model_folder, source):
    text = (DOC / "results.rst").read_text()
    table = text.split(".. trim table begins", 1)[1].split(".. trim table ends", 1)[0]
    rows = [(int(code), float(level)) for code, level, _ in TRIM_ROW.findall(table)]
    if [code for code, _ in rows] != list(range(16)):
        sys.exit("datasheet_plots: the trim table in the results document does not list codes 0 to 15")
    record = json.loads((model_folder / "model_parameters.json").read_text())
    parameters = record["parameters"]
    codes = np.arange(16)
    line = np.abs((parameters["ft0_re"] + 1j * parameters["ft0_im"])
                  + codes * (parameters["ft1_re"] + 1j * parameters["ft1_im"]))
    points = record["feedthrough"]

    fig, axes = figure("Hold-mode feedthrough at 4.84375 GHz against trim code, tt", source)
    axes.plot([code for code, _ in rows], [level for _, level in rows], "o-",
              label="holdft, transient, full scale at the trough")
    axes.plot(codes, 20 * np.log10(line), "--", label="model line through its long holds")
    axes.plot(points["codes"], [20 * math.log10(math.hypot(*ratio)) for ratio in points["ratios"]], "s",
              label="model's block runs")
    axes.axhline(-34, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Feedthrough (dB)")
    axes.legend(fontsize=7)
    save(fig, "datasheet_trim.png")


def model_plot(spectra_file, transistor_db, source):
    spectra = json.loads(spectra_file.read_text())
    rows = spectra["rows"]
    fig, axes = figure("Model SFDR against input frequency, full scale, tt", source)
    axes.plot([row["tone_ghz"] for row in rows], [row["sfdr_db"] for row in rows], "o-",
              label="model, 4096 samples")
    axes.plot([row["tone_ghz"] for row in rows], [row["sfdr_noise_db"] for row in rows], ".:",
              label="model with its noise term")
    if transistor_db is not None:
        axes.plot([post.SFDR_TONE_HZ / 1e9], [transistor_db], "k^", label="transistors, 64 samples")
    axes.axhline(38, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.legend(fontsize=7)
    save(fig, "datasheet_model_sfdr.png")


def main():
    parser = argparse.ArgumentParser(prog="scripts/datasheet_plots.py")
    parser.add_argument("--spec", required=True, help="the spec folder of a sign-off run")
    parser.add_argument("--model", required=True, help="the model bench's run folder at tt")
    parser.add_argument("--spectra", default=str(ROOT / "build" / "spectra" / "spectra.json"))
    parser.add_argument("--run", required=True, help="the run's name and date, printed under each plot")
    arguments = parser.parse_args()
    spec, model_folder = Path(arguments.spec), Path(arguments.model)

    track_plot(spec, f"{arguments.run}: track bench, drawn core extracted")
    sfdr_plot(spec, f"{arguments.run}: sfdr bench at tt, drawn core extracted")
    trim_plot(model_folder, f"holdft sweep from make trim (results document); model line from {arguments.run}")
    figures = json.loads((model_folder / "model_parameters.json").read_text())["figures"]
    spectra = json.loads(Path(arguments.spectra).read_text())
    model_plot(Path(arguments.spectra), figures.get("sfdr_db"),
               f"make spectra, {spectra['date']}, model fitted at tt; transistor point from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
