#!/usr/bin/env python3
"""Writes doc/trim_split.md from the runs of `make split`."""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

TARGET_V = 0.7000
SHAPES = {
    "code": "the code's own, k/N and feed DAC together",
    "constant": "constant over temperature",
    "ptat": "PTAT (proportional to T)",
}
FIGURES = ("untrimmed_pct", "untrimmed_tc_ppm", "code", "error_pct", "tc_ppm")

ABOUT = {
    "none": "no device (process corner alone)",
    "all": "every device, as in CI",
    "pairs": "PMOS input pairs of the three PTAT cells",
    "mirrors": "NMOS mirror loads of the PTAT cells",
    "tails": "PMOS tails of the PTAT cells",
    "feed": "PMOS feed of the npn13G2, its DAC included",
    "ladder": "rhigh units and fine segments of the k/N ladder",
    "npn": "the npn13G2 diode",
    "bias": "the bias block",
    "other": "trim tree, DAC switches, filter, test mode, wake, level shifters, LDO pair",
}


def commit():
    """The work tree's commit, marked when files differ from it."""
    root = Path(__file__).resolve().parent.parent

    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with local changes" if dirty else "")


def fail(message):
    print(f"trim_split: {message}", file=sys.stderr)
    sys.exit(1)


def samples(run, corner):
    """Figures of every mismatch sample of one group's run, from each sample's log."""
    folders = sorted((run / "spec" / "trim_split").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        fail(f"no samples in {run}")
    found = []
    for folder in folders:
        log = (folder / "command.log").read_text(errors="replace")
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            fail(f"{folder} printed no " + ", ".join(missing))
        found.append({name: float(values[name]) for name in FIGURES + ("devices_with_mismatch",)
                      if name in values})
    return found


def curve(path):
    data = np.loadtxt(path)
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


def box_tc(temp, vref):
    return (vref.max() - vref.min()) / (vref.mean() * (temp.max() - temp.min())) * 1e6


def reshaped(run, corner, target):
    """TC after an ideal trim of each shape, on every sample of one run.

    The code's shape is the sample's own VREF(T) at its code less VREF(T) at code 0. Each trim
    removes the sample's error at 27 C in normal mode exactly, so only the shape differs.
    """
    result = {name: [] for name in SHAPES}
    for folder in (run / "spec" / "trim_split").glob(f"{corner}_sample_*"):
        log = (folder / "command.log").read_text(errors="replace")
        code = float(re.search(r"(?m)^code = (\S+)$", log).group(1))
        if code == 0:
            continue
        temp, untrimmed = curve(folder / "untrimmed_tc.dat")
        _, trimmed = curve(folder / "trim_tc.dat")
        shapes = {"code": (trimmed - untrimmed) / code, "constant": np.ones_like(temp),
                  "ptat": temp + 273.15}
        error = np.interp(27, temp, untrimmed) - target
        for name, shape in shapes.items():
            result[name].append(box_tc(temp, untrimmed - error * shape / np.interp(27, temp, shape)))
    return result


def spread(values, digits):
    low, high = min(values), max(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return f"{low:.{digits}f} to {high:.{digits}f}", f"{sigma:.{digits}f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--groups", required=True)
    parser.add_argument("--seed", default="CI's")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    groups = args.groups.split()
    runs = {}
    for group in groups:
        log = args.runs / f"{group}.log"
        if not log.is_file():
            fail(f"{log} is missing")
        text = log.read_text(errors="replace")
        if re.search(r"(?m)^SIGNOFF (ERROR|FAIL)", text) or "Traceback" in text:
            fail(f"the run of group {group} failed, see {log}")
        runs[group] = samples(args.runs / group, args.corner)

    if "none" in runs:
        reference = runs["none"]
        if any(sample != reference[0] for sample in reference):
            fail("group none differs between samples, so some device still draws mismatch")

    count = max(len(found) for found in runs.values())
    rows = []
    sigma_all = statistics.stdev(sample["tc_ppm"] for sample in runs["all"]) if "all" in runs else None
    for group in groups:
        found = runs[group]
        devices = found[0].get("devices_with_mismatch")
        devices = "every" if devices is None else int(devices)
        error, error_sigma = spread([s["untrimmed_pct"] for s in found], 3)
        untrimmed, untrimmed_sigma = spread([s["untrimmed_tc_ppm"] for s in found], 1)
        trimmed, trimmed_sigma = spread([s["tc_ppm"] for s in found], 1)
        worst_error = max(s["error_pct"] for s in found)
        share = ""
        if sigma_all and group not in ("none", "all"):
            share = f"{(statistics.stdev(s['tc_ppm'] for s in found) / sigma_all) ** 2 * 100:.0f} %"
        if group == "none":
            error, error_sigma = f"{found[0]['untrimmed_pct']:.3f}", "-"
            untrimmed, untrimmed_sigma = f"{found[0]['untrimmed_tc_ppm']:.1f}", "-"
            trimmed, trimmed_sigma = f"{found[0]['tc_ppm']:.1f}", "-"
        rows.append(f"| {group} | {ABOUT.get(group, '')} | {devices} | {error} | {error_sigma} | "
                    f"{untrimmed} | {untrimmed_sigma} | {trimmed} | {trimmed_sigma} | {share} | "
                    f"{worst_error:.3f} |")

    missing = [group for group in ABOUT if group not in groups]
    shape_rows = []
    if "all" in runs:
        for name, values in reshaped(args.runs / "all", args.corner, TARGET_V).items():
            low, high = spread(values, 1)[0].split(" to ")
            shape_rows.append(f"| {SHAPES[name]} | {low} | {high} | {statistics.mean(values):.1f} |")

    text = f"""# TC after trim, split by device group

This page is generated by `doc/trim_split.py` from `make split`; edit the generator, not the page.
The figures come from the bench trim_split (`bench/trim.py search GROUP`) at the {args.corner} corner,
{count} mismatch samples of {args.seed} draw a group, with ctat and ptat as extracted and the other
blocks as schematics, on commit {commit()}.

The production trim reads VREF at 27 C in mode 11, picks the code from the nominal law and loads
it. A code moves k/N, which scales the CTAT term, and the feed DAC's current, which moves V_BE by a
PTAT amount, so a trim leaves TC alone only when the error that it removes has the same mix. Each
run below keeps the kit's mismatch on one group of devices and switches it off everywhere else,
so the spread that a group adds can be read on its own.

## How a group is isolated

The bench adds `mm_ok=0` to every kit device outside the group. In the kit's mismatch cards every
random term is `agauss(...)` or `gauss(...)` with `(mm_ok != 1 ? 0 : 1)` as its sigma argument,
and ngspice returns the nominal value when that argument is zero. So with `mm_ok=0` the MOS keep
their nominal delvto, factuo, W and L, the npn13G2 its nominal area, and rhigh and rppd the
centre of their draw. The kit's resistor draw is centred one sigma off the card (`gauss(1, 1, 1)`
for the number of sigmas), so an isolated rhigh sits at that centre, about 1.7 % above the
non-mismatch card for a 0.5u by 10u device. Equal units move together, so the ladder's ratio keeps
its value. Group none has no device left with a draw, and the generator checks that its samples
agree to the last digit.

## Results

| Group | Devices | With mismatch | Untrimmed error (%) | Sigma | Untrimmed TC (ppm/C) | Sigma | TC after trim (ppm/C) | Sigma | Share of the variance | Worst error after trim (%) |
|---|---|---|---|---|---|---|---|---|---|---|
""" + "\n".join(rows) + """

""" + (f"Groups not run here: {', '.join(missing)}.\n\n" if missing else "") + """The share is a group's variance of TC after trim against that of all devices together. The shares
need not add up to 100 %, because TC after trim is not linear in the errors and the box method
takes the larger of two ends.

## What a trim of another shape would give

The same samples with all devices drawing mismatch can be trimmed on paper with a correction of
another temperature shape. The table takes each sample's untrimmed VREF(T), removes its error at
27 C exactly with a correction of the given shape, and reports the box TC. The first row differs
from the bench only by the code's rounding.

| Shape of the correction | Lowest TC (ppm/C) | Highest TC (ppm/C) | Mean (ppm/C) |
|---|---|---|---|
""" + "\n".join(shape_rows) + """
"""
    args.out.write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
