source layout/draw.tcl
start bias_dac

# CHANNEL
# One Metal5 line a net between the arrays above and the switches below.
set nets {
    vcc vss iref vgref vgcell out diodedrain copydrain linefeed
    d0 d1 d2 d3 d4 half db0 db1 db2 db3 db4 halfb gate0 gate1 gate2 gate3 gate4 gateh
}
set channel -6.0
set index 0
foreach net $nets {
    dict set channels $net [expr {$channel - $index * 0.8}]
    incr index
}
set floor [expr {$channel - $index * 0.8}]

# MIRROR ELEMENTS
# The IREF diode, its line copy, the line device, the fixed cell and every
# bit cell use one 10u/2u element, in one array about a common centre.
set pmos [generate sg13_hv_pmos w 10 l 2 nf 1 guard 1]
set groups {
    diode 28 vgref diodedrain
    linecopy 86 vgref copydrain
    line 28 vgcell vgcell
    fixed 92 vgcell out
    cell0 4 gate0 out
    cell1 8 gate1 out
    cell2 16 gate2 out
    cell3 32 gate3 out
    cell4 64 gate4 out
    half 2 gateh out
}
set spines [element_array $pmos $groups 36 10 0 0 vcc $floor]
dict for {net x} $spines {
    pad via4 $x [dict get $channels $net]
}
set leftmost [tcl::mathfunc::min {*}[dict values $spines]]

# LINE SINK
# The NMOS diode and its copy, interleaved in their own array.
set nmos [generate sg13_hv_nmos w 10 l 2 nf 1 guard 1]
set groups {
    sinkdiode 24 linefeed linefeed
    sink 24 linefeed vgcell
}
set spines [element_array $nmos $groups 8 6 150 0 vss $floor]
dict for {net x} $spines {
    pad via4 $x [dict get $channels $net]
}

# SWITCHES
# Each bit cell's gate is switched between vgcell and vcc.
set bottom [expr {$floor - 60.0}]
set index 0
foreach net {vcc vss diodedrain copydrain} {
    dict set bottoms $net [expr {$bottom - $index * 0.8}]
    incr index
}
set row [expr {$floor - 5.0}]
set x 2.0
foreach {input inverse gate pass} {d0 db0 gate0 3 d1 db1 gate1 6 d2 db2 gate2 12 d3 db3 gate3 24 d4 db4 gate4 48 half halfb gateh 1.5} {
    set x [switch_device sg13_hv_pmos 1 0.45 1 $x $row $channels $bottoms $inverse $input vcc vcc]
    set x [switch_device sg13_hv_nmos 0.5 0.45 1 $x $row $channels $bottoms $inverse $input vss vss]
    set x [switch_device sg13_hv_nmos $pass 0.45 1 $x $row $channels $bottoms $gate $input vgcell vss]
    set x [switch_device sg13_hv_pmos 1 0.45 1 $x $row $channels $bottoms $gate $inverse vgcell vcc]
    set x [switch_device sg13_hv_pmos 1 0.45 1 $x $row $channels $bottoms $gate $input vcc vcc]
}

# CASCODES
# Each holds its mirror's drain one VSG above ground. Wide ones are drawn as
# parallel 40 um devices.
foreach {width drain source} {40 vgref diodedrain 120 linefeed copydrain} {
    set x [switch_device sg13_hv_pmos $width 1 [expr {$width / 40}] $x $row $channels $bottoms $drain vss $source $source]
}

# PIN RESISTOR
set resistor [kit_pcell rppd rppd_pin "w=1u l=1.65u b=0"]
place $resistor $x $row
foreach {end net offset} {-0.28 iref 1.4 1.93 vgref 0} {
    set px [expr {$x + 0.5}]
    set py [expr {$row + $end}]
    stack $px $py {via1 via2}
    riser $px $py [dict get $channels $net] $offset
}
set edge [expr {max($x + 4.0, 190.0)}]

# LINES
# Bottom lines reach the channel through their own Metal4 at the far left.
# Every line runs from its first via to its last, and a pin's on to the edge.
set start [expr {$leftmost - 2.0}]
set index 0
dict for {net y} $bottoms {
    set x [expr {$start - $index * 1.0}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[dict get $channels $net] + 0.2}]
    pad via4 $x $y
    pad via4 $x [dict get $channels $net]
    incr index
}

set ports {vcc vss iref vgref out d0 d1 d2 d3 d4 half}
dict for {net y} $bottoms {
    line $y
}
channel_lines $channels $ports $edge

finish bias_dac
