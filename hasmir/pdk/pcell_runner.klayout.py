# Runs inside `klayout -zz -r`, with spec, out, library and technology given by -rd.
import json
import sys

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = technology

failed = []
for entry in json.load(open(spec)):
    made = layout.create_cell(entry["pcell"], library, entry["params"])
    if made is None:
        failed.append(entry["pcell"])
        continue
    # A PCell variant is written as a plain cell under our own name.
    static = layout.cell(layout.convert_cell_to_static(made.cell_index()))
    static.name = entry["name"]

if failed:
    print("unknown PCell: " + ", ".join(failed))
    sys.exit(3)

for cell in list(layout.each_cell()):
    if cell.is_pcell_variant() or cell.is_library_cell():
        cell.prune_cell()
layout.write(out)
