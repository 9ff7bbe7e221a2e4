"""Loops bench: the ptat netlist that signoff gives, opened at each cell's feedback gate, then Middlebrook."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import post  # noqa: E402

DECK = ROOT / "bench" / "loops.spice"
OUTPUTS = [net.lower() for net in ("N1", "N2", "VCORE")]
PORTS = "VDD VSS PB VDIV VCORE N1 N2 FB1 FB2 FB3"


def fail(message):
    print(f"loops: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        fail(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def joined(lines):
    """SPICE lines with their + continuations joined."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def opened(ptat):
    """ptat with the feedback gates of cell k moved from its output to a port FBk, and N1, N2 brought out."""
    lines = joined(ptat.strip().splitlines())
    if lines[0].lower().split() != ".subckt ptat vdd vss pb vdiv vcore".split():
        fail(f"ptat has other ports: {lines[0]}")
    body = []
    moved = [0, 0, 0]
    for line in lines[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            body.append(line)
            continue
        nodes = [word.lower() for word in words[1:]]

        # schematic: one stage instance a cell, VDD VSS PB IN OUT FB
        if len(nodes) >= 7 and nodes[6] in ("ptat_stage", "ptat_last") and nodes[4] == nodes[5] in OUTPUTS:
            cell = OUTPUTS.index(nodes[4])
            words[6] = f"FB{cell + 1}"
            moved[cell] += 1

        # extracted: the output pair's units, PMOS in the cell's well with the gate on its output
        elif len(nodes) >= 5 and nodes[4] == "sg13_hv_pmos" and nodes[1] in OUTPUTS:
            cell = OUTPUTS.index(nodes[1])
            if nodes[3] == f"xc{cell + 1}_xcell_tail":
                words[2] = f"FB{cell + 1}"
                moved[cell] += 1
        body.append(" ".join(words))

    if 0 in moved:
        fail(f"no feedback gate found in cell {moved.index(0) + 1} of ptat")
    return "\n".join([f".subckt ptat_open {PORTS}"] + body + [".ends ptat_open"]) + "\n", moved


def simulate(folder, fills):
    text = DECK.read_text()
    for key, value in fills.items():
        text = text.replace(f"@{key}@", str(value))
    return post.run_deck(folder, "loops", text)


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    text, moved = opened(subcircuit(netlist.read_text(), "ptat"))
    (folder / "ptat_open.spice").write_text(text)
    print(f"* feedback units moved, cells 1 to 3: {moved}")
    log = simulate(folder, {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": netlist,
                            "OPEN": folder / "ptat_open.spice", "LDO": ROOT / "bench" / "ldo_pair.spice"})
    for name in ("bias_loop_gain", "degeneration"):
        post.show(name, post.printed(log, name), 5)
    post.loops(folder, log)


if __name__ == "__main__":
    main()
