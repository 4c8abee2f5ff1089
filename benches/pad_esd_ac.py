#!/usr/bin/env python3
"""AC bench of pad_esd: the capacitance of one output pad (pad metal and ESD diodes).

The pad is held at its DC operating level, vcc - 0.22 V (the average of the
driver's high, vcc, and low, vcc - 0.44 V at the near end at tt), by a voltage
source with a 1 V AC part; the capacitance is Im(Y) / (2 pi f) of the current that the source
delivers into the pad. It prints, for the corner given by --corner:

  pad_cap_ff       capacitance at 1 GHz (fF)
  pad_cap_5ghz_ff  capacitance at 5 GHz (fF)
  pad_cap_vcc_ff   the part of pad_cap_ff that ends on vcc (the current through the vcc
                   source); the rest, pad_cap_ff - pad_cap_vcc_ff, ends on vss (fF)
  pad_leak_na      DC current into the pad at vcc - 0.22 V (nA)

--netlist PATH takes another netlist of pad_esd in place of the schematic's
(build/cells/pad_esd.spice), such as the extraction build/pex/pad_esd.spice that
layout/pad_esd_extract.py writes from the layout; it must hold a .subckt pad_esd with the
ports pad vcc vss. Runs in build/work/driver/pad_esd_ac/<corner>/ (with a netlist given:
<corner>_<its file stem>_<its folder>/) and exits non-zero when ngspice fails, a figure is
missing or the netlist is not a pad_esd.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
FIGURES = ("pad_cap_ff", "pad_cap_5ghz_ff", "pad_cap_vcc_ff", "pad_leak_na")


SCHEMATIC = ROOT / "build" / "cells" / "pad_esd.spice"


def deck(corner: str, netlist: Path = SCHEMATIC) -> str:
    if not netlist.is_file():
        hint = f"run `make {netlist.relative_to(ROOT)}`" if netlist == SCHEMATIC else "extract the layout first"
        raise spicekit.SpiceError(f"{netlist} is missing: {hint}")
    ports = re.search(r"(?im)^\.subckt\s+pad_esd\s+(.*)$", netlist.read_text())
    if not ports or ports[1].split()[:3] != ["pad", "vcc", "vss"] or len(ports[1].split()) != 3:
        raise spicekit.SpiceError(f"{netlist} holds no .subckt pad_esd pad vcc vss")
    return f"""* pad_esd AC capacitance at the pad's DC level, corner {corner}, netlist {netlist.name}
{spicekit.header(corner, esd=True)}
.include {netlist}

vvcc vcc 0 {{vcc}}
* the pad's DC level with a 1 V AC part: the measuring source
vpad pad 0 dc {{vcc-0.22}} ac 1
xpad pad vcc 0 pad_esd

.control
set num_threads=1
op
let leak = -i(vpad) * 1e9
set leakna = $&leak
ac lin 41 1e9 5e9
let cpad = imag(-i(vpad)) / (2 * pi * frequency) * 1e15
let cvcc = imag(i(vvcc)) / (2 * pi * frequency) * 1e15
meas ac c1g find cpad at=1e9
meas ac c5g find cpad at=5e9
meas ac cvcc1g find cvcc at=1e9
echo "pad_cap_ff = $&c1g"
echo "pad_cap_5ghz_ff = $&c5g"
echo "pad_cap_vcc_ff = $&cvcc1g"
echo "pad_leak_na = $leakna"
.endc
.end
"""


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="a netlist of pad_esd in place of the schematic's, e.g. build/pex/pad_esd.spice")
    args = ap.parse_args()
    try:
        netlist = args.netlist.resolve() if args.netlist else SCHEMATIC
        run = args.corner if args.netlist is None else f"{args.corner}_{netlist.stem}_{netlist.parent.name}"
        rundir = ROOT / "build" / "work" / "driver" / "pad_esd_ac" / run
        log = spicekit.run(deck(args.corner, netlist), rundir, name="pad_esd_ac")
        if "failed" in log:
            raise spicekit.SpiceError(f"a measure failed; see {rundir / 'pad_esd_ac.log'}")
        values = spicekit.need(spicekit.figures(log), *FIGURES)
    except spicekit.SpiceError as exc:
        print(f"pad_esd_ac: {exc}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"netlist: {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}")
    for name, value in zip(FIGURES, values):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
