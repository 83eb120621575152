# DRAWING PROCEDURES

# Kit cells keep their own layers only when read read-only.
proc read_kit {} {
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

proc start {cell} {
    load $cell -silent
    select top cell
}

proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y {orient 0}} {
    getcell $cell child 0 0 parent ${x}um ${y}um $orient
}

# Square of side 0.4 um, large enough for one cut and the metals' least area.
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$layer eq "via4"} {
        set key [format %.3f $y]
        if {[info exists ::taps($key)]} {
            lassign $::taps($key) low high
            set ::taps($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set ::taps($key) [list $x $x]
        }
    }
}

# Metal5 line at y from its first to its last via, and on to the edge for a pin
proc line {y {edge {}}} {
    lassign $::taps([format %.3f $y]) low high
    if {$edge ne {}} {
        set high $edge
    }
    rect metal5 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

# Every channel line, with a pin at the edge for each port
proc channel_lines {channels ports edge} {
    dict for {net y} $channels {
        if {$net in $ports} {
            line $y $edge
            pin $net metal5 [expr {$edge - 1.0}] [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
        } else {
            line $y
        }
    }
}

proc stack {x y layers} {
    foreach layer $layers {
        pad $layer $x $y
    }
}

# Vertical Metal4 run from a terminal's Metal3 pad to a Metal5 line. An offset
# moves the run sideways on a Metal3 jog, clear of the device's other runs.
proc riser {x y line {offset 0}} {
    set column [expr {$x + $offset}]
    if {$offset != 0} {
        set left [expr {min($x, $column) - 0.2}]
        set right [expr {max($x, $column) + 0.2}]
        rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
    pad via3 $column $y
    rect metal4 [expr {$column - 0.2}] [expr {min($y, $line) - 0.2}] [expr {$column + 0.2}] [expr {max($y, $line) + 0.2}]
    pad via4 $column $line
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# DEVICES
# A generator cell is made once and placed by name. Its terminals are read back
# from the labels of its saved .mag, in um from its origin.
proc generate {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $def
}

proc terminals {def} {
    if {[info exists ::terminals($def)]} {
        return $::terminals($def)
    }
    set parent [cellname list self]
    file mkdir build/layout/gen
    cellname filepath $def build/layout/gen
    load $def -silent
    save
    load $parent -silent
    set file [open build/layout/gen/$def.mag]
    set ports {}
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - - x1 y1 x2 y2 - name
            dict set ports $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $file
    set ::terminals($def) $ports
    return $ports
}

# KLayout PCells go through their own GDS, read read-only so they keep their layers.
proc kit_pcell {device name params} {
    if {[info exists ::pcells($name)]} {
        return $name
    }
    set ::pcells($name) $params
    file mkdir build/layout/gen
    set gds build/layout/gen/$name.gds
    exec klayout -b -r layout/pcell.py -rd device=$device -rd name=$name -rd out=$gds -rd params=$params
    gds readonly true
    gds read $gds
    return $name
}

# COMMON CENTROID
# Grid positions are taken in pairs mirrored through the centre, nearest
# first, and each pair goes to the group furthest behind its share. Groups of
# odd size pair their last element with another odd one or with a dummy.
# Positions left over at the rim are dummies. Returns column,row -> group.
proc centroid {groups columns rows pitchx pitchy} {
    set centrex [expr {($columns - 1) / 2.0}]
    set centrey [expr {($rows - 1) / 2.0}]
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dx [expr {($column - $centrex) * $pitchx}]
            set dy [expr {($row - $centrey) * $pitchy}]
            lappend order [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $column $row]
        }
    }
    set order [lsort -real -index 0 [lsort -real -index 1 $order]]

    set shares {}
    set odd {}
    foreach {name count} $groups {
        if {$count / 2 > 0} {
            dict set shares $name [list $name $name [expr {$count / 2}]]
        }
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] % 2} {
        lappend odd dummy
    }
    foreach {first second} $odd {
        dict set shares $first+$second [list $first $second 1]
    }
    set taken {}
    dict for {key share} $shares {
        dict set taken $key 0
    }

    set role {}
    foreach entry $order {
        lassign $entry - - column row
        if {[dict exists $role $column,$row]} continue
        set mirror [expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}]
        set best {}
        set lag 0
        dict for {key share} $shares {
            set behind [expr {1.0 - double([dict get $taken $key]) / [lindex $share 2]}]
            if {$behind > $lag} {
                set lag $behind
                set best $key
            }
        }
        if {$best eq {}} {
            dict set role $column,$row dummy
            dict set role $mirror dummy
            continue
        }
        lassign [dict get $shares $best] first second
        dict set role $column,$row $first
        dict set role $mirror $second
        dict incr taken $best
    }
    return $role
}

# ELEMENT ARRAY
# One generator element repeated with coincident guard rings, common centroid
# inside a ring of dummies. groups holds name, count, gate, drain; every
# element's source and bulk is source. Each net gets a Metal3 line along every
# row and a Metal4 spine left of the array, down to floor. Returns net -> spine x.
proc element_array {element groups columns rows x0 y0 source floor} {
    set unit [terminals $element]
    lassign [dict get $unit D] drainx middle
    lassign [dict get $unit S] sourcex -
    lassign [dict get $unit G] gatex gatey
    lassign [dict get $unit B] - ringy
    set ringx [expr {$drainx - 0.51}]
    set pitchx [expr {2 * ($gatex - $ringx)}]
    set pitchy [expr {2 * ($middle - $ringy)}]

    # A short gate leaves no room for a via between drain and source, so its
    # rows stand apart and the gate lines run in the gaps.
    set short [expr {$sourcex - $drainx < 1.5}]
    if {$short} {
        set pitchy [expr {$pitchy + 3.0}]
    }

    set counts {}
    set nets {}
    set body {}
    set gap {}
    dict set gates dummy $source
    dict set drains dummy $source
    foreach {name count gate drain} [concat $groups [list dummy 0 $source $source]] {
        lappend counts $name $count
        dict set gates $name $gate
        dict set drains $name $drain
        foreach net [list $drain $gate] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        if {$drain ni $body} {
            lappend body $drain
        }
        if {$short && $gate ni $gap} {
            lappend gap $gate
        } elseif {!$short && $gate ni $body} {
            lappend body $gate
        }
    }
    set counts [lrange $counts 0 end-2]
    set role [centroid $counts $columns $rows $pitchx $pitchy]

    set lines {}
    set index 0
    foreach net $body {
        dict set lines $net/body [expr {$middle + ($index - ([llength $body] - 1) / 2.0) * 0.7}]
        incr index
    }
    set index 0
    foreach net $gap {
        dict set lines $net/gap [expr {2 * $middle - $ringy + 0.8 + $index * 0.7}]
        incr index
    }
    set left [expr {$x0 + $ringx - 1.5}]
    set right [expr {$x0 + ($columns + 1) * $pitchx + $sourcex + 0.3}]
    set spines {}
    foreach net $nets {
        dict set spines $net [expr {$left - [lsearch $nets $net] * 1.0}]
    }
    set gaterole [expr {$short ? "gap" : "body"}]

    for {set row 0} {$row < $rows + 2} {incr row} {
        set y [expr {$y0 + $row * $pitchy}]
        set reach [dict create $source/body $right]
        for {set column 0} {$column < $columns + 2} {incr column} {
            set x [expr {$x0 + $column * $pitchx}]
            set key [expr {$column - 1}],[expr {$row - 1}]
            set name [expr {[dict exists $role $key] ? [dict get $role $key] : "dummy"}]
            place $element $x $y
            set gate [dict get $gates $name]/$gaterole
            set drain [dict get $drains $name]/body
            set gateline [expr {$y + [dict get $lines $gate]}]
            set half [expr {$short ? 0.115 : 0.2}]
            rect metal2 [expr {$x + $gatex - $half}] [expr {min($gateline - 0.2, $y + $gatey)}] [expr {$x + $gatex + $half}] [expr {max($gateline + 0.2, $y + $gatey)}]
            pad via2 [expr {$x + $gatex}] $gateline
            if {$short} {
                # The lower gate pad gets a stub to reach the least Metal2 area
                set low [expr {$y + 2 * $middle - $gatey}]
                rect metal2 [expr {$x + $gatex - $half}] [expr {$low - 0.65}] [expr {$x + $gatex + $half}] $low
            }
            pad via2 [expr {$x + $drainx}] [expr {$y + [dict get $lines $drain]}]
            pad via2 [expr {$x + $sourcex}] [expr {$y + [dict get $lines $source/body]}]
            foreach {net end} [list $gate [expr {$x + $gatex + 0.2}] $drain [expr {$x + $drainx + 0.2}]] {
                if {![dict exists $reach $net] || [dict get $reach $net] < $end} {
                    dict set reach $net $end
                }
            }
        }

        # Lines only as far as their last element, to keep the gates light.
        # The bulk mesh joins the source line at the left edge.
        dict for {key end} $reach {
            set net [lindex [split $key /] 0]
            set line [expr {$y + [dict get $lines $key]}]
            rect metal3 [expr {[dict get $spines $net] - 0.2}] [expr {$line - 0.2}] [expr {max($end, [dict get $spines $net] + 0.2)}] [expr {$line + 0.2}]
            pad via3 [dict get $spines $net] $line
        }
        stack [expr {$x0 + $ringx - 0.2}] [expr {$y + [dict get $lines $source/body]}] {via1 via2}
    }

    set top [expr {$y0 + ($rows + 1) * $pitchy + 2 * $middle - $ringy + 3.0}]
    dict for {net x} $spines {
        rect metal4 [expr {$x - 0.2}] [expr {$floor - 0.2}] [expr {$x + 0.2}] $top
    }
    return $spines
}

# SWITCH ROW DEVICE
# Placed with its gate contact on the row line. Drain, source and gate go to
# the channel, the bulk to its line on the far side. A row above the channel
# has side -1 and its devices upside down. Wide devices are split into
# parallel copies.
proc switch_device {type width length copies x row channels bottoms drain gate source bulk {side 1}} {
    set def [generate $type w [expr {$width / $copies}] l $length nf 1 guard 1]
    set ports [terminals $def]
    lassign [dict get $ports D] drainx middle
    lassign [dict get $ports S] sourcex -
    lassign [dict get $ports G] gatex gatey
    set step [expr {$sourcex - $drainx + 7.0}]
    set orient [expr {$side > 0 ? "0" : "v"}]
    for {set copy 0} {$copy < $copies} {incr copy} {
        set y [expr {$row - $side * $gatey}]
        place $def $x $y $orient
        set centre [expr {$y + $side * $middle}]

        # Drain and source pads sit off centre, away from the gate stubs
        pad via2 [expr {$x + $drainx - 0.15}] $centre
        riser [expr {$x + $drainx - 0.15}] $centre [dict get $channels $drain] -0.45
        pad via2 [expr {$x + $sourcex + 0.15}] $centre
        riser [expr {$x + $sourcex + 0.15}] $centre [dict get $channels $source] 0.45

        # Gate leaves over the ring on Metal2. The unused far pad gets the
        # same stub so that it meets the least Metal2 area.
        set gx [expr {$x + $gatex}]
        set top [expr {$row + $side * 1.0}]
        set low [expr {2 * $centre - $row}]
        rect metal2 [expr {$gx - 0.115}] $row [expr {$gx + 0.115}] $top
        rect metal2 [expr {$gx - 0.115}] [expr {$low - $side * 0.65}] [expr {$gx + 0.115}] $low
        pad via2 $gx $top
        set line [dict get $channels $gate]
        rect metal3 [expr {$gx - 0.2}] $top [expr {$gx + 0.2}] $line
        stack $gx $line {via3 via4}

        # Bulk from a Metal1 tab off the ring's left side
        set ring [expr {$x + $drainx - 0.51}]
        rect metal1 [expr {$ring - 1.1}] [expr {$centre - 0.2}] $ring [expr {$centre + 0.2}]
        stack [expr {$ring - 0.9}] $centre {via1 via2}
        riser [expr {$ring - 0.9}] $centre [dict get $bottoms $bulk]
        set x [expr {$x + $step}]
    }
    return $x
}

# POLY RESISTOR
# The kit's rppd PCell with its top end just under the row line. Both ends
# rise to the channel, the lower one beside the body.
proc resistor {name width length x row channels low high} {
    set cell [kit_pcell rppd $name "w=${width}u l=${length}u b=0"]
    set y [expr {$row - $length - 0.6}]
    place $cell $x $y
    set middle [expr {$x + $width / 2.0}]
    foreach {end net offset} [list -0.28 $low [expr {$width / 2.0 + 1.0}] [expr {$length + 0.28}] $high 0] {
        stack $middle [expr {$y + $end}] {via1 via2}
        riser $middle [expr {$y + $end}] [dict get $channels $net] $offset
    }
    return [expr {$x + $width + 5.0}]
}

proc finish {cell} {
    file mkdir build/layout
    select top cell
    gds write build/layout/$cell.gds
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    quit -noprompt
}
