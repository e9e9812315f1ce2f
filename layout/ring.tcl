# Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# Environment: RING_NETLIST (circuit/ring.sp), RING_OUT (build/layout).

set netlist [expr {[info exists env(RING_NETLIST)] ? $env(RING_NETLIST) : "circuit/ring.sp"}]
set out_dir [expr {[info exists env(RING_OUT)] ? $env(RING_OUT) : "build/layout"}]
file mkdir $out_dir

drc off
tech unlock *
units internal
snap internal

# GRID
# Coordinates below are in um; Magic's internal unit is 5 nm.
proc u {value} { return [expr {int(round($value / 0.005))}] }

# A device is drawn in its own frame, moved by (frame_x, frame_y) and mirrored in y when frame_flip is -1.
set frame_x 0.0
set frame_y 0.0
set frame_flip 1
proc frame {x y flip} { set ::frame_x $x; set ::frame_y $y; set ::frame_flip $flip }
proc to_cell {point} {
    lassign $point x y
    return [list [expr {$::frame_x + $x}] [expr {$::frame_y + $::frame_flip * $y}]]
}
proc rect {layer x0 y0 x1 y1} {
    lassign [to_cell [list $x0 $y0]] x0 y0
    lassign [to_cell [list $x1 $y1]] x1 y1
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}
proc pin {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# NETLIST
# Every MOSFET of every subcircuit in the ring file, with its nets and sizes, and the instances of ring_stage.
proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    set instances [dict create]
    set caps [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set current [lindex $fields 1]
            dict set devices $current {}
            dict set instances $current {}
            dict set caps $current {}
            dict set ports $current [lrange $fields 2 end]
            continue
        }
        if {$head eq ".ends"} { set current ""; continue }
        if {$current eq "" || [string index $head 0] ne "x"} continue
        set model ""
        set nets {}
        set params [dict create]
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set params $key $value
            } elseif {$model eq ""} {
                lappend nets $field
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[string match "sky130_fd_pr__cap_mim_m3_1" $model]} {
            dict lappend caps $current [dict create name $head top [lindex $nets 0] bottom [lindex $nets 1] \
                w [dict get $params w] l [dict get $params l]]
        } elseif {[string match "sky130_fd_pr__*fet_01v8" $model]} {
            set type [expr {[string match "*pfet*" $model] ? "p" : "n"}]
            dict lappend devices $current [dict create name $head type $type d [lindex $nets 0] \
                g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3] \
                w [dict get $params w] l [dict get $params l]]
        } else {
            dict lappend instances $current [dict create name $head model $model nets $nets]
        }
    }
    return [list $devices $instances $ports $caps]
}

# DEVICE
# One MOSFET with vertical gate fingers joined by a poly bar above the diffusion. Sources join in a metal1
# bar below, drains in a metal1 bar above the poly bar, and the gate leaves through a contact to the
# right. Returns the via1 points of s, d and g and the right edge. Every finger pitch keeps 60 nm from
# contact to gate.
proc fingers {w l} {
    # fewest fingers of 4 um or less whose width stays on the 5 nm grid
    set grid [expr {int(round($w * 200))}]
    for {set count [expr {max(1, int(ceil($w / 4.0 - 1e-9)))}]} {$count <= $grid} {incr count} {
        if {$grid % $count == 0 && $w / $count >= 0.42 - 1e-9} { return $count }
    }
    error "no finger count for a width of $w um"
}

proc device {dev x} {
    set type [dict get $dev type]
    set w [expr {double([dict get $dev w])}]
    set l [expr {double([dict get $dev l])}]
    set nf [fingers $w $l]
    set wf [expr {round($w / $nf / 0.005) * 0.005}]
    if {abs($wf * $nf - $w) > 0.006} { error "[dict get $dev name]: $w um does not split into $nf fingers" }
    set pitch [expr {$l + 0.29}]
    set right [expr {$x + 0.29 + $nf * $pitch}]
    set diff [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}]
    set contact [expr {$type eq "n" ? "ndcontact" : "pdcontact"}]

    rect $diff $x 0 $right $wf
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + 0.29 + $i * $pitch}]
        rect polysilicon $gx -0.13 [expr {$gx + $l}] [expr {$wf + 0.2}]
    }
    set top [expr {$wf + 0.88}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + $j * $pitch + 0.06}]
        rect $contact $cx 0.06 [expr {$cx + 0.17}] [expr {$wf - 0.06}]
        rect locali $cx -0.02 [expr {$cx + 0.17}] [expr {$wf + 0.02}]
        rect viali $cx 0.06 [expr {$cx + 0.17}] [expr {$wf - 0.06}]
        if {$j % 2 == 0} {
            rect metal1 [expr {$cx - 0.03}] -0.45 [expr {$cx + 0.2}] $wf
        } else {
            rect metal1 [expr {$cx - 0.03}] 0 [expr {$cx + 0.2}] $top
        }
    }

    # sources below
    set last_source [expr {$x + 2 * ($nf / 2) * $pitch + 0.26}]
    rect metal1 [expr {$x - 0.1}] -0.45 [expr {max($last_source, $x + 0.4)}] -0.17
    set source [list [expr {$x + 0.1}] -0.31]

    # drains above the gate bar
    set first_drain [expr {$x + $pitch + 0.145}]
    set last_drain [expr {$x + (2 * (($nf - 1) / 2) + 1) * $pitch + 0.26}]
    rect metal1 [expr {$first_drain - 0.16}] [expr {$wf + 0.6}] [expr {max($last_drain, $first_drain + 0.16)}] $top
    set drain [list $first_drain [expr {$wf + 0.74}]]

    # gate bar and contact
    rect polysilicon [expr {$x + 0.29}] [expr {$wf + 0.13}] [expr {$right + 0.45}] [expr {$wf + 0.4}]
    rect pcontact [expr {$right + 0.2}] [expr {$wf + 0.18}] [expr {$right + 0.37}] [expr {$wf + 0.35}]
    rect locali [expr {$right + 0.12}] [expr {$wf + 0.16}] [expr {$right + 0.45}] [expr {$wf + 0.37}]
    rect viali [expr {$right + 0.2}] [expr {$wf + 0.18}] [expr {$right + 0.37}] [expr {$wf + 0.35}]
    rect metal1 [expr {$right + 0.13}] [expr {$wf + 0.11}] [expr {$right + 0.44}] [expr {$wf + 0.42}]
    set gate [list [expr {$right + 0.285}] [expr {$wf + 0.265}]]

    return [dict create s $source d $drain g $gate right [expr {$right + 0.45}] top $top]
}

# VIAS
# Magic draws a via type with its metal surround, so each is painted at cut plus enclosure.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# TAP STRIP
# Substrate or well tap under a device group, with a metal1 rail and one via1 at its left end.
proc tap {type x0 x1} {
    set diff [expr {$type eq "n" ? "psubstratepdiff" : "nsubstratendiff"}]
    set contact [expr {$type eq "n" ? "psubstratepcontact" : "nsubstratencontact"}]
    rect $diff $x0 -1.2 $x1 -0.85
    rect $contact [expr {$x0 + 0.12}] -1.11 [expr {$x1 - 0.12}] -0.94
    rect locali [expr {$x0 + 0.04}] -1.11 [expr {$x1 - 0.04}] -0.94
    rect viali [expr {$x0 + 0.12}] -1.11 [expr {$x1 - 0.12}] -0.94
    rect metal1 [expr {$x0 + 0.06}] -1.2 [expr {$x1 - 0.06}] -0.85
    return [list [expr {$x0 + 0.2}] -1.025]
}

# DEVICE GROUPS
# Devices of one type side by side over their tap, from x. Returns the via1 points by net in the current
# frame's parent, the highest device top in the device frame, and the right end.
proc group {devices x} {
    set points [dict create]
    set start $x
    set x [expr {$x + 0.6}]
    set top 0
    foreach dev $devices {
        set terminals [device $dev $x]
        foreach terminal {s d g} {
            dict lappend points [dict get $dev $terminal] [to_cell [dict get $terminals $terminal]]
        }
        set top [expr {max($top, [dict get $terminals top])}]
        set x [expr {[dict get $terminals right] + 0.25}]
    }
    set type [dict get [lindex $devices 0] type]
    dict lappend points [expr {$type eq "n" ? "vss" : "vdd"}] [to_cell [tap $type $start $x]]
    if {$type eq "p"} { rect nwell [expr {$start - 0.3}] $::well_bottom [expr {$x + 0.3}] [expr {max($top - 0.6, $::well_top)}] }
    return [list $points $top [expr {$x + 0.3}]]
}

proc merge {into points} {
    dict for {net list} $points { foreach point $list { dict lappend into $net $point } }
    return $into
}

# COLUMNS AND TRACKS
# Every terminal reaches the metal3 track of its net on its own metal2 column. Two columns closer than
# 0.43 um must not overlap in y.
proc columns {name points tracks} {
    set drawn {}
    dict for {net list} $points {
        set ty [dict get $tracks $net]
        foreach point $list {
            lassign $point px py
            set low [expr {min($py, $ty) - 0.2}]
            set high [expr {max($py, $ty) + 0.2}]
            foreach other $drawn {
                lassign $other ox olow ohigh
                if {abs($ox - $px) < 0.425 && $low < $ohigh && $olow < $high} {
                    error "$name: metal2 columns at $ox and $px collide"
                }
            }
            lappend drawn [list $px $low $high]
            frame 0 0 1
            via1 $px $py
            rect metal2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $ty
            via2 $px $ty
        }
    }
    return $drawn
}

proc track_span {points net} {
    set xs [lmap point [dict get $points $net] {lindex $point 0}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}

proc channel {points nets spanning base width} {
    set tracks [dict create]
    set index 0
    foreach net $nets {
        set ty [expr {$base + $index * 0.74 + 0.17}]
        dict set tracks $net $ty
        if {$net in $spanning} {
            set span [list 0 $width]
        } else {
            set span [track_span $points $net]
        }
        frame 0 0 1
        rect metal3 [lindex $span 0] [expr {$ty - 0.17}] [lindex $span 1] [expr {$ty + 0.17}]
        incr index
    }
    return $tracks
}

proc clear_cell {name} {
    load $name
    box values -200000 -200000 200000 200000
    select area
    delete
}

# BIAS CELL
# One row, p devices first, with the channel above.
proc bias_cell {name devices spanning} {
    clear_cell $name
    set ::well_bottom -1.5
    set ::well_top 0
    set points [dict create]
    set top 0
    set x 0.6
    foreach type {p n} {
        set list [lsearch -all -inline -index 3 $devices $type]
        if {![llength $list]} continue
        frame 0 0 1
        lassign [group $list $x] found group_top x
        set points [merge $points $found]
        set top [expr {max($top, $group_top)}]
        set x [expr {$x + 1.0}]
    }
    set width [expr {$x + 0.5}]
    set nets {}
    foreach net $spanning { if {[dict exists $points $net]} { lappend nets $net } }
    foreach net [lsort [dict keys $points]] { if {$net ni $nets} { lappend nets $net } }
    set tracks [channel $points $nets $spanning [expr {$top + 0.8}] $width]
    columns $name $points $tracks
    save $name
    return [dict create width $width tracks $tracks]
}

# STAGE STRIP
# One stage as a strip: its n current sources, then the p sources with the pfet of the inverter last in
# the n-well, then the nfet of the inverter, so that both halves of the inverter sit at the right end.
# Nets shared by all stages run as metal2 columns across the whole strip height and join the next
# strip up; the stage's own nets run on metal3 tracks over the devices. Strips stack with a 0.3 um gap.
set strip_gap 0.3
set well_bottom -1.5
set well_top 0
proc strip_cell {name devices globals} {
    clear_cell $name
    set n_rest {}
    set p_rest {}
    set n_inverter {}
    set p_inverter {}
    foreach dev $devices {
        set key [dict get $dev type][expr {[dict get $dev d] eq "out" ? "i" : "r"}]
        switch $key {
            nr { lappend n_rest $dev }
            pr { lappend p_rest $dev }
            ni { lappend n_inverter $dev }
            pi { lappend p_inverter $dev }
        }
    }
    # strip height first, so the n-well can run from edge to edge and merge with the next strip's
    set top 0
    set nets {}
    foreach dev $devices {
        set w [expr {double([dict get $dev w])}]
        set top [expr {max($top, $w / [fingers $w [dict get $dev l]] + 0.88)}]
        foreach terminal {s d g} { lappend nets [dict get $dev $terminal] }
    }
    set locals {}
    foreach net [lsort -unique $nets] {
        if {$net ni $globals && $net ni {in out}} { lappend locals $net }
    }
    set locals [concat $locals in out]
    set bottom -1.5
    set height [expr {max($top + 0.15, -0.85 + ([llength $locals] - 1) * 0.74 + 0.95)}]
    set ::well_bottom [expr {$bottom - $::strip_gap / 2.0}]
    set ::well_top [expr {$height + $::strip_gap / 2.0}]

    frame 0 0 1
    set points [dict create]
    set top 0
    set x 0.6
    foreach list [list $n_rest [concat $p_rest $p_inverter] $n_inverter] {
        lassign [group $list $x] found group_top x
        set points [merge $points $found]
        set top [expr {max($top, $group_top)}]
        set x [expr {$x + 0.7}]
    }
    set width [expr {$x - 0.1}]
    set columns [dict create]

    # local tracks, in and out on top, in below out so that the chain rises through each strip without
    # crossing itself
    set tracks [dict create]
    # the out track keeps 1 um from the in track, because the two carry neighbouring stages in antiphase
    set index 0
    foreach net $locals {
        dict set tracks $net [expr {-0.85 + $index * 0.74 + ($net eq "out" ? 0.6 : 0.0)}]
        incr index
    }
    set local_points [dict filter $points script {net list} {expr {$net ni $globals}}]
    set drawn [columns $name $local_points $tracks]
    foreach net $locals {
        lassign [track_span $points $net] x0 x1
        set ty [dict get $tracks $net]
        rect metal3 $x0 [expr {$ty - 0.17}] $x1 [expr {$ty + 0.17}]
    }

    # shared columns, full height plus half the gap at each end
    set reach [expr {$::strip_gap / 2.0}]
    dict for {net list} $points {
        if {$net ni $globals} continue
        foreach point $list {
            lassign $point px py
            via1 $px $py
            rect metal2 [expr {$px - 0.13}] [expr {$bottom - $reach}] [expr {$px + 0.13}] [expr {$height + $reach}]
            dict lappend columns $net $px
        }
    }

    # chain points at the right end of the in and out tracks
    set chain [dict create]
    foreach net {in out} {
        lassign [track_span $points $net] x0 x1
        set ty [dict get $tracks $net]
        set cx [expr {$x1 - 0.19}]
        via3 $cx $ty
        rect metal4 [expr {$cx - 0.165}] [expr {$ty - 0.165}] [expr {$cx + 0.6}] [expr {$ty + 0.165}]
        dict set chain $net [list $cx $ty]
    }
    save $name
    return [dict create width $width bottom $bottom height $height columns $columns chain $chain]
}

# PLACEMENT
# A cell is placed by the lower-left corner of its bounding box. xy maps a point of the cell into the
# parent, turned by 180 degrees for row B.
proc bounds {name} {
    load $name
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}

proc place {name x y {turned 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$turned} { getcell $name 180 } else { getcell $name }
}

proc xy {bbox x0 y0 turned x y} {
    lassign $bbox bx0 by0 bx1 by1
    if {$turned} {
        return [list [expr {$x0 + $bx1 - $x}] [expr {$y0 + $by1 - $y}]]
    }
    return [list [expr {$x0 + $x - $bx0}] [expr {$y0 + $y - $by0}]]
}

# RING CORE
lassign [read_netlist $netlist] devices instances ports caps
set stage_ports [dict get $ports ring_stage]
set ring_ports [dict get $ports ring]
set stages [dict get $instances ring]
if {[llength $stages] != 15} { error "ring has [llength $stages] stage instances, not 15" }

# port to net of every stage, the same for all but in and out
set stage_nets {}
foreach stage $stages {
    set map [dict create]
    foreach port $stage_ports net [dict get $stage nets] { dict set map $port $net }
    lappend stage_nets $map
}
set globals [dict create]
foreach port $stage_ports {
    if {$port in {in out}} continue
    set net [dict get [lindex $stage_nets 0] $port]
    foreach map $stage_nets {
        if {[dict get $map $port] ne $net} { error "stage port $port is not on one net in every stage" }
    }
    dict set globals $port $net
}
for {set k 0} {$k < 15} {incr k} {
    set next [lindex $stage_nets [expr {($k + 1) % 15}]]
    if {[dict get [lindex $stage_nets $k] out] ne [dict get $next in]} { error "stage $k does not drive stage [expr {$k + 1}]" }
}

# CELLS
set strip [strip_cell ring_stage [dict get $devices ring_stage] [dict keys $globals]]
set bias_spanning [lsort -unique [concat [dict values $globals] $ring_ports]]
set bias [bias_cell ring_bias [dict get $devices ring] $bias_spanning]

# FLOORPLAN
# Two facing rows of strips: stages 0 to 7 climb stack A, and stages 8 to 14, turned by 180 degrees, come
# down stack B, at the height that makes the longest link shortest, with the inverter ends of both stacks facing across the gap. The
# buses of the shared nets run under both stacks to metal4 straps in the left zone, and the bias cell
# sits below the buses.
set strip_box [bounds ring_stage]
set bias_box [bounds ring_bias]
lassign $strip_box sx0 sy0 sx1 sy1
set pitch [expr {$sy1 - $sy0}]
set strip_width [expr {$sx1 - $sx0}]
set bias_tracks [dict get $bias tracks]
set straps [lsort -unique [concat [dict values $globals] $ring_ports]]
set straps [lsearch -all -inline -not -regexp $straps {^p[0-9]+$}]
set zone [expr {[llength $straps] * 0.9 + 1.6}]
set bias_height [expr {[lindex $bias_box 3] - [lindex $bias_box 1]}]
set bus_count [llength [dict keys $globals]]
set bus_top [expr {$bias_height + 1.5 + $bus_count * 0.74}]
set stack_y [expr {$bus_top + 1.0}]
set stack_a_x [expr {$zone + 1.0}]
set stack_b_x [expr {$stack_a_x + $strip_width + 2.0}]

proc strip_point {k x y} {
    # a point of stage k's strip, in the ring cell
    global stack_a_x stack_b_x stack_y stack_b_y pitch strip_box
    if {$k < 8} { return [xy $strip_box $stack_a_x [expr {$stack_y + $k * $pitch}] 0 $x $y] }
    return [xy $strip_box $stack_b_x [expr {$stack_b_y + (14 - $k) * $pitch}] 1 $x $y]
}

proc link_lengths {} {
    global stage_nets strip
    set chain [dict get $strip chain]
    set lengths {}
    for {set k 0} {$k < 15} {incr k} {
        lassign [strip_point $k {*}[dict get $chain out]] ox oy
        lassign [strip_point [expr {($k + 1) % 15}] {*}[dict get $chain in]] ix iy
        lappend lengths [expr {abs($iy - $oy) + abs($ix - $ox)}]
    }
    return $lengths
}

# stack B height that makes the longest link shortest, never below the buses
set best ""
for {set step 0} {$step <= 80} {incr step} {
    set stack_b_y [expr {$stack_y + $step * $pitch / 40.0}]
    set longest [tcl::mathfunc::max {*}[link_lengths]]
    if {$best eq "" || $longest < [lindex $best 1] - 1e-6} { set best [list $stack_b_y $longest] }
}
set stack_b_y [lindex $best 0]

clear_cell ring
place ring_bias $zone 0
for {set k 0} {$k < 8} {incr k} { place ring_stage $stack_a_x [expr {$stack_y + $k * $pitch}] }
for {set k 8} {$k < 15} {incr k} { place ring_stage $stack_b_x [expr {$stack_b_y + (14 - $k) * $pitch}] 1 }
load ring

# START-UP CAPACITORS
# MiM capacitors sit left of the strap zone, above the buses. The bottom plate leaves on its own metal3 and the top plate
# rises on metal4 to a via, both to the straps of their nets.
set links [dict create]
set cap_bottom $stack_y
foreach cap [dict get $caps ring] {
    set w [expr {double([dict get $cap w])}]
    set l [expr {double([dict get $cap l])}]
    set x0 [expr {-3.5 - $w - 0.28}]
    set y0 $cap_bottom
    set y1 [expr {$y0 + $l + 0.28}]
    rect metal3 $x0 $y0 [expr {$x0 + $w + 0.28}] $y1
    rect mimcap [expr {$x0 + 0.14}] [expr {$y0 + 0.14}] [expr {$x0 + 0.14 + $w}] [expr {$y0 + 0.14 + $l}]
    rect mimcapcontact [expr {$x0 + 0.34}] [expr {$y0 + 0.34}] [expr {$x0 + $w - 0.06}] [expr {$y0 + $l - 0.06}]
    rect metal4 [expr {$x0 + 0.31}] [expr {$y0 + 0.31}] [expr {$x0 + $w - 0.03}] [expr {$y0 + $l - 0.03}]
    set tx [expr {$x0 + 1.0}]
    set ty [expr {$y1 + 1.7}]
    rect metal4 [expr {$tx - 0.165}] [expr {$y0 + $l - 0.5}] [expr {$tx + 0.165}] [expr {$ty + 0.165}]
    via3 $tx $ty
    dict lappend links [dict get $cap top] [list $tx $ty]
    dict lappend links [dict get $cap bottom] [list [expr {$x0 + $w}] [expr {$y0 + 1.0}]]
    set cap_bottom [expr {$y1 + 5.0}]
}

# BUSES
# Each shared stage net gets a metal3 bus under the stacks; the strip columns drop to it on metal2.
set index 0
dict for {port net} $globals {
    set by [expr {$bus_top - 0.37 - $index * 0.74}]
    set xs {}
    foreach x [dict get [dict get $strip columns] $port] {
        foreach k {0 14} {
            lassign [strip_point $k $x [expr {$k == 0 ? $sy0 : $sy1}]] cx cy
            rect metal2 [expr {$cx - 0.13}] $by [expr {$cx + 0.13}] $cy
            via2 $cx $by
            lappend xs $cx
        }
    }
    rect metal3 [expr {$zone - 0.2}] [expr {$by - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$by + 0.17}]
    dict lappend links $net [list $zone $by]
    incr index
}

# SHARED NETS
# Each net that the buses, the bias cell, the capacitors or the pins need gets a metal4 strap in the left
# zone, reached on metal3.
set index 0
foreach net $straps {
    set sx [expr {0.8 + $index * 0.9}]
    set ys {}
    set reach {}
    if {[dict exists $bias_tracks $net]} {
        lappend reach [xy $bias_box $zone 0 0 [lindex $bias_box 0] [dict get $bias_tracks $net]]
    }
    if {[dict exists $links $net]} { lappend reach {*}[dict get $links $net] }
    if {![llength $reach]} { error "net $net reaches no cell" }
    foreach point $reach {
        lassign $point ex ey
        rect metal3 [expr {$sx - 0.19}] [expr {$ey - 0.17}] $ex [expr {$ey + 0.17}]
        via3 $sx $ey
        lappend ys $ey
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.165, $y0 + 0.8)}]
    rect metal4 [expr {$sx - 0.165}] $y0 [expr {$sx + 0.165}] $y1
    if {$net in $ring_ports} { pin $net metal4 [expr {$sx - 0.165}] $y0 [expr {$sx + 0.165}] [expr {$y0 + 0.33}] }
    incr index
}

# STAGE TO STAGE
# Each link leaves its stage's out point on metal4, runs up or down to the next stage's in point, then
# across to it. The links that turn between the stacks are longer, so every other link gets a dead-end
# metal4 stub from its out point into its own strip, and every stage output sees the same length of wire.
proc m4 {x0 y0 x1 y1} {
    rect metal4 [expr {min($x0, $x1) - 0.165}] [expr {min($y0, $y1) - 0.165}] [expr {max($x0, $x1) + 0.165}] [expr {max($y0, $y1) + 0.165}]
}
set chain [dict get $strip chain]
set lengths [link_lengths]

# metal4 already in place, by net: the chain pads of every strip
proc box_of {x0 y0 x1 y1} {
    return [list [expr {min($x0, $x1) - 0.165}] [expr {min($y0, $y1) - 0.165}] [expr {max($x0, $x1) + 0.165}] [expr {max($y0, $y1) + 0.165}]]
}
proc clash {box net placed} {
    lassign $box ax0 ay0 ax1 ay1
    foreach item $placed {
        lassign $item other bx0 by0 bx1 by1
        if {$other eq $net} continue
        if {$ax0 < $bx1 + 0.3 && $bx0 < $ax1 + 0.3 && $ay0 < $by1 + 0.3 && $by0 < $ay1 + 0.3} { return 1 }
    }
    return 0
}
set placed {}
for {set k 0} {$k < 15} {incr k} {
    foreach {end net} [list in [dict get [lindex $stage_nets $k] in] out [dict get [lindex $stage_nets $k] out]] {
        lassign [dict get $chain $end] cx cy
        lassign [strip_point $k [expr {$cx - 0.165}] [expr {$cy - 0.165}]] x0 y0
        lassign [strip_point $k [expr {$cx + 0.6}] [expr {$cy + 0.165}]] x1 y1
        lappend placed [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    }
}

# each link goes up or down first, or across first, whichever meets no other net
for {set k 0} {$k < 15} {incr k} {
    set next [expr {($k + 1) % 15}]
    set net [dict get [lindex $stage_nets $k] out]
    lassign [strip_point $k {*}[dict get $chain out]] ox oy
    lassign [strip_point $next {*}[dict get $chain in]] ix iy
    set routes [list [list [box_of $ox $oy $ox $iy] [box_of $ox $iy $ix $iy]] \
                     [list [box_of $ox $oy $ix $oy] [box_of $ix $oy $ix $iy]]]
    set chosen ""
    foreach route $routes {
        set free 1
        foreach box $route { if {[clash $box $net $placed]} { set free 0 } }
        if {$free} { set chosen $route; break }
    }
    if {$chosen eq ""} { error "the link from stage $k meets another net either way" }
    foreach box $chosen {
        rect metal4 {*}$box
        lappend placed [concat $net $box]
    }
    pin $net metal4 [expr {$ox - 0.165}] [expr {$oy - 0.165}] [expr {$ox + 0.165}] [expr {$oy + 0.165}]
}
set longest [tcl::mathfunc::max {*}$lengths]
for {set k 0} {$k < 15} {incr k} {
    set stub [expr {$longest - [lindex $lengths $k]}]
    if {$stub < 0.5} continue
    set net [dict get [lindex $stage_nets $k] out]
    lassign [strip_point $k {*}[dict get $chain out]] ox oy
    set done 0
    foreach direction {-1 1} {
        set box [box_of $ox $oy [expr {$ox + $direction * $stub}] $oy]
        if {![clash $box $net $placed]} {
            rect metal4 {*}$box
            lappend placed [concat $net $box]
            set done 1
            break
        }
    }
    if {!$done} { error "no room for the stub of stage $k" }
}
puts "link_um = [format %.2f $longest]"
puts "pitch_um = [format %.2f $pitch]"

# OUTPUT
save ring
gds write [file join $out_dir ring.gds]
foreach name {ring ring_stage ring_bias} { save [file join $out_dir $name] }
puts "wrote [file join $out_dir ring.gds]"
quit -noprompt
