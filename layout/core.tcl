# CORE FLOORPLAN
# Places the three drawn blocks as the core holds them, with the replica's edge
# of the mirror facing the array so that the replica and the array see the
# smallest thermal and process gradient between them. Only the placement is
# drawn; the coils and the RF network outside the core join the blocks.
units microns
gds readonly true
foreach block {pa_array bias_mirror bias_dac} {
    gds read build/layout/$block.gds
}

proc extent {cell} {
    load $cell -silent
    select top cell
    return [box values]
}

# Mirror edge that holds the replica
set replica_edge left
set gap 10.0

lassign [extent bias_mirror] mx1 my1 mx2 my2
lassign [extent pa_array] ax1 ay1 ax2 ay2
lassign [extent bias_dac] dx1 dy1 dx2 dy2

load core -silent
set middle [expr {($my1 + $my2) / 2}]
if {$replica_edge eq "left"} {
    set arrayx [expr {$mx1 - $gap - $ax2}]
    set dacx [expr {$mx2 + $gap - $dx1}]
} else {
    set arrayx [expr {$mx2 + $gap - $ax1}]
    set dacx [expr {$mx1 - $gap - $dx2}]
}
getcell bias_mirror child 0 0 parent 0um 0um
getcell pa_array child 0 0 parent ${arrayx}um [expr {$middle - ($ay1 + $ay2) / 2}]um
getcell bias_dac child 0 0 parent ${dacx}um [expr {$middle - ($dy1 + $dy2) / 2}]um

select top cell
gds write build/layout/core.gds
lassign [box values] x1 y1 x2 y2
puts [format "core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
quit -noprompt
