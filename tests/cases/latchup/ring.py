# A case for layout/latchup.drc, drawn by KLayout:
#   klayout -b -r tests/cases/latchup/ring.py -rd out=CASE.gds -rd width=41.8 -rd height=50
# One N+ diffusion of width by height um (Activ with no pSD), centred on the
# origin, inside a 0.5 um wide substrate tie ring (Activ under pSD) 0.5 um away.
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")
activ = layout.layer(1, 0)
psd = layout.layer(14, 0)

w = float(width) / 2.0
h = float(height) / 2.0
inner = pya.DBox(-w - 0.5, -h - 0.5, w + 0.5, h + 0.5)
outer = inner.enlarged(0.5, 0.5)
ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
top.shapes(activ).insert(pya.DBox(-w, -h, w, h))
top.shapes(activ).insert(ring)
top.shapes(psd).insert(ring.sized(70))
layout.write(out)
