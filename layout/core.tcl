# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
set netlists [file join $root build xschem]
set output [file join $root build layout]
file mkdir $output

# device table of one leaf, from the netlist that xschem writes
proc leaf_devices {leaf} {
    global netlists
    set handle [open [file join $netlists $leaf.spice]]
    set text [read $handle]
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set nets {}
        set values [dict create]
        set model ""
        foreach word $rest {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                regsub {u$} $value {} value
                dict set values $key $value
            } elseif {$model eq "" && [regexp {^(sg13_|cap_)} $word]} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        dict set devices $name [dict merge [dict create model $model nets $nets ng 1] $values]
    }
    close $handle
    return $devices
}

# the edit cell's contents moved so that its lower left corner is the origin
proc move_to_origin {} {
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area
    move to 0 0
    select clear
}

# port names of one subcircuit, continuation lines joined
proc subckt_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no .subckt $cell in $path"
    }
    return $ports
}

# every coordinate on the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc core_paint {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc core_metal {level} {
    return [lindex {- m1 m2 m3 m4 m5} $level]
}

# vias from metal n up to metal m at one point, with pads for the minimum area
proc core_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [list [core_metal $level] [core_metal [expr {$level + 1}]]] {
            core_paint $metal [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        core_paint via$level [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    }
}

# port labels of a saved leaf, in um of the leaf: name -> list of {level x1 y1 x2 y2}
proc core_labels {leaf} {
    global output
    set handle [open [file join $output $leaf.mag]]
    set lines [split [read $handle] \n]
    close $handle
    set unit 0.01
    set labels [dict create]
    set pending ""
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^rlabel\s+metal(\d)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)$} $line -> level x1 y1 x2 y2 name]} {
            set pending [list $name [list $level $x1 $y1 $x2 $y2]]
        } elseif {[regexp {^flabel\s+metal(\d)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+\S+\s+\d+\s+\d+\s+-?\d+\s+-?\d+\s+(\S+)$} $line -> level x1 y1 x2 y2 name]} {
            set pending [list $name [list $level $x1 $y1 $x2 $y2]]
        } elseif {[regexp {^port\s} $line] && $pending ne ""} {
            lassign $pending name rect
            lassign $rect level x1 y1 x2 y2
            dict lappend labels $name [list $level [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            set pending ""
        } else {
            set pending ""
        }
    }
    return $labels
}

# place a saved leaf with its origin at (x, y), mirrored left to right if asked
proc core_place {leaf x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $leaf h child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $leaf child 0 0 parent [snap $x]um [snap $y]um
    }
    set bounds [box values]
    set ports [dict create]
    dict for {name rects} [core_labels $leaf] {
        foreach rect $rects {
            lassign $rect level x1 y1 x2 y2
            if {$flip} {
                lassign [list [expr {$x - $x2}] [expr {$x - $x1}]] x1 x2
            } else {
                lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] x1 x2
            }
            set y1 [expr {$y + $y1}]
            set y2 [expr {$y + $y2}]
            lassign $bounds left bottom right top
            if {abs($x1 - $left) < 0.5} {
                set side west
            } elseif {abs($x2 - $right) < 0.5} {
                set side east
            } elseif {abs($y1 - $bottom) < 0.5} {
                set side south
            } elseif {abs($y2 - $top) < 0.5} {
                set side north
            } else {
                set side inner
            }
            dict lappend ports $name [dict create level $level x1 $x1 y1 $y1 x2 $x2 y2 $y2 side $side]
        }
    }
    return [dict create name $leaf bounds $bounds ports $ports]
}

proc core_centre {port} {
    return [list [expr {([dict get $port x1] + [dict get $port x2]) / 2.0}] \
        [expr {([dict get $port y1] + [dict get $port y2]) / 2.0}]]
}

# stub from a port out of its leaf on the port's own metal; returns the stub's far end
proc core_stub {port {reach ""}} {
    if {$reach eq ""} {
        set reach [expr {[dict exists $port reach] ? [dict get $port reach] : 1.0}]
    }
    set metal [core_metal [dict get $port level]]
    lassign [core_centre $port] x y
    set x1 [dict get $port x1]
    set y1 [dict get $port y1]
    set x2 [dict get $port x2]
    set y2 [dict get $port y2]
    core_paint $metal $x1 $y1 $x2 $y2
    set across [expr {max(0.1, ($y2 - $y1) / 2.0)}]
    set along [expr {max(0.1, ($x2 - $x1) / 2.0)}]
    switch [dict get $port side] {
        east {
            set end [expr {$x2 + $reach}]
            core_paint $metal $x1 [expr {$y - $across}] $end [expr {$y + $across}]
            return [list $end $y]
        }
        west {
            set end [expr {$x1 - $reach}]
            core_paint $metal $end [expr {$y - $across}] $x2 [expr {$y + $across}]
            return [list $end $y]
        }
        south {
            set end [expr {$y1 - $reach}]
            core_paint $metal [expr {$x - $along}] $end [expr {$x + $along}] $y2
            return [list $x $end]
        }
        north {
            set end [expr {$y2 + $reach}]
            core_paint $metal [expr {$x - $along}] $y1 [expr {$x + $along}] $end
            return [list $x $end]
        }
    }
    error "core: a port inside a leaf cannot be strapped"
}

proc core_vertical {x y1 y2} {
    core_paint m4 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}

proc core_horizontal {y x1 x2 {half 0.19}} {
    core_paint m5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# a leg from a port's stub end to a track: metal5 from the leaf east of the track, the
# port's own metal from the leaf west of it, so the legs of two nets never meet; both are
# thin, because ports may sit closer than two via pads
proc core_leg {port track} {
    set level [dict get $port level]
    if {[dict get $port side] eq "east"} {
        lassign [core_stub $port 0.0] x y
        set across [expr {max(0.1, ([dict get $port y2] - [dict get $port y1]) / 2.0)}]
        core_paint [core_metal $level] $x [expr {$y - $across}] $track [expr {$y + $across}]
        core_stack $level 4 $track $y
    } else {
        lassign [core_stub $port] x y
        core_stack $level 5 $x $y
        core_horizontal $y $track $x 0.1
        core_stack 4 5 $track $y
    }
    return $y
}

# a port down to its net's line in the corridor; returns the x where it lands
proc core_drop {port track corridor} {
    if {[dict get $port side] eq "south"} {
        lassign [core_stub $port] x y
        core_stack [dict get $port level] 4 $x $y
    } else {
        set x $track
        set y [core_leg $port $track]
    }
    core_vertical $x $corridor $y
    core_stack 4 5 $x $corridor
    return $x
}

# stubs that end in a via stack reach out by turns to two distances, so that neighbouring
# ports closer than a pad's width do not put their stacks side by side
proc core_stagger {jobs} {
    set ends [dict create]
    set index 0
    foreach job $jobs {
        lassign $job net from to
        foreach which {1 2} port [list $from $to] {
            set side [dict get $port side]
            if {$side eq "east"} continue
            lassign [core_centre $port] x y
            set key [dict get $port leaf],$side
            dict lappend ends $key [list [expr {$side eq "south" ? $x : $y}] $index $which]
        }
        incr index
    }
    dict for {key items} $ends {
        set turn 0
        foreach item [lsort -real -index 0 $items] {
            lassign $item position index which
            set job [lindex $jobs $index]
            set port [lindex $job $which]
            dict set port reach [expr {$turn % 2 ? 2.2 : 1.0}]
            lset jobs $index $which $port
            incr turn
        }
    }
    return $jobs
}

proc core_label {port net} {
    set metal [core_metal [dict get $port level]]
    core_paint $metal [dict get $port x1] [dict get $port y1] [dict get $port x2] [dict get $port y2]
    label $net c $metal
    select area label
    port make
    select clear
}

proc core_subckt_ports {} {
    global root
    return [subckt_ports [file join $root netlist core.spice] core]
}

# port -> net of one leaf's instance in core.spice
proc core_instance_nets {leaf} {
    global root netlists
    set handle [open [file join $root netlist core.spice]]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $leaf} {
            set nets [lrange $words 1 end-1]
            set ports [regexp -all -inline {\S+} [subckt_ports [file join $netlists $leaf.spice] $leaf]]
            if {[llength $ports] != [llength $nets]} {
                error "core: the $leaf instance has [llength $nets] nets for [llength $ports] ports"
            }
            set map [dict create]
            foreach port $ports net $nets {dict set map $port $net}
            return $map
        }
    }
    error "core: core.spice has no instance of $leaf"
}

# the side of a placed leaf that holds a net
proc core_side {leaf net} {
    return [dict get [lindex [dict get [dict get $leaf ports] $net] 0] side]
}

# the label of a net on a leaf, on the side towards its partner where there is one
proc core_pick {leaf net toward {flip 0}} {
    set ports [dict get $leaf ports]
    if {![dict exists $ports $net]} {
        error "core: [dict get $leaf name] has no port $net"
    }
    set rects [dict get $ports $net]
    foreach wanted [list $toward south west east] {
        foreach port $rects {
            set side [dict get $port side]
            if {$flip && $side in {west east}} {
                set side [expr {$side eq "west" ? "east" : "west"}]
            }
            if {$side eq $wanted} {
                return [dict set port side $side]
            }
        }
    }
    error "core: port $net of [dict get $leaf name] is on no side a strap can reach"
}

# what a leaf next to the mirror straps: its own port and the mirror's for each net, each
# on the side that faces the other where the leaf has one
# Ports are paired through the nets that core.spice gives them, so a leaf port may meet a
# mirror port of another name.
proc core_pairs {leaf mirror place ports} {
    set toward [dict get $place toward]
    set facing [dict get $place facing]
    set own_nets [core_instance_nets [dict get $leaf name]]
    set mirror_nets [core_instance_nets mirror]
    set pairs {}
    foreach port $ports {
        set net [dict get $own_nets $port]
        set partner ""
        dict for {mirror_port mirror_net} $mirror_nets {
            if {$mirror_net eq $net} {set partner $mirror_port}
        }
        if {$partner eq ""} {
            error "core: no mirror port is on $net, which [dict get $leaf name] takes at $port"
        }
        set own [dict replace [core_pick $leaf $port $toward [dict get $place flip]] leaf [dict get $leaf name]]
        set other [dict replace [core_pick $mirror $partner $facing] leaf mirror]
        lappend pairs [list $net $own $other]
    }
    return $pairs
}

# the free space a side port opens into: a leaf beside the mirror opens into the channel
# between them or the space beyond, a leaf above it into the space beyond the mirror's side
proc core_region {positions leaf side} {
    if {$side ni {west east}} {return ""}
    set position [dict get $positions $leaf]
    if {$position eq "middle"} {
        if {$side in [dict values $positions]} {return $side}
        return outer_$side
    }
    switch -- $position,$side {
        west,west {return outer_west}
        west,east {return west}
        east,west {return east}
        east,east {return outer_east}
        above_west,west {return outer_west}
        above_east,east {return outer_east}
    }
    error "core: $leaf has a port on its $side side, where no strap can run"
}

proc core_track {name region} {
    upvar $name next
    lassign [dict get $next $region] x step
    dict set next $region [list [expr {$x + $step}] $step]
    return $x
}

proc draw_core {} {
    global output
    foreach leaf {rgc_input mirror trim_array} {
        if {![file exists [file join $output $leaf.mag]]} {
            error "core: build/layout/$leaf.mag is missing"
        }
    }
    set ports [core_subckt_ports]
    set joined [dict create rgc_input {g tcopy vdd vss} trim_array {dout steer vcn1 cal_h cal_b vdd vss}]
    set keys [dict create rgc_input g trim_array dout]

    addpath $output
    catch {cellname delete core}
    cellname create core
    load core

    # the mirror in the middle and the trim array beside it, turned so that its joined ports
    # face the mirror; the input leaf beside the mirror too, or above it where that makes
    # the core smaller
    set mirror [core_place mirror 0 0 0]
    lassign [dict get $mirror bounds] mirror_left mirror_bottom mirror_right mirror_top
    set trials [dict create]
    foreach leaf {rgc_input trim_array} {
        set side [core_side $mirror [dict get $keys $leaf]]
        if {$side ni {west east}} {
            error "core: the mirror's [dict get $keys $leaf] should be on its west or east side"
        }
        dict set trials $leaf [core_place $leaf 0 0 0]
        delete
    }
    set sizes [dict create mirror [list [expr {$mirror_right - $mirror_left}] [expr {$mirror_top - $mirror_bottom}]]]
    dict for {leaf trial} $trials {
        lassign [dict get $trial bounds] left bottom right top
        dict set sizes $leaf [list [expr {$right - $left}] [expr {$top - $bottom}]]
    }
    lassign [dict get $sizes mirror] mirror_width mirror_height
    lassign [dict get $sizes rgc_input] input_width input_height
    lassign [dict get $sizes trim_array] trim_width trim_height
    set gap_above 5.0
    set row [expr {($input_width + $mirror_width + $trim_width + 30.0) * max($input_height, $mirror_height, $trim_height)}]
    set stacked [expr {($mirror_width + $trim_width + 25.0) * max($mirror_height + $gap_above + $input_height, $trim_height)}]
    set above [expr {$input_width <= $mirror_width && $stacked < $row}]
    set places [dict create]
    set positions [dict create mirror middle]
    foreach leaf {rgc_input trim_array} {
        set side [core_side $mirror [dict get $keys $leaf]]
        set own [core_side [dict get $trials $leaf] [dict get $keys $leaf]]
        if {$leaf eq "rgc_input" && $above} {
            set place [dict create position above_$side flip [expr {$own ne $side}] toward $side facing $side]
        } else {
            set opposite [expr {$side eq "west" ? "east" : "west"}]
            set place [dict create position $side flip [expr {$own eq $side}] toward $opposite facing $side]
        }
        dict set places $leaf $place
        dict set positions $leaf [dict get $place position]
    }

    # tracks each free space needs: one a strap whose two ends open into it, one for every
    # other end on a side
    set need [dict create outer_west 0 west 0 east 0 outer_east 0]
    foreach leaf {rgc_input trim_array} {
        foreach pair [core_pairs [dict get $trials $leaf] $mirror [dict get $places $leaf] [dict get $joined $leaf]] {
            lassign $pair net own other
            set regions {}
            foreach port [list $own $other] {
                lappend regions [core_region $positions [dict get $port leaf] [dict get $port side]]
            }
            if {[lindex $regions 0] eq [lindex $regions 1] && [lindex $regions 0] ne ""} {
                dict incr need [lindex $regions 0]
                continue
            }
            foreach region $regions {
                if {$region ne ""} {dict incr need $region}
            }
        }
    }

    # final places, lower edges on one line beside the mirror
    set placed [dict create mirror $mirror]
    foreach leaf {rgc_input trim_array} {
        set place [dict get $places $leaf]
        set flip [dict get $place flip]
        lassign [dict get [dict get $trials $leaf] bounds] left bottom right top
        set width [expr {$right - $left}]
        set y [expr {$mirror_bottom - $bottom}]
        switch [dict get $place position] {
            west {
                set gap [expr {5.5 + 0.8 * [dict get $need west]}]
                set x [expr {$flip ? $mirror_left - $gap : $mirror_left - $gap - $width}]
            }
            east {
                set gap [expr {5.5 + 0.8 * [dict get $need east]}]
                set x [expr {$flip ? $mirror_right + $gap + $width : $mirror_right + $gap}]
            }
            above_west {
                set x [expr {$flip ? $mirror_left + $width : $mirror_left}]
                set y [expr {$mirror_top + $gap_above - $bottom}]
            }
            above_east {
                set x [expr {$flip ? $mirror_right : $mirror_right - $width}]
                set y [expr {$mirror_top + $gap_above - $bottom}]
            }
        }
        dict set placed $leaf [core_place $leaf $x $y $flip]
    }

    # track bases, clear of the stubs of staggered ports: channels count away from the leaf on
    # their west, outer spaces away from the core
    set lefts {}
    set rights {}
    dict for {leaf item} $placed {
        lappend lefts [lindex [dict get $item bounds] 0]
        lappend rights [lindex [dict get $item bounds] 2]
    }
    set next [dict create \
        outer_west [list [expr {[tcl::mathfunc::min {*}$lefts] - 3.5}] -0.8] \
        west [list [expr {$mirror_left - 3.0 - 0.8 * [dict get $need west]}] 0.8] \
        east [list [expr {$mirror_right + 2.5}] 0.8] \
        outer_east [list [expr {[tcl::mathfunc::max {*}$rights] + 3.5}] 0.8]]

    # one corridor line a net below every leaf
    set floor $mirror_bottom
    dict for {leaf item} $placed {
        set floor [expr {min($floor, [lindex [dict get $item bounds] 1])}]
    }
    set corridor [dict create]
    set y [expr {$floor - 2.5}]
    set joined_nets {}
    dict for {leaf leaf_ports} $joined {
        set nets [core_instance_nets $leaf]
        foreach port $leaf_ports {lappend joined_nets [dict get $nets $port]}
    }
    foreach net [lsort -unique $joined_nets] {
        dict set corridor $net $y
        set y [expr {$y - 0.8}]
    }

    # straps between the leaves
    set jobs {}
    foreach leaf {rgc_input trim_array} {
        set place [dict replace [dict get $places $leaf] flip 0]
        foreach pair [core_pairs [dict get $placed $leaf] $mirror $place [dict get $joined $leaf]] {
            lassign $pair net own other
            lappend jobs [list $net $own $other]
        }
    }
    set reach [dict create]
    foreach job [core_stagger $jobs] {
        lassign $job net own other
        set regions {}
        foreach port [list $own $other] {
            lappend regions [core_region $positions [dict get $port leaf] [dict get $port side]]
        }
        if {[lindex $regions 0] eq [lindex $regions 1] && [lindex $regions 0] ne ""} {
            set track [core_track next [lindex $regions 0]]
            set y1 [core_leg $own $track]
            set y2 [core_leg $other $track]
            core_vertical $track [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
            continue
        }
        set line [dict get $corridor $net]
        foreach port [list $own $other] region $regions {
            set track [expr {$region eq "" ? "" : [core_track next $region]}]
            dict lappend reach $net [core_drop $port $track $line]
        }
    }
    dict for {net xs} $reach {
        set line [dict get $corridor $net]
        core_horizontal $line [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # ota drives mcg through a plain net, joined on the input leaf's free side
    set input [dict get $placed rgc_input]
    set outward [core_side $input ota]
    set ends {}
    foreach net {ota mcg} {
        set port [core_pick $input $net $outward]
        if {[dict get $port side] ne $outward} {
            error "core: ota and mcg of rgc_input should be on one side"
        }
        lassign [core_stub $port 1.5] x y
        core_stack [dict get $port level] 4 $x $y
        lappend ends $x $y
    }
    lassign $ends x1 y1 x2 y2
    core_vertical $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]

    # core ports, each labelled once on a leaf's port metal
    foreach net $ports {
        set found 0
        foreach leaf {rgc_input mirror trim_array} {
            set item [dict get $placed $leaf]
            if {[dict exists [dict get $item ports] $net]} {
                core_label [lindex [dict get [dict get $item ports] $net] 0] $net
                set found 1
                break
            }
        }
        if {!$found} {
            error "core: no leaf has a port $net"
        }
    }

    move_to_origin

    save [file join $output core]
    gds write [file join $output core]
}

proc rgc_input_box {x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [snap $value]um
    }
    box values {*}$coords
}

proc rgc_input_paint {layer x1 y1 x2 y2} {
    rgc_input_box $x1 $y1 $x2 $y2
    paint $layer
}

# via between metal n and n+1, with pads large enough for the minimum area
proc rgc_input_via {level x y} {
    set lower [lindex {m1 m2 m3 m4} [expr {$level - 1}]]
    set upper [lindex {m2 m3 m4 m5} [expr {$level - 1}]]
    rgc_input_paint $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rgc_input_paint $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rgc_input_box [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

proc rgc_input_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        rgc_input_via $level $x $y
    }
}

# tie ring on the centre line of a box, with its well for an n-type ring
proc rgc_input_ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        rgc_input_paint nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]
        rgc_input_box $x1 $y1 $x2 $y2
        sg13g2::guard_ring_draw hvnsc hvnsd
    } else {
        rgc_input_box $x1 $y1 $x2 $y2
        sg13g2::guard_ring_draw hvpsc hvpsd
    }
}

# one generated transistor centred on (x, y); returns its columns and gate strips, placed
# as the generator draws them: contact columns 0.19 um from each gate edge and the gate
# contact strips 0.22 um beyond the channel
proc rgc_input_mos {model finger_width length fingers x y} {
    set cell [magic::gencell_makecell sg13g2::$model w $finger_width l $length nf $fingers \
        guard 0 doports 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100]
    rgc_input_box $x $y $x $y
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    set pitch [expr {$length + 0.38}]
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$x + ($column - $fingers / 2.0) * $pitch}]
    }
    set half [expr {$finger_width / 2.0}]
    if {$fingers > 1} {
        set gate_left [expr {[lindex $columns 0] + 0.2}]
        set gate_right [expr {[lindex $columns end] - 0.2}]
    } else {
        set gate_left [expr {$x - $length / 2.0 + 0.1}]
        set gate_right [expr {$x + $length / 2.0 - 0.1}]
    }
    return [dict create columns $columns x $x y $y half $half \
        left [expr {[lindex $columns 0] - 0.15}] right [expr {[lindex $columns end] + 0.15}] \
        gate_top [expr {$y + $half + 0.22}] gate_bottom [expr {$y - $half - 0.22}] \
        gate_left $gate_left gate_right $gate_right]
}

# metal3 strap over the listed columns, via2 on each
proc rgc_input_strap {left right y xs} {
    rgc_input_paint m3 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
    foreach x $xs {
        rgc_input_via 2 $x $y
    }
}

proc rgc_input_columns {device indices} {
    set xs {}
    foreach index $indices {
        lappend xs [lindex [dict get $device columns] $index]
    }
    return $xs
}

# strap rows for a transistor whose drains and sources each go to one net
proc rgc_input_single {device drain source side} {
    upvar drops drops
    set columns [dict get $device columns]
    set drains {}
    set sources {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        if {$index % 2 == 0} {lappend drains $index} else {lappend sources $index}
    }
    set y [dict get $device y]
    set offset [expr {min(1.0, [dict get $device half] / 2.0)}]
    set left [expr {[dict get $device left] - 0.3}]
    set right [expr {[dict get $device right] + 0.3}]
    set drain_y [expr {$y + $side * $offset}]
    set source_y [expr {$y - $side * $offset}]
    rgc_input_strap $left $right $drain_y [rgc_input_columns $device $drains]
    rgc_input_strap $left $right $source_y [rgc_input_columns $device $sources]
    lappend drops [list $drain $left $right $drain_y m3]
    lappend drops [list $source $left $right $source_y m3]
}

proc rgc_input_gate {device net side} {
    upvar drops drops
    if {$side > 0} {
        set strip [dict get $device gate_top]
    } else {
        set strip [dict get $device gate_bottom]
    }
    lappend drops [list $net [dict get $device gate_left] [dict get $device gate_right] \
        [expr {$strip + $side * 0.45}] [list gate $strip]]
}

# ring around a region, its drop on the side that faces the channel
proc rgc_input_guard {type net x1 y1 x2 y2 side} {
    upvar drops drops
    rgc_input_ring $type $x1 $y1 $x2 $y2
    if {$side > 0} {set y $y2} else {set y $y1}
    lappend drops [list $net [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y ring]
}

proc rgc_input_check {devices name model} {
    if {![dict exists $devices $name]} {
        error "rgc_input: device $name is missing from the netlist"
    }
    set device [dict get $devices $name]
    if {[dict get $device model] ne $model} {
        error "rgc_input: $name is [dict get $device model], not $model"
    }
    return $device
}

proc rgc_input_size {device} {
    set fingers [dict get $device ng]
    return [list [expr {[dict get $device w] / double($fingers)}] [dict get $device l] $fingers]
}

# single pmos in a well of its own; every block returns the x of its east edge
proc rgc_input_pmos_block {device x0 row side {outer ""}} {
    upvar drops drops
    lassign [rgc_input_size $device] width length fingers
    lassign [dict get $device nets] drain gate source bulk
    set pitch [expr {$length + 0.38}]
    set span [expr {$fingers * $pitch + 0.3}]
    set margin_x 0.9
    set margin_y [expr {$width / 2.0 + 1.4}]
    set skirt 0.77
    if {$outer ne ""} {set skirt [expr {0.77 + 0.62 + 0.15 + 0.15}]}
    set x [expr {$x0 + $skirt + $margin_x + $span / 2.0}]
    if {$side > 0} {
        set y [expr {$row - $skirt - $margin_y}]
    } else {
        set y [expr {$row + $skirt + $margin_y}]
    }
    set mos [rgc_input_mos sg13_hv_pmos $width $length $fingers $x $y]
    rgc_input_single $mos $drain $source $side
    rgc_input_gate $mos $gate $side
    set rx1 [expr {$x - $span / 2.0 - $margin_x}]
    set rx2 [expr {$x + $span / 2.0 + $margin_x}]
    rgc_input_guard n $bulk $rx1 [expr {$y - $margin_y}] $rx2 [expr {$y + $margin_y}] $side
    if {$outer ne ""} {
        set grow [expr {0.77 + 0.62 + 0.15}]
        rgc_input_guard p $outer [expr {$rx1 - $grow}] [expr {$y - $margin_y - $grow}] \
            [expr {$rx2 + $grow}] [expr {$y + $margin_y + $grow}] $side
    }
    return [expr {$x + $span / 2.0 + $margin_x + $skirt}]
}

# two devices with one gate and one source net in one row, drains alternating by column
proc rgc_input_pair_block {first second type x0 row side} {
    upvar drops drops
    lassign [rgc_input_size $first] width length fingers
    if {[rgc_input_size $second] ne [list $width $length $fingers]} {
        error "rgc_input: a matched pair differs in size"
    }
    lassign [dict get $first nets] drain_a gate source bulk
    lassign [dict get $second nets] drain_b gate_b source_b bulk_b
    if {$gate ne $gate_b || $source ne $source_b || $bulk ne $bulk_b} {
        error "rgc_input: a matched pair must share gate, source and bulk"
    }
    set total [expr {2 * $fingers}]
    set pitch [expr {$length + 0.38}]
    set span [expr {$total * $pitch + 0.3}]
    set margin_x 0.9
    set margin_y [expr {$width / 2.0 + 1.4}]
    set skirt [expr {$type eq "n" ? 0.77 : 0.15}]
    set x [expr {$x0 + $skirt + $margin_x + $span / 2.0}]
    if {$side > 0} {
        set y [expr {$row - $skirt - $margin_y}]
    } else {
        set y [expr {$row + $skirt + $margin_y}]
    }
    set model [expr {$type eq "n" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set mos [rgc_input_mos $model $width $length $total $x $y]
    set drains_a {}
    set drains_b {}
    set sources {}
    for {set index 0} {$index <= $total} {incr index} {
        if {$index % 2} {
            lappend sources $index
        } elseif {($index / 2) % 2 == 0} {
            lappend drains_a $index
        } else {
            lappend drains_b $index
        }
    }
    set offset 0.6
    if {[dict get $mos half] < 0.85} {
        error "rgc_input: a matched pair is too narrow for three straps"
    }
    set left [expr {[dict get $mos left] - 0.3}]
    set right [expr {[dict get $mos right] + 0.3}]
    set rows [list [list $drain_a $drains_a] [list $source $sources] [list $drain_b $drains_b]]
    foreach entry $rows step {1 0 -1} {
        lassign $entry net indices
        set ys [expr {$y + $side * $step * $offset}]
        rgc_input_strap $left $right $ys [rgc_input_columns $mos $indices]
        lappend drops [list $net $left $right $ys m3]
    }
    rgc_input_gate $mos $gate $side
    rgc_input_guard $type $bulk [expr {$x - $span / 2.0 - $margin_x}] [expr {$y - $margin_y}] \
        [expr {$x + $span / 2.0 + $margin_x}] [expr {$y + $margin_y}] $side
    return [expr {$x + $span / 2.0 + $margin_x + $skirt}]
}

# each device of the pair split in two halves on the diagonals of a two by two array
proc rgc_input_quad_block {first second x0 row side} {
    upvar drops drops
    lassign [rgc_input_size $first] width length fingers
    if {[rgc_input_size $second] ne [list $width $length $fingers]} {
        error "rgc_input: the input pair differs in size"
    }
    if {$fingers % 2} {
        error "rgc_input: the input pair needs an even finger count to split"
    }
    lassign [dict get $first nets] drain_a gate_a source bulk
    lassign [dict get $second nets] drain_b gate_b source_b bulk_b
    if {$source ne $source_b || $bulk ne $bulk_b} {
        error "rgc_input: the input pair must share source and bulk"
    }
    set half [expr {$fingers / 2}]
    set pitch [expr {$length + 0.38}]
    set span [expr {$half * $pitch + 0.3}]
    set gap 1.0
    set rise [expr {$width + 2.0}]
    set margin_x 0.9
    set margin_y [expr {$width / 2.0 + 1.4}]
    set skirt 0.77
    set left_x [expr {$x0 + $skirt + $margin_x + $span / 2.0}]
    set right_x [expr {$left_x + $span + $gap}]
    if {$side > 0} {
        set near_y [expr {$row - $skirt - $margin_y}]
    } else {
        set near_y [expr {$row + $skirt + $margin_y}]
    }
    set far_y [expr {$near_y - $side * $rise}]
    set placement [list \
        [list $left_x $far_y $drain_a $gate_a] [list $right_x $far_y $drain_b $gate_b] \
        [list $left_x $near_y $drain_b $gate_b] [list $right_x $near_y $drain_a $gate_a]]
    set strap_left [expr {$left_x - $span / 2.0 - 0.3}]
    set strap_right [expr {$right_x + $span / 2.0 + 0.3}]
    foreach y [list $far_y $near_y] {
        set source_xs {}
        foreach entry $placement {
            lassign $entry x yy drain gate
            if {$yy != $y} continue
            set mos [rgc_input_mos sg13_hv_pmos $width $length $half $x $y]
            set drains {}
            set index 0
            foreach column [dict get $mos columns] {
                if {$index % 2} {lappend source_xs $column} else {lappend drains $column}
                incr index
            }
            set offset [expr {min(1.0, $width / 4.0)}]
            set drain_y [expr {$y + $side * $offset}]
            rgc_input_strap [expr {[dict get $mos left] - 0.3}] [expr {[dict get $mos right] + 0.3}] $drain_y $drains
            lappend drops [list $drain [expr {[dict get $mos left] - 0.3}] [expr {[dict get $mos right] + 0.3}] $drain_y m3]
            rgc_input_gate $mos $gate $side
        }
        set source_y [expr {$y - $side * $offset}]
        rgc_input_strap $strap_left $strap_right $source_y $source_xs
        lappend drops [list $source $strap_left $strap_right $source_y m3]
    }
    set top [expr {max($near_y, $far_y) + $margin_y}]
    set bottom [expr {min($near_y, $far_y) - $margin_y}]
    rgc_input_guard n $bulk [expr {$left_x - $span / 2.0 - $margin_x}] $bottom \
        [expr {$right_x + $span / 2.0 + $margin_x}] $top $side
    return [expr {$right_x + $span / 2.0 + $margin_x + $skirt}]
}

# compensation capacitor above the channel, its plates reached from the side that faces it
proc rgc_input_cap_block {device x0 row} {
    upvar drops drops
    lassign [dict get $device nets] top bottom
    set width [dict get $device w]
    set length [dict get $device l]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
    set plate [expr {$width / 2.0 + 0.6}]
    set reach 3.0
    set x [expr {$x0 + $plate}]

    # a small capacitor has no room for both risers under its plates, so it is centred on the
    # riser grid and reached at its middle and at the bottom plate's left edge
    set small [expr {$width < 8.0}]
    if {$small} {
        set x [expr {ceil($x / 0.7) * 0.7}]
    }
    set y [expr {$row + $reach + [expr {$length / 2.0 + 0.6}]}]
    rgc_input_box $x $y $x $y
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    set edge [expr {$y - $length / 2.0 - 0.6}]
    if {$small} {
        set bottom_range [list [expr {$x - $plate - 0.4}] [expr {$x - $plate + 0.6}]]
        set top_range [list [expr {$x - 0.3}] [expr {$x + 0.5}]]
    } else {
        set bottom_range [list [expr {$x - $plate + 0.6}] [expr {$x - 1.0}]]
        set top_range [list [expr {$x + 1.5}] [expr {$x + $plate - 1.5}]]
    }
    lappend drops [list $bottom {*}$bottom_range [expr {$row + 0.6}] [list plate $edge]]
    lappend drops [list $top {*}$top_range [expr {$row + 0.6}] [list top $edge]]
    return [expr {$x + $plate}]
}

# connection from a drop's start to its metal4 riser
proc rgc_input_drop_start {stack x y side} {
    switch -- [lindex $stack 0] {
        m3 {
            rgc_input_via 3 $x $y
        }
        gate {
            set strip [lindex $stack 1]
            set y1 [expr {$strip - $side * 0.08}]
            rgc_input_paint m1 [expr {$x - 0.2}] [expr {min($y1, $y)}] [expr {$x + 0.2}] [expr {max($y1, $y)}]
            rgc_input_stack 1 4 $x $y
        }
        ring {
            rgc_input_stack 1 4 $x $y
        }
        plate {
            set edge [lindex $stack 1]
            rgc_input_paint m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$edge + 0.1}]
            rgc_input_via 4 $x $y
        }
        top {
            set edge [lindex $stack 1]
            rgc_input_paint m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$edge + 3.0}]
            rgc_input_paint m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            rgc_input_box [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            paint via5
            rgc_input_via 4 $x $y
        }
    }
}

proc draw_rgc_input {} {
    global output
    set devices [leaf_devices rgc_input]
    set ports [rgc_input_ports]

    set mc [rgc_input_check $devices Mc sg13_hv_pmos]
    set cc [rgc_input_check $devices Cc cap_cmim]
    set mp1 [rgc_input_check $devices Mp1 sg13_hv_pmos]
    set mp2 [rgc_input_check $devices Mp2 sg13_hv_pmos]
    set mn1 [rgc_input_check $devices Mn1 sg13_hv_nmos]
    set mn2 [rgc_input_check $devices Mn2 sg13_hv_nmos]
    set mt1 [rgc_input_check $devices Mt1 sg13_hv_pmos]
    set mt2 [rgc_input_check $devices Mt2 sg13_hv_pmos]
    set mr [rgc_input_check $devices Mr sg13_hv_pmos]
    set mb [rgc_input_check $devices Mb sg13_hv_pmos]
    set mk [rgc_input_check $devices Mk sg13_hv_pmos]
    set known {Mc Cc Mp1 Mp2 Mn1 Mn2 Mt1 Mt2 Mr Mb Mk}
    foreach name [dict keys $devices] {
        if {$name ni $known} {error "rgc_input: no place for device $name"}
    }
    set vss [lindex [dict get $mn1 nets] 2]

    catch {cellname delete rgc_input}
    cellname create rgc_input
    load rgc_input
    # a drop is a net, the x range its riser may stand in, the y it starts at and what it
    # starts from; the risers run on metal4 to the net's line in the channel between the rows
    set drops {}

    # lower row, below the channel
    set row 0.0
    set x 1.0
    set x [expr {[rgc_input_pmos_block $mc $x $row 1 $vss] + 2.0}]
    set x [expr {[rgc_input_pmos_block $mr $x $row 1] + 2.0}]
    set lower_right [rgc_input_quad_block $mp1 $mp2 $x $row 1]

    # upper row, above the channel
    set nets [rgc_input_nets $devices $ports]
    set pitch 0.8
    set channel [expr {[llength $nets] * $pitch + 1.2}]
    set upper [expr {$row + $channel}]
    set x 1.0
    set x [expr {[rgc_input_cap_block $cc $x $upper] + 2.0}]
    set x [expr {[rgc_input_pair_block $mn1 $mn2 p $x $upper -1] + 2.0}]
    set x [expr {[rgc_input_pair_block $mt1 $mt2 n $x $upper -1] + 2.0}]
    set x [expr {[rgc_input_pmos_block $mb $x $upper -1] + 2.0}]
    set upper_right [rgc_input_pmos_block $mk $x $upper -1]
    set edge [expr {max($lower_right, $upper_right) + 1.0}]

    # channel lines, one a net
    set line_y [dict create]
    set index 0
    foreach net $nets {
        dict set line_y $net [expr {$row + 0.8 + $index * $pitch}]
        incr index
    }

    # metal4 risers on a 0.7 um grid, narrowest ranges first
    set order [lsort -real -index 0 [lmap drop $drops {
        list [expr {[lindex $drop 2] - [lindex $drop 1]}] $drop
    }]]
    set used {}
    set extent [dict create]
    foreach entry $order {
        lassign [lindex $entry 1] net left right y stack
        set target [dict get $line_y $net]
        set low [expr {min($y, $target) - 0.6}]
        set high [expr {max($y, $target) + 0.6}]
        set side [expr {$target > $y ? 1 : -1}]
        set chosen ""
        for {set slot [expr {int(ceil(($left + 0.2) / 0.7))}]} {$slot * 0.7 <= $right - 0.2} {incr slot} {
            set free 1
            foreach taken $used {
                lassign $taken other other_low other_high
                if {$other == $slot && $other_low < $high && $other_high > $low} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set chosen $slot
                break
            }
        }
        if {$chosen eq ""} {
            error "rgc_input: no riser track left for $net near x = $left"
        }
        lappend used [list $chosen $low $high]
        set xr [expr {$chosen * 0.7}]
        rgc_input_drop_start $stack $xr $y $side
        rgc_input_paint m4 [expr {$xr - 0.15}] [expr {min($y, $target)}] [expr {$xr + 0.15}] [expr {max($y, $target)}]
        rgc_input_via 3 $xr $target
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low_x high_x
            dict set extent $net [list [expr {min($low_x, $xr)}] [expr {max($high_x, $xr)}]]
        } else {
            dict set extent $net [list $xr $xr]
        }
    }

    # channel lines reach the edge where the net leaves the leaf
    set east {g tcopy vdd vss}
    foreach net $nets {
        lassign [dict get $extent $net] low_x high_x
        set y [dict get $line_y $net]
        if {$net in $ports} {
            if {$net in $east} {set high_x $edge} else {set low_x 0.0}
        }
        rgc_input_paint m3 [expr {$low_x - 0.19}] [expr {$y - 0.19}] [expr {$high_x + 0.19}] [expr {$y + 0.19}]
        if {$net in $ports} {
            if {$net in $east} {
                rgc_input_box [expr {$edge - 0.4}] [expr {$y - 0.19}] [expr {$edge + 0.19}] [expr {$y + 0.19}]
            } else {
                rgc_input_box -0.19 [expr {$y - 0.19}] 0.4 [expr {$y + 0.19}]
            }
            label $net c m3
            select area label
            port make
        }
    }

    move_to_origin
    set cells [concat rgc_input [cellname list children rgc_input]]
    foreach cell $cells {
        cellname filepath $cell $output
    }
    writeall force {*}$cells
    gds write [file join $output rgc_input]
}

proc rgc_input_ports {} {
    global netlists
    return [subckt_ports [file join $netlists rgc_input.spice] rgc_input]
}

# ports in netlist order, then the inner nets
proc rgc_input_nets {devices ports} {
    set nets $ports
    dict for {name device} $devices {
        foreach net [dict get $device nets] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

proc mirror_rect {layer x0 y0 x1 y1} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc mirror_cut {layer x y} {
    mirror_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack from metal1 to metal3
proc mirror_stack {x y} {
    mirror_rect m1 [expr {$x - 0.15}] [expr {$y - 0.14}] [expr {$x + 0.15}] [expr {$y + 0.14}]
    mirror_rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mirror_rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mirror_cut via1 $x $y
    mirror_cut via2 $x $y
}

proc mirror_via2 {x y} {
    mirror_rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    mirror_cut via2 $x $y
}

# place by the bottom middle of the gate
proc mirror_place {cell gate x y} {
    set x [expr {$x - ([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    set y [expr {$y - [lindex $gate 1]}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

proc mirror_label {name layer x0 y0 x1 y1 {port 0}} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    if {$port} {
        select clear
        select area label
        port make
        select clear
    }
}

# one device cell from the kit generator
proc mirror_device_cell {name model w l nf topc botc} {
    if {[cellname list exists $name] != 0} {
        cellname delete $name
    }
    set parameters [magic::gencell_defaults $model sg13g2 [dict create \
        w $w l $l nf $nf m 1 topc $topc botc $botc guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0]]
    cellname create $name
    load $name
    sg13g2::${model}_draw $parameters
    property library sg13g2
    property gencell $model
    property parameters $parameters
    units microns
    set gatetype [expr {$model eq "sg13_hv_pmos" ? "hvpfet" : "hvnfet"}]
    set gate [mirror_bbox $gatetype]

    # The generator centres the finger, so a width of an odd number of grid steps comes
    # out one step wide. That step is taken back off the lower edge.
    set excess [expr {[lindex $gate 3] - [lindex $gate 1] - $w}]
    if {$nf == 1 && $excess > 0.001} {
        lassign $gate x0 y0 x1 y1
        set difftype [expr {$model eq "sg13_hv_pmos" ? "hvpdiff" : "hvndiff"}]
        set contacttype [expr {$model eq "sg13_hv_pmos" ? "hvpdiffc" : "hvndiffc"}]
        set contact [mirror_bbox $contacttype]
        box values -1000 $y0 1000 [expr {$y0 + $excess}]
        erase $difftype
        erase $gatetype
        box values $x0 $y0 $x1 [expr {$y0 + $excess}]
        paint poly
        set low [lindex $contact 1]
        foreach side {-1 1} {
            set xc [expr {$side * ($l / 2.0 + [dict get $sg13g2::ruleset gate_to_diffcont])}]
            box values [expr {$xc - 0.08}] $low [expr {$xc + 0.08}] [expr {$low + $excess}]
            erase $contacttype
            paint $difftype
            paint m1
        }
        set gate [mirror_bbox $gatetype]
    }
    return $gate
}

proc mirror_bbox {layer} {
    box values -1000 -1000 1000 1000
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

proc mirror_finger_size {device} {
    set ng [dict get $device ng]
    return [list [expr {double([dict get $device w]) / $ng}] [dict get $device l] $ng]
}

proc mirror_ports {} {
    global netlists
    return [subckt_ports [file join $netlists mirror.spice] mirror]
}

# centre-row pair slots
# The pairs alternate, and the one exchange that best aligns the two centroids is then taken.
# Among equal exchanges the one nearest the middle wins, as it disturbs the second moments least.
proc mirror_core_slots {left leftpairs leftsingle right rightpairs rightsingle} {
    set count [expr {$leftpairs + $rightpairs}]
    lassign [expr {$leftpairs >= $rightpairs ? [list $left $right] : [list $right $left]}] more fewer
    set remaining [dict create $left $leftpairs $right $rightpairs]
    set slots {}
    for {set slot 0} {$slot < $count} {incr slot} {
        set owner [expr {$slot % 2 == 0 ? $more : $fewer}]
        if {[dict get $remaining $owner] == 0} {
            set owner [expr {$owner eq $more ? $fewer : $more}]
        }
        lappend slots $owner
        dict incr remaining $owner -1
    }
    set best [mirror_core_error $slots $left $leftsingle $right $rightsingle]
    set bestslots $slots
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {[lindex $slots $a] eq [lindex $slots $b]} continue
            set trial [lreplace $slots $a $a [lindex $slots $b]]
            set trial [lreplace $trial $b $b [lindex $slots $a]]
            set error [mirror_core_error $trial $left $leftsingle $right $rightsingle]
            if {[lindex $error 0] < [lindex $best 0] - 1e-9 || ([lindex $error 0] < [lindex $best 0] + 1e-9
                    && [lindex $error 1] < [lindex $best 1] - 1e-9)} {
                set best $error
                set bestslots $trial
            }
        }
    }
    return $bestslots
}

# centroid and second-moment offsets in finger pitches
proc mirror_core_error {slots left leftsingle right rightsingle} {
    set count [llength $slots]
    set centre [expr {($count * 2 + $leftsingle + $rightsingle) / 2.0}]
    set places [dict create $left {} $right {}]
    if {$leftsingle} {
        dict lappend places $left [expr {0.5 - $centre}]
    }
    if {$rightsingle} {
        dict lappend places $right [expr {$count * 2 + $leftsingle + 0.5 - $centre}]
    }
    for {set slot 0} {$slot < $count} {incr slot} {
        set first [expr {$leftsingle + $slot * 2 + 0.5 - $centre}]
        dict lappend places [lindex $slots $slot] $first [expr {$first + 1}]
    }
    set moments {}
    foreach owner [list $left $right] {
        set xs [dict get $places $owner]
        set sum 0.0
        set square 0.0
        foreach x $xs {
            set sum [expr {$sum + $x}]
            set square [expr {$square + $x * $x}]
        }
        lappend moments [list [expr {$sum / [llength $xs]}] [expr {$square / [llength $xs]}]]
    }
    lassign $moments one two
    return [list [expr {abs([lindex $one 0] - [lindex $two 0])}] [expr {abs([lindex $one 1] - [lindex $two 1])}]]
}

# one half of a unit row
proc mirror_left {net gate pairs single} {
    set parts {}
    if {$single} {
        lappend parts [list single_left $net $gate 1]
    } else {
        lappend parts [list fill vss vss 1]
    }
    lappend parts [list pairs $net $gate $pairs]
    return $parts
}

proc mirror_right {net gate pairs single} {
    set parts [list [list pairs $net $gate $pairs]]
    if {$single} {
        lappend parts [list single_right $net $gate 1]
    } else {
        lappend parts [list fill vss vss 1]
    }
    return $parts
}

# row fingers and terminal nets
# The dummy beside a single finger shares its drain diffusion, so all three of its
# terminals go on that drain and LVS drops it as shorted.
proc mirror_row_plan {width parts} {
    set fingers {}
    set terminals {}
    foreach part $parts {
        lassign $part kind net gate count
        switch $kind {
            single_left {
                if {[llength $terminals] > 0} {
                    error "mirror: a single finger with its dummy must open its row"
                }
                lappend fingers [list dummy $net] [list active $gate]
                lappend terminals $net $net vss
            }
            pairs {
                for {set i 0} {$i < $count} {incr i} {
                    lappend fingers [list active $gate] [list active $gate]
                    if {[llength $terminals] == 0} {lappend terminals vss}
                    lappend terminals $net vss
                }
            }
            fill {
                for {set i 0} {$i < $count} {incr i} {
                    lappend fingers [list dummy vss]
                    if {[llength $terminals] == 0} {lappend terminals vss}
                    lappend terminals vss
                }
            }
            single_right {
                lappend fingers [list active $gate] [list dummy $net]
                if {[llength $terminals] == 0} {lappend terminals vss}
                lappend terminals $net $net
            }
        }
    }
    if {[llength $fingers] != $width} {
        error "mirror: a row holds [llength $fingers] fingers instead of $width"
    }
    return [list $fingers $terminals]
}

proc mirror_active {width parts} {
    set active {}
    set p 0
    foreach finger [lindex [mirror_row_plan $width $parts] 0] {
        if {[lindex $finger 0] eq "active"} {lappend active $p}
        incr p
    }
    return $active
}

# diffusion gap between two rows
proc mirror_row_gap {below above} {
    lassign $below kind1 offset1
    lassign $above kind2 offset2
    switch -- $kind1,$kind2 {
        rail,rail {return [expr {$offset1 + $offset2}]}
        bar,bar {return 0.55}
        bar,rail {return [expr {0.79 + $offset2}]}
        rail,bar {return [expr {0.79 + $offset1}]}
        bar,bare - bare,bar {return 0.85}
        rail,bare {return [expr {$offset1 + 0.67}]}
        bare,rail {return [expr {$offset2 + 0.67}]}
        default {return 0.61}
    }
}

proc draw_mirror {} {
    global output
    set savedunits [units]
    set drcstate [drc status]
    drc off
    units microns
    set gatecontact [dict get $sg13g2::ruleset gate_to_diffcont]

    set devices [leaf_devices mirror]
    foreach name [dict keys $devices] {
        if {[dict get $devices $name model] ni {sg13_hv_nmos sg13_hv_pmos}} {
            error "mirror: $name is a [dict get $devices $name model], which this layout does not draw"
        }
    }

    # devices by role
    set units [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] {^Mu\d+$}]]
    set always ""
    foreach name $units {
        if {[lindex [dict get $devices $name nets] 1] eq "g"} {set always $name}
    }
    if {$always eq ""} {
        error "mirror: no unit has its gate on g"
    }
    set switched [lsearch -all -inline -not -exact $units $always]
    # each unit's cascode or series device carries its number, and its source is the unit's drain
    set cascodes [dict create]
    foreach name $units {
        set cascode Mc[string range $name 2 end]
        if {![dict exists $devices $cascode]} {
            error "mirror: $name has no $cascode"
        }
        if {[lindex [dict get $devices $cascode nets] 2] ne [lindex [dict get $devices $name nets] 0]} {
            error "mirror: the source of $cascode is not the drain of $name"
        }
        dict set cascodes $name $cascode
    }
    set output_device Mo
    set tails [lsort -dictionary [lsearch -all -inline -regexp [dict keys $devices] {^Mt\d+$}]]
    set switches {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        if {$name ni $units && $name ni [dict values $cascodes] && $name ne $output_device && $name ni $tails} {
            lappend switches $name
        }
    }
    set drain_of [dict create]
    foreach name [concat $units [list $output_device]] {
        dict set drain_of $name [lindex [dict get $devices $name nets] 0]
    }

    # switched units whose drains are one net reach the switch row through a west trunk
    set shared_net [dict get $drain_of [lindex $switched 0]]
    foreach name $switched {
        if {[dict get $drain_of $name] ne $shared_net} {set shared_net ""}
    }
    set g_net [lindex [dict get $devices $always nets] 1]
    set gl_net [lindex [dict get $devices [lindex $switched 0] nets] 1]

    # finger sizes must agree
    lassign [mirror_finger_size [dict get $devices $always]] unit_w unit_l
    foreach name [concat $units [list $output_device]] {
        lassign [mirror_finger_size [dict get $devices $name]] w l
        if {abs($w - $unit_w) > 1e-6 || abs($l - $unit_l) > 1e-6} {
            error "mirror: $name has $w um by $l um fingers, the array is drawn with $unit_w um by $unit_l um"
        }
    }
    set cascode_list [dict values $cascodes]
    lassign [mirror_finger_size [dict get $devices [lindex $cascode_list 0]]] cascode_w cascode_l cascode_ng
    foreach name $cascode_list {
        lassign [mirror_finger_size [dict get $devices $name]] w l ng
        if {abs($w - $cascode_w) > 1e-6 || abs($l - $cascode_l) > 1e-6 || $ng != $cascode_ng} {
            error "mirror: the cascodes differ in size"
        }
    }
    if {$cascode_ng % 2} {
        error "mirror: a cascode of $cascode_ng fingers cannot share its drain with the next one"
    }
    lassign [mirror_finger_size [dict get $devices [lindex $tails 0]]] tail_w tail_l
    foreach name $tails {
        lassign [mirror_finger_size [dict get $devices $name]] w l
        if {abs($w - $tail_w) > 1e-6 || abs($l - $tail_l) > 1e-6} {
            error "mirror: the tail copies differ in finger size"
        }
    }

    # generator cells, one a kind
    set unit_gate [mirror_device_cell mirror_unit_finger sg13_hv_nmos $unit_w $unit_l 1 1 0]
    set plain_gate [mirror_device_cell mirror_unit_plain sg13_hv_nmos $unit_w $unit_l 1 0 0]
    set dummy_gate [mirror_device_cell mirror_unit_dummy sg13_hv_nmos $unit_w $unit_l 1 0 1]
    set dummy_top_gate [mirror_device_cell mirror_unit_dummy_top sg13_hv_nmos $unit_w $unit_l 1 1 0]
    set cascode_gate [mirror_device_cell mirror_cascode_finger sg13_hv_nmos $cascode_w $cascode_l 1 1 0]
    set tail_gate [mirror_device_cell mirror_tail_finger sg13_hv_nmos $tail_w $tail_l 1 1 0]
    set tail_low_gate [mirror_device_cell mirror_tail_finger_low sg13_hv_nmos $tail_w $tail_l 1 0 1]
    set cells {mirror_unit_finger mirror_unit_plain mirror_unit_dummy mirror_unit_dummy_top
        mirror_cascode_finger mirror_tail_finger mirror_tail_finger_low}
    # Long diode-connected devices are drawn as blocks of lines above the routing channel, side
    # by side in the array's width, each with as many lines as fit the lowest common height.
    set block_width [expr {(2 + [dict get $devices $always ng] + [dict get $devices $output_device ng]) \
        * ($unit_l + 2 * $gatecontact)}]
    set block_names {}
    set block_length 0.0
    foreach name $switches {
        set device [dict get $devices $name]
        lassign [mirror_finger_size $device] w l ng
        lassign [dict get $device nets] drain gate
        if {$gate eq $drain && $ng * ($l + 2 * $gatecontact) > 40.0} {
            lappend block_names $name
            set block_length [expr {$block_length + $ng * ($l + 2 * $gatecontact)}]
        }
    }
    set line_counts [dict create]
    for {set height 5.0} {[llength $block_names] > 0} {set height [expr {$height + 2.0}]} {
        set used 0.0
        foreach name $block_names {
            lassign [mirror_finger_size [dict get $devices $name]] w l ng
            set count [expr {max(1, int($height / ($w + 1.6)))}]
            dict set line_counts $name $count
            set used [expr {$used + ceil(double($ng) / $count) * ($l + 2 * $gatecontact) + 4.5}]
        }
        if {$used <= $block_width} break
    }
    set kinds [dict create]
    set blocks [dict create]
    foreach name $switches {
        set device [dict get $devices $name]
        lassign [mirror_finger_size $device] w l ng
        set device_pitch [expr {$l + 2 * $gatecontact}]
        if {$name in $block_names} {
            set per_line [expr {int(ceil(double($ng) / [dict get $line_counts $name]))}]
            set lines {}
            for {set left $ng} {$left > 0} {incr left -$per_line} {
                lappend lines [expr {min($left, $per_line)}]
            }
            set line_cells [dict create]
            foreach count [lsort -unique -integer $lines] {
                set cell mirror_block_[string tolower $name]_$count
                dict set line_cells $count [list $cell [mirror_device_cell $cell [dict get $device model] $w $l $count 1 0]]
                lappend cells $cell
            }
            dict set blocks $name [list $lines $line_cells]
            continue
        }
        if {$ng * $device_pitch > $block_width} {
            error "mirror: $name is longer than the array and not diode-connected, so it has no place"
        }
        set key [list [dict get $device model] $w $l $ng]
        if {![dict exists $kinds $key]} {
            set cell mirror_switch_[dict size $kinds]
            dict set kinds $key [list $cell [mirror_device_cell $cell [dict get $device model] $w $l $ng 1 0]]
            lappend cells $cell
        }
    }

    if {[cellname list exists mirror] != 0} {
        cellname delete mirror
    }
    cellname create mirror
    load mirror
    units microns

    # row features from the rail-side diffusion edge
    set pitch [expr {$unit_l + 2 * $gatecontact}]
    set cascode_pitch [expr {$cascode_l + 2 * $gatecontact}]
    set tail_pitch [expr {$tail_l + 2 * $gatecontact}]
    set stub 0.13
    set contact_in 0.07
    set pad_low -0.30
    set pad_high -0.14
    set bar_low [expr {$unit_w + 0.14}]
    set bar_high [expr {$unit_w + 0.42}]
    set rail_unit 0.67
    set rail_core 0.96
    set lower_strap -0.40
    set strap [expr {$unit_w / 2.0}]
    set pair_gap [mirror_row_gap {bar 0} {bar 0}]

    # west trunks and array origin
    set x_g 0.5
    set x_vss 1.5
    set x_gl 2.5
    set x_array 4.0

    # centre row of unit 0 and the output device
    set always_ng [dict get $devices $always ng]
    set output_ng [dict get $devices $output_device ng]
    set core_width [expr {2 + $always_ng + $output_ng}]
    set slots [mirror_core_slots $always [expr {$always_ng / 2}] [expr {$always_ng % 2}] \
        $output_device [expr {$output_ng / 2}] [expr {$output_ng % 2}]]
    set core_parts {}
    if {$always_ng % 2} {
        lappend core_parts [list single_left [dict get $drain_of $always] $g_net 1]
    } else {
        lappend core_parts [list fill vss vss 1]
    }
    foreach owner $slots {
        lappend core_parts [list pairs [dict get $drain_of $owner] $g_net 1]
    }
    if {$output_ng % 2} {
        lappend core_parts [list single_right [dict get $drain_of $output_device] $g_net 1]
    } else {
        lappend core_parts [list fill vss vss 1]
    }

    # unit rows of two switched units
    set full {}
    set queue $switched
    while {[llength $queue] >= 2} {
        lassign $queue left right
        set queue [lrange $queue 2 end]
        set left_ng [dict get $devices $left ng]
        set right_ng [dict get $devices $right ng]
        set fill [expr {$core_width - 2 - $left_ng - $right_ng}]
        if {$fill < 0} {
            error "mirror: $left and $right are wider than the centre row"
        }
        set parts [mirror_left [dict get $drain_of $left] $gl_net [expr {$left_ng / 2}] [expr {$left_ng % 2}]]
        if {$fill > 0} {lappend parts [list fill vss vss $fill]}
        set parts [concat $parts [mirror_right [dict get $drain_of $right] $gl_net [expr {$right_ng / 2}] [expr {$right_ng % 2}]]]
        lappend full [list unit $parts [list $left] [list $right]]
    }
    # an odd unit split between a half row at each end of the array
    # The bottom half opens at the west edge and the top half closes at the east edge, so the
    # two mirror each other through the centre to within one finger.
    set half_low {}
    set half_high {}
    if {[llength $queue] == 1} {
        set unit [lindex $queue 0]
        set unit_ng [dict get $devices $unit ng]
        set net [dict get $drain_of $unit]
        set pairs [expr {$unit_ng / 2}]
        set low_pairs [expr {$pairs / 2}]
        set high_pairs [expr {$pairs - $low_pairs}]
        if {$unit_ng % 2} {
            set low_parts [list [list single_left $net $gl_net 1] [list pairs $net $gl_net $low_pairs] \
                [list fill vss vss [expr {$core_width - 2 - 2 * $low_pairs}]]]
        } else {
            set low_parts [list [list fill vss vss 1] [list pairs $net $gl_net $low_pairs] \
                [list fill vss vss [expr {$core_width - 1 - 2 * $low_pairs}]]]
        }
        set high_parts [list [list fill vss vss [expr {$core_width - 1 - 2 * $high_pairs}]] \
            [list pairs $net $gl_net $high_pairs] [list fill vss vss 1]]
        set half_low [list half $low_parts [list $unit] {}]
        set half_high [list half $high_parts {} [list $unit]]
    }
    set dummy_row [list dummy [list [list fill vss vss $core_width]] {} {}]

    # row order from the bottom
    # Unit rows go in pairs that face each other across one gate bar and share their tap rails.
    set below [lrange $full 0 [expr {[llength $full] / 2 - 1}]]
    set above [lrange $full [expr {[llength $full] / 2}] end]
    set sequence [list [concat $dummy_row mirrored]]
    if {[llength $half_low] > 0} {lappend sequence [concat $half_low normal]}
    foreach group [list $below $above] side {below above} {
        if {$side eq "above"} {lappend sequence [concat [list core $core_parts {} {}] normal]}
        for {set i 0} {$i < [llength $group]} {incr i} {
            set next [expr {$i + 1}]
            if {$next < [llength $group] && [mirror_active $core_width [lindex $group $i 1]] eq [mirror_active $core_width [lindex $group $next 1]]} {
                lappend sequence [concat [lindex $group $i] normal] [concat [lindex $group $next] mirrored]
                incr i
            } else {
                lappend sequence [concat [lindex $group $i] normal]
            }
        }
    }
    if {[llength $half_high] > 0} {lappend sequence [concat $half_high normal]}
    lappend sequence [concat $dummy_row mirrored]

    # vertical plan
    # Substrate ties run below and above the tail row, 0.86 um from its diffusion. A 29.7 um
    # finger with a tie on one side only is partly beyond the 20 um latch-up distance (LU.b).
    set y_tail 0.7
    set tail_top [expr {$y_tail + $tail_w}]
    set tail_tie 0.86
    set previous [list rail $tail_tie]
    set edge $tail_top
    set bases {}
    foreach row $sequence {
        lassign $row type parts left right orient
        set rail [expr {$type eq "core" ? $rail_core : $rail_unit}]
        if {$orient eq "normal"} {
            set bottom [list rail $rail]
            set top [list [expr {$type eq "dummy" ? "bare" : "bar"}] 0]
        } else {
            set bottom [list [expr {$type eq "dummy" ? "bare" : "bar"}] 0]
            set top [list rail $rail]
        }
        set base [expr {$edge + [mirror_row_gap $previous $bottom]}]
        lappend bases [snap $base]
        set edge [expr {[snap $base] + $unit_w}]
        set previous $top
    }
    set y_cascode [snap [expr {$edge + [lindex $previous 1] + 0.63}]]
    set cascode_top [expr {$y_cascode + $cascode_w + 0.42}]
    set y_switch [snap [expr {$cascode_top + 2.5}]]

    # horizontal plan
    set width [expr {$core_width * $pitch}]
    set x_mid [expr {$x_array + $width / 2.0}]
    set x_east [expr {$x_array + $width + 1.5}]
    set cascode_count [llength $cascode_list]
    set cascode_span [expr {$cascode_count * $cascode_ng * $cascode_pitch}]
    set x_cascode [snap [expr {$x_array + ($width - $cascode_span) / 2.0}]]

    # cascode slots
    # Each unit takes a slot above its own half of the array, so every source trunk runs straight up.
    set left_units {}
    set right_units {}
    foreach row $sequence {
        lassign $row type parts left right
        foreach unit $left {
            if {$unit ni $left_units && $unit ni $right_units} {lappend left_units $unit}
        }
        foreach unit $right {
            if {$unit ni $left_units && $unit ni $right_units} {lappend right_units $unit}
        }
    }
    set left_slots {}
    set right_slots {}
    for {set slot 0} {$slot < $cascode_count} {incr slot} {
        set x [expr {$x_cascode + ($slot * $cascode_ng + $cascode_ng / 2) * $cascode_pitch}]
        if {$x <= $x_mid - 0.3} {lappend left_slots $slot} else {lappend right_slots $slot}
    }
    if {[llength $left_units] < [llength $left_slots]} {
        set left_units [linsert $left_units 0 $always]
    } else {
        lappend right_units $always
    }
    if {[llength $left_units] > [llength $left_slots] || [llength $right_units] > [llength $right_slots]} {
        error "mirror: the cascode row has no slot above every unit"
    }
    set slot_of [dict create]
    foreach unit $left_units slot [lrange $left_slots 0 [expr {[llength $left_units] - 1}]] {
        dict set slot_of $unit $slot
    }
    foreach unit $right_units slot [lrange $right_slots end-[expr {[llength $right_units] - 1}] end] {
        dict set slot_of $unit $slot
    }
    set unit_of_slot [dict create]
    dict for {unit slot} $slot_of {dict set unit_of_slot $slot $unit}
    set x_shared 3.4

    set stripes {}
    set trunk_bottom [dict create]
    set previous_active {}

    # matched rows
    foreach row $sequence base $bases {
        lassign $row type parts left right orient
        lassign [mirror_row_plan $core_width $parts] fingers terminals
        set last [llength $fingers]
        set sign [expr {$orient eq "normal" ? 1 : -1}]
        set origin [expr {$orient eq "normal" ? $base : $base + $unit_w}]
        set rail [expr {$type eq "core" ? $rail_core : $rail_unit}]
        set rail_low [expr {-$rail - 0.15}]
        set rail_high [expr {-$rail + 0.15}]
        set active {}
        for {set p 0} {$p < $last} {incr p} {
            if {[lindex $fingers $p 0] eq "active"} {lappend active $p}
        }

        # fingers
        # A mirrored row has no gate contacts and reaches the bar of the row below through poly.
        for {set p 0} {$p < $last} {incr p} {
            lassign [lindex $fingers $p] kind gate
            set xc [expr {$x_array + ($p + 0.5) * $pitch}]
            if {$orient eq "normal"} {
                if {$kind eq "active"} {
                    mirror_place mirror_unit_finger $unit_gate $xc $base
                } else {
                    mirror_place mirror_unit_dummy $dummy_gate $xc $base
                }
            } elseif {$kind eq "active"} {
                mirror_place mirror_unit_plain $plain_gate $xc $base
                mirror_rect poly [expr {$xc - $unit_l / 2.0}] [expr {$base - $pair_gap + 0.05}] [expr {$xc + $unit_l / 2.0}] [expr {$base - 0.05}]
            } else {
                mirror_place mirror_unit_dummy_top $dummy_top_gate $xc $base
            }
        }
        if {$orient eq "mirrored" && [llength $active] > 0 && $active ne $previous_active} {
            error "mirror: a mirrored row must face a row with the same active fingers"
        }

        # drain on the lower strap
        set lower {}
        if {$type eq "core"} {set lower [dict get $drain_of $output_device]}

        # terminals
        set drains [dict create]
        for {set k 0} {$k <= $last} {incr k} {
            set net [lindex $terminals $k]
            set x [expr {$x_array + $k * $pitch}]
            if {$net eq "vss"} {
                mirror_rect m1 [expr {$x - $stub}] [expr {$origin + $sign * $rail_low}] [expr {$x + $stub}] [expr {$origin + $sign * ($contact_in + 0.1)}]
            } elseif {$net eq $lower} {
                mirror_rect m1 [expr {$x - $stub}] [expr {$origin + $sign * ($lower_strap - 0.15)}] [expr {$x + $stub}] [expr {$origin + $sign * ($contact_in + 0.1)}]
                mirror_cut via1 $x [expr {$origin + $sign * $lower_strap}]
                dict lappend drains $net $x
            } else {
                mirror_cut via1 $x [expr {$origin + $sign * $strap}]
                dict lappend drains $net $x
            }
        }

        # dummies to the rail or to their drain
        for {set p 0} {$p < $last} {incr p} {
            lassign [lindex $fingers $p] kind gate
            if {$kind ne "dummy"} continue
            set xa [expr {$x_array + $p * $pitch - $stub}]
            set xb [expr {$x_array + ($p + 1) * $pitch + $stub}]
            if {$gate eq "vss"} {
                mirror_rect m1 $xa [expr {$origin + $sign * $rail_low}] $xb [expr {$origin + $sign * $pad_high}]
            } else {
                set low [expr {$gate eq $lower ? $lower_strap - 0.15 : $pad_low}]
                mirror_rect m1 $xa [expr {$origin + $sign * $low}] $xb [expr {$origin + $sign * $pad_high}]
                mirror_rect m1 $xa [expr {$origin + $sign * $low}] [expr {$xa + 2 * $stub}] [expr {$origin + $sign * ($contact_in + 0.1)}]
                mirror_rect m1 [expr {$xb - 2 * $stub}] [expr {$origin + $sign * $low}] $xb [expr {$origin + $sign * ($contact_in + 0.1)}]
            }
        }

        # drain straps and trunks
        # A strap serves every unit of the row on its net and reaches each one's trunk.
        set row_units [concat $left $right]
        if {$type eq "core"} {set row_units [list $always $output_device]}
        dict for {net xs} $drains {
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            set ys [expr {$origin + $sign * ($net eq $lower ? $lower_strap : $strap)}]
            set owners {}
            foreach unit $row_units {
                if {[dict get $drain_of $unit] eq $net} {lappend owners $unit}
            }
            if {$net eq $lower} {
                # reaches the east edge once the switch row has set it
                set lower_strap_y $ys
                set xb [expr {$x_array + $width + 0.15}]
            } else {
                if {[llength $owners] == 1} {
                    if {$owners in $left && $owners ni $right} {
                        set xb [expr {$x_mid - 0.15}]
                    } elseif {$owners in $right && $owners ni $left} {
                        set xa [expr {$x_mid + 0.15}]
                    }
                }
                foreach owner $owners {
                    set x_trunk [expr {$x_cascode + ([dict get $slot_of $owner] * $cascode_ng + $cascode_ng / 2) * $cascode_pitch}]
                    set xa [expr {min($xa, $x_trunk - 0.3)}]
                    set xb [expr {max($xb, $x_trunk + 0.3)}]
                    mirror_cut via2 $x_trunk $ys
                    if {![dict exists $trunk_bottom $owner]} {
                        dict set trunk_bottom $owner [list $x_trunk [expr {$ys - 0.15}]]
                    }
                }
                if {$net eq $shared_net} {
                    set xa [expr {$x_shared - 0.15}]
                    mirror_cut via2 $x_shared $ys
                    if {![dict exists $trunk_bottom west_shared]} {
                        dict set trunk_bottom west_shared [expr {$ys - 0.15}]
                    }
                }
                mirror_label $net m2 [expr {$xa + 0.1}] [expr {$ys - 0.15}] [expr {$xa + 0.4}] [expr {$ys + 0.15}]
            }
            mirror_rect m2 $xa [expr {$ys - 0.15}] $xb [expr {$ys + 0.15}]
        }

        # gate bar to its west trunk
        if {[llength $active] > 0 && $orient eq "normal"} {
            set gate [lindex $fingers [lindex $active 0] 1]
            set x_trunk [expr {$gate eq $g_net ? $x_g : $x_gl}]
            set xb [expr {$x_array + ([lindex $active end] + 0.5) * $pitch + $unit_l / 2.0 - 0.02}]
            mirror_rect m1 [expr {$x_trunk - 0.15}] [expr {$base + $bar_low}] $xb [expr {$base + $bar_high}]
            mirror_stack $x_trunk [expr {$base + ($bar_low + $bar_high) / 2}]
        }
        set previous_active $active

        # tap under the rail
        # The tap is kept 0.32 um tall so that its own thick-oxide outline already meets the
        # 0.86 um minimum, which keeps Magic's hierarchical GDS writer consistent.
        set x_end [expr {$x_array + $last * $pitch}]
        mirror_rect hvpsd [expr {$x_array - 0.2}] [expr {$origin + $sign * ($rail_low - 0.01)}] [expr {$x_end + 0.2}] [expr {$origin + $sign * ($rail_high + 0.01)}]
        mirror_rect hvpsc [expr {$x_array - 0.1}] [expr {$origin + $sign * ($rail_low + 0.07)}] [expr {$x_end + 0.1}] [expr {$origin + $sign * ($rail_high - 0.07)}]
        mirror_rect m1 [expr {$x_vss - 0.15}] [expr {$origin + $sign * $rail_low}] [expr {$x_end + 0.2}] [expr {$origin + $sign * $rail_high}]
        mirror_stack $x_vss [expr {$origin - $sign * $rail}]
    }

    # tail row
    # The copy on g has its gate contact below, so the bar of the others passes over it.
    set tail_fingers {}
    foreach name $tails {
        set gate [lindex [dict get $devices $name nets] 1]
        for {set i 0} {$i < [dict get $devices $name ng]} {incr i} {
            lappend tail_fingers $gate
        }
    }
    set tail_fingers [concat [lsearch -all -inline -exact $tail_fingers $g_net] [lsearch -all -inline -not -exact $tail_fingers $g_net]]
    set tail_drain [lindex [dict get $devices [lindex $tails 0] nets] 0]
    set tail_count [llength $tail_fingers]
    set y $y_tail
    set tail_low [expr {$y + 0.45}]
    set tail_high [expr {$y + $tail_w - 0.45}]
    for {set p 0} {$p < $tail_count} {incr p} {
        set xc [expr {$x_array + ($p + 0.5) * $tail_pitch}]
        if {[lindex $tail_fingers $p] eq $g_net} {
            mirror_place mirror_tail_finger_low $tail_low_gate $xc $y
        } else {
            mirror_place mirror_tail_finger $tail_gate $xc $y
        }
    }
    for {set k 0} {$k <= $tail_count} {incr k} {
        set x [expr {$x_array + $k * $tail_pitch}]
        if {$k % 2 == 0} {
            mirror_cut via1 $x $tail_low
            set tail_last_drain $x
        } else {
            mirror_cut via1 $x $tail_high
            set tail_last_source $x
        }
    }
    mirror_rect m2 0 [expr {$tail_low - 0.15}] [expr {$tail_last_drain + 0.15}] [expr {$tail_low + 0.15}]
    mirror_label $tail_drain m2 0 [expr {$tail_low - 0.15}] 0.3 [expr {$tail_low + 0.15}] 1
    mirror_rect m2 [expr {$x_vss - 0.15}] [expr {$tail_high - 0.15}] [expr {$tail_last_source + 0.15}] [expr {$tail_high + 0.15}]
    mirror_via2 $x_vss $tail_high
    dict set trunk_bottom west_vss [expr {$tail_high - 0.25}]
    set g_fingers [llength [lsearch -all -exact $tail_fingers $g_net]]
    if {$g_fingers > 0} {
        set xb [expr {$x_array + ($g_fingers - 0.5) * $tail_pitch + $tail_l / 2.0 - 0.02}]
        mirror_rect m1 [expr {$x_g - 0.15}] [expr {$y + $pad_low}] $xb [expr {$y + $pad_high}]
        mirror_stack $x_g [expr {$y + ($pad_low + $pad_high) / 2}]
        dict set trunk_bottom west_g [expr {$y + ($pad_low + $pad_high) / 2 - 0.25}]
    }
    set xb [expr {$x_array + ($tail_count - 0.5) * $tail_pitch + $tail_l / 2.0 - 0.02}]
    mirror_rect m1 [expr {$x_gl - 0.15}] [expr {$y + $tail_w + 0.14}] $xb [expr {$y + $tail_w + 0.42}]
    mirror_stack $x_gl [expr {$y + $tail_w + 0.28}]
    dict set trunk_bottom west_gl [expr {$y + $tail_w + 0.28 - 0.25}]

    # tail row ties
    # The lower tie reaches the source contact columns on metal1 from the fourth column on,
    # clear of the gate pad of the g finger. The upper one reaches the west vss trunk, because
    # the gl bar lies between it and the row.
    set x_tail_end [expr {$x_array + $tail_count * $tail_pitch}]
    foreach yc [list [expr {$y - $tail_tie}] [expr {$y + $tail_w + $tail_tie}]] {
        mirror_rect hvpsd [expr {$x_array - 0.2}] [expr {$yc - 0.16}] [expr {$x_tail_end + 0.2}] [expr {$yc + 0.16}]
        mirror_rect hvpsc [expr {$x_array - 0.1}] [expr {$yc - 0.08}] [expr {$x_tail_end + 0.1}] [expr {$yc + 0.08}]
    }
    set yc [expr {$y - $tail_tie}]
    mirror_rect m1 [expr {$x_array - 0.1}] [expr {$yc - 0.15}] [expr {$x_tail_end + 0.2}] [expr {$yc + 0.15}]
    for {set k 3} {$k <= $tail_count} {incr k 2} {
        set x [expr {$x_array + $k * $tail_pitch}]
        mirror_rect m1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$y + 0.3}]
    }
    set yc [expr {$y + $tail_w + $tail_tie}]
    mirror_rect m1 [expr {$x_vss - 0.15}] [expr {$yc - 0.15}] [expr {$x_tail_end + 0.2}] [expr {$yc + 0.15}]
    mirror_stack $x_vss $yc

    # cascode row, drain strap above and source pads below
    set y $y_cascode
    set cascode_fingers [expr {$cascode_count * $cascode_ng}]
    for {set p 0} {$p < $cascode_fingers} {incr p} {
        mirror_place mirror_cascode_finger $cascode_gate [expr {$x_cascode + ($p + 0.5) * $cascode_pitch}] $y
    }
    set g_strap [expr {$y + $cascode_w - 0.4}]
    set source_strap [expr {$y + 0.4}]
    for {set k 0} {$k <= $cascode_fingers} {incr k} {
        mirror_cut via1 [expr {$x_cascode + $k * $cascode_pitch}] [expr {$k % 2 ? $source_strap : $g_strap}]
    }
    mirror_rect m2 [expr {$x_g - 0.15}] [expr {$g_strap - 0.15}] [expr {$x_cascode + $cascode_fingers * $cascode_pitch + 0.15}] [expr {$g_strap + 0.15}]
    mirror_via2 $x_g $g_strap
    set segments {}
    for {set slot 0} {$slot < $cascode_count} {incr slot} {
        set unit [dict get $unit_of_slot $slot]
        set cascode [dict get $cascodes $unit]
        set gate [lindex [dict get $devices $cascode nets] 1]
        set first [expr {$slot * $cascode_ng}]
        set xa [expr {$x_cascode + $first * $cascode_pitch}]
        mirror_rect m2 [expr {$xa + $cascode_pitch - 0.15}] [expr {$source_strap - 0.25}] [expr {$xa + ($cascode_ng - 1) * $cascode_pitch + 0.15}] [expr {$source_strap + 0.25}]
        lassign [dict get $trunk_bottom $unit] x_trunk y_end
        mirror_cut via2 $x_trunk $source_strap
        mirror_rect m3 [expr {$x_trunk - 0.15}] $y_end [expr {$x_trunk + 0.15}] [expr {$source_strap + 0.15}]
        if {[llength $segments] > 0 && [lindex $segments end 0] eq $gate} {
            lset segments end 2 [expr {$first + $cascode_ng - 1}]
        } else {
            lappend segments [list $gate $first [expr {$first + $cascode_ng - 1}]]
        }
    }
    foreach segment $segments {
        lassign $segment gate first lastfinger
        set xa [expr {$x_cascode + ($first + 0.5) * $cascode_pitch - $cascode_l / 2.0 + 0.02}]
        set xb [expr {$x_cascode + ($lastfinger + 0.5) * $cascode_pitch + $cascode_l / 2.0 - 0.02}]
        mirror_rect m1 $xa [expr {$y + $cascode_w + 0.14}] $xb [expr {$y + $cascode_w + 0.42}]
        lappend stripes [list $gate [expr {$x_cascode + ($lastfinger + 0.5) * $cascode_pitch}] [expr {$y + $cascode_w + 0.28}]]
    }

    # switch row, n-well devices last
    set y $y_switch
    set order {}
    set wells {}
    foreach name $switches {
        if {[dict get $devices $name model] eq "sg13_hv_pmos"} {lappend wells $name} else {lappend order $name}
    }
    set x [expr {$x_gl + 2.0}]
    set tallest 0
    set well_bulk {}
    set ties {}
    set rising [lmap stripe $stripes {lindex $stripe 1}]
    foreach name [concat $order $wells] {
        set device [dict get $devices $name]
        lassign [mirror_finger_size $device] w l ng
        set device_pitch [expr {$l + 2 * $gatecontact}]
        if {[dict exists $blocks $name]} continue
        lassign [dict get $kinds [list [dict get $device model] $w $l $ng]] cell gatebox
        set tallest [expr {max($tallest, $w)}]

        # an n-well tie before every pmos keeps each within the latch-up distance of one
        if {$name in $wells} {
            if {$name eq [lindex $wells 0]} {
                set x [expr {$x + 2.5}]
                set well_low [expr {$x - 0.62}]
            }
            while {[mirror_crossed [list [expr {$x + 0.75}]] $rising]} {
                set x [expr {$x + 0.1}]
            }
            lappend ties [expr {$x + 0.5}]
            set x [expr {$x + 1.5}]
        }

        # the cascodes' gate stripes rise through this row, so no terminal may sit on one
        while 1 {
            set x0 [expr {$x + 0.75}]
            set xs [list $x]
            for {set k 0} {$k <= $ng} {incr k} {lappend xs [expr {$x0 + $k * $device_pitch}]}
            if {![mirror_crossed $xs $rising]} break
            set x [expr {$x + 0.1}]
        }
        mirror_place $cell $gatebox [expr {$x0 + $ng * $device_pitch / 2.0}] $y
        lassign [dict get $device nets] drain gate source bulk
        for {set k 0} {$k <= $ng} {incr k} {
            lappend stripes [list [expr {$k % 2 ? $source : $drain}] [expr {$x0 + $k * $device_pitch}] [expr {$y + $w / 2.0}]]
        }
        set x_gate [expr {$x0 - 0.75}]
        mirror_rect m1 [expr {$x_gate - 0.15}] [expr {$y + $w + 0.14}] [expr {$x0 + ($ng - 0.5) * $device_pitch + $l / 2.0 - 0.02}] [expr {$y + $w + 0.42}]
        lappend stripes [list $gate $x_gate [expr {$y + $w + 0.28}]]
        if {$name in $wells} {set well_bulk $bulk}
        set x [expr {$x0 + $ng * $device_pitch + 0.75}]
    }
    if {[llength $wells] > 0} {
        while {[mirror_crossed [list [expr {$x + 0.75}]] $rising]} {
            set x [expr {$x + 0.1}]
        }
        lappend ties [expr {$x + 0.5}]
        foreach x_tie $ties {
            mirror_rect hvnsd $x_tie $y [expr {$x_tie + 0.5}] [expr {$y + 1.0}]
            mirror_rect hvnsc [expr {$x_tie + 0.17}] [expr {$y + 0.1}] [expr {$x_tie + 0.33}] [expr {$y + 0.9}]
            mirror_rect m1 [expr {$x_tie + 0.12}] [expr {$y + 0.05}] [expr {$x_tie + 0.38}] [expr {$y + 0.95}]
            lappend stripes [list $well_bulk [expr {$x_tie + 0.25}] [expr {$y + 0.5}]]
        }
        set well_top 1.0
        foreach name $wells {
            set well_top [expr {max($well_top, [lindex [mirror_finger_size [dict get $devices $name]] 0])}]
        }
        set x_tie [lindex $ties end]

        # a tie along the top of the well, since a wide pmos leaves its middle far from the side ties
        set y_strip [expr {$y + $well_top + 0.9}]
        mirror_rect hvnsd [expr {$well_low + 0.62}] [expr {$y_strip - 0.15}] [expr {$x_tie + 0.5}] [expr {$y_strip + 0.15}]
        mirror_rect hvnsc [expr {$well_low + 0.72}] [expr {$y_strip - 0.08}] [expr {$x_tie + 0.4}] [expr {$y_strip + 0.08}]
        mirror_rect m1 [expr {$well_low + 0.62}] [expr {$y_strip - 0.15}] [expr {$x_tie + 0.5}] [expr {$y_strip + 0.15}]
        lappend stripes [list $well_bulk [expr {$x_tie + 0.25}] $y_strip]
        set tallest [expr {max($tallest, $y_strip + 0.2 - $y)}]
        mirror_rect nwell $well_low [expr {$y - 0.62}] [expr {$x_tie + 0.5 + 0.62}] [expr {$y_strip + 0.15 + 0.62}]
        set x [expr {$x_tie + 0.5}]
    }

    set switch_east $x
    set x_east [expr {max($x_east, $switch_east + 1.0)}]

    # substrate tap under the switches
    set tap_y [expr {$y - 1.55}]
    mirror_rect hvpsd [expr {$x_gl + 1.0}] [expr {$tap_y - 0.15}] $switch_east [expr {$tap_y + 0.15}]
    mirror_rect hvpsc [expr {$x_gl + 1.1}] [expr {$tap_y - 0.08}] [expr {$switch_east - 0.1}] [expr {$tap_y + 0.08}]
    mirror_rect m1 [expr {$x_vss - 0.15}] [expr {$tap_y - 0.15}] $switch_east [expr {$tap_y + 0.15}]
    mirror_stack $x_vss $tap_y

    # routing channel
    # Each net has one metal3 track, reached by metal2 stripes from the terminals.
    set y_channel [expr {$y + $tallest + 1.45}]
    set nets [list $gl_net vss $g_net]
    if {$shared_net ne ""} {set nets [linsert $nets 0 $shared_net]}
    foreach stripe $stripes {
        set net [lindex $stripe 0]
        if {$net ni $nets} {lappend nets $net}
    }
    foreach name $block_names {
        lassign [dict get $devices $name nets] drain gate source
        foreach net [list $drain $source vss] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set ports [mirror_ports]
    set track [dict create]
    set index 0
    foreach net $nets {
        dict set track $net [expr {$y_channel + $index * 0.6}]
        incr index
    }

    # blocks above the channel, their stripes coming down clear of every stripe from below
    set x [expr {$x_gl + 2.0}]
    set y_block [expr {$y_channel + $index * 0.6 + 3.0}]
    foreach name $block_names {
        set device [dict get $devices $name]
        lassign [mirror_finger_size $device] w l ng
        set device_pitch [expr {$l + 2 * $gatecontact}]
        set rising [lmap stripe $stripes {lindex $stripe 1}]
        while {[mirror_crossed [mirror_block_exits [dict get $blocks $name] $x $device_pitch] $rising]} {
            set x [expr {$x + 0.1}]
        }
        lassign [mirror_block $device [dict get $blocks $name] $x $y_block $device_pitch] x block_stripes
        set stripes [concat $stripes $block_stripes]
    }
    set x_east [expr {max($x_east, $x + 1.0)}]
    mirror_rect m2 [expr {$x_array + $width}] [expr {$lower_strap_y - 0.15}] $x_east [expr {$lower_strap_y + 0.15}]
    mirror_label [dict get $drain_of $output_device] m2 [expr {$x_east - 0.3}] [expr {$lower_strap_y - 0.15}] $x_east [expr {$lower_strap_y + 0.15}] 1
    set extent [dict create $gl_net $x_gl vss $x_vss $g_net 0]
    if {$shared_net ne ""} {dict set extent $shared_net $x_shared}
    foreach stripe $stripes {
        lassign $stripe net xs ys
        set y_track [dict get $track $net]
        mirror_cut via1 $xs $ys
        mirror_rect m2 [expr {$xs - 0.15}] [expr {min($ys, $y_track) - 0.25}] [expr {$xs + 0.15}] [expr {max($ys, $y_track) + 0.25}]
        mirror_cut via2 $xs $y_track
        dict lappend extent $net $xs
    }
    foreach net $nets {
        set xs [dict get $extent $net]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$net eq $g_net} {set xa 0}
        if {$net in $ports && $net ne $g_net} {set xb $x_east}
        set y_track [dict get $track $net]
        mirror_rect m3 $xa [expr {$y_track - 0.15}] $xb [expr {$y_track + 0.15}]
        if {$net eq $g_net} {
            mirror_label $net m3 0 [expr {$y_track - 0.15}] 0.3 [expr {$y_track + 0.15}] 1
        } elseif {$net in $ports} {
            mirror_label $net m3 [expr {$xb - 0.3}] [expr {$y_track - 0.15}] $xb [expr {$y_track + 0.15}] 1
        } else {
            mirror_label $net m3 [expr {$xb - 0.3}] [expr {$y_track - 0.15}] $xb [expr {$y_track + 0.15}]
        }
    }

    # west trunks up to their tracks
    set west [list $gl_net west_gl $x_gl vss west_vss $x_vss $g_net west_g $x_g]
    if {$shared_net ne ""} {lappend west $shared_net west_shared $x_shared}
    foreach {net key x_trunk} $west {
        mirror_rect m3 [expr {$x_trunk - 0.15}] [dict get $trunk_bottom $key] [expr {$x_trunk + 0.15}] [expr {[dict get $track $net] + 0.15}]
    }

    # origin at the lower left
    select top cell
    box values {*}[select bbox]
    select area
    move to 0 0
    select clear

    # save the leaf and its generator cells
    foreach cell [concat $cells mirror] {
        cellname filepath $cell $output
        load $cell
        save
    }
    gds write [file join $output mirror.gds]
    units {*}$savedunits
    if {$drcstate} {drc on}
}

# whether any of xs lies within a stripe's reach of one of the rising stripes
proc mirror_crossed {xs rising} {
    foreach x $xs {
        foreach other $rising {
            if {abs($x - $other) < 0.6} {return 1}
        }
    }
    return 0
}

# the x of a block's three stripes, which leave it at the bottom
proc mirror_block_exits {block x pitch} {
    lassign $block lines
    set longest [tcl::mathfunc::max {*}$lines]
    return [list [expr {$x + 1.5}] [expr {$x + 2.5}] [expr {$x + 2.5 + $longest * $pitch - 0.5}]]
}

# a diode-connected device in lines of fingers, gate contacts above each line
# Sources reach a strap across the middle of each line and drains an m1 riser down to a strap
# below it. Two metal3 buses at the west edge join the lines, the drain bus also taking the gate
# bars. The stripes that take the two nets and the taps to the channel leave the bottom line
# downwards. Returns the east edge and those stripes.
proc mirror_block {device block x y pitch} {
    lassign $block lines line_cells
    lassign [mirror_finger_size $device] w l
    lassign [dict get $device nets] drain gate source
    set x_drain [expr {$x + 0.5}]
    set x_source [expr {$x + 1.5}]
    set x0 [expr {$x + 2.5}]
    set line_pitch [expr {$w + 1.6}]
    set east [expr {$x0 + [tcl::mathfunc::max {*}$lines] * $pitch}]
    set x_bus [expr {$east + 0.6}]
    set yl $y
    set taps {}
    set index 0
    set every [expr {max(1, int(18.0 / $line_pitch))}]
    foreach count $lines {
        # a substrate tap every few lines keeps each line within the latch-up distance
        if {$index > 0 && $index % $every == 0} {
            set y_strip [expr {$yl - $line_pitch + $w + 0.92}]
            lappend taps $y_strip
            set yl [expr {$y_strip + 1.05}]
        }
        incr index
        lassign [dict get $line_cells $count] cell gatebox
        mirror_place $cell $gatebox [expr {$x0 + $count * $pitch / 2.0}] $yl

        # gate bar to the drain bus
        mirror_rect m1 [expr {$x_drain - 0.15}] [expr {$yl + $w + 0.14}] [expr {$x0 + ($count - 0.5) * $pitch + $l / 2.0 - 0.02}] [expr {$yl + $w + 0.42}]
        mirror_stack $x_drain [expr {$yl + $w + 0.28}]

        # terminals
        set y_drain [expr {$yl - 0.55}]
        set y_source [expr {$yl + $w / 2.0}]
        set drains {}
        set sources {}
        for {set k 0} {$k <= $count} {incr k} {
            set xt [expr {$x0 + $k * $pitch}]
            if {$k % 2} {
                mirror_cut via1 $xt $y_source
                lappend sources $xt
            } else {
                mirror_rect m1 [expr {$xt - 0.13}] [expr {$y_drain - 0.15}] [expr {$xt + 0.13}] [expr {$yl + 0.1}]
                mirror_cut via1 $xt $y_drain
                lappend drains $xt
            }
        }
        mirror_rect m2 [expr {$x_drain - 0.15}] [expr {$y_drain - 0.15}] [expr {[lindex $drains end] + 0.15}] [expr {$y_drain + 0.15}]
        mirror_cut via2 $x_drain $y_drain
        mirror_rect m2 [expr {$x_source - 0.15}] [expr {$y_source - 0.15}] [expr {[lindex $sources end] + 0.15}] [expr {$y_source + 0.15}]
        mirror_cut via2 $x_source $y_source
        if {![info exists bottom_drain]} {
            set bottom_drain $y_drain
        }
        set top_gate [expr {$yl + $w + 0.53}]
        set top_source [expr {$y_source + 0.15}]
        set yl [expr {$yl + $line_pitch}]
    }
    lappend taps [expr {$top_gate + 0.6}]

    # buses, the source bus reaching below the bottom strap to meet its stripe
    set y_jog [expr {$bottom_drain - 0.65}]
    mirror_rect m3 [expr {$x_drain - 0.15}] [expr {$bottom_drain - 0.15}] [expr {$x_drain + 0.15}] $top_gate
    mirror_rect m3 [expr {$x_source - 0.15}] [expr {$y_jog - 0.25}] [expr {$x_source + 0.15}] $top_source
    mirror_rect m1 [expr {$x_source - 0.15}] [expr {$y_jog - 0.25}] [expr {$x_source + 0.15}] [expr {$y_jog + 0.25}]
    mirror_cut via2 $x_source $y_jog

    # substrate taps below, between and above the lines, joined by a metal3 bus at the east edge
    set y_tap [expr {$y_jog - 0.75}]
    set taps [linsert $taps 0 $y_tap]
    foreach y_strip $taps {
        mirror_rect hvpsd [expr {$x + 1.0}] [expr {$y_strip - 0.15}] [expr {$east + 0.2}] [expr {$y_strip + 0.15}]
        mirror_rect hvpsc [expr {$x + 1.1}] [expr {$y_strip - 0.08}] [expr {$east + 0.1}] [expr {$y_strip + 0.08}]
        mirror_rect m1 [expr {$x + 1.0}] [expr {$y_strip - 0.15}] [expr {$x_bus + 0.15}] [expr {$y_strip + 0.15}]
        mirror_stack $x_bus $y_strip
    }
    mirror_rect m3 [expr {$x_bus - 0.15}] [expr {$y_tap - 0.25}] [expr {$x_bus + 0.15}] [expr {[lindex $taps end] + 0.25}]

    set stripes [list [list $drain $x0 $bottom_drain] [list $source $x_source $y_jog] \
        [list vss [expr {$east - 0.5}] $y_tap]]
    return [list [expr {$x_bus + 1.0}] $stripes]
}

# drawing helpers, coordinates in um
proc trim_array_um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc trim_array_rect {layer x1 y1 x2 y2} {
    box values [trim_array_um $x1] [trim_array_um $y1] [trim_array_um $x2] [trim_array_um $y2]
    paint $layer
}

proc trim_array_via {layer x y} {
    trim_array_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc trim_array_vertical {layer x y1 y2 {half 0.13}} {
    trim_array_rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc trim_array_horizontal {layer y x1 x2} {
    trim_array_rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

proc trim_array_port {name layer x1 y1 x2 y2} {
    trim_array_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

proc trim_array_bbox {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# substrate or well tap strip, horizontal or vertical
proc trim_array_tap {diffusion contact x1 y1 x2 y2} {
    trim_array_rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        trim_array_rect $contact [expr {$x1 + 0.07}] [expr {$middle - 0.08}] [expr {$x2 - 0.07}] [expr {$middle + 0.08}]
        trim_array_horizontal metal1 $middle [expr {$x1 + 0.02}] [expr {$x2 - 0.02}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        trim_array_rect $contact [expr {$middle - 0.08}] [expr {$y1 + 0.07}] [expr {$middle + 0.08}] [expr {$y2 - 0.07}]
        trim_array_vertical metal1 $middle [expr {$y1 + 0.02}] [expr {$y2 - 0.02}]
    }
}

proc trim_array_ports {} {
    global netlists
    return [subckt_ports [file join $netlists trim_array.spice] trim_array]
}

# tracks for straps that may share a line where they do not overlap
proc trim_array_tracks {intervals} {
    set ends {}
    set tracks [dict create]
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 0.5} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set tracks $net $track
    }
    return $tracks
}

proc trim_array_extend {intervals net x1 {x2 ""}} {
    if {$x2 eq ""} {
        set x2 $x1
    }
    set x1 [expr {$x1 - 0.25}]
    set x2 [expr {$x2 + 0.25}]
    if {[dict exists $intervals $net]} {
        lassign [dict get $intervals $net] low high
        set x1 [expr {min($low, $x1)}]
        set x2 [expr {max($high, $x2)}]
    }
    dict set intervals $net [list $x1 $x2]
    return $intervals
}

proc trim_array_interval_list {intervals} {
    set result {}
    dict for {net span} $intervals {
        lappend result [list $net {*}$span]
    }
    return $result
}

# rows and columns of finger pairs, both odd so that one pair sits at the centre
proc trim_array_grid {fingers pitch_x pitch_y} {
    set cells [expr {($fingers + 1) / 2}]
    set guess [expr {sqrt($cells * $pitch_y / $pitch_x)}]
    set best {}
    for {set columns 3} {$columns <= 2 * $guess + 3} {incr columns 2} {
        set rows [expr {int(ceil(double($cells) / $columns))}]
        if {$rows % 2 == 0} {
            incr rows
        }
        set waste [expr {$rows * $columns - $cells}]
        set aspect [expr {abs(log($columns * $pitch_x / ($rows * $pitch_y)))}]
        set score [expr {$waste + 20 * $aspect}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $columns $rows]
        }
    }
    return [lrange $best 1 2]
}

# common-centroid assignment of fingers to slots {row column side}
# each device takes slots in pairs mirrored through the array centre, so all
# share one centroid. odd counts pair up on the two fingers of the centre pair,
# and the rest are dealt by smooth weighted round robin in order of distance,
# which spreads every group over the whole radius.
proc trim_array_pattern {counts columns rows pitch_x pitch_y offset} {
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set fingers 0
    foreach {name count} $counts {
        incr fingers $count
    }

    # pairs used, nearest the centre first
    set cell_pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {[string compare [list $row $column] $mirror] > 0} continue
            set distance [expr {hypot(($column - $centre_column) * $pitch_x, ($row - $centre_row) * $pitch_y)}]
            lappend cell_pairs [list $distance [list $row $column] $mirror]
        }
    }
    set used {}
    foreach item [lsort -real -index 0 $cell_pairs] {
        if {2 * [llength $used] >= $fingers} break
        lappend used [lindex $item 1]
        if {[lindex $item 2] ne [lindex $item 1]} {
            lappend used [lindex $item 2]
        }
    }

    set slot_pairs {}
    foreach cell $used {
        lassign $cell row column
        foreach side {0 1} {
            set mirror [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] [expr {1 - $side}]]
            set slot [list $row $column $side]
            if {[string compare $slot $mirror] > 0} continue
            set x [expr {($column - $centre_column) * $pitch_x + ($side ? $offset : -$offset)}]
            set y [expr {($row - $centre_row) * $pitch_y}]
            lappend slot_pairs [list [expr {hypot($x, $y)}] $slot $mirror]
        }
    }
    set slot_pairs [lsort -real -index 0 $slot_pairs]

    set pattern [dict create]
    foreach item $slot_pairs {
        dict set pattern [lindex $item 1] ""
        dict set pattern [lindex $item 2] ""
    }

    # odd counts on the pairs nearest the centre
    set odd {}
    set weights [dict create]
    foreach {name count} $counts {
        if {$count % 2} {
            lappend odd $name
        }
        if {$count / 2} {
            dict set weights $name [expr {$count / 2}]
        }
    }
    set next 0
    foreach {first second} $odd {
        lassign [lindex $slot_pairs $next] distance slot mirror
        dict set pattern $slot $first
        if {$second ne ""} {
            dict set pattern $mirror $second
        }
        incr next
    }

    # smooth weighted round robin for the mirrored pairs
    set total 0
    dict for {name weight} $weights {
        incr total $weight
        set current($name) 0
    }
    for {set step 0} {$step < $total} {incr step} {
        set chosen ""
        dict for {name weight} $weights {
            incr current($name) $weight
            if {$chosen eq "" || $current($name) > $current($chosen)} {
                set chosen $name
            }
        }
        incr current($chosen) -$total
        lassign [lindex $slot_pairs $next] distance slot mirror
        dict set pattern $slot $chosen
        dict set pattern $mirror $chosen
        incr next
    }
    return $pattern
}

proc draw_trim_array {} {
    global output
    set saved_units [units]
    units microns
    set devices [leaf_devices trim_array]
    set ports [trim_array_ports]
    set ruleset $sg13g2::ruleset
    set track_pitch 0.52

    # divider fingers and gate switches
    set divider [dict create]
    set switches [dict create]
    set source_net ""
    dict for {name device} $devices {
        lassign [dict get $device nets] drain gate source bulk
        if {[dict get $device l] == [dict get $devices Mfix l] && $source eq [lindex [dict get $devices Mfix nets] 2]} {
            dict set divider $name $device
            set source_net $source
        } else {
            dict set switches $name $device
        }
    }
    set finger_model [dict get $devices Mfix model]
    set finger_width [expr {[dict get $devices Mfix w] / [dict get $devices Mfix ng]}]
    set finger_length [dict get $devices Mfix l]
    set counts {}
    set finger_nets [dict create]
    dict for {name device} $divider {
        if {[dict get $device model] ne $finger_model
                || abs([dict get $device w] / [dict get $device ng] - $finger_width) > 1e-6} {
            error "trim_array: $name is not made of the common finger"
        }
        lappend counts $name [dict get $device ng]
        lassign [dict get $device nets] drain gate
        dict set finger_nets $name [list $drain $gate]
    }

    # nets by role
    set drain_nets {}
    set gate_nets {}
    dict for {name nets} $finger_nets {
        lassign $nets drain gate
        if {$drain ni $drain_nets} {
            lappend drain_nets $drain
        }
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
    }
    if {[llength $drain_nets] > 2} {
        error "trim_array: more than two drain nets in the divider"
    }
    set lines {}
    dict for {name device} $switches {
        set line [lindex [dict get $device nets] 0]
        if {$line ni $gate_nets} {
            error "trim_array: switch $name drives $line, which no finger uses"
        }
    }
    foreach net $gate_nets {
        if {$net ni $ports} {
            lappend lines $net
        }
    }
    set substrate_net [lindex [dict get $devices Mfix nets] 3]
    set well_net ""
    dict for {name device} $switches {
        if {[string match *pmos [dict get $device model]]} {
            set well_net [lindex [dict get $device nets] 3]
        }
    }
    set supply_drain [lsearch -inline $drain_nets $well_net]
    set left_nets [list $source_net]
    foreach net $drain_nets {
        if {$net ne $supply_drain} {
            lappend left_nets $net
        }
    }
    foreach net $gate_nets {
        if {$net in $ports} {
            lappend left_nets $net
        }
    }

    # generated devices
    set pair [magic::gencell_makecell sg13g2::$finger_model w $finger_width l $finger_length nf 2 m 1 \
        guard 0 gate_ring 0 conn_gates 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0]
    cellname rename $pair trim_array_pair
    set switch_cells [dict create]
    dict for {name device} $switches {
        set model [dict get $device model]
        set key [list $model [dict get $device w] [dict get $device l]]
        if {[dict exists $switch_cells $key]} continue
        if {[dict get $device ng] != 1} {
            error "trim_array: switch $name has more than one finger"
        }
        set pmos [string match *pmos $model]
        set cell [magic::gencell_makecell sg13g2::$model w [dict get $device w] l [dict get $device l] nf 1 m 1 \
            guard 0 gate_ring 0 topc [expr {!$pmos}] botc $pmos doports 0 viasrc 0 viadrn 0 viagate 0]
        set new_name trim_array_switch[expr {[dict size $switch_cells] + 1}]
        cellname rename $cell $new_name
        dict set switch_cells $key $new_name
    }

    # pair geometry, relative to the pair's origin
    set contact_size [dict get $ruleset contact_size]
    lassign [trim_array_bbox trim_array_pair hvndiff] diffusion_x1 - diffusion_x2
    lassign [trim_array_bbox trim_array_pair hvndiffc] - contact_y1 contact_x2 contact_y2
    lassign [trim_array_bbox trim_array_pair polycont] - poly_contact_y1 - poly_contact_y2
    set drain_x [expr {$contact_x2 - $contact_size / 2.0}]
    set gate_x [expr {$drain_x / 2.0}]
    set pitch_x [expr {$diffusion_x2 - $diffusion_x1 + 0.24}]
    if {$contact_y2 - $contact_y1 < $track_pitch + 0.3} {
        error "trim_array: fingers too narrow for two drain straps over the contacts"
    }

    # straps of one row
    set middle [expr {($contact_y1 + $contact_y2) / 2.0}]
    set drain_y [dict create]
    foreach net $drain_nets offset {-0.5 0.5} {
        dict set drain_y $net [expr {$middle + $offset * $track_pitch}]
    }
    set source_y [expr {$contact_y1 - 0.4}]
    set gate_y0 [expr {$middle + 1.5 * $track_pitch}]
    set tap_y [expr {$source_y - 0.53}]

    # pattern
    set estimate [expr {$gate_y0 + 6 * $track_pitch + 0.53 - $tap_y}]
    set fingers 0
    foreach {name count} $counts {
        incr fingers $count
    }
    lassign [trim_array_grid $fingers $pitch_x $estimate] columns rows
    set pattern [trim_array_pattern $counts $columns $rows $pitch_x $estimate $gate_x]

    # left buses and array columns
    set bus_x [dict create]
    set x 0.63
    foreach net $left_nets {
        dict set bus_x $net $x
        set x [expr {$x + 0.6}]
    }
    set left_tap [expr {$x - 0.13 + 0.5}]
    set first_x [expr {$left_tap + 0.3 + 0.5 - $diffusion_x1}]
    set cell_x [expr {$first_x + $pitch_x}]
    set last_x [expr {$first_x + ($columns + 1) * $pitch_x}]
    set right_tap [expr {$last_x + $diffusion_x2 + 0.5}]
    set array_middle [expr {($first_x + $last_x) / 2.0}]

    # switch columns: one a gate line, with room for its bus and one input
    set switch_pitch 0
    set line_devices [dict create]
    foreach line $lines {
        dict set line_devices $line [dict create nmos {} pmos {}]
    }
    dict for {name device} $switches {
        set line [lindex [dict get $device nets] 0]
        set kind [expr {[string match *pmos [dict get $device model]] ? "pmos" : "nmos"}]
        dict with line_devices $line {
            lappend $kind $name
        }
        set cell [dict get $switch_cells [list [dict get $device model] [dict get $device w] [dict get $device l]]]
        lassign [trim_array_bbox $cell [expr {$kind eq "pmos" ? "hvpdiff" : "hvndiff"}]] x1 - x2
        set switch_pitch [expr {max($switch_pitch, $x2 - $x1 + 0.4)}]
    }
    set column_x [dict create]
    set width 0
    foreach line $lines {
        set count_n [llength [dict get $line_devices $line nmos]]
        set count_p [llength [dict get $line_devices $line pmos]]
        set span [expr {$switch_pitch * max($count_n, $count_p + 0.5)}]
        dict set column_x $line [list $width $span]
        set width [expr {$width + $span + 1.5}]
    }
    set band_x [expr {$array_middle - ($width + 1.2) / 2.0}]
    set vdd_x [expr {$band_x + $width + 0.3}]
    set vss_x [expr {$vdd_x + 0.6}]
    set place [dict create]
    set free_slot [dict create]
    foreach line $lines {
        lassign [dict get $column_x $line] start span
        set start [expr {$band_x + $start}]
        dict set bus_x $line [expr {$start + $span + 0.35}]
        dict set free_slot $line [expr {$start + $span + 0.95}]
        set index 0
        foreach name [dict get $line_devices $line nmos] {
            dict set place $name [expr {$start + $switch_pitch * ($index + 0.5)}]
            incr index
        }
        set index 0
        foreach name [dict get $line_devices $line pmos] {
            dict set place $name [expr {$start + $switch_pitch * ($index + 1)}]
            incr index
        }
    }
    dict set bus_x $supply_drain $vdd_x
    if {$band_x < $left_tap + 2 || $vss_x > $right_tap - 2} {
        error "trim_array: gate switches wider than the array"
    }

    # gate straps of each row, sharing a track where they do not overlap
    set row_gates [dict create]
    set most 1
    for {set row 0} {$row < $rows} {incr row} {
        set spans [dict create]
        for {set column 0} {$column < $columns} {incr column} {
            foreach side {0 1} sign {-1 1} {
                set slot [list $row $column $side]
                if {![dict exists $pattern $slot] || [dict get $pattern $slot] eq ""} continue
                set net [lindex [dict get $finger_nets [dict get $pattern $slot]] 1]
                set spans [trim_array_extend $spans $net [expr {$cell_x + $column * $pitch_x + $sign * $gate_x}]]
            }
        }
        foreach net [dict keys $spans] {
            set spans [trim_array_extend $spans $net [dict get $bus_x $net]]
        }
        set tracks [trim_array_tracks [trim_array_interval_list $spans]]
        dict set row_gates $row $tracks
        set most [expr {max($most, [llength [lsort -unique [dict values $tracks]]])}]
    }
    set pitch_y [expr {$gate_y0 + ($most - 1) * $track_pitch + 0.53 - $tap_y}]

    # switch geometry
    set geometry [dict create]
    dict for {key cell} $switch_cells {
        set kind [expr {[string match *pmos [lindex $key 0]] ? "pmos" : "nmos"}]
        set prefix [expr {$kind eq "pmos" ? "hvp" : "hvn"}]
        lassign [trim_array_bbox $cell ${prefix}diff] - dy1 - dy2
        lassign [trim_array_bbox $cell ${prefix}diffc] - cy1 cx2 cy2
        lassign [trim_array_bbox $cell polycont] - py1 - py2
        set well {0 0 0 0}
        if {$kind eq "pmos"} {
            set well [trim_array_bbox $cell nwell]
        }
        dict set geometry $cell [dict create kind $kind diffusion [list $dy1 $dy2] contact [list $cy1 $cy2] \
            sd [expr {$cx2 - $contact_size / 2.0}] poly_contact [list $py1 $py2] well $well]
    }
    set cell_of [dict create]
    dict for {name device} $switches {
        dict set cell_of $name [dict get $switch_cells [list [dict get $device model] [dict get $device w] [dict get $device l]]]
    }

    # switch channels: nmos drains and sources, gates, pmos drains and sources
    set lower [dict create]
    set inputs [dict create]
    set upper [dict create]
    set input_slot [dict create]
    dict for {name device} $switches {
        lassign [dict get $device nets] drain gate source bulk
        set x [dict get $place $name]
        set sd [dict get $geometry [dict get $cell_of $name] sd]
        set kind [dict get $geometry [dict get $cell_of $name] kind]
        foreach net [list $source $drain] contact_x [list [expr {$x - $sd}] [expr {$x + $sd}]] {
            if {$net eq $bulk} continue
            if {$kind eq "pmos"} {
                set upper [trim_array_extend $upper $net $contact_x]
            } else {
                set lower [trim_array_extend $lower $net $contact_x]
            }
        }
        set inputs [trim_array_extend $inputs $gate $x]
    }
    foreach net [dict keys $inputs] {
        lassign [dict get $inputs $net] low high
        set chosen ""
        dict for {line slot} $free_slot {
            set distance [expr {max(0, $low - $slot, $slot - $high)}]
            if {$chosen eq "" || $distance < $nearest} {
                set chosen $line
                set nearest $distance
            }
        }
        if {$chosen eq ""} {
            error "trim_array: no room for the port strap of $net"
        }
        dict set input_slot $net [dict get $free_slot $chosen]
        dict unset free_slot $chosen
        set inputs [trim_array_extend $inputs $net [dict get $input_slot $net]]
    }
    foreach channel {lower upper} {
        foreach net [dict keys [set $channel]] {
            if {[dict exists $bus_x $net]} {
                set $channel [trim_array_extend [set $channel] $net [dict get $bus_x $net]]
            }
        }
    }
    set lower_track [trim_array_tracks [trim_array_interval_list $lower]]
    set input_track [trim_array_tracks [trim_array_interval_list $inputs]]
    set upper_track [trim_array_tracks [trim_array_interval_list $upper]]
    set lower_count [expr {max(1, [llength [lsort -unique [dict values $lower_track]]])}]
    set input_count [expr {max(1, [llength [lsort -unique [dict values $input_track]]])}]
    set upper_count [expr {max(1, [llength [lsort -unique [dict values $upper_track]]])}]

    # switch band heights from the bottom edge
    set nmos_cell ""
    set pmos_cell ""
    dict for {cell values} $geometry {
        set [dict get $values kind]_cell $cell
    }
    lassign [dict get $geometry $nmos_cell contact] n_contact_y1
    lassign [dict get $geometry $nmos_cell poly_contact] n_poly_y1 n_poly_y2
    lassign [dict get $geometry $nmos_cell diffusion] - n_diffusion_y2
    lassign [dict get $geometry $pmos_cell contact] - p_contact_y2
    lassign [dict get $geometry $pmos_cell poly_contact] p_poly_y1 p_poly_y2
    lassign [dict get $geometry $pmos_cell well] - p_well_y1
    set lower_y0 0.78
    set nmos_y [expr {$lower_y0 + ($lower_count - 1) * $track_pitch + 0.4 - $n_contact_y1}]
    set input_y0 [expr {$nmos_y + $n_poly_y2 + 0.3}]
    set pmos_y [expr {$input_y0 + ($input_count - 1) * $track_pitch + 0.3 - $p_poly_y1}]
    set pmos_y [expr {max($pmos_y, $nmos_y + $n_diffusion_y2 + 1.0 - $p_well_y1)}]
    set upper_y0 [expr {$pmos_y + $p_contact_y2 + 0.4}]
    set well_tap_y [expr {$upper_y0 + ($upper_count - 1) * $track_pitch + 0.5}]
    set well_top [expr {$well_tap_y + 0.3 + 0.62}]
    set row_y0 [expr {$well_top + 0.72 - ($tap_y - 0.15)}]
    set top_tap [expr {$row_y0 + $rows * $pitch_y + $tap_y}]

    # top cell
    cellname create trim_array
    load trim_array
    box values 0 0 0 0

    # substrate taps: bottom edge, both sides, one strip under every row and one above
    trim_array_tap hvpsd hvpsc $left_tap 0 [expr {$right_tap + 0.3}] 0.3
    trim_array_tap hvpsd hvpsc $left_tap 0 [expr {$left_tap + 0.3}] [expr {$top_tap + 0.15}]
    trim_array_tap hvpsd hvpsc $right_tap 0 [expr {$right_tap + 0.3}] [expr {$top_tap + 0.15}]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row_y0 + $row * $pitch_y + $tap_y}]
        trim_array_tap hvpsd hvpsc $left_tap [expr {$y - 0.15}] [expr {$right_tap + 0.3}] [expr {$y + 0.15}]
    }

    # the top strip stands alone in thick oxide, so it is drawn tall enough for TGO.f
    trim_array_rect hvpsd $left_tap [expr {$top_tap - 0.15}] [expr {$right_tap + 0.3}] [expr {$top_tap + 0.2}]

    # finger pairs
    # a pair shares only its source diffusion, and each drain is an outer end of
    # its own, so the two fingers of a pair may belong to any two devices
    set vias [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row_y0 + $row * $pitch_y}]
        set tracks [dict get $row_gates $row]
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$cell_x + $column * $pitch_x}]
            box values [trim_array_um $x] [trim_array_um $y] [trim_array_um $x] [trim_array_um $y]
            getcell trim_array_pair child 0 0
            if {![dict exists $pattern [list $row $column 0]]} {
                # dummy pair: diffusion down to the tap below, gates up to the tap above
                foreach contact [list [expr {$x - $drain_x}] $x [expr {$x + $drain_x}]] {
                    trim_array_vertical metal1 $contact [expr {$y + $tap_y}] [expr {$y + $contact_y1 + 0.05}]
                }
                foreach gate [list [expr {$x - $gate_x}] [expr {$x + $gate_x}]] {
                    trim_array_vertical metal1 $gate [expr {$y + $poly_contact_y1}] [expr {$y + $pitch_y + $tap_y}]
                }
                continue
            }
            trim_array_vertical metal1 $x [expr {$y + $source_y - 0.15}] [expr {$y + $contact_y1 + 0.05}]
            trim_array_via via1 $x [expr {$y + $source_y}]
            dict lappend vias [list $row $source_net] $x
            foreach side {0 1} sign {-1 1} {
                set finger [dict get $pattern [list $row $column $side]]
                set drain [expr {$x + $sign * $drain_x}]
                set gate [expr {$x + $sign * $gate_x}]
                if {$finger eq ""} {
                    # spare finger: drain and gate on the source, dropped as a shorted device
                    trim_array_vertical metal1 $drain [expr {$y + $source_y - 0.15}] [expr {$y + $contact_y1 + 0.05}]
                    trim_array_vertical metal1 $gate [expr {$y + $source_y - 0.15}] [expr {$y + $poly_contact_y2}]
                    trim_array_via via1 $drain [expr {$y + $source_y}]
                    trim_array_via via1 $gate [expr {$y + $source_y}]
                    dict lappend vias [list $row $source_net] $drain $gate
                    continue
                }
                lassign [dict get $finger_nets $finger] drain_net gate_net
                trim_array_via via1 $drain [expr {$y + [dict get $drain_y $drain_net]}]
                dict lappend vias [list $row $drain_net] $drain
                # wide enough for a via1 endcap where the strap leaves the gate contact
                set track_y [expr {$y + $gate_y0 + [dict get $tracks $gate_net] * $track_pitch}]
                trim_array_vertical metal1 $gate [expr {$y + $poly_contact_y1}] [expr {$track_y + 0.15}] 0.18
                trim_array_via via1 $gate $track_y
                dict lappend vias [list $row $gate_net] $gate
            }
        }
    }

    # row straps and bus vias
    set port_row [expr {($rows - 1) / 2}]
    set bus_top [dict create]
    dict for {key points} $vias {
        lassign $key row net
        set y [expr {$row_y0 + $row * $pitch_y}]
        if {$net eq $source_net} {
            set y [expr {$y + $source_y}]
        } elseif {[dict exists $drain_y $net]} {
            set y [expr {$y + [dict get $drain_y $net]}]
        } else {
            set y [expr {$y + $gate_y0 + [dict get $row_gates $row $net] * $track_pitch}]
        }
        set bus [dict get $bus_x $net]
        lappend points $bus
        set low [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$points] + 0.25}]
        if {$row == $port_row && $net in $left_nets} {
            set low 0
            trim_array_port $net metal2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
        }
        trim_array_horizontal metal2 $y $low $high
        trim_array_via via2 $bus $y
        if {![dict exists $bus_top $net] || $y > [dict get $bus_top $net]} {
            dict set bus_top $net $y
        }
    }

    # gate switches
    dict for {name device} $switches {
        lassign [dict get $device nets] drain gate source bulk
        set cell [dict get $cell_of $name]
        set x [dict get $place $name]
        set sd [dict get $geometry $cell sd]
        if {[dict get $geometry $cell kind] eq "pmos"} {
            set y $pmos_y
            box values [trim_array_um $x] [trim_array_um $y] [trim_array_um $x] [trim_array_um $y]
            getcell $cell child 0 0
            foreach net [list $source $drain] contact [list [expr {$x - $sd}] [expr {$x + $sd}]] {
                if {$net eq $bulk} {
                    set track_y [expr {$well_tap_y + 0.02}]
                } else {
                    set track_y [expr {$upper_y0 + [dict get $upper_track $net] * $track_pitch}]
                    trim_array_via via1 $contact $track_y
                }
                trim_array_vertical metal1 $contact [expr {$y + $p_contact_y2 - 0.05}] [expr {$track_y + 0.15}]
            }
            set track_y [expr {$input_y0 + [dict get $input_track $gate] * $track_pitch}]
            trim_array_vertical metal1 $x [expr {$y + $p_poly_y2}] [expr {$track_y - 0.15}]
            trim_array_via via1 $x $track_y
        } else {
            set y $nmos_y
            box values [trim_array_um $x] [trim_array_um $y] [trim_array_um $x] [trim_array_um $y]
            getcell $cell child 0 0
            foreach net [list $source $drain] contact [list [expr {$x - $sd}] [expr {$x + $sd}]] {
                if {$net eq $bulk} {
                    set track_y 0.28
                } else {
                    set track_y [expr {$lower_y0 + [dict get $lower_track $net] * $track_pitch}]
                    trim_array_via via1 $contact $track_y
                }
                trim_array_vertical metal1 $contact [expr {$y + $n_contact_y1 + 0.05}] [expr {$track_y - 0.15}]
            }
            set track_y [expr {$input_y0 + [dict get $input_track $gate] * $track_pitch}]
            trim_array_vertical metal1 $x [expr {$y + $n_poly_y1}] [expr {$track_y + 0.15}]
            trim_array_via via1 $x $track_y
        }
    }

    # switch straps, buses down to them, input straps down to the bottom edge
    foreach channel {lower inputs upper} y0 [list $lower_y0 $input_y0 $upper_y0] tracks [list $lower_track $input_track $upper_track] {
        dict for {net span} [set $channel] {
            set y [expr {$y0 + [dict get $tracks $net] * $track_pitch}]
            lassign $span low high
            trim_array_horizontal metal2 $y [expr {$low + 0.1}] [expr {$high - 0.1}]
            if {$channel eq "inputs"} {
                set x [dict get $input_slot $net]
                trim_array_via via2 $x $y
                trim_array_vertical metal3 $x 0 [expr {$y + 0.15}]
                trim_array_port $net metal3 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.6
            } else {
                trim_array_via via2 [dict get $bus_x $net] $y
            }
        }
    }
    foreach net [concat $left_nets $lines] {
        set bottom [expr {$row_y0 + $tap_y}]
        foreach channel {lower upper} y0 [list $lower_y0 $upper_y0] tracks [list $lower_track $upper_track] {
            if {[dict exists $tracks $net]} {
                set bottom [expr {min($bottom, $y0 + [dict get $tracks $net] * $track_pitch)}]
            }
        }
        trim_array_vertical metal3 [dict get $bus_x $net] [expr {$bottom - 0.15}] [expr {[dict get $bus_top $net] + 0.15}]
    }

    # well with its tap, supply buses and their ports
    set well_x1 [expr {$band_x - 0.8}]
    set well_x2 [expr {$vdd_x + 0.3 + 0.62}]
    trim_array_rect nwell $well_x1 [expr {$pmos_y + $p_well_y1}] $well_x2 $well_top
    trim_array_tap hvnsd hvnsc [expr {$well_x1 + 0.62}] $well_tap_y [expr {$vdd_x + 0.3}] [expr {$well_tap_y + 0.3}]
    foreach net [list $well_net $substrate_net] x [list $vdd_x $vss_x] y [list [expr {$well_tap_y + 0.15}] 0.15] {
        trim_array_via via1 $x $y
        trim_array_rect metal2 [expr {$x - 0.2}] [expr {max(0, $y - 0.2)}] [expr {$x + 0.2}] [expr {max(0.4, $y + 0.2)}]
        trim_array_via via2 $x $y
        set top [expr {$y + 0.15}]
        if {$net eq $supply_drain} {
            set top [expr {[dict get $bus_top $net] + 0.15}]
        }
        trim_array_vertical metal3 $x 0 $top
        trim_array_port $net metal3 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.6
    }

    # port order as in the schematic
    set index 1
    foreach net $ports {
        port $net index $index
        incr index
    }

    select top cell
    set size [box values]
    foreach cell [concat trim_array_pair [dict values $switch_cells] trim_array] {
        cellname filepath $cell $output
        load $cell
        save
    }
    gds write [file join $output trim_array.gds]
    units {*}$saved_units
    return $size
}

if {[file tail [lindex $argv end]] eq "core.tcl"} {
    # Magic ends a failed script with status 0, so report the error and exit by hand
    if {[catch {
        draw_rgc_input
        draw_mirror
        draw_trim_array
        draw_core
    } message]} {
        puts stderr "core.tcl: $message"
        exit 1
    }
    quit -noprompt
}
