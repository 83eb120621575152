# Latch-up spacing of a drawn block, in KLayout's DRC language.
#
#   klayout -b -r layout/latchup.drc -rd input=BLOCK.gds -rd report=BLOCK.lyrdb
#
# LU.b of the kit's latch-up rules, as its rule table words it: no part of the
# N+ diffusion outside NWell lies more than 20 um from a pSD substrate tie.
# The kit's deck flags only an N+ region that the grown ties miss entirely,
# so a wide device in its own ring passes there with its middle too far out;
# this script marks each part that lies too far. The sign-off command runs the
# kit's deck and does not run this script (an analog cell takes no own deck).
#
# Layers as the kit's deck derives them: the p-well is everything outside
# NWell and the p-well block; N+ is Activ without pSD or the nSD block; a
# substrate tie is Activ under pSD in the p-well. The reach is each tie
# painted with a 64-sided polygon inscribed in a 20 um circle, so that every
# part over 20 um from every tie is marked; the polygon's sides fall at most
# 24 nm inside the circle, so a part from 19.976 um out may be marked too. The
# kit's deck grows its ties as octagons instead, which reach 21.6 um along
# some directions. The run fails when a part is marked, and the report holds
# the markers.

# Both paths are taken from the working folder.
layout_file = File.expand_path($input)
report_file = File.expand_path($report)
File.file?(layout_file) || raise("LU.b: no layout #{layout_file}")
File.directory?(File.dirname(report_file)) || raise("LU.b: no folder for the report #{report_file}")
source(layout_file)
report("latch-up spacing (LU.b)", report_file)

REACH = 20.0
SIDES = 64

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)

pwell = extent.sized(0.0).not(pwell_block).not(nwell)
n_diffusion = activ.not(psd.join(nsd_block)).and(pwell)
ties = activ.and(psd).and(pwell)

pen = RBA::DPolygon.new((0...SIDES).map { |k| RBA::DPoint.new(REACH * Math.cos(2 * Math::PI * k / SIDES), REACH * Math.sin(2 * Math::PI * k / SIDES)) })
reach = DRC::DRCLayer.new(self, ties.data.minkowski_sum(pen.to_itype(dbu)))

far = n_diffusion.not(reach)
far.output("LU.b", "Part of the N+ diffusion outside NWell over 20 um from a substrate tie")

far.data.each do |polygon|
  box = polygon.bbox
  puts "LU.b marker at (%.2f, %.2f), %.2f by %.2f um" % [box.center.x * dbu, box.center.y * dbu, box.width * dbu, box.height * dbu]
end
count = far.count
puts "LU.b: #{count} marker(s) in #{$input}, report #{$report}"
count == 0 || raise("LU.b: #{count} part(s) of the N+ diffusion over 20 um from a substrate tie")
