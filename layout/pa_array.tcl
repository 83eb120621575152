source layout/draw.tcl
read_kit
start pa_array

# ARRAY
# Neighbouring cells share their substrate rings, which sets the pitch. Every
# micrometre of collector wire adds about 0.08 fF to a node with little room
# left in its budget, so the array is drawn as tight as the rings allow.
set pitchx 5.8
set columns 8
set rows 8
set last [expr {($columns - 1) * $pitchx}]

# Odd rows are mirrored, so collector rows face collector rows and base rows
# face base rows. The rows stand 6.66 um apart where collectors face and
# 5.76 um where bases face, so that the mirrored rings coincide. At one pitch
# each ring would reach into the facing cell's TRANS, which the substrate tie
# rules forbid and the kit's deck does not check.
proc flip {row} {expr {$row % 2 ? -1 : 1}}
proc rowy {row} {expr {($row / 2) * 12.42 + ($row % 2) * 6.66}}
set top [rowy [expr {$rows - 1}]]

for {set row 0} {$row < $rows} {incr row} {
    set orient [expr {$row % 2 ? "v" : "0"}]
    for {set column 0} {$column < $columns} {incr column} {
        place npn13G2 [expr {$column * $pitchx}] [rowy $row] $orient
    }
}

# COLLECTOR COMB
# Metal1 rows continue the cells' own collector strips, so no via stack and
# no crossing adds to a row. The spine runs on Metal4 just right of the last
# column, where over its whole height it saves more fringe to the substrate
# than the eight via stacks that reach it add.
set spine [expr {$last + 1.16}]
for {set row 0} {$row < $rows} {incr row} {
    set y [rowy $row]
    set inner [expr {$y + [flip $row] * 1.02}]
    set outer [expr {$y + [flip $row] * 1.26}]
    rect metal1 -0.975 [expr {min($inner, $outer)}] [expr {$spine + 0.3}] [expr {max($inner, $outer)}]
    stack [expr {$spine + 0.2}] [expr {$y + [flip $row] * 1.14}] {metal1 via1 metal2 via2 metal3 via3 metal4}
}
pin c metal4 $spine 0.94 [expr {$spine + 0.4}] [expr {$top - 0.94}]

# BASE COMB
for {set row 0} {$row < $rows} {incr row} {
    set y [rowy $row]
    set inner [expr {$y - [flip $row] * 1.01}]
    set outer [expr {$y - [flip $row] * 1.25}]
    rect metal1 -3.6 [expr {min($inner, $outer)}] $last [expr {max($inner, $outer)}]
}
pin b metal1 -3.6 -1.25 -3.3 [expr {$top + 1.25}]

# EMITTER COMB
# Metal3 rows over the cells' emitter plates, joined by a bar left of the base
# spine. Metal2 rows there would couple to the collector rows beside them, so
# the rows are lifted and kept to the base side of the plates.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {[rowy $row] - [flip $row] * 0.385}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitchx}]
        rect via2 [expr {$x - 0.8}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    }
    rect metal3 -5.0 [expr {$y - 0.3}] [expr {$last + 0.925}] [expr {$y + 0.3}]
}
pin e metal3 -5.0 -0.685 -4.0 [expr {$top + 0.685}]

# SUBSTRATE TIE
place ptap1 -0.39 -5.0
pin vss metal1 -0.25 -4.91 0.25 -4.31

finish pa_array
