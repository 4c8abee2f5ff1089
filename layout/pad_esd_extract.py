#!/usr/bin/env python3
"""The project's own extraction of pad_esd, from its GDS: the netlist that sign-off simulates.

Run: $PYTHON_EXE layout/pad_esd_extract.py build/gds/pad_esd.gds build/pex/pad_esd.spice
(about 12 s: 10 s of the kit's LVS deck, 1 s of Magic; work files in OUT's folder under
pad_esd_extract/).

Magic extracts no ESD diode, so the two tools that can each do a part are run on the same GDS:
- devices: the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py, --run_mode=flat
  --net_only --top_lvl_pins) finds diodevdd_2kv and diodevss_2kv and their nets. The deck
  writes their terminals in its own order (diodevdd_2kv: VSS VDD PAD, diodevss_2kv: VDD VSS
  PAD); they are put back into the models' order, VDD PAD VSS (sg13g2_esd.lib);
- wiring capacitance: Magic with the kit's magicrc (extract all, ext2spice cthresh 0) on the
  flattened cell; its capacitors to the substrate land on vss, which the diodes' p+ rings tie.
  Magic's IHP tech gives no diffusion capacitance, so nothing of the diodes' own junctions
  (which their models hold) is counted twice.

The output is one flat .subckt pad_esd pad vcc vss, in the schematic's port order. Every net
must be a port: an unlabelled or unknown net, a device other than the two diodes, a missing
diode or a tool that fails stops the script with an error and no output.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "pad_esd"
PORTS = ("pad", "vcc", "vss")
# the deck's terminal order -> the model's (VDD PAD VSS), as indexes into the deck's nodes
TO_MODEL = {"diodevdd_2kv": (1, 2, 0), "diodevss_2kv": (0, 2, 1)}


class ExtractError(RuntimeError):
    pass


def kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent", "ihp-sg13g2", "libs.tech")
    if not root or not path.is_dir():
        raise ExtractError("PDK_ROOT does not point at a kit with ihp-sg13g2/libs.tech")
    return path


def run(cmd: list[str], cwd: Path, log: Path) -> str:
    done = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode:
        raise ExtractError(f"{cmd[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def devices(gds: Path, work: Path) -> list[str]:
    """The diodes, as X lines in the models' terminal order, from the kit's LVS deck."""
    folder = work / "deck"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = kit() / "klayout" / "tech" / "lvs" / "run_lvs.py"
    run([sys.executable, str(deck), f"--layout={gds}", f"--topcell={CELL}", f"--run_dir={folder}",
         "--run_mode=flat", "--net_only", "--top_lvl_pins"], folder, work / "deck.log")
    netlist = folder / f"{gds.name.split('.')[0]}_extracted.cir"  # the deck names it after the file
    if not netlist.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no {netlist.name}; see {work / 'deck.log'}")
    return deck_devices(netlist.read_text())


def deck_devices(text: str) -> list[str]:
    """X lines in the models' order (VDD PAD VSS) from the deck's netlist; raises on anything else."""
    lines, found = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].upper() in (".SUBCKT", ".ENDS"):
            continue
        model = words[4] if len(words) > 4 else ""
        if model not in TO_MODEL:
            raise ExtractError(f"the deck found a device that pad_esd does not hold: {line.strip()}")
        nodes = [words[1 + i] for i in TO_MODEL[model]]
        if unknown := [n for n in nodes if n not in PORTS]:
            raise ExtractError(f"{line.strip()}: nets {unknown} are no port of {CELL} (a label or a wire is missing)")
        m = next((word[2:] for word in words[5:] if word.lower().startswith("m=")), "1")
        found[model] = found.get(model, 0) + 1
        lines.append(f"Xesd{len(lines) + 1} {' '.join(nodes)} {model} m={m}")
    if missing := [m for m in TO_MODEL if m not in found]:
        raise ExtractError(f"the deck found no {', '.join(missing)} in the layout")
    return lines


def capacitors(gds: Path, work: Path) -> list[tuple[str, str, float]]:
    """Magic's wiring capacitors (a, b, farads) between the ports."""
    import klayout.db as db

    folder = work / "magic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        raise ExtractError(f"{gds} has no cell {CELL}")
    top = layout.cell(CELL)
    top.flatten(True)
    layout.write(str(folder / "flat.gds"))
    (folder / "extract.tcl").write_text(
        "crashbackups stop\ndrc off\ngds read flat.gds\n"
        f"if {{[cellname list exists {CELL}] eq 0}} {{ puts \"NO CELL\"; quit -noprompt }}\n"
        f"load {CELL}\nselect top cell\nexpand\nextract do local\nextract all\n"
        "ext2spice lvs\next2spice hierarchy off\next2spice cthresh 0\n"
        f"ext2spice -o {CELL}.spice\nputs \"EXTRACT DONE\"\nquit -noprompt\n")
    rc = kit() / "magic" / "ihp-sg13g2.magicrc"
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], folder, work / "magic.log")
    spice = folder / f"{CELL}.spice"
    if "EXTRACT DONE" not in text or not spice.is_file():
        raise ExtractError(f"Magic did not finish the extraction; see {work / 'magic.log'}")
    return magic_capacitors(spice.read_text())


def magic_capacitors(text: str) -> list[tuple[str, str, float]]:
    """(a, b, farads) of each capacitor in Magic's netlist; raises on any other element or net."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0].upper() != "C" or len(words) != 4:
            raise ExtractError(f"Magic found more than wiring capacitance: {line.strip()}")
        a, b = words[1], words[2]
        if unknown := [n for n in (a, b) if n not in PORTS]:
            raise ExtractError(f"Magic's capacitor {line.strip()} reaches nets {unknown}, no port of {CELL}")
        found.append((a, b, spice_number(words[3])))
    if not found:
        raise ExtractError("Magic found no wiring capacitance")
    return found


def spice_number(word: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise ExtractError(f"cannot read the value {word!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    unit = match[2].lower()[:1]
    if unit not in scale:
        raise ExtractError(f"cannot read the unit of {word!r}")
    return float(match[1]) * scale[unit]


def main(argv: list[str]) -> int:
    if len(argv) != 3 or not argv[1].endswith(".gds"):
        print("usage: pad_esd_extract.py LAYOUT.gds OUT.spice", file=sys.stderr)
        return 2
    gds, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    try:
        if not gds.is_file():
            raise ExtractError(f"{gds} is missing: run layout/pad_esd.py first")
        work = out.parent / f"{CELL}_extract"
        work.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)
        lines = devices(gds, work)
        caps = capacitors(gds, work)
    except ExtractError as error:
        print(f"pad_esd_extract: {error}", file=sys.stderr)
        return 1
    body = [f"C{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(caps)]
    total = {port: sum(f for a, b, f in caps if "pad" in (a, b) and port in (a, b) and port != "pad") for port in ("vcc", "vss")}
    out.write_text("\n".join([
        f"* {CELL}: extracted from {gds.name} by layout/pad_esd_extract.py",
        "* devices from the kit's KLayout LVS deck (in the models' order VDD PAD VSS), wiring",
        f"* capacitance from Magic: pad to vss {total['vss'] * 1e15:.2f} fF, pad to vcc {total['vcc'] * 1e15:.2f} fF",
        f".subckt {CELL} {' '.join(PORTS)}", *lines, *body, f".ends {CELL}", ""]))
    print(f"wrote {out}: {len(lines)} diodes, wiring pad-vss {total['vss'] * 1e15:.2f} fF, "
          f"pad-vcc {total['vcc'] * 1e15:.2f} fF, all {sum(f for *_, f in caps) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
