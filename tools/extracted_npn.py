#!/usr/bin/env python3
"""Copies an extracted netlist with selft=0 on every npn13G2, as the schematic has it.
usage: extracted_npn.py IN OUT
Magic writes each npn13G2 with its Nx only, so the kit's default self-heating node would come back
on every unit of the extraction while the schematic leaves it out."""
import re
import sys

source, target = sys.argv[1:]
lines = []
count = 0
with open(source) as f:
    for line in f:
        line = line.rstrip("\n")
        if re.search(r"\snpn13g2\s", line, re.I) and not re.search(r"\sselft=", line, re.I):
            line += " selft=0"
            count += 1
        lines.append(line)
if count == 0:
    sys.exit(f"{source}: no npn13G2 found")
with open(target, "w") as f:
    f.write("\n".join(lines) + "\n")
print(f"{target}: selft=0 on {count} npn13G2")
