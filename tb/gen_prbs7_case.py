"""Write tests/cases/prbs7_254.txt: the first 254 bits of prbs7() (benches/lanemeas.py).

The file is the reference that tb/qc_logic_tb.sv compares the RTL PRBS7
generator with: one bit per line, the first bit sent first, from the seed 0x7F
(all ones), in $readmemb format with a comment as its first line.
Run from the project root: python3 tb/gen_prbs7_case.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lanemeas import prbs7  # noqa: E402

NBITS = 254
OUT = ROOT / "tests" / "cases" / "prbs7_254.txt"


def main() -> None:
    bits = prbs7(NBITS, seed=0x7F)
    lines = ["// Written by tb/gen_prbs7_case.py: the first 254 bits of prbs7(254, seed=0x7F) "
             "of benches/lanemeas.py, one per line, the first sent first."]
    lines += [str(int(b)) for b in bits]
    OUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
