# Writes a GDS whose top cell holds one met1 drawing shape and no pin shape.
import klayout.db as db

layout = db.Layout()
top = layout.create_cell("no_pins")
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
layout.write(target)
