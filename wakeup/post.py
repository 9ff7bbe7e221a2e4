#!/usr/bin/env python3
"""Normal-mode wake-up time of the wakeup deck, from what it wrote in its run folder."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import read_wrdata, settling_time  # noqa: E402

BAND = 0.005
RAMP_END = 10e-6


class PostError(Exception):
    pass


def printed(log, name):
    """The last value that ngspice printed under a name, as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise PostError(f"run.log has no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise PostError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise PostError(f"{name} is {value}")
    return value


def wake_time(folder):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise PostError(f"no run.log in {folder}")
    log = log_path.read_text(errors="replace")

    # A failed op falls back to a short transient, and its VREF is then not the settled value
    if re.search(r"(?i)transient op started|transient op finished", log):
        raise PostError("the operating point converged only through ngspice's transient fallback")
    final = printed(log, "vref_final")

    try:
        run = read_wrdata(folder / "wakeup.dat", ["vref", "vcore"])
        return settling_time(run["scale"], run["vref"], final, BAND, RAMP_END)
    except ValueError as error:
        raise PostError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wake = wake_time(folder)
    except PostError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wake_s = {wake:.6g}")


if __name__ == "__main__":
    main()
