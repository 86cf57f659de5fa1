"""Adds EXTBlock (111/0) over every rppd of build/layout/agolf_opamp.gds, which Magic leaves out."""
import pya

GDS = "build/layout/agolf_opamp.gds"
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
print(f"extblock: {count} rppd covered")
