#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet_table import TableError, simulated  # noqa: E402
from measure import MeasureError, column, falling, read_table  # noqa: E402

CORNERS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
ORDER = 5
CORNER_HZ = 25e6
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


def butterworth_db(freq, order=ORDER, corner=CORNER_HZ):
    return -10 * np.log10(1 + (np.asarray(freq) / corner) ** (2 * order))


def normalised(freq, real, imag):
    """Gain in dB relative to the lowest frequency of the sweep."""
    magnitude = np.hypot(real, imag)
    if np.any(magnitude <= 0):
        raise PlotError("the response passes through zero")
    gain = 20 * np.log10(magnitude)
    return gain - gain[0]


def crossing(freq, gain_db, level=-3.0):
    """First frequency where gain_db falls through level, interpolated on a log axis."""
    try:
        return falling(freq, gain_db, level)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def load(path, names):
    try:
        table = read_table(path)
        return [table[next(iter(table))]] + [column(table, name, path) for name in names]
    except MeasureError as error:
        raise PlotError(str(error)) from None


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def response_plot(files, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    ideal = np.logspace(6, np.log10(300e6), 400)
    axes.semilogx(ideal, butterworth_db(ideal), "--", color="gray", label="ideal, 25 MHz")
    for corner, file in files.items():
        freq, real, imag = load(file, ["hre", "him"])
        gain = normalised(freq, real, imag)
        f3db = crossing(freq, gain)
        keep = (freq >= 1e6) & (freq <= 300e6)
        axes.semilogx(freq[keep], gain[keep], color=CORNERS[corner], label=f"{corner}, {f3db / 1e6:.2f} MHz")
        axes.plot(f3db, -3, "o", markersize=3, color=CORNERS[corner])
    axes.axhline(-3, color="gray", linewidth=0.6)
    axes.text(1.1e6, -8, "-3 dB", fontsize=8, color="gray")
    axes.set_xlim(1e6, 300e6)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain over the DC gain (dB)")
    axes.set_title("Differential response, normal mode")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def noise_plot(files, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, file in files.items():
        freq, density = load(file, ["onoise_spectrum"])
        if np.any(density <= 0):
            raise PlotError(f"{file}: the noise density is not positive")
        axes.loglog(freq, 1e9 * density, color=CORNERS[corner], label=corner)
    axes.set_xlim(10e3, 100e6)
    axes.yaxis.set_major_locator(FixedLocator([10, 15, 20, 30, 50, 70, 100, 150, 200, 300]))
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.set_title("Differential output noise, normal mode")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def wakeup_plot(file, source, path):
    time, enable, ready, plus, minus = load(file, ["enable", "ready", "v(outp)", "v(outn)"])
    time_ns = 1e9 * time
    figure, (logic, common, output) = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=(1, 1.3, 1.3))
    logic.plot(time_ns, enable, color="tab:blue", label="EN")
    logic.plot(time_ns, ready, color="tab:green", label="READY")
    logic.set_ylabel("over VDDD")
    logic.set_ylim(-0.1, 1.2)
    logic.legend(fontsize=8, loc="center right")
    logic.set_title("Wake-up from power-down at tt")
    common.plot(time_ns, (plus + minus) / 2, color="tab:gray")
    common.set_ylabel("common\nmode (V)")
    output.plot(time_ns, 1e3 * (plus - minus), color="black")
    output.set_ylabel("differential\n(mV)")
    output.set_xlabel("time (ns)")
    output.set_xlim(time_ns[0], time_ns[-1])
    for axes in (logic, common, output):
        axes.grid(True, linewidth=0.3)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def data_files(run, bench, name, corners):
    files = {}
    for corner in corners:
        file = Path(run) / "spec" / bench / corner / name
        if not file.is_file():
            raise PlotError(f"{file} is missing")
        files[corner] = file
    return files


def netlists(run):
    try:
        extracted = simulated(Path(run) / "netlists")
    except TableError as error:
        raise PlotError(str(error)) from None
    if not extracted:
        return "every block on its schematic"
    return f"{' and '.join(extracted)} extracted, other blocks on their schematics"


def make(run, output):
    blocks = netlists(run)
    response = data_files(run, "ac", "ac.txt", CORNERS)
    noise = data_files(run, "noise", "noise.txt", CORNERS)
    wakeup = data_files(run, "wakeup", "wakeup.txt", ["tt"])
    output.mkdir(parents=True, exist_ok=True)
    response_plot(response, f"signoff sim, bench ac; {blocks}", output / "response.png")
    noise_plot(noise, f"signoff sim, bench noise (.noise); {blocks}", output / "noise_density.png")
    wakeup_plot(wakeup["tt"], f"signoff sim, bench wakeup (transient); {blocks}", output / "wakeup.png")


def main(argv=None):
    options = argparse.ArgumentParser(description="Plots of the datasheet from a signoff sim run.")
    options.add_argument("folder", type=Path, help="the run's --out folder")
    options.add_argument("-o", "--output", type=Path, default=ROOT / "doc")
    arguments = options.parse_args(argv)

    try:
        make(arguments.folder, arguments.output)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
