# ------------------------------------------------------------------
# dump_gds.py : instances and top-cell labels of a GDS, for tests
# ------------------------------------------------------------------
# Run as: klayout -b -r tests/dump_gds.py -rd gds=FILE.gds

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
print("top", top.name, layout.dbu)
lines = []
for instance in top.each_inst():
    lines.append(f"inst {instance.cell.name} {instance.trans}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            lines.append(f"text {info.layer}/{info.datatype} {shape.text_string} {shape.text_pos}")
        elif shape.is_box():
            lines.append(f"box {info.layer}/{info.datatype} {shape.box}")
for line in sorted(lines):
    print(line)
