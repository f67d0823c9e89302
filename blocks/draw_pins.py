# The flow writes pin shapes on datatype 16 only, and Magic's extraction then leaves every
# port unconnected, so the top cell's pin shapes are copied to the drawing datatype 20.
import klayout.db as db

PIN = 16
DRAWING = 20
METALS = range(67, 73)

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

copied = 0
for metal in METALS:
    pin = layout.find_layer(metal, PIN)
    if pin is None:
        continue
    shapes = top.shapes(pin)
    copied += shapes.size()
    top.shapes(layout.layer(metal, DRAWING)).insert(shapes)

if copied == 0:
    raise RuntimeError(f"{source} has no pin shapes on datatype {PIN} in {top.name}")

layout.write(target)
print(f"{target}: {copied} pin shapes of {top.name} copied to datatype {DRAWING}")
