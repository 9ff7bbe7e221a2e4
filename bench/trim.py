"""Trim bench: the production trim search on one part, and the code steps of the ladder."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import post  # noqa: E402

DECK = ROOT / "bench" / "trim.spice"
TARGET_V = 0.7000

# Nominal trim law, as the datasheet gives it to the tester: a code moves VREF by
# LADDER_V * code + DAC_V * ln(1 + code / DAC_CODES), the ladder's share and the DAC's PTAT share
LADDER_V = 0.388e-3
DAC_V = 15.89e-3
DAC_CODES = 70.95
CODES = range(-32, 32)

# Device groups for the mismatch split: the kit draws mismatch only where an instance keeps
# mm_ok=1, so the split search sets mm_ok=0 on every kit device outside one group
GROUPS = ("pairs", "mirrors", "tails", "feed", "ladder", "npn", "bias", "other")
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "npn13g2", "cap_cmim"}
PTAT_CELLS = {"ptat", "ptat_cell", "ptat_stage", "ptat_last"}
CTAT_CELLS = {"ctat", "ctat_fine4", "ctat_mux2"}


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def top_cell(folder):
    """The top cell alone, so that the blocks come from signoff's netlist."""
    text = (ROOT / "netlist" / "rebref_analog.spice").read_text()
    found = re.search(r"^\.subckt rebref_analog .*?^\.ends rebref_analog\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        fail("netlist/rebref_analog.spice holds no subckt rebref_analog")
    path = folder / "top.spice"
    path.write_text(found.group(0) + "\n")
    return path


def device_group(cell, model, nets):
    """The split's group of one kit device, from its cell, model and nets."""
    gate = nets[1].upper() if len(nets) > 1 else ""
    if cell in PTAT_CELLS:
        if model == "sg13_hv_nmos":
            return "mirrors"
        if model == "sg13_hv_pmos":
            return "tails" if gate == "PB" else "pairs"
    if cell in CTAT_CELLS:
        if model == "rhigh":
            return "ladder"
        if model == "npn13g2":
            return "npn"
        if model == "sg13_hv_pmos" and gate == "PB":
            return "feed"
    if cell == "bias":
        return "bias"
    return "other"


def isolate(text, group):
    """The netlist with mismatch left on one group of devices, or on none.

    Returns the text and the count of devices that keep their draw.
    """
    if group not in GROUPS + ("none",):
        raise ValueError(f"unknown device group {group}")
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    cell, kept, lines = None, 0, []
    for line in logical:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "xX" and cell:
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1].lower() if plain else ""
            if model in KIT_DEVICES:
                if re.search(r"(?i)\bmm_ok\s*=", line):
                    raise ValueError(f"{words[0]} in {cell} already sets mm_ok")
                if device_group(cell, model, plain[:-1]) == group:
                    kept += 1
                else:
                    line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n", kept


def simulate(folder, name, control, fills):
    text = DECK.read_text().replace("@CONTROL@", "\n".join(control))
    for key, value in fills.items():
        text = text.replace(f"@{key}@", str(value))
    return post.run_deck(folder, name, text)


def search(folder, fills, vdd, untrimmed_tc=False):
    """Read at code 0 in mode 11, pick the code from the nominal law, load it and read again."""
    # Each read sweeps down from 105 C and keeps its last point, 27 C: on the extracted core an
    # operating point converges about five times faster hot
    control = [
        "dc temp 105 27 -39", "let read0_v = v(test)[2]", "print read0_v",

        # the code whose nominal shift lands nearest the target
        "let n = 32", "let miss = 1", "let k = 0",
        "while k < 64",
        f"let shift = {LADDER_V} * (k - 32) + {DAC_V} * ln(1 + (k - 32) / {DAC_CODES})",
        f"let left = abs(read0_v + shift - {TARGET_V})",
        "if left < miss", "let miss = left", "let n = k", "end",
        "let k = k + 1",
        "end",
        "let code = n - 32", "print code",
        "alter vcode dc = $&n", "alter vvalid dc = 1",
        "dc temp 105 27 -39", "let read_v = v(test)[2]", "print read_v",

        # TC at the chosen code, in normal mode at the corner's supply
        "alter vbyp dc = 0", "alter vitap dc = 0",
        f"alter vdd dc = {vdd:g}", f"alter vldo dc = {vdd:g}",
        "dc temp 105 -20 -5", "wrdata trim_tc.dat v(vref)"]
    if untrimmed_tc:
        control += ["alter vcode dc = 32", "alter vvalid dc = 0",
                    "dc temp 105 -20 -5", "wrdata untrimmed_tc.dat v(vref)"]
    log = simulate(folder, "trim", control, fills)
    untrimmed, trimmed = post.printed(log, "read0_v"), post.printed(log, "read_v")
    run = post.data(folder, "trim_tc.dat", ["vref"])
    if run["scale"].min() > -20 + 1e-6 or run["scale"].max() < 105 - 1e-6:
        fail("the temperature sweep does not cover -20 to 105 C")

    post.show("untrimmed_pct", (untrimmed - TARGET_V) / TARGET_V * 100)
    post.show("code", post.printed(log, "code"))
    post.show("error_pct", abs(trimmed - TARGET_V) / TARGET_V * 100)
    try:
        post.show("tc_ppm", measure.box_tc_ppm(run["scale"], run["vref"]))
        if untrimmed_tc:
            run = post.data(folder, "untrimmed_tc.dat", ["vref"])
            post.show("untrimmed_tc_ppm", measure.box_tc_ppm(run["scale"], run["vref"]))
    except ValueError as error:
        fail(str(error))


def steps(folder, fills):
    """VREF at each of the 64 codes, one sweep of n = code + 32.

    The sweep stays in mode 11, where VREF is VCORE through the bypass: at DC the filter passes
    VCORE too, and the sweep converges in half the time.
    """
    control = ["alter vvalid dc = 1", "dc vcode 0 63 1", "wrdata steps.dat v(vref)"]
    simulate(folder, "steps", control, fills)
    run = post.data(folder, "steps.dat", ["vref"])
    if not np.array_equal(np.round(run["scale"]), np.arange(64)):
        fail("the sweep does not visit n = 0 to 63")
    vref = run["vref"]
    step = np.diff(vref) / TARGET_V * 100
    middle = vref[32]
    post.show("step_min_pct", step.min())
    post.show("step_max_pct", step.max())
    post.show("range_low_pct", (vref[0] - middle) / middle * 100)
    post.show("range_high_pct", (vref[-1] - middle) / middle * 100)
    print(f"* steps that do not rise: {int(np.sum(step <= 0))}")


def main():
    usage = "usage: trim.py search [GROUP] | steps"
    if len(sys.argv) < 2 or sys.argv[1] not in ("search", "steps"):
        fail(usage)
    group = sys.argv[2] if len(sys.argv) == 3 and sys.argv[1] == "search" else None
    if len(sys.argv) > (3 if sys.argv[1] == "search" else 2):
        fail(usage)
    if group not in (None, "all", "none") + GROUPS:
        fail(f"unknown device group {group}, not one of all, none, " + ", ".join(GROUPS))
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    fills = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
             "TOP": top_cell(folder), "LDO": ROOT / "bench" / "ldo_pair.spice"}

    # Split search: mismatch on one device group, and TC at code 0 as well
    if group not in (None, "all"):
        text, kept = isolate(Path(fills["NETLIST"]).read_text(), group)
        if group != "none" and kept == 0:
            fail(f"no device of group {group} in the netlist")
        fills["NETLIST"] = folder / "isolated.spice"
        fills["NETLIST"].write_text(text)

        # The LDO pair counts with other: its gates draw no current from VREF at DC
        text, kept_ldo = isolate(Path(fills["LDO"]).read_text(), group)
        fills["LDO"] = folder / "ldo_pair_isolated.spice"
        fills["LDO"].write_text(text)
        print(f"devices_with_mismatch = {kept + kept_ldo}")

    if sys.argv[1] == "search":
        search(folder, fills, float(os.environ["SIGNOFF_VDD"]), untrimmed_tc=group is not None)
    else:
        steps(folder, fills)


if __name__ == "__main__":
    main()
