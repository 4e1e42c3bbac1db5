# the READY logic's routed GDS with its pins drawn: the flow puts pin shapes on the pin datatype (16) alone, which
# Magic reads as no metal, so each is copied to the drawing datatype (20) of its metal
# klayout -zz -r layout/ready_pins.py -rd gds=FLOW.gds -rd out=build/layout/ready_logic.gds
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
copied = 0
for metal in range(67, 73):
    pin = layout.find_layer(metal, 16)
    if pin is None:
        continue
    drawing = layout.layer(metal, 20)
    for shape in top.shapes(pin).each():
        top.shapes(drawing).insert(shape)
        copied += 1
if copied == 0:
    raise RuntimeError(f"{gds}: no pin shape on datatype 16")
layout.write(out)
print(f"ready_logic: {copied} pin shapes drawn")
