"""ctat as extracted, with the npn13G2's self-heating off as in the schematic."""

import re
import sys
from pathlib import Path

# Magic's netlist carries the npn13G2's geometry but not the schematic's selft=0. With self-heating
# on, the thermal node stalls at zero current, and operating points of the whole reference fail.
NPN = re.compile(r"(?im)^(x\S*\s+(?:\S+\s+){4}npn13g2\b[^\n]*?)(\s+selft\s*=\s*\S+)?[ \t]*$")


def fail(message):
    print(f"selfheat: {message}", file=sys.stderr)
    sys.exit(1)


def without_selfheat(text):
    changed, count = NPN.subn(lambda match: match.group(1) + " selft=0", text)
    if count == 0:
        fail("the netlist holds no npn13g2 instance")
    return changed


def main():
    if len(sys.argv) != 3:
        fail("usage: selfheat.py MAGIC.spice OUT.spice")
    magic, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not magic.is_file():
        fail(f"{magic} not found")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(without_selfheat(magic.read_text()))


if __name__ == "__main__":
    main()
