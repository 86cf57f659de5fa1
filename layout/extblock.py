"""Adds EXTBlock (111/0) over every rppd of a cell's GDS (klayout -rd gds=PATH), which Magic leaves out."""
import pya

try:
    GDS = gds  # noqa: F821, set by klayout -rd
except NameError:
    raise SystemExit("extblock: give the GDS as -rd gds=PATH")
PSD = (14, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(GDS)
top = layout.top_cell()
psd = layout.find_layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

# The rppd's pSD outline is exactly the EXTBlock it needs.
count = 0
for inst in top.each_inst():
    cell = inst.cell
    if not cell.name.startswith("rppd"):
        continue
    box = cell.bbox_per_layer(psd)
    if box.empty():
        raise SystemExit(f"extblock: {cell.name} has no pSD")
    top.shapes(extblock).insert(box.transformed(inst.cplx_trans))
    count += 1

if count == 0:
    raise SystemExit("extblock: no rppd found")
layout.write(GDS)
print(f"extblock: {GDS}: {count} rppd covered")
