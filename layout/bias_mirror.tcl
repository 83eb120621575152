source layout/draw.tcl
read_kit
start bias_mirror

# DEVICES
# type, width, length, multiplier, drain, gate, source, bulk
set devices {
    sg13_hv_pmos 1600 0.45 1 narray vss idac idac
    sg13_hv_pmos 1600 0.45 1 nreplica pd idac idac
    sg13_hv_nmos 2 0.45 1 rbase pd vss vss
    sg13_hv_pmos 400 0.5 1 vrep cgate cdrain cdrain
    sg13_hv_pmos 40 1 1 vref vss refdrain refdrain
    sg13_hv_pmos 1 0.45 1 pdb pd vcc vcc
    sg13_hv_nmos 0.5 0.45 1 pdb pd vss vss
    sg13_hv_nmos 20 0.45 1 pgate pdb vgref vss
    sg13_hv_pmos 1 0.45 1 pgate pd vgref vcc
    sg13_hv_pmos 1 0.45 1 pgate pdb vcc vcc
    sg13_hv_pmos 1 0.45 1 sgate pdb vcc vcc
    sg13_hv_pmos 1 0.45 1 cgate pdb vcc vcc
    sg13_hv_pmos 1 0.45 1 collector pdb vcc vcc
    sg13_hv_pmos 1 0.45 1 cdrain pdb vcc vcc
    sg13_hv_nmos 1 0.45 1 nbias pd vss vss
    sg13_hv_pmos 1 0.45 1 sourcebias pdb vcc vcc
    sg13_hv_pmos 1 0.45 1 foldbias pdb vcc vcc
    sg13_hv_nmos 10 2 1 nbias nbias vss vss
    sg13_hv_pmos 2 1 1 vcasp vcasp vcc vcc
    sg13_hv_nmos 10 8 1 vcasp nbias vss vss
    sg13_hv_nmos 10 2 1 vtarget nbias vss vss
    sg13_hv_nmos 10 2 6 tail1 nbias vss vss
    sg13_hv_nmos 20 2 6 fold1a senseinput tail1 vss
    sg13_hv_nmos 20 2 6 fold1b vtarget tail1 vss
    sg13_hv_nmos 10 2 1 foldbias nbias vss vss
    sg13_hv_pmos 100 2 1 foldbias foldbias vcc vcc
    sg13_hv_pmos 100 2 6 fold1a foldbias vcc vcc
    sg13_hv_pmos 100 2 6 fold1b foldbias vcc vcc
    sg13_hv_pmos 50 0.5 6 mirror1 vcasp fold1a fold1a
    sg13_hv_pmos 50 0.5 6 sgate vcasp fold1b fold1b
    sg13_hv_nmos 20 4 6 mirror1 mirror1 vss vss
    sg13_hv_nmos 20 4 6 sgate mirror1 vss vss
    sg13_hv_nmos 10 2 2 tail2 nbias vss vss
    sg13_hv_nmos 200 10 1 fold2a referenceinput tail2 vss
    sg13_hv_nmos 200 10 1 fold2b copyinput tail2 vss
    sg13_hv_nmos 10 2 1 sourcebias nbias vss vss
    sg13_hv_pmos 40 5 2 sourcebias sourcebias vcc vcc
    sg13_hv_pmos 40 5 3 fold2a sourcebias vcc vcc
    sg13_hv_pmos 40 5 3 fold2b sourcebias vcc vcc
    sg13_hv_pmos 50 0.5 1 mirror2 vcasp fold2a fold2a
    sg13_hv_pmos 50 0.5 1 cgate vcasp fold2b fold2b
    sg13_hv_nmos 60 4 1 mirror2 referenceinput mirrordrain vss
    sg13_hv_nmos 30 6 1 mirrordrain mirror2 vss vss
    sg13_hv_nmos 30 6 1 cgate mirror2 vss vss
    sg13_hv_pmos 4 1 6 detect vgref vcc vcc
    sg13_hv_pmos 1 0.45 1 detectb detect vcc vcc
    sg13_hv_nmos 0.5 0.45 1 detectb detect vss vss
    sg13_hv_pmos 1 0.45 1 restored detectb vcc vcc
    sg13_hv_nmos 0.5 0.45 1 restored detectb vss vss
    sg13_hv_pmos 1 0.45 1 readyb restored vdd vdd
    sg13_hv_nmos 0.5 0.45 1 readyb restored vss vss
    sg13_hv_pmos 2 0.45 1 ready readyb vdd vdd
    sg13_hv_nmos 1 0.45 1 ready readyb vss vss
}

# RESISTORS
# name, width, length, low end, high end
set resistors {
    feedarray 4 1.3 narray feed
    feedreplica 4 1.3 nreplica rbase
    target 1 23.8 vtarget vcc
    senseinput 1 0.9 senseinput collector
    referenceinput 1 0.9 referenceinput collector
    copyinput 1 0.9 copyinput cdrain
    readypull 0.5 200 vss detect
}

# R_REP AND R_REF
# Five equal units in one row, R_rep in the middle and the four R_ref units
# about it, with a dummy at each end.
set units {vss vss rref1 vref rref3 rref2 vss vrep rref2 rref1 vss rref3 vss vss}

# CHANNEL
set nets {vcc vdd vss vgref idac feed pd vrep vref ready collector rbase cgate cdrain sgate pgate refdrain nbias}
foreach {type width length count drain gate source bulk} $devices {
    foreach net [list $drain $gate $source $bulk] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
foreach {name width length low high} $resistors {
    foreach net [list $low $high] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
foreach net $units {
    if {$net ni $nets} {
        lappend nets $net
    }
}
set channel -6.0
set index 0
foreach net $nets {
    dict set channels $net [expr {$channel - $index * 0.8}]
    incr index
}
set floor [expr {$channel - $index * 0.8}]

# Device rows stand on both sides of the channel, the upper one upside down
# with its bulk lines above it and its own channel below it, so that the two
# rows' risers never meet. The arrays stand above.
set bulks {}
foreach {type width length count drain gate source bulk} $devices {
    if {$bulk ni $bulks} {
        lappend bulks $bulk
    }
}
set index 0
foreach net $nets {
    dict set uppers $net [expr {$channel + 2.0 + $index * 0.8}]
    incr index
}
set upper [expr {$channel + 7.0 + $index * 0.8}]
set index 0
foreach net $bulks {
    dict set above $net [expr {$upper + 60.0 + $index * 0.8}]
    dict set below $net [expr {$floor - 60.0 - $index * 0.8}]
    incr index
}
set base [expr {$upper + 66.0 + $index * 0.8}]

# REFERENCE AND REPLICA
# The reference group and the replica interleaved about one centre. Collector
# and base leave each cell on its own Metal1 tab to a Metal3 line a net above
# and below the row; the emitters share a Metal2 line along the row.
set pitchx 5.8
set pitchy 6.21
set columns 9
set rows 8
set role [centroid {reference 8 replica 64} $columns $rows $pitchx $pitchy]
set hbtnets {idac collector rbase vss}
set left -4.0
foreach net $hbtnets {
    dict set spines $net [expr {$left - [lsearch $hbtnets $net] * 1.0}]
}
set right [expr {($columns - 1) * $pitchx + 1.6}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$base + $row * $pitchy}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitchx}]
        place npn13G2 $x $y
        if {[dict get $role $column,$row] eq "reference"} {
            set top 2.5
            set bottom -2.5
        } else {
            set top 1.8
            set bottom -1.8
        }
        rect metal1 [expr {$x + 0.9}] [expr {$y + 1.02}] [expr {$x + 1.6}] [expr {$y + 1.26}]
        pad via1 [expr {$x + 1.4}] [expr {$y + 1.14}]
        rect metal2 [expr {$x + 1.2}] [expr {$y + 1.14}] [expr {$x + 1.6}] [expr {$y + $top}]
        pad via2 [expr {$x + 1.4}] [expr {$y + $top}]
        rect metal1 [expr {$x - 1.6}] [expr {$y - 1.25}] [expr {$x - 0.85}] [expr {$y - 1.01}]
        pad via1 [expr {$x - 1.4}] [expr {$y - 1.13}]
        rect metal2 [expr {$x - 1.6}] [expr {$y + $bottom}] [expr {$x - 1.2}] [expr {$y - 1.13}]
        pad via2 [expr {$x - 1.4}] [expr {$y + $bottom}]
    }
    foreach {net offset} {idac 2.5 collector 1.8 rbase -1.8 idac -2.5} {
        set line [expr {$y + $offset}]
        set spine [dict get $spines $net]
        rect metal3 [expr {$spine - 0.2}] [expr {$line - 0.2}] $right [expr {$line + 0.2}]
        pad via3 $spine $line
    }
    set spine [dict get $spines vss]
    rect metal2 [expr {$spine - 0.2}] [expr {$y - 0.3}] [expr {($columns - 1) * $pitchx + 0.925}] [expr {$y + 0.3}]
    stack $spine $y {via2 via3}
}
dict for {net x} $spines {
    rect metal4 [expr {$x - 0.2}] [expr {$floor - 0.2}] [expr {$x + 0.2}] [expr {$base + ($rows - 1) * $pitchy + 3.0}]
    pad via4 $x [dict get $channels $net]
}
set leftmost [tcl::mathfunc::min {*}[dict values $spines]]

# SENSE DEVICE AND COPY
# The 1:30 copy shares the sense device's array, dummies all round.
set sense [generate sg13_hv_pmos w 28 l 0.5 nf 1 guard 1]
set groups {
    sense 180 sgate collector
    copy 6 sgate cdrain
}
set spines [element_array $sense $groups 31 6 80 $base vcc $floor]
set zones [list [list [expr {[tcl::mathfunc::min {*}[dict values $spines]] - 1.0}] [expr {[tcl::mathfunc::max {*}[dict values $spines]] + 1.0}]]]
dict for {net x} $spines {
    pad via4 $x [dict get $channels $net]
}

# IREF COPY AND BIAS FEED
set unit [generate sg13_hv_pmos w 10 l 2 nf 1 guard 1]
set groups {
    refcopy 28 pgate refdrain
    biasfeed 8 pgate nbias
}
set spines [element_array $unit $groups 9 4 160 $base vcc $floor]
lappend zones [list [expr {[tcl::mathfunc::min {*}[dict values $spines]] - 1.0}] [expr {[tcl::mathfunc::max {*}[dict values $spines]] + 1.0}]]
dict for {net x} $spines {
    pad via4 $x [dict get $channels $net]
}

# DEVICE ROWS
# Wide devices are split into parallel copies of at most 50 um. The first
# millimetre of devices goes to the upper row and the rest to the lower row
# with the resistors and the capacitor. Both rows step over the arrays' spines.
proc clear {x span reach zones} {
    foreach zone $zones {
        lassign $zone start end
        if {$x + $span > $start && $x - $reach < $end} {
            set x [expr {$end + $reach}]
        }
    }
    return $x
}

set row [expr {$floor - 5.0}]
set x 2.0
set upperx 2.0
set used 0.0
foreach {type width length count drain gate source bulk} $devices {
    set total [expr {$width * $count}]
    set copies [expr {max($count, int(ceil($total / 50.0)))}]
    set span [expr {$copies * ($length + 8.0)}]
    set reach [expr {$length / 2.0 + 3.0}]
    if {$used < 1000.0} {
        set upperx [clear $upperx $span $reach $zones]
        set upperx [switch_device $type $total $length $copies $upperx $upper $uppers $above $drain $gate $source $bulk -1]
    } else {
        set x [clear $x $span $reach $zones]
        set x [switch_device $type $total $length $copies $x $row $channels $below $drain $gate $source $bulk]
    }
    set used [expr {$used + $span}]
}

foreach {name width length low high} $resistors {
    set x [clear $x [expr {$width + 4.0}] 1.0 $zones]
    set x [resistor rppd_$name $width $length $x $row $channels $low $high]
}
for {set index 0} {$index < [llength $units]} {incr index 2} {
    set x [clear $x 10.0 1.0 $zones]
    set x [resistor rppd_unit 6 34 $x $row $channels [lindex $units $index] [lindex $units $index+1]]
}

# COMPENSATION
# Top plate (cgate) out on TopMetal1 to the right, bottom plate (vss) out on
# Metal5 to the left, each down to a Metal4 riser.
set side 50.0
set capacitor [kit_pcell cmim cmim_compensation "w=${side}u l=${side}u"]
set x [clear [expr {$x + 4.0}] [expr {$side + 8.0}] 4.0 $zones]
set y [expr {$row - $side - 2.0}]
set middle [expr {$y + $side / 2}]
place $capacitor $x $y
rect metal5 [expr {$x - 3.0}] [expr {$middle - 1.0}] [expr {$x - 0.6}] [expr {$middle + 1.0}]
pad via4 [expr {$x - 2.5}] $middle
riser [expr {$x - 2.5}] $middle [dict get $channels vss]
rect metal6 [expr {$x + $side - 1.0}] [expr {$middle - 1.6}] [expr {$x + $side + 4.6}] [expr {$middle + 1.6}]
rect via5 [expr {$x + $side + 2.0}] [expr {$middle - 1.0}] [expr {$x + $side + 4.0}] [expr {$middle + 1.0}]
pad via4 [expr {$x + $side + 3.0}] $middle
riser [expr {$x + $side + 3.0}] $middle [dict get $channels cgate]
set edge [expr {max($x + $side + 7.0, $upperx)}]

# LINES
# Bottom lines reach the channel through their own Metal4 at the far left.
# Every line runs from its first via to its last, and a pin's on to the edge.
set start [expr {$leftmost - 2.0}]
set index 0
foreach bottoms [list $above $below] {
    dict for {net y} $bottoms {
        set x [expr {$start - $index * 1.0}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[dict get $channels $net] + 0.2}]
        pad via4 $x $y
        pad via4 $x [dict get $channels $net]
        incr index
    }
}

# The upper row's channel joins the main one at the far left
dict for {net y} $uppers {
    if {[info exists ::taps([format %.3f $y])]} {
        set x [expr {$start - $index * 1.0}]
        rect metal4 [expr {$x - 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2}] [expr {[dict get $channels $net] - 0.2}]
        pad via4 $x $y
        pad via4 $x [dict get $channels $net]
        incr index
    }
}

# SUBSTRATE TIE
set x [expr {$start - $index * 1.0}]
place ptap1 [expr {$x - 0.39}] [expr {$floor - 2.0}]
rect metal1 [expr {$x - 0.25}] [expr {$floor - 1.91}] [expr {$x + 0.25}] [expr {[dict get $channels vss] + 0.2}]
stack $x [dict get $channels vss] {via1 via2 via3 via4}

set ports {vcc vdd vss vgref idac feed pd vrep vref ready}
foreach bottoms [list $above $below $uppers] {
    dict for {net y} $bottoms {
        if {[info exists ::taps([format %.3f $y])]} {
            line $y
        }
    }
}
channel_lines $channels $ports $edge

finish bias_mirror
