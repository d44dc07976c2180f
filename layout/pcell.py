# Run as: klayout -zz -r layout/pcell.py -rd device=cmim -rd params="w=7.3u l=7.3u" -rd out=FILE -rd cell=NAME
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

values = dict(pair.split("=", 1) for pair in params.split())
layout = pya.Layout()
layout.dbu = 0.001
made = layout.create_cell(device, "SG13_dev", values)
if made is None:
    raise RuntimeError(f"the kit has no PCell {device}")

# FLATTEN UNDER THE PROJECT'S NAME
top = layout.create_cell(cell)
top.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
top.flatten(True)
for index in [one.cell_index() for one in layout.each_cell() if one.cell_index() != top.cell_index()]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)
if top.bbox().empty():
    raise RuntimeError(f"the PCell {device} with {params} drew nothing")
layout.write(out)
