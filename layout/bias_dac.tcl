source layout/draw.tcl
start bias_dac

# FINGER ROW
# One generator device of 10 um fingers in one guard ring, its first strip at
# x. Fingers go in pairs about a shared drain, one pair to a role, with a
# dummy finger at each end. Sources, end strips and dummies sit on source.
# Each net of lines gets a Metal3 line across the row that reaches left to its
# spine. Returns the row pitch of coincident rings and the ring's right side.
proc finger_row {type width length roles gates drains source bulk lines x y spines} {
    set fingers [expr {2 * [llength $roles] + 2}]
    set device [generate $type w $width l $length nf $fingers guard 1]
    set unit [terminals $device]
    lassign [dict get $unit D0] first -
    lassign [dict get $unit S1] second -
    lassign [dict get $unit G0] - pady
    lassign [dict get $unit B] - ringy
    set pitch [expr {$second - $first}]
    place $device [expr {$x - $first}] $y

    set strips [list $source]
    set fingernets [list $source]
    foreach role $roles {
        lappend strips $source [dict get $drains $role]
        lappend fingernets [dict get $gates $role] [dict get $gates $role]
    }
    lappend strips $source $source
    lappend fingernets $source

    set last [expr {$x + $fingers * $pitch}]
    dict for {net offset} $lines {
        set line [expr {$y + $offset}]
        set spine [dict get $spines $net]
        rect metal3 [expr {$spine - 0.2}] [expr {$line - 0.2}] [expr {$last + 0.2}] [expr {$line + 0.2}]
        pad via3 $spine $line
    }

    set index 0
    foreach net $strips {
        pad via2 [expr {$x + $index * $pitch}] [expr {$y + [dict get $lines $net]}]
        incr index
    }

    # Each gate's two pads are joined over its finger on Metal2
    set index 0
    foreach net $fingernets {
        set gx [expr {$x + ($index + 0.5) * $pitch}]
        rect metal2 [expr {$gx - 0.1}] [expr {$y - $pady}] [expr {$gx + 0.1}] [expr {$y + $pady}]
        pad via2 $gx [expr {$y + [dict get $lines $net]}]
        incr index
    }

    # Bulk from the ring's left side
    stack [expr {$x - 0.71}] [expr {$y + [dict get $lines $bulk]}] {via1 via2}
    return [list [expr {-2 * $ringy}] [expr {$last + 0.51}]]
}

# Metal3 line offsets about a row centre, 0.7 um apart
proc row_lines {nets} {
    set lines {}
    set index 0
    foreach net $nets {
        dict set lines $net [expr {($index - ([llength $nets] - 1) / 2.0) * 0.7}]
        incr index
    }
    return $lines
}

# Metal4 spines 1 um apart, leftwards from x
proc spine_set {nets x} {
    set spines {}
    set index 0
    foreach net $nets {
        dict set spines $net [expr {$x - $index * 1.0}]
        incr index
    }
    return $spines
}

proc drop_spines {spines top channels} {
    dict for {net x} $spines {
        rect metal4 [expr {$x - 0.2}] [expr {[dict get $channels $net] - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        pad via4 $x [dict get $channels $net]
    }
}

# COMPACT SWITCH
# As switch_device, one copy below the row line, on a pitch of its ring and
# the three risers beside it. Neighbouring PMOS wells would stand closer than
# NW.b allows, so each is joined to the one before over the height they share.
proc compact_switch {type width length x row channels bottoms drain gate source bulk} {
    set def [generate $type w $width l $length nf 1 guard 1]
    set ports [terminals $def]
    lassign [dict get $ports D] drainx middle
    lassign [dict get $ports S] sourcex -
    lassign [dict get $ports G] gatex gatey
    set y [expr {$row - $gatey}]
    place $def $x $y
    set centre [expr {$y + $middle}]

    pad via2 [expr {$x + $drainx - 0.15}] $centre
    riser [expr {$x + $drainx - 0.15}] $centre [dict get $channels $drain] -0.45
    pad via2 [expr {$x + $sourcex + 0.15}] $centre
    riser [expr {$x + $sourcex + 0.15}] $centre [dict get $channels $source] 0.45

    set gx [expr {$x + $gatex}]
    set top [expr {$row + 1.0}]
    set low [expr {2 * $centre - $row}]
    rect metal2 [expr {$gx - 0.115}] $row [expr {$gx + 0.115}] $top
    rect metal2 [expr {$gx - 0.115}] [expr {$low - 0.65}] [expr {$gx + 0.115}] $low
    pad via2 $gx $top
    set line [dict get $channels $gate]
    rect metal3 [expr {$gx - 0.2}] $top [expr {$gx + 0.2}] $line
    stack $gx $line {via3 via4}

    set ring [expr {$x + $drainx - 0.51}]
    rect metal1 [expr {$ring - 1.1}] [expr {$centre - 0.2}] $ring [expr {$centre + 0.2}]
    stack [expr {$ring - 0.9}] $centre {via1 via2}
    riser [expr {$ring - 0.9}] $centre [dict get $bottoms $bulk]

    set well [expr {1.28 - $drainx}]
    set reach [expr {$width / 2.0 + 1.36}]
    if {$type eq "sg13_hv_pmos"} {
        if {$::well_end ne {}} {
            set bottom [expr {max($::well_floor, $centre - $reach)}]
            rect nwell $::well_end $bottom [expr {$x - $well}] [expr {$centre + $reach}]
        }
        set ::well_end [expr {$x + $well}]
        set ::well_floor [expr {$centre - $reach}]
    } else {
        set ::well_end {}
    }
    return [expr {$x + $sourcex - $drainx + 3.0}]
}

# CHANNEL
# One Metal5 line a net between the arrays above and the switches below
set nets {
    vcc vss vgref vgcell out copydrain linefeed
    d0 d1 d2 d3 d4 half db0 db1 db2 db3 db4 halfb gate0 gate1 gate2 gate3 gate4 gateh
}
set index 0
foreach net $nets {
    dict set channels $net [expr {-1.0 - $index * 0.7}]
    incr index
}
set floor [expr {-1.0 - $index * 0.7}]

# LINE SINK AND CASCODE
# The NMOS diode and its copy about one centre, low enough to overlap the
# channel's upper lines, which no gate riser reaches. The cascode has its own
# well on its source.
set sinkspines [spine_set {vss linefeed vgcell} 16.0]
set sinky 6.0
set sinkroles {sink sink diode sink sink diode sink sink}
lassign [finger_row sg13_hv_nmos 20 2 $sinkroles {diode linefeed sink linefeed} {diode linefeed sink vgcell} vss vss [row_lines {vss linefeed vgcell}] 19.06 $sinky $sinkspines] - sinkright
drop_spines $sinkspines [expr {$sinky + 1.0}] $channels

set cascodespines [spine_set {copydrain linefeed vss} [expr {$sinkright + 5.0}]]
lassign [finger_row sg13_hv_pmos 20 1 {cascode} {cascode vss} {cascode linefeed} copydrain copydrain [row_lines {copydrain linefeed vss}] [expr {$sinkright + 6.48}] $sinky $cascodespines] - cascoderight
drop_spines $cascodespines [expr {$sinky + 1.0}] $channels

# MIRROR ELEMENTS
# The line copy, the line device, the fixed cell and every bit cell as pairs
# of 10u/2u fingers about one centre. The end fingers of each row are dummies.
set groups {
    linecopy 14
    line 14
    fixed 48
    cell0 2
    cell1 4
    cell2 8
    cell3 16
    cell4 32
    half 1
}
set gates {linecopy vgref line vgcell fixed vgcell cell0 gate0 cell1 gate1 cell2 gate2 cell3 gate3 cell4 gate4 half gateh dummy vcc}
set drains {linecopy copydrain line vgcell fixed out cell0 out cell1 out cell2 out cell3 out cell4 out half out dummy vcc}
set columns 28
set rows 5
set pitch 11.18
set role [centroid $groups $columns $rows 4.76 $pitch]
set arraynets {vcc out vgcell copydrain vgref gate0 gate1 gate2 gate3 gate4 gateh}
set arraylines [row_lines $arraynets]
set arrayspines [spine_set $arraynets 11.0]
set arrayy [expr {$sinky + 19.2}]
for {set row 0} {$row < $rows} {incr row} {
    set roles {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend roles [dict get $role $column,$row]
    }
    set y [expr {$arrayy + $row * $pitch}]
    lassign [finger_row sg13_hv_pmos 10 2 $roles $gates $drains vcc vcc $arraylines 15.0 $y $arrayspines] pitch arrayright
}
drop_spines $arrayspines [expr {$y + 4.0}] $channels

# SWITCHES
# Each bit cell's gate is switched between vgcell and vcc. Wide pass devices
# are split into 12 um copies to keep the row low. The row starts right of
# the spines and steps over the cascode's.
set devices {}
foreach {input inverse gate pass} {d0 db0 gate0 3 d1 db1 gate1 6 d2 db2 gate2 12 d3 db3 gate3 24 d4 db4 gate4 48 half halfb gateh 1.5} {
    lappend devices [list sg13_hv_pmos 1 $inverse $input vcc vcc]
    lappend devices [list sg13_hv_nmos 0.5 $inverse $input vss vss]
    set copies [expr {max(1, int($pass / 12))}]
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend devices [list sg13_hv_nmos [expr {$pass / $copies}] $gate $input vgcell vss]
    }
    lappend devices [list sg13_hv_pmos 1 $gate $inverse vgcell vcc]
    lappend devices [list sg13_hv_pmos [expr {max(1, $pass / 4.0)}] $gate $input vcc vcc]
}

set row [expr {$floor - 0.5}]
set bottom [expr {$row - 14.5}]
set index 0
foreach net {vcc vss} {
    dict set bottoms $net [expr {$bottom - $index * 0.8}]
    incr index
}
set keepout [lsort -real [dict values $cascodespines]]
set low [expr {[lindex $keepout 0] - 0.45}]
set high [expr {[lindex $keepout end] + 0.45}]
set well_end {}
set x 19.5
foreach device $devices {
    lassign $device type width drain gate source bulk
    if {$x + 1.215 > $low && $x - 2.025 < $high} {
        set x [expr {$high + 2.025}]
    }
    set x [compact_switch $type $width 0.45 $x $row $channels $bottoms $drain $gate $source $bulk]
}
set edge [expr {max($x, $arrayright, $cascoderight) + 1.0}]

# LINES
# Bulk lines reach the channel through their own Metal4 at the far left
set index 0
dict for {net y} $bottoms {
    set x [expr {-1.0 - $index * 1.0}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[dict get $channels $net] + 0.2}]
    pad via4 $x $y
    pad via4 $x [dict get $channels $net]
    incr index
}
dict for {net y} $bottoms {
    line $y
}
channel_lines $channels {vcc vss vgref out d0 d1 d2 d3 d4 half} $edge

finish bias_dac
