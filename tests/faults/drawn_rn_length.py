"""Deliberate test bug, the build step of the faults cascode_bias_slip and fold_bias_slip.

Their patches give OTA1's cascode bias resistor Rn a wrong length in spice/ota1.spice. The
runs simulate the drawn OTA1, so this step gives Rn the same length in the copy's extraction,
build/layout/ota1.merged.spice, as if the slip had been drawn too:
python3 tests/faults/drawn_rn_length.py LENGTH_UM
"""

import re
import sys
from pathlib import Path

EXTRACTION = Path("build/layout/ota1.merged.spice")
RN = re.compile(r"^(X\S+ nrep vss vss sky130_fd_pr__res_high_po_0p35 .*\bl=)([0-9.]+)(.*)$")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    lines = EXTRACTION.read_text().splitlines()
    found = [n for n, line in enumerate(lines) if RN.match(line)]
    if len(found) != 1:
        print(f"drawn_rn_length: {len(found)} Rn lines in {EXTRACTION}, 1 expected", file=sys.stderr)
        return 1
    lines[found[0]] = RN.sub(lambda m: m.group(1) + argv[1] + m.group(3), lines[found[0]])
    EXTRACTION.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
