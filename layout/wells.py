"""PTAT pair wells: junction capacitance from the drawn n-wells, added to Magic's extraction of ptat."""

import os
import re
import sys
from pathlib import Path

NWELL = (31, 0)
CELLS = 3

# The kit has no device or extraction rule for an n-well on the substrate. Its only n-well to
# substrate values are the outer junction of the isolbox (diodes.lib, subcircuit ddnwpsub): area
# and sidewall from doutcaparea_mod with the well edge at the default xd = 0, and a fixed corner
# term from doutcapcorner_mod for a rectangular box. We take them at zero bias, the largest value.
AREA_F_UM2 = 70.13e-18
SIDEWALL_F_UM = 471.3008e-18
CORNER_F = 389.8354e-18 * 14.4
KIT_TEXT = ["cj=70.13e-18", "cjsw='(471.3008-", "cjsw='(389.8354-", "pj=mf*14.4"]


def fail(message):
    print(f"wells: {message}", file=sys.stderr)
    sys.exit(1)


def kit_check():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
    if not path.is_file():
        fail(f"{path} not found")
    text = path.read_text(errors="replace")
    section = re.search(r"(?ms)^\.subckt ddnwpsub .*?^\.ends ddnwpsub", text)
    if not section:
        fail(f"{path} holds no subcircuit ddnwpsub")
    for value in KIT_TEXT:
        if value not in section.group(0):
            fail(f"ddnwpsub in {path} no longer has {value}")


def pair_wells(gds):
    """Area (um2) and perimeter (um) of the n-well under each cell's pair rows."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()

    found = []
    for cell in range(1, CELLS + 1):
        rows = db.Region()
        for inst in top.each_inst():
            if re.fullmatch(rf"ptat_c{cell}_pair\d+", inst.cell.name):
                rows.insert(inst.bbox())
        if rows.is_empty():
            fail(f"{gds}: no pair rows of cell {cell}")
        under = wells.interacting(rows)
        if under.count() != 1:
            fail(f"{gds}: the pair rows of cell {cell} lie in {under.count()} n-wells, not one")
        well = next(under.each())
        if well.holes() or well.num_points() != 4:
            fail(f"{gds}: the pair well of cell {cell} is not a rectangle")
        found.append((well.area() * dbu * dbu, well.perimeter() * dbu))
    return found


def junctions(wells):
    lines = []
    for cell, (area, perimeter) in enumerate(wells, start=1):
        farad = AREA_F_UM2 * area + SIDEWALL_F_UM * perimeter + CORNER_F
        lines.append(f"* cell {cell}: {area:.2f} um2, {perimeter:.2f} um")
        lines.append(f"Cwell{cell} xc{cell}_xcell_tail VSS {farad:.4e}")
    return lines


def with_junctions(text, lines):
    """Magic's netlist of ptat with the junction lines added before its end."""
    ends = list(re.finditer(r"(?m)^\.ends\b.*$", text))
    if not re.search(r"(?m)^\.subckt ptat ", text) or len(ends) != 1:
        fail("the extraction is not one subcircuit ptat")
    for cell in range(1, CELLS + 1):
        if not re.search(rf"(?m)^X\S* .*\bxc{cell}_xcell_tail\b", text):
            fail(f"the extraction has no device on xc{cell}_xcell_tail")
    cut = ends[0].start()
    return text[:cut] + "\n".join(lines) + "\n" + text[cut:]


def main():
    if len(sys.argv) != 4:
        fail("usage: wells.py PTAT.gds MAGIC.spice OUT_FOLDER")
    gds, magic, out = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    kit_check()
    if not magic.is_file():
        fail(f"{magic} not found")
    lines = junctions(pair_wells(gds))
    netlist = with_junctions(magic.read_text(), lines)

    out.mkdir(parents=True, exist_ok=True)
    header = "* n-well of each PTAT pair on the substrate, from the drawn wells (layout/wells.py)"
    (out / "ptat_wells.spice").write_text("\n".join([header] + lines) + "\n")
    (out / "ptat_pex.spice").write_text(netlist)


if __name__ == "__main__":
    main()
