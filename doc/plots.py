#!/usr/bin/env python3
"""Datasheet curves of rebref, drawn from the run folders that `make datasheet-plots` leaves."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402

CORNERS = ("typical", "slow", "fast")
SOURCE = "schematic with the extracted core"
MODEL_SOURCE = "solid: extracted core, default gmin, LDO pair; dashed: Verilog-A model"

# 800 x 500 px
SIZE = (8, 5)
DPI = 100

# Supply ramp of the settle bench, and the part of the run we show
RAMP_END = 10e-6
SETTLE_WINDOW = (0.0, 100e-6)
TEMPERATURES = (-20.0, 105.0)


class DataError(Exception):
    pass


# Data file of each curve: the bench that writes it, its name, vectors in the order the deck
# writes them, complex or not, the vector we plot, and the span its scale must cover (None where
# the whole sweep is shown)
BENCHES = {
    "tc": ("tc", "tc.dat", ("v(vref)", "v(xdut.vcore)", "v(xdut.vdiv)", "v(xdut.vbe)"), False,
           "v(vref)", TEMPERATURES),
    "model": ("model", "model_tc_0.dat", ("v(vref)",), False, "v(vref)", TEMPERATURES),
    "noise": ("noise", "noise.dat", ("onoise_spectrum",), False, "onoise_spectrum", None),
    "model_noise": ("model", "model_noise.dat", ("onoise_spectrum",), False, "onoise_spectrum",
                    None),
    "psrr": ("psrr", "psrr.dat", ("v(vref)",), True, "v(vref)", None),
    "model_psrr": ("model", "model_psrr.dat", ("v(vref)",), True, "v(vref)", None),
    "settle": ("settle", "settle.dat", ("v(vref)", "v(xdut.vcore)", "v(xdut.vdiv)", "i(switch)"),
               False, "v(vref)", SETTLE_WINDOW),
}

# Curves swept in frequency, drawn on a log axis
LOG_SCALE = ("noise", "model_noise", "psrr", "model_psrr")


# Loading

def data_path(runs, curve, corner):
    bench, name = BENCHES[curve][:2]
    return Path(runs) / corner / "spec" / bench / corner / name


def load_curve(path, bench):
    """Scale and plotted vector of one run, checked for non-finite values and the span we draw."""
    name, vectors, complex_vectors, plotted, span = BENCHES[bench][1:]
    if not path.is_file():
        raise DataError(f"missing {name}: {path}")
    try:
        record = measure.read_wrdata(path, vectors, complex_vectors=complex_vectors)
    except ValueError as error:
        raise DataError(str(error)) from None

    scale = record[measure.wrdata.SCALE]
    if scale.size < 2:
        raise DataError(f"{path}: a single row, too short to draw")
    for vector, values in record.items():
        if not np.all(np.isfinite(values)):
            raise DataError(f"{path}: {vector} has a non-finite value")

    if span is not None:
        low, high = span
        slack = 1e-9 * (high - low)
        if scale.min() > low + slack or scale.max() < high - slack:
            raise DataError(f"{path}: the run covers {scale.min():g} to {scale.max():g}, "
                            f"not {low:g} to {high:g}")
    if bench in LOG_SCALE and np.any(scale <= 0):
        raise DataError(f"{path}: frequency not positive, can't be drawn on a log axis")
    return scale, record[plotted]


def load_curves(runs, bench, corners=CORNERS):
    """{corner: (scale, values)} of one bench, in the order of the corners."""
    if not corners:
        raise DataError("no corners given")
    return {corner: load_curve(data_path(runs, bench, corner), bench) for corner in corners}


# Derived curves

def psrr_db(values, path="psrr"):
    """Rejection of a 1 V AC on the supply, from the complex VREF it leaves."""
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise DataError(f"{path}: VREF has zero AC amplitude, PSRR is unbounded")
    return 20 * np.log10(1 / magnitude)


def noise_density(values, path="noise"):
    if np.any(values <= 0):
        raise DataError(f"{path}: noise density not positive, can't be drawn on a log axis")
    return values


def window(scale, values, low, high):
    keep = (scale >= low) & (scale <= high)
    return scale[keep], values[keep]


# Drawing

def figure(title, source):
    # Imported here so that the loading code and its tests run without matplotlib.
    from matplotlib.figure import Figure

    fig = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    ax = fig.add_subplot()
    ax.set_title(f"{title}\n{source}", fontsize=11)
    ax.grid(True, which="major", alpha=0.4)
    return fig, ax


def save(fig, path):
    # Software and date entries dropped, so that a re-run writes the same bytes.
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    print(f"wrote {path}")


def color(corners, corner):
    return f"C{list(corners).index(corner)}"


def source_line(corners, extra=""):
    return f"{SOURCE}{extra}, signoff sim, {len(corners)} corners"


def plot_temperature(transistors, model, path):
    corners = list(transistors)
    fig, ax = figure("VREF against temperature",
                     source_line(corners, " and the Verilog-A model"))
    for corner in corners:
        temperature, vref = transistors[corner]
        ax.plot(temperature, vref * 1e3, color=color(corners, corner), label=f"{corner}, transistors")
    for corner in corners:
        temperature, vref = model[corner]
        ax.plot(temperature, vref * 1e3, color=color(corners, corner), linestyle="--",
                label=f"{corner}, model")
    ax.set_xlim(*TEMPERATURES)
    ax.ticklabel_format(axis="y", useOffset=False)
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("VREF (mV)")
    ax.legend(ncols=2, fontsize=9)
    save(fig, path)


def plot_frequency(curves, model, path, title, ylabel, log_y):
    corners = list(curves)
    fig, ax = figure(title, MODEL_SOURCE)
    ax.set_xscale("log")
    if log_y:
        ax.set_yscale("log")
        ax.grid(True, which="minor", alpha=0.15)
    for style, source, label in (("-", curves, "transistors"), ("--", model, "model")):
        for corner, (frequency, values) in source.items():
            ax.plot(frequency, values, color=color(corners, corner), linestyle=style,
                    label=f"{corner}, {label}")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel(ylabel)
    ax.legend(ncols=2, fontsize=9)
    save(fig, path)


def plot_settling(curves, path):
    corners = list(curves)
    fig, ax = figure("VREF in bypass mode after the supply ramp", source_line(corners))
    for corner, (time, vref) in curves.items():
        ax.plot(time * 1e6, vref, color=color(corners, corner), label=corner)
    ax.axvline(RAMP_END * 1e6, color="0.5", linestyle=":", label="end of supply ramp")
    ax.set_xlim(SETTLE_WINDOW[0] * 1e6, SETTLE_WINDOW[1] * 1e6)
    ax.set_xlabel("Time (µs)")
    ax.set_ylabel("VREF (V)")
    ax.legend(loc="lower right")
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True,
                        help="folder with one signoff run folder a corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)

    # Every curve read and checked before the first picture is written
    try:
        curves = {bench: load_curves(args.runs, bench) for bench in BENCHES}
        noise, psrr = {}, {}
        for curve in ("noise", "model_noise"):
            noise[curve] = {corner: (frequency, noise_density(values, data_path(args.runs, curve, corner)))
                            for corner, (frequency, values) in curves[curve].items()}
        for curve in ("psrr", "model_psrr"):
            psrr[curve] = {corner: (frequency, psrr_db(values, data_path(args.runs, curve, corner)))
                           for corner, (frequency, values) in curves[curve].items()}
        settle = {corner: window(time, vref, *SETTLE_WINDOW)
                  for corner, (time, vref) in curves["settle"].items()}
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_temperature(curves["tc"], curves["model"], args.out / "vref_temperature.png")
    plot_frequency(noise["noise"], noise["model_noise"], args.out / "noise_density.png",
                   "Output noise density at VREF", "Noise density (V/√Hz)", log_y=True)
    plot_frequency(psrr["psrr"], psrr["model_psrr"], args.out / "psrr.png",
                   "PSRR at VREF, 1 V AC on the supply", "PSRR (dB)", log_y=False)
    plot_settling(settle, args.out / "bypass_settling.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
