source layout/draw.tcl
read_kit
start bias_mirror

# ROW DEVICES
# A row holds multi-finger PCells side by side, tops aligned. A device is
# {type w l stripes gates bulk}, with the net of every diffusion stripe from
# the left and of every finger. Gate nets get Metal3 lines above the row,
# stripe and bulk nets lines across the fingers where the row's narrowest
# device leaves room, else below the row. A line reaches its net's Metal4
# spine at the column's left edge. Metal5 lines keep the wider pitch.
set pitch 0.6
set wide 0.8
set gap 2.0

proc device_cell {type w l nf} {
    set key $type/$w/$l/$nf
    if {![info exists ::devicecells($key)]} {
        set ::devicecells($key) [generate $type w $w l $l nf $nf guard 1]
    }
    return $::devicecells($key)
}

# First stripe x, stripe pitch, gate pad y and ring half height
proc shape {def} {
    set ports [terminals $def]
    set first [expr {[dict exists $ports D0] ? "D0" : "D"}]
    set second [expr {[dict exists $ports S1] ? "S1" : "S"}]
    set gate [expr {[dict exists $ports G0] ? "G0" : "G"}]
    lassign [dict get $ports $first] x0 -
    lassign [dict get $ports $second] x1 -
    lassign [dict get $ports $gate] - gatey
    lassign [dict get $ports B] - ringy
    return [list $x0 [expr {$x1 - $x0}] $gatey [expr {-$ringy}]]
}

proc add_net {list net} {
    upvar $list nets
    if {$net ni $nets} {
        lappend nets $net
    }
}

# A net that has lines in both zones of a row is listed twice
proc item_nets {item} {
    set nets {}
    set above {}
    set body {}
    switch [lindex $item 0] {
        row {
            foreach device [lindex $item 1] {
                if {[lindex $device 0] eq "rppd"} {
                    lassign $device - - - - low high
                    add_net body $low
                    add_net above $high
                } else {
                    lassign $device - - - stripes gates bulk
                    foreach net $gates {
                        add_net above $net
                    }
                    foreach net [concat $stripes [list $bulk]] {
                        add_net body $net
                    }
                }
            }
            set nets [concat $above $body]
        }
        hbt {
            set nets {idac collector rbase vss}
        }
        switch {
            foreach device [lindex $item 1] {
                lassign $device - - - - drain gate source bulk
                foreach net [list $drain $gate $source] {
                    add_net above $net
                }
                add_net body $bulk
            }
            set nets [concat $above $body]
        }
    }
    return $nets
}

# Via3 at a spine, remembered so that the spine can be cut to length
proc tap {net x y} {
    pad via3 $x $y
    lappend ::reach($::column,$net) $y
}

proc draw_lines {lines reach spines} {
    dict for {net y} $lines {
        set xs [dict get $reach $net]
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
            tap $net [dict get $spines $net] $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
}

proc row {devices x top spines} {
    global pitch gap

    # Shapes and places
    set placed {}
    set cursor $x
    set gatenets {}
    set bodynets {}
    set tallest 0.0
    foreach device $devices {
        if {[lindex $device 0] eq "rppd"} {
            lassign $device - name w l low high
            set cell [kit_pcell rppd rppd_$name "w=${w}u l=${l}u b=0"]
            lappend placed [list rppd $cell $cursor $w $l $low $high]
            add_net gatenets $high
            add_net bodynets $low
            set tallest [expr {max($tallest, $l / 2.0 + 0.6)}]
            set cursor [expr {$cursor + $w + 1.0 + $gap}]
            continue
        }
        lassign $device type w l stripes gates bulk
        set def [device_cell $type $w $l [llength $gates]]
        lassign [shape $def] x0 step gatey ring
        set extent [expr {$type eq "sg13_hv_pmos" ? 0.77 : 0.46}]
        set half [expr {-$x0 + 0.51 + $extent}]
        lappend placed [list mos $def [expr {$cursor + $half}] $w $x0 $step $gatey $ring $extent $stripes $gates $bulk]
        foreach net $gates {
            add_net gatenets $net
        }
        add_net bodynets $bulk
        foreach net $stripes {
            add_net bodynets $net
        }
        set tallest [expr {max($tallest, $ring)}]
        set cursor [expr {$cursor + 2 * $half + $gap}]
    }
    set right [expr {$cursor - $gap}]

    # Gate lines above the rings, body lines inside or below
    set ringtop [expr {$top - 0.9 - [llength $gatenets] * $pitch}]
    set index 0
    set lines {}
    foreach net $gatenets {
        dict set gatelines $net [expr {$ringtop + 0.5 + $index * $pitch}]
        incr index
    }
    set narrowest 1e9
    set mos 1
    foreach entry $placed {
        if {[lindex $entry 0] eq "rppd"} {
            set mos 0
        } else {
            set narrowest [expr {min($narrowest, [lindex $entry 3])}]
        }
    }
    set inside [expr {$mos && $narrowest >= ([llength $bodynets] + 1) * $pitch + 1.0}]
    set index 0
    foreach net $bodynets {
        if {$inside} {
            dict set bodylines $net [expr {$ringtop - 1.3 - $index * $pitch}]
        } else {
            dict set bodylines $net [expr {$ringtop - 2 * $tallest - 0.6 - $index * $pitch}]
        }
        incr index
    }
    if {$inside} {
        set bottom [expr {$ringtop - 2 * $tallest - 1.0}]
    } else {
        set bottom [expr {$ringtop - 2 * $tallest - 0.6 - ([llength $bodynets] - 1) * $pitch - 0.6}]
    }
    set gatereach {}
    set bodyreach {}
    foreach net $gatenets {
        dict set gatereach $net {}
    }
    foreach net $bodynets {
        dict set bodyreach $net {}
    }

    foreach entry $placed {
        if {[lindex $entry 0] eq "rppd"} {
            lassign $entry - cell rx w l low high
            set ry [expr {$ringtop - 0.5 - $l}]
            place $cell $rx $ry
            set middle [expr {$rx + $w / 2.0}]
            foreach {end net lines reach} [list [expr {$ry + $l + 0.28}] $high $gatelines gatereach [expr {$ry - 0.28}] $low $bodylines bodyreach] {
                set line [dict get $lines $net]
                pad via1 $middle $end
                rect metal2 [expr {$middle - 0.2}] [expr {min($end, $line)}] [expr {$middle + 0.2}] [expr {max($end, $line)}]
                pad via2 $middle $line
                dict lappend $reach $net $middle
            }
            continue
        }
        lassign $entry - def cx w x0 step gatey ring extent stripes gates bulk
        set cy [expr {$ringtop - $ring}]
        place $def $cx $cy

        # Gate pads rise on Metal2 to their lines
        set finger 0
        foreach net $gates {
            set gx [expr {$cx + $x0 + ($finger + 0.5) * $step}]
            set line [dict get $gatelines $net]
            rect metal2 [expr {$gx - 0.14}] [expr {$cy + $gatey - 0.1}] [expr {$gx + 0.14}] $line
            pad via2 $gx $line
            if {$step < 1.3} {
                # The lower pad gets a stub to reach the least Metal2 area
                set low [expr {$cy - $gatey}]
                rect metal2 [expr {$gx - 0.14}] [expr {$low - 0.65}] [expr {$gx + 0.14}] [expr {$low + 0.1}]
            }
            dict lappend gatereach $net $gx
            incr finger
        }

        # Stripes drop on Metal2 unless their lines cross them
        set index 0
        foreach net $stripes {
            set sx [expr {$cx + $x0 + $index * $step}]
            set line [dict get $bodylines $net]
            if {!$inside} {
                rect metal2 [expr {$sx - 0.1}] $line [expr {$sx + 0.1}] [expr {$cy - $w / 2.0 + min(0.2, $w / 2.0)}]
            }
            pad via2 $sx $line
            dict lappend bodyreach $net $sx
            incr index
        }

        # Ring from its lower left corner
        set ringx [expr {$cx + $x0 - 0.71}]
        set line [dict get $bodylines $bulk]
        if {$inside} {
            stack $ringx $line {via1 via2}
        } else {
            pad via1 $ringx [expr {$cy - $ring}]
            rect metal2 [expr {$ringx - 0.2}] $line [expr {$ringx + 0.2}] [expr {$cy - $ring}]
            pad via2 $ringx $line
        }
        dict lappend bodyreach $bulk $ringx
    }

    draw_lines $gatelines $gatereach $spines
    draw_lines $bodylines $bodyreach $spines
    return [list $right $bottom]
}

# SWITCH ROWS
# Small devices with short gates go through switch_device, with local Metal5
# lines above them for drain, gate and source and below them for the bulk,
# each joined to its spine by a Metal4 via.
proc switch_row {devices x top spines} {
    global wide
    set nets {}
    set bulks {}
    set depth 0.0
    foreach device $devices {
        lassign $device type w l copies drain gate source bulk
        foreach net [list $drain $gate $source] {
            add_net nets $net
        }
        add_net bulks $bulk
        set ports [terminals [generate $type w [expr {$w / $copies}] l $l nf 1 guard 1]]
        set depth [expr {max($depth, [lindex [dict get $ports G] 1] - [lindex [dict get $ports B] 1])}]
    }
    set index 0
    foreach net $nets {
        dict set lines $net [expr {$top - 0.6 - $index * $wide}]
        incr index
    }
    set row [expr {$top - 0.6 - $index * $wide - 1.6}]
    set index 0
    foreach net $bulks {
        dict set bottoms $net [expr {$row - $depth - 1.6 - $index * $wide}]
        incr index
    }
    set cursor [expr {$x + 2.0}]
    foreach device $devices {
        lassign $device type w l copies drain gate source bulk
        set cursor [switch_device $type $w $l $copies $cursor $row $lines $bottoms $drain $gate $source $bulk]
    }
    foreach set [list $lines $bottoms] {
        dict for {net y} $set {
            if {[dict exists $spines $net]} {
                pad via4 [dict get $spines $net] $y
                lappend ::reach($::column,$net) $y
            }
            lappend ::locallines $y
        }
    }
    return [list [expr {$cursor - 5.0}] [expr {$row - $depth - 1.6 - ($index - 1) * $wide - 0.8}]]
}

# REFERENCE AND REPLICA
# The reference group and the replica interleaved about one centre. Collector
# and base leave each cell on its own Metal1 tab to a Metal3 line a net above
# and below the row; the emitters share a Metal2 line along the row.
proc hbt_array {x top spines} {
    set pitchx 5.8
    set pitchy 6.21
    set columns 9
    set rows 8
    set role [centroid {reference 8 replica 64} $columns $rows $pitchx $pitchy]
    set x0 [expr {$x + 3.0}]
    set right [expr {$x0 + ($columns - 1) * $pitchx + 1.6}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$top - 3.5 - $row * $pitchy}]
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$x0 + $column * $pitchx}]
            place npn13G2 $cx $y
            if {[dict get $role $column,$row] eq "reference"} {
                set high 2.5
                set low -2.5
            } else {
                set high 1.8
                set low -1.8
            }
            rect metal1 [expr {$cx + 0.9}] [expr {$y + 1.02}] [expr {$cx + 1.6}] [expr {$y + 1.26}]
            pad via1 [expr {$cx + 1.4}] [expr {$y + 1.14}]
            rect metal2 [expr {$cx + 1.2}] [expr {$y + 1.14}] [expr {$cx + 1.6}] [expr {$y + $high}]
            pad via2 [expr {$cx + 1.4}] [expr {$y + $high}]
            rect metal1 [expr {$cx - 1.6}] [expr {$y - 1.25}] [expr {$cx - 0.85}] [expr {$y - 1.01}]
            pad via1 [expr {$cx - 1.4}] [expr {$y - 1.13}]
            rect metal2 [expr {$cx - 1.6}] [expr {$y + $low}] [expr {$cx - 1.2}] [expr {$y - 1.13}]
            pad via2 [expr {$cx - 1.4}] [expr {$y + $low}]
        }
        foreach {net offset} {idac 2.5 collector 1.8 rbase -1.8 idac -2.5} {
            set line [expr {$y + $offset}]
            set spine [dict get $spines $net]
            rect metal3 [expr {$spine - 0.2}] [expr {$line - 0.2}] $right [expr {$line + 0.2}]
            tap $net $spine $line
        }
        set spine [dict get $spines vss]
        rect metal2 [expr {$spine - 0.2}] [expr {$y - 0.3}] [expr {$x0 + ($columns - 1) * $pitchx + 0.925}] [expr {$y + 0.3}]
        pad via2 $spine $y
        tap vss $spine $y
    }
    return [list [expr {$right + 1.5}] [expr {$top - 3.5 - ($rows - 1) * $pitchy - 3.5}]]
}

# SENSE DEVICE AND COPY
# Three rows of 62 fingers, 28u/0.5u each, drains shared by finger pairs and a
# dummy finger at each end. The copy's three pairs stand in the middle column,
# one in each row.
proc sense_row {copy} {
    set stripes {vcc vcc}
    set gates {vcc}
    for {set pair 0} {$pair < 31} {incr pair} {
        lappend stripes [expr {$pair == 15 && $copy ? "cdrain" : "collector"}] vcc
        lappend gates sgate sgate
    }
    lappend stripes vcc
    lappend gates vcc
    return [list sg13_hv_pmos 28 0.5 $stripes $gates vcc]
}

# IREF DIODE AND COPY
# Eight 35u/2u fingers each, in pairs ordered diode, copy, copy, diode about
# the row's centre, a dummy finger at each end.
proc reference_row {} {
    set stripes {vcc vcc}
    set gates {vcc}
    foreach kind {diode copy copy diode diode copy copy diode} {
        if {$kind eq "diode"} {
            lappend stripes diodedrain vcc
            lappend gates vgref vgref
        } else {
            lappend stripes refdrain vcc
            lappend gates pgate pgate
        }
    }
    lappend stripes vcc
    lappend gates vcc
    return [list sg13_hv_pmos 35 2 $stripes $gates vcc]
}

# Plain multi-finger device: drains on even stripes, sources on odd
proc plain {type w l nf drain gate source bulk} {
    set stripes {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend stripes [expr {$index % 2 ? $source : $drain}]
    }
    for {set index 0} {$index < $nf} {incr index} {
        lappend gates $gate
    }
    return [list $type $w $l $stripes $gates $bulk]
}

# R_REP AND R_REF
# Five units in one row, R_rep in the middle and the four R_ref units about
# it, with a dummy at each end. R_rep is 0.2 um longer, which centres the trim.
set units {}
foreach {name low high} {dummy vss vss ref3 vss rref3 ref1 rref1 vref rep vss vrep ref2 rref2 rref1 ref4 rref3 rref2 dummy vss vss} {
    if {$name eq "rep"} {
        lappend units [list rppd rep 6 34.2 $low $high]
    } else {
        lappend units [list rppd unit 6 34 $low $high]
    }
}

# FLOORPLAN
# Columns from the west edge, which faces the array: the replica and reference
# group first, then the mirrors, the amplifiers and the biases.
# The second amplifier's 200u/10u input pair stands as a cross-coupled quad,
# each half four 25 um fingers in its own ring: the halves of a side sit
# diagonally about the pair's centre, and no part of their N+ diffusion lies
# more than 20 um from a substrate tie (LU.b).
set columns [list \
    [list \
        [list hbt] \
        [list row [list [plain sg13_hv_pmos 50 0.45 32 nreplica pd idac idac] [plain sg13_hv_pmos 50 0.45 32 narray vss idac idac]]] \
        [list row $units] \
        [list switch [list {sg13_hv_nmos 2 0.45 1 rbase pd vss vss} {sg13_hv_pmos 1 0.45 1 sgate pdb vcc vcc} {sg13_hv_pmos 1 0.45 1 cgate pdb vcc vcc} {sg13_hv_pmos 1 0.45 1 collector pdb vcc vcc} \
            {sg13_hv_pmos 1 0.45 1 cdrain pdb vcc vcc} {sg13_hv_pmos 1 0.45 1 pdb pd vcc vcc} {sg13_hv_nmos 0.5 0.45 1 pdb pd vss vss}]] \
    ] \
    [list \
        [list row [list [sense_row 1]]] \
        [list row [list [sense_row 1]]] \
        [list row [list [sense_row 1]]] \
        [list row [list [reference_row] [plain sg13_hv_pmos 20 1 2 vgref vss diodedrain diodedrain] [plain sg13_hv_pmos 20 1 2 vref vss refdrain refdrain]]] \
        [list row [list {rppd feedreplica 4 1.3 rbase nreplica} {rppd feedarray 4 1.3 feed narray} {rppd senseinput 1 0.9 senseinput collector} {rppd referenceinput 1 0.9 referenceinput collector} \
            {rppd copyinput 1 0.9 copyinput cdrain} {rppd pin 1 1.65 iref vgref} {rppd target 1 23.8 vtarget vcc} \
            {rppd readypull0 0.5 25 ready1 detect} {rppd readypull1 0.5 25 ready1 ready2} {rppd readypull2 0.5 25 ready3 ready2} {rppd readypull3 0.5 25 ready3 ready4} \
            {rppd readypull4 0.5 25 ready5 ready4} {rppd readypull5 0.5 25 ready5 ready6} {rppd readypull6 0.5 25 ready7 ready6} {rppd readypull7 0.5 25 ready7 vss}]] \
    ] \
    [list \
        [list row [list [plain sg13_hv_pmos 40 5 3 fold2a sourcebias vcc vcc] [plain sg13_hv_pmos 40 5 3 fold2b sourcebias vcc vcc] [plain sg13_hv_pmos 40 5 2 sourcebias sourcebias vcc vcc] \
            [plain sg13_hv_pmos 25 0.5 2 mirror2 vcasp fold2a fold2a] [plain sg13_hv_pmos 25 0.5 2 cgate vcasp fold2b fold2b]]] \
        [list row [list [plain sg13_hv_nmos 30 4 4 mirror1 mirror1 vss vss] [plain sg13_hv_nmos 30 4 4 sgate mirror1 vss vss]]] \
        [list row [list [plain sg13_hv_nmos 20 2 6 fold1a senseinput tail1 vss] [plain sg13_hv_nmos 20 2 6 fold1b vtarget tail1 vss] [plain sg13_hv_nmos 15 2 4 tail1 nbias vss vss] [plain sg13_hv_pmos 25 1 2 foldbias foldbias vcc vcc]]] \
        [list row [list [plain sg13_hv_pmos 50 1 6 fold1a foldbias vcc vcc] [plain sg13_hv_pmos 50 1 6 fold1b foldbias vcc vcc] [plain sg13_hv_pmos 50 0.5 6 mirror1 vcasp fold1a fold1a] [plain sg13_hv_pmos 50 0.5 6 sgate vcasp fold1b fold1b]]] \
    ] \
    [list \
        [list row [list [plain sg13_hv_nmos 25 10 4 fold2a referenceinput tail2 vss] [plain sg13_hv_nmos 25 10 4 fold2b copyinput tail2 vss]]] \
        [list row [list [plain sg13_hv_nmos 25 10 4 fold2b copyinput tail2 vss] [plain sg13_hv_nmos 25 10 4 fold2a referenceinput tail2 vss]]] \
        [list row [list [plain sg13_hv_nmos 30 4 2 mirror2 referenceinput mirrordrain vss] [plain sg13_hv_nmos 30 6 1 mirrordrain mirror2 vss vss] [plain sg13_hv_nmos 30 6 1 cgate mirror2 vss vss] \
            [plain sg13_hv_nmos 10 2 2 tail2 nbias vss vss] [plain sg13_hv_nmos 10 2 1 sourcebias nbias vss vss] [plain sg13_hv_nmos 10 2 1 foldbias nbias vss vss] \
            [plain sg13_hv_nmos 10 2 1 nbias nbias vss vss] [plain sg13_hv_nmos 10 8 1 vcasp nbias vss vss] [plain sg13_hv_nmos 10 2 1 vtarget nbias vss vss]]] \
        [list row [list [plain sg13_hv_pmos 25 0.5 16 vrep cgate cdrain cdrain] [plain sg13_hv_pmos 20 2 4 nbias pgate vcc vcc]]] \
        [list switch [list {sg13_hv_nmos 20 0.45 2 pgate pdb vgref vss} {sg13_hv_pmos 1 0.45 1 pgate pd vgref vcc} \
            {sg13_hv_pmos 1 0.45 1 pgate pdb vcc vcc} {sg13_hv_nmos 1 0.45 1 nbias pd vss vss} {sg13_hv_pmos 1 0.45 1 sourcebias pdb vcc vcc} {sg13_hv_pmos 1 0.45 1 foldbias pdb vcc vcc} \
            {sg13_hv_pmos 2 1 1 vcasp vcasp vcc vcc} {sg13_hv_pmos 24 1 2 detect vgref vcc vcc}]] \
        [list switch [list {sg13_hv_pmos 1 0.45 1 detectb detect vcc vcc} {sg13_hv_nmos 0.5 0.45 1 detectb detect vss vss} {sg13_hv_pmos 1 0.45 1 restored detectb vcc vcc} {sg13_hv_nmos 0.5 0.45 1 restored detectb vss vss} \
            {sg13_hv_pmos 1 0.45 1 readyb restored vdd vdd} {sg13_hv_nmos 0.5 0.45 1 readyb restored vss vss} {sg13_hv_pmos 2 0.45 1 ready readyb vdd vdd} {sg13_hv_nmos 1 0.45 1 ready readyb vss vss}]] \
    ] \
]

# CHANNEL
# Nets that leave their column, and every port, get a Metal5 line over the
# top of the block.
set ports {vcc vdd vss iref vgref idac feed pd vrep vref ready}
set users {}
set rowcounts {}
foreach items $columns {
    set nets {}
    set counts {}
    foreach item $items {
        foreach net [item_nets $item] {
            add_net nets $net
            dict lappend counts $net 1
        }
    }
    lappend rowcounts $counts
    foreach net $nets {
        dict lappend users $net 1
    }
}
set channelnets {}
foreach net [concat $ports cgate] {
    add_net channelnets $net
}
dict for {net count} $users {
    if {[llength $count] > 1} {
        add_net channelnets $net
    }
}
# A net that stays in one row of one column needs no spine
set columnnets {}
foreach counts $rowcounts {
    set nets {}
    dict for {net count} $counts {
        if {[llength $count] > 1 || $net in $channelnets} {
            lappend nets $net
        }
    }
    lappend columnnets $nets
}
set top 0.0
set index 0
foreach net $channelnets {
    dict set channels $net [expr {$top - 1.0 - $index * $wide}]
    incr index
}

# COLUMNS
set ::locallines {}
set x 0.0
set column 0
foreach items $columns nets $columnnets {
    set spines {}
    set index 0
    foreach net $nets {
        dict set spines $net [expr {$x + 0.4 + $index * 0.65}]
        incr index
    }
    set start [expr {$x + 0.4 + $index * 0.65 + 0.6}]
    set y $top
    set right $start
    foreach item $items {
        if {[lindex $item 0] eq "hbt"} {
            lassign [hbt_array $start $y $spines] edge y
        } elseif {[lindex $item 0] eq "switch"} {
            lassign [switch_row [lindex $item 1] $start $y $spines] edge y
        } else {
            lassign [row [lindex $item 1] $start $y $spines] edge y
        }
        set right [expr {max($right, $edge)}]
        set y [expr {$y - 1.5}]
    }

    # Spines from the channel, or between their own taps
    dict for {net sx} $spines {
        set spots $::reach($column,$net)
        set low [tcl::mathfunc::min {*}$spots]
        set high [tcl::mathfunc::max {*}$spots]
        if {[dict exists $channels $net]} {
            set line [dict get $channels $net]
            pad via4 $sx $line
            set low [expr {min($low, $line)}]
            set high [expr {max($high, $line)}]
        }
        rect metal4 [expr {$sx - 0.2}] [expr {$low - 0.2}] [expr {$sx + 0.2}] [expr {$high + 0.2}]
    }
    lappend columnright $right
    set x [expr {$right + 2.5}]
    incr column
}
set edge [expr {$x - 2.0}]

# COMPENSATION
# Over the amplifier column, below the channel. The bottom plate (vss) takes a
# Metal4 run up to the channel from under its left edge; the top plate (cgate)
# leaves on TopMetal1 to the right and drops to its own run.
set side 50.0
set capacitor [kit_pcell cmim cmim_compensation "w=${side}u l=${side}u"]
set cx [expr {[lindex $columnright 2] - $side - 6.0}]
set cy [expr {[dict get $channels [lindex $channelnets end]] - 3.0 - $side}]
set middle [expr {$cy + $side / 2}]
place $capacitor $cx $cy
set run [expr {$cx + 2.0}]
pad via4 $run $middle
rect metal4 [expr {$run - 0.2}] [expr {$middle - 0.2}] [expr {$run + 0.2}] [expr {[dict get $channels vss] + 0.2}]
pad via4 $run [dict get $channels vss]
rect metal6 [expr {$cx + $side - 1.0}] [expr {$middle - 1.6}] [expr {$cx + $side + 4.6}] [expr {$middle + 1.6}]
rect via5 [expr {$cx + $side + 2.0}] [expr {$middle - 1.0}] [expr {$cx + $side + 4.0}] [expr {$middle + 1.0}]
set run [expr {$cx + $side + 3.0}]
pad via4 $run $middle
rect metal4 [expr {$run - 0.2}] [expr {$middle - 0.2}] [expr {$run + 0.2}] [expr {[dict get $channels cgate] + 0.2}]
pad via4 $run [dict get $channels cgate]

# LINES
foreach y $::locallines {
    line $y
}
channel_lines $channels $ports $edge

finish bias_mirror
