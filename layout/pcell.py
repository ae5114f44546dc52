# Writes one SG13_dev PCell as a flat cell, for Magic to read after 'gds readonly true'
#   klayout -zz -r layout/pcell.py -rd pcell=npn13G2 -rd name=npn_nx10 -rd params=Nx=10 -rd out=FILE.gds
import pya

if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")

# parameters as key=value pairs; numbers stay numbers, sizes stay strings ('2u')
values = {}
for pair in params.split(",") if params else []:
    key, value = pair.split("=", 1)
    values[key] = int(value) if value.isdigit() else value

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(pcell, "SG13_dev", values)
if device is None:
    raise RuntimeError(f"no PCell {pcell} in SG13_dev")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
