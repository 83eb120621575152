# A case for layout/latchup.drc, drawn by KLayout:
#   klayout -b -r tests/cases/latchup/corner.py -rd out=CASE.gds -rd distance=20.5 -rd angle=22.5
# A 0.2 um substrate tie (Activ under pSD) centred on the origin, and a 20 nm
# N+ diffusion (Activ) up and to the right of it, its lower left corner
# distance um from the tie's upper right corner along angle degrees.
import math

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("corner")
activ = layout.layer(1, 0)
psd = layout.layer(14, 0)

d = float(distance)
a = math.radians(float(angle))
x = 0.1 + d * math.cos(a)
y = 0.1 + d * math.sin(a)
top.shapes(activ).insert(pya.DBox(-0.1, -0.1, 0.1, 0.1))
top.shapes(psd).insert(pya.DBox(-0.3, -0.3, 0.3, 0.3))
top.shapes(activ).insert(pya.DBox(x, y, x + 0.02, y + 0.02))
layout.write(out)
