source layout/draw.tcl
read_kit
start pa_array

# ARRAY
# Neighbouring cells share their substrate rings, which sets the pitch. Every
# micrometre of collector wire adds about 0.08 fF to a node with little room
# left in its budget, so the array is drawn as tight as the rings allow.
set pitchx 5.8
set pitchy 6.21
set columns 8
set rows 8
set last [expr {($columns - 1) * $pitchx}]
set top [expr {($rows - 1) * $pitchy}]

# Odd rows are mirrored, so collector rows face collector rows and base rows
# face base rows.
proc flip {row} {expr {$row % 2 ? -1 : 1}}

for {set row 0} {$row < $rows} {incr row} {
    set orient [expr {$row % 2 ? "v" : "0"}]
    for {set column 0} {$column < $columns} {incr column} {
        place npn13G2 [expr {$column * $pitchx}] [expr {$row * $pitchy}] $orient
    }
}

# COLLECTOR COMB
# Metal1 rows continue the cells' own collector strips, so no via stack and
# no crossing adds to the node. The spine is on the right, away from base and
# emitter.
set spine [expr {$last + 3.3}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitchy}]
    set inner [expr {$y + [flip $row] * 1.02}]
    set outer [expr {$y + [flip $row] * 1.26}]
    rect metal1 -0.975 [expr {min($inner, $outer)}] [expr {$spine + 0.3}] [expr {max($inner, $outer)}]
}
pin c metal1 $spine 1.02 [expr {$spine + 0.3}] [expr {$top - 1.02}]

# BASE COMB
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitchy}]
    set inner [expr {$y - [flip $row] * 1.01}]
    set outer [expr {$y - [flip $row] * 1.25}]
    rect metal1 -3.6 [expr {min($inner, $outer)}] $last [expr {max($inner, $outer)}]
}
pin b metal1 -3.6 -1.25 -3.3 [expr {$top + 1.25}]

# EMITTER COMB
# Metal2 rows over the cells' emitter strips, joined by a bar left of the base spine.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitchy}]
    rect metal2 -5.0 [expr {$y - 0.3}] [expr {$last + 0.925}] [expr {$y + 0.3}]
}
pin e metal2 -5.0 -0.3 -4.0 [expr {$top + 0.3}]

# SUBSTRATE TIE
place ptap1 -0.39 -5.0
pin vss metal1 -0.25 -4.91 0.25 -4.31

finish pa_array
