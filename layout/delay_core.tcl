# delay_core: the four-stage line, its two-stage replica, followers, mirrors and dummy loads

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_core.tcl

set root [pwd]
set out [file join $root build layout]

# coordinates

# Every coordinate is in um and is snapped to the 5 nm grid.
proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [grid $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# vias from the kit's generators, one cut centred on (x, y)
proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# via stack between metal levels low and high
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} { via $level $x $y }
    for {set level [expr {max($low, 3)}]} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# device units

# Devices from the kit's generators, each in its own guard ring. Wider devices and m > 1 are
# drawn as rows of units at the guard pitch, whose rings then coincide. The native follower is
# one two-finger device, because two native units side by side break the 0.7 um HVNTM spacing.
# Numbers are read from the generated cells: fingers, half width and height of the fixed box,
# strip pitch, strip ends and gate contact height.
array set unit_kind {
    N8  {sky130_fd_pr__nfet_01v8     8 0.5  1 0.965 4.63  0.79 -4.095 3.785 4.12}
    NV2 {sky130_fd_pr__nfet_03v3_nvt 10 0.5 2 1.46  5.81  0.79 -5.095 4.785 5.12}
    L10 {sky130_fd_pr__nfet_01v8_lvt 10 0.15 1 0.79 5.63  0.44 -5.095 4.785 5.12}
    LD  {sky130_fd_pr__nfet_01v8_lvt 8 0.3  1 0.865 4.63  0.59 -4.095 3.785 4.12}
    P10 {sky130_fd_pr__pfet_01v8     10 0.5 1 0.965 5.655 0.79 -5.12 4.76 5.14}
}
array set unit_cell {}

# Facing +1 puts the gate contact above the device and the guard bar below it; -1 mirrors both.
# The guard's contacts cover 60 % of its bar, which keeps them apart where two rings coincide.
proc unit {kind facing name cx cy} {
    global unit_kind unit_cell
    lassign $unit_kind($kind) device w l nf fx fy
    box [um [expr {$cx - $fx}]] [um [expr {$cy - $fy}]] [um [expr {$cx - $fx}]] [um [expr {$cy - $fy}]]
    if {[info exists unit_cell($kind,$facing)]} {
        getcell $unit_cell($kind,$facing)
        identify $name
    } else {
        if {$facing > 0} {
            set contacts {topc 1 botc 0 viagb 60 viagt 0}
        } else {
            set contacts {topc 0 botc 1 viagb 0 viagt 60}
        }
        magic::gencell sky130::$device $name w $w l $l nf $nf m 1 {*}$contacts
        set unit_cell($kind,$facing) [lindex [instance list celldef $name] 0]
    }
    select clear
}

# A group is a row of n units with its left edge at x0, centred on yc.
proc group {name kind n x0 yc facing} {
    global unit_kind
    lassign $unit_kind($kind) device w l nf fx fy pitch low high gate
    set xs {}
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x0 + (2 * $i + 1) * $fx}]
        unit $kind $facing ${name}_$i $cx $yc
        lappend xs $cx
        for {set f 0} {$f < $nf} {incr f} {
            lappend gates [expr {$cx + ($f - ($nf - 1) / 2.0) * $pitch}]
        }
    }

    # one guard bar along the row, which closes the gaps between the units' own bars
    set guard [expr {$yc - $facing * $fy}]
    rect metal1 $x0 [expr {$guard - 0.13}] [expr {$x0 + 2 * $n * $fx}] [expr {$guard + 0.13}]
    return [dict create kind $kind xs $xs gates $gates yc $yc s $facing x0 $x0 \
        x1 [expr {$x0 + 2 * $n * $fx}] fx $fx fy $fy nf $nf pitch $pitch strip [expr {$pitch / 2.0}] \
        low $low high $high gate [expr {$yc + $facing * $gate}] guard $guard]
}

# strips of a side: L holds the even ones from the left, R the odd ones
proc strips {g side} {
    set nf [dict get $g nf]
    set xs {}
    foreach cx [dict get $g xs] {
        for {set i 0} {$i <= $nf} {incr i} {
            if {($i % 2 == 0 && "L" in $side) || ($i % 2 == 1 && "R" in $side)} {
                lappend xs [expr {$cx + ($i - $nf / 2.0) * [dict get $g pitch]}]
            }
        }
    }
    return $xs
}

proc span {values args} {
    set all [concat $values $args]
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

# gate contacts joined on metal2, reaching out to the x values given
proc gate_bar {g args} {
    set y [dict get $g gate]
    foreach x [dict get $g gates] { via 1 $x $y }
    lassign [span [dict get $g gates] {*}$args] x1 x2
    hwire metal2 $x1 $x2 $y 0.36
    return $y
}

# the strips of one side joined on metal2 at offset dy from the centre (towards the gate for dy > 0)
proc strip_bar {g side dy args} {
    set y [expr {[dict get $g yc] + [dict get $g s] * $dy}]
    set xs [strips $g $side]
    foreach x $xs { via 1 $x $y }
    lassign [span $xs {*}$args] x1 x2
    hwire metal2 $x1 $x2 $y 0.36
    return $y
}

# strips of one side tied on metal1 to the guard bar
proc tie {g side} {
    set y1 [expr {[dict get $g yc] + [dict get $g s] * [dict get $g low]}]
    set y2 [dict get $g guard]
    foreach x [strips $g $side] { vwire metal1 $x $y1 $y2 0.23 }
}

# guard bar extended on metal1 to x
proc guard_out {g x} {
    set y [dict get $g guard]
    if {$x < [dict get $g x0]} {
        hwire metal1 $x [expr {[dict get $g x0] + 0.3}] $y 0.26
    } else {
        hwire metal1 [expr {[dict get $g x1] - 0.3}] $x $y 0.26
    }
    return $y
}

# stage cell

# The stage's ports are read from its saved .mag: the layer and box of each label, in um.
proc stage_ports {path} {
    set scale 0.01
    set ports [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line all num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^[rf]label (\S+) .*?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                all layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    foreach name {inp inn outp outn vtune ibias vdd vss} {
        if {![dict exists $ports $name]} { error "ap_stage has no label $name" }
    }
    return $ports
}

# true where the stage cell holds paint of layer at (x, y)
proc has_paint {layer x y} {
    load ap_stage
    select clear
    box [um [expr {$x - 0.01}]] [um [expr {$y - 0.01}]] [um [expr {$x + 0.01}]] [um [expr {$y + 0.01}]]
    select area $layer
    set found [expr {[llength [lindex [what -list] 0]] > 0}]
    select clear
    return $found
}

# one junction's tap columns

# Each side of a junction at x = xj gets a column towards h (-1 for the p side, +1 for the n
# side): the follower right above the stage rail with an optional dummy pre-driver gate beside
# it, and its sinks above. yr is the row edge, s the direction away from the row, stub the y of
# the node's metal2 stub. The column returns the y of its tap bar.
# The p and n gate wires run up the two stages' edge channels as far apart as the channels allow,
# which halves their coupling, and each tap wire runs outside its gate wire.
array set column_at {gate 1.45 tap 2.2 edge 2.9 ib 9.6 vss 10.5}

proc column {tag xj h yr s stub dummy} {
    global bus column_at
    foreach name {edge ib vss gate tap} {
        set ${name}_x [expr {$xj + $h * $column_at($name)}]
    }

    # follower, one two-finger native device
    set width [expr {2 * 1.46}]
    set x0 [expr {$h < 0 ? $edge_x - $width : $edge_x}]
    set f [group ${tag}_f NV2 1 $x0 [expr {$yr + $s * 7.81}] $s]
    set yg [gate_bar $f $gate_x]
    via 2 $gate_x $yg
    via 2 $gate_x $stub
    vwire metal3 $gate_x $stub $yg
    set ytap [strip_bar $f L 2.0 $tap_x]
    via 2 $tap_x $ytap
    set yvdd [strip_bar $f R -2.0]
    set xv [lindex [dict get $f xs] 0]
    vwire metal2 $xv $yvdd [expr {$yr + $s * 0.6}] 0.3
    via 1 $xv [expr {$yr + $s * 0.6}]
    set y [guard_out $f $vss_x]
    stack $vss_x $y 1 3

    # sinks, three units
    set width [expr {6 * 0.965}]
    set x0 [expr {$h < 0 ? $edge_x - $width : $edge_x}]
    set k [group ${tag}_s N8 3 $x0 [expr {$yr + $s * 19.13}] $s]
    tie $k L
    set ysink [strip_bar $k R 0.0 $tap_x]
    via 2 $tap_x $ysink
    set yib [gate_bar $k $ib_x]
    via 2 $ib_x $yib
    vwire metal3 $ib_x $yib [dict get $bus ib]
    via 3 $ib_x [dict get $bus ib]
    set y [guard_out $k $vss_x]
    stack $vss_x $y 1 3
    vwire metal3 $tap_x $ytap $ysink

    # dummy pre-driver gate beside the follower, 1.5 um clear of its thick-oxide implants
    if {$dummy} {
        set width [expr {2 * 0.865}]
        set gap [expr {2 * 1.46 + 1.5}]
        set x0 [expr {$h < 0 ? $edge_x - $gap - $width : $edge_x + $gap}]
        set d [group ${tag}_d LD 1 $x0 [expr {$yr + $s * 6.63}] $s]
        tie $d {L R}
        via 2 $tap_x [gate_bar $d $tap_x]
    }
    vwire metal3 $vss_x [dict get $f guard] [dict get $bus vss]
    stack $vss_x [dict get $bus vss] 3 4
    return $ytap
}

# n-well guard to the vdd band, a narrow strap under each unit to keep clear of the wide-metal rule
proc band_ties {g yr s} {
    foreach cx [dict get $g xs] {
        rect metal1 [expr {$cx - 0.3}] [dict get $g guard] [expr {$cx + 0.3}] [expr {$yr + $s * 0.6}]
    }
}

# a tap wire from its follower to the block's edge at y, labelled there
proc exit_tap {name x from y} {
    rect metal3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $y
    set inward [expr {$y > $from ? -0.5 : 0.5}]
    pin $name metal3 [expr {$x - 0.2}] [expr {$y + $inward}] [expr {$x + 0.2}] $y
}

# one stage's pmos mirror output, centred on the stage's ibias stub

proc mirror_unit {tag xb yr s} {
    global bus
    set x0 [expr {$xb - 2 * 0.965}]
    set p [group $tag P10 2 $x0 [expr {$yr + $s * 7.655}] $s]
    tie $p L
    band_ties $p $yr $s
    set y [strip_bar $p R 0.0]
    rect metal2 [expr {$xb - 0.15}] $y [expr {$xb + 0.15}] $yr
    return $p
}

# pbias from a mirror unit's gates to the bus
proc pbias_up {p x} {
    global bus
    set y [gate_bar $p $x]
    via 2 $x $y
    vwire metal3 $x $y [dict get $bus pbias]
    via 3 $x [dict get $bus pbias]
}

# bias diode, the pmos reference and the diode-connected pmos, beside the first mirror unit
proc bias_head {tag p yr s} {
    global bus
    set x0 [expr {[dict get $p x1]}]
    set q [group ${tag}_pd P10 2 $x0 [dict get $p yc] $s]
    tie $q L
    band_ties $q $yr $s
    set xp [expr {[dict get $q x1] + 0.6}]
    set y [strip_bar $q R 0.0 $xp]
    via 2 $xp $y
    gate_bar $p [lindex [dict get $q xs] 0]
    set yg [gate_bar $q $xp]
    via 2 $xp $yg
    vwire metal3 $xp $y [dict get $bus pbias]
    via 3 $xp [dict get $bus pbias]

    # xmb (unit 0) and the nmos reference (unit 1) on ib
    set x0 [expr {[dict get $p x0] + 2.0}]
    set n [group ${tag}_n N8 2 $x0 [expr {$yr + $s * 19.13}] $s]
    tie $n L
    set xs [dict get $n xs]
    set xd [expr {[lindex $xs 0] + [dict get $n strip]}]
    set yd [expr {[dict get $n yc] + $s * 1.5}]
    via 1 $xd $yd
    set xib [expr {$x0 - 0.6}]
    set yg [gate_bar $n $xib]
    vwire metal2 $xd $yd $yg 0.3
    via 2 $xib $yg
    vwire metal3 $xib $yg [dict get $bus ib]
    via 3 $xib [dict get $bus ib]
    set xd [expr {[lindex $xs 1] + [dict get $n strip]}]
    set yd [expr {[dict get $n yc] - $s * 1.5}]
    via 1 $xd $yd
    hwire metal2 $xd $xp $yd 0.36
    via 2 $xp $yd
    set xv [expr {$x0 - 1.4}]
    set y [guard_out $n $xv]
    stack $xv $y 1 3
    vwire metal3 $xv $y [dict get $bus vss]
    via 3 $xv [dict get $bus vss]
}

# the next stage's input on the last output: lvt followers, their m=10 sinks and the 2Ct MIMs

# xd is the junction, yr the row's vss edge, s the direction into the row, top the row's vdd
# rail (distance from yr), stubs the p and n stub heights, ib the bus y outside the row. The
# inputs carry copies of a stage's own input tracks, whose x extents are given in tracks, so
# that the last node of the line and of the replica sees the wiring of a real next stage. The
# tracks take a band between the n and p halves, which the n-side vdd and the ib risers cross
# on metal4. The p half stands 1 um clear of the band to keep its MIM 1.34 um from the tracks.
proc dummy_stage {tag xd yr s top stub_p stub_n ib tracks} {
    set dy_p [expr {$s * ($stub_p - $yr)}]
    set dy_n [expr {$s * ($stub_n - $yr)}]
    set band_low [expr {min($dy_p, $dy_n) - 0.8}]
    set band_high [expr {max($dy_p, $dy_n) + 0.8}]
    if {$band_low < 13.7 || $band_high + 12.3 > $top - 1.5} {
        error "the stage's stubs leave no room for the dummy stage's halves"
    }
    set yrail [expr {$yr + $s * ($top - 0.5)}]
    foreach side {p n} stub [list $stub_p $stub_n] gate_x [list [expr {$xd + 2.4}] [expr {$xd + 3.2}]] \
            base [list [expr {$band_high + 1.0}] 2.0] {
        set f [group ${tag}_f$side L10 4 [expr {$xd + 4.1}] [expr {$yr + $s * ($base + 5.63)}] $s]
        set k [group ${tag}_s$side N8 10 [expr {$xd + 12.0}] [expr {$yr + $s * ($base + 4.63)}] $s]

        # input track from the stub, and the follower gate from the track
        lassign [dict get $tracks $side] x1 x2
        via 2 [expr {$xd + $x1}] $stub
        hwire metal3 [expr {$xd + $x1}] [expr {$xd + $x2}] $stub 0.3
        set yg [gate_bar $f $gate_x]
        via 2 $gate_x $yg
        vwire metal3 $gate_x $stub $yg

        # follower drains to the vdd rail
        set yv [strip_bar $f R -2.0]
        if {$side eq "p"} {
            set xv [expr {$xd + 8.2}]
            via 2 $xv $yv
            vwire metal3 $xv $yv $yrail
            stack $xv $yrail 1 3
        } else {
            set xv [expr {$xd + 6.0}]
            stack $xv $yv 2 4
            vwire metal4 $xv $yv $yrail
            stack $xv $yrail 1 4
        }

        # follower sources to the sink drains and the MIM's top plate
        set yf [strip_bar $f L 2.0 [expr {$xd + 11.2}]]
        via 2 [expr {$xd + 11.2}] $yf
        tie $k L
        set yk [strip_bar $k R 0.0 [expr {$xd + 11.2}] [expr {$xd + 31.6}]]
        via 2 [expr {$xd + 11.2}] $yk
        vwire metal3 [expr {$xd + 11.2}] $yf $yk
        stack [expr {$xd + 31.6}] $yk 2 4
        box [um [expr {$xd + 33.6}]] [um [expr {$yk - 4.65}]] [um [expr {$xd + 33.6}]] [um [expr {$yk - 4.65}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${tag}_c$side w 8.9 l 8.9
        select clear
        hwire metal4 [expr {$xd + 31.6}] [expr {$xd + 34.6}] $yk 0.6
        dict set plate $side $yk

        # sink gates to the ib riser
        set yb [gate_bar $k [expr {$xd + 30.7}]]
        via 2 [expr {$xd + 30.7}] $yb
        dict set gates $side $yb

        # guard bars to the vss rail through the gap between follower and sinks
        set yguard [guard_out $f [expr {$xd + 10.75}]]
        guard_out $k [expr {$xd + 10.75}]
        vwire metal1 [expr {$xd + 10.75}] $yguard [expr {$yr + $s * 0.5}] 0.3
    }

    # ib riser, on metal4 across the band of tracks
    set xi [expr {$xd + 30.7}]
    set low [expr {$yr + $s * ($band_low - 0.2)}]
    set high [expr {$yr + $s * ($band_high + 0.2)}]
    vwire metal3 $xi [dict get $gates n] $low
    stack $xi $low 3 4
    vwire metal4 $xi $low $high
    stack $xi $high 3 4
    vwire metal3 $xi $high $ib
    via 3 $xi $ib

    # bottom plates to the vss rail along their right edges
    rect metal3 [expr {$xd + 44.0}] [expr {$yr + $s * 0.2}] [expr {$xd + 45.0}] [expr {[dict get $plate p] + $s * 4.65}]
    stack [expr {$xd + 44.5}] [expr {$yr + $s * 0.5}] 1 3
}

# block

proc draw_delay_core {} {
    global bus out column_at

    # stage interface, read from the drawn cell: W and H from the vdd rail, which spans the cell
    set ports [stage_ports [file join $out ap_stage.mag]]
    lassign [dict get $ports vdd] layer x1 y1 W H
    lassign [dict get $ports outp] layer x1 y1 x2 y2
    set yP [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $ports outn] layer x1 y1 x2 y2
    set yN [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $ports vtune] tune_layer vx1 vy1 vx2 vy2
    set yV [expr {($vy1 + $vy2) / 2.0}]
    lassign [dict get $ports ibias] layer bx1 by1 bx2 by2
    set xB [expr {($bx1 + $bx2) / 2.0}]
    load ap_stage
    select top cell
    lassign [box values] sx1 sy1 sx2 sy2
    select clear
    set sx1 [magic::i2u $sx1]
    set sy1 [magic::i2u $sy1]
    set sy2 [magic::i2u $sy2]
    puts [format "delay_core: ap_stage W %.2f H %.2f yP %.2f yN %.2f vtune %s at %.2f ibias x %.2f" \
        $W $H $yP $yN $tune_layer $yV $xB]

    # the stage's input tracks, metal3 from near the stubs inwards
    foreach side {p n} y [list $yP $yN] {
        set x1 ""
        set x2 ""
        for {set step 0} {$step < 1200} {incr step} {
            set x [expr {2.0 + 0.05 * $step}]
            if {$x > $W - 2.0} { break }
            set found [expr {[has_paint metal3 $x $y] || [has_paint via2 $x $y] || [has_paint via3 $x $y]}]
            if {$found && $x1 eq ""} { set x1 $x }
            if {!$found && $x1 ne ""} { set x2 [expr {$x - 0.05}]; break }
        }
        if {$x1 eq "" || $x2 eq ""} { error "no input track on metal3 at y $y in ap_stage" }
        dict set tracks $side [list [expr {$x1 + 0.19}] [expr {$x2 - 0.15}]]
        puts [format "delay_core: ap_stage input track %s from x %.2f to %.2f" $side $x1 $x2]
    }

    # the gate wires drop their vias on the stubs, and the mirror meets ibias at the top edge
    set reach [expr {$column_at(gate) + 0.2}]
    foreach {x y} [list $reach $yP $reach $yN [expr {$W - $reach}] $yP [expr {$W - $reach}] $yN $xB [expr {$H - 0.05}]] {
        if {![has_paint metal2 $x $y]} { error "ap_stage has no metal2 stub at ($x, $y)" }
    }

    # floorplan
    set side 31.0
    set X0 17.0
    set YL [expr {$side + $H}]
    set XE [expr {$X0 + 4 * $W}]
    set XR [expr {$X0 + 2 * $W}]
    set right [expr {$XE + 46.0}]
    set top [expr {$YL + $H + $side}]
    set ytop [expr {$YL + $H}]
    set ybot [expr {$YL - $H}]

    load delay_core
    box 0 0 0 0

    # stages, the line above the shared vss rail and the replica mirrored below it
    # getcell puts the cell's bounding box at the box, and upsidedown turns it about its centre
    for {set k 1} {$k <= 4} {incr k} {
        set x [expr {$X0 + ($k - 1) * $W + $sx1}]
        box [um $x] [um [expr {$YL + $sy1}]] [um $x] [um [expr {$YL + $sy1}]]
        getcell ap_stage
        identify xs$k
        select clear
    }
    for {set k 1} {$k <= 2} {incr k} {
        set x [expr {$X0 + ($k - 1) * $W + $sx1}]
        box [um $x] [um [expr {$YL - $sy2}]] [um $x] [um [expr {$YL - $sy2}]]
        getcell ap_stage
        identify xrs$k
        upsidedown
        select clear
    }

    # supply bands and rails beyond the stages
    rect metal1 0.5 [expr {$YL - 1.0}] [expr {$right - 0.5}] [expr {$YL + 1.0}]
    rect metal1 0.5 $ytop [expr {$right - 0.5}] [expr {$ytop + 1.2}]
    rect metal1 0.5 [expr {$ybot - 1.2}] [expr {$right - 0.5}] $ybot
    rect metal1 $XE [expr {$ytop - 1.0}] [expr {$right - 0.5}] $ytop
    rect metal1 $XR $ybot [expr {$right - 0.5}] [expr {$ybot + 1.0}]

    # buses outside the rows, away from the row edge by dy
    foreach buses {line_bus rep_bus} edge [list $ytop $ybot] s {1 -1} {
        foreach {name dy width} {vss 25.5 2.0 ib 27.7 0.8 pbias 29.3 0.8} {
            dict set $buses $name [expr {$edge + $s * $dy}]
            hwire metal4 1.0 [expr {$right - 1.0}] [expr {$edge + $s * $dy}] $width
        }
    }

    # inputs to the left edge
    foreach {name y} [list inp [expr {$YL + $yP}] inn [expr {$YL + $yN}] \
            rinp [expr {$YL - $yP}] rinn [expr {$YL - $yN}]] {
        hwire metal2 0.25 [expr {$X0 + 0.5}] $y 0.5
        pin $name metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    }

    # line taps, with the last output's stubs carried past the stage for its n-side tap and the dummy
    set bus $line_bus
    set yp [expr {$YL + $yP}]
    set yn [expr {$YL + $yN}]
    foreach y [list $yp $yn] { hwire metal2 $XE [expr {$XE + 3.5}] $y 0.5 }
    foreach j {0 1 2 3 4} dummy {0 1 0 1 0} {
        set xj [expr {$X0 + $j * $W}]
        foreach pol {p n} h {-1 1} y [list $yp $yn] {
            set ytap [column t$j$pol $xj $h $ytop 1 $y $dummy]
            if {!$dummy} { exit_tap t$j$pol [expr {$xj + $h * $column_at(tap)}] $ytap $top }
        }
    }

    # line mirror
    for {set k 1} {$k <= 4} {incr k} {
        set xb [expr {$X0 + ($k - 1) * $W + $xB}]
        set p [mirror_unit xmp$k $xb $ytop 1]
        if {$k == 1} {
            bias_head line $p $ytop 1
        } else {
            pbias_up $p [expr {[dict get $p x1] + 0.6}]
        }
    }
    dummy_stage line_dum $XE $YL 1 $H $yp $yn [dict get $bus ib] $tracks

    # replica taps, mirror and dummy
    set bus $rep_bus
    set yp [expr {$YL - $yP}]
    set yn [expr {$YL - $yN}]
    foreach y [list $yp $yn] { hwire metal2 $XR [expr {$XR + 3.5}] $y 0.5 }
    foreach j {0 1 2} dummy {1 1 0} {
        set xj [expr {$X0 + $j * $W}]
        foreach pol {p n} h {-1 1} y [list $yp $yn] {
            set ytap [column rt$j$pol $xj $h $ybot -1 $y $dummy]
            if {!$dummy} { exit_tap rout$pol [expr {$xj + $h * $column_at(tap)}] $ytap 0 }
        }
    }
    for {set k 1} {$k <= 2} {incr k} {
        set xb [expr {$X0 + ($k - 1) * $W + $xB}]
        set p [mirror_unit xrmp$k $xb $ybot -1]
        if {$k == 1} {
            bias_head rep $p $ybot -1
        } else {
            pbias_up $p [expr {[dict get $p x1] + 0.6}]
        }
    }
    dummy_stage rep_dum $XR $YL -1 $H $yp $yn [dict get $bus ib] $tracks

    # vtune, shared by all six stages, joined at the left of the rows
    set xv [expr {$X0 - 3.0}]
    set tune_top [expr {$YL + $yV}]
    set tune_bottom [expr {$YL - $yV}]
    set level [string index $tune_layer end]
    set half [expr {($vy2 - $vy1) / 2.0}]
    if {$level >= 4} {
        set join $tune_layer
        set width [expr {2 * $half}]
    } else {
        set join metal4
        set width 0.4
    }
    foreach y [list $tune_top $tune_bottom] {
        rect $tune_layer [expr {$xv - $width / 2.0}] [expr {$y - $half}] $X0 [expr {$y + $half}]
        if {$level < 4} { stack $xv $y $level 4 }
    }
    vwire $join $xv $tune_bottom $tune_top $width
    hwire $join [expr {$width / 2.0}] $xv $YL $width
    pin vtune $join 0 [expr {$YL - $width / 2.0}] [expr {$width / 2.0}] [expr {$YL + $width / 2.0}]

    # vss and vdd straps at the left edge
    rect metal3 1.0 [dict get $rep_bus vss] 3.0 [dict get $line_bus vss]
    foreach y [list [dict get $rep_bus vss] [dict get $line_bus vss]] {
        foreach x {1.5 2.5} { via 3 $x $y }
    }
    foreach x {1.5 2.5} { stack $x $YL 1 3 }
    rect metal3 3.8 [expr {$ybot - 1.2}] 5.8 [expr {$ytop + 1.2}]
    foreach y [list [expr {$ybot - 0.6}] [expr {$ytop + 0.6}]] {
        foreach x {4.3 5.3} { stack $x $y 1 3 }
    }

    # supply and bias ports
    pin vss metal1 0.5 [expr {$YL - 0.5}] 1.0 [expr {$YL + 0.5}]
    pin vdd metal1 0.5 $ytop 1.0 [expr {$ytop + 1.2}]
    foreach name {ib_line ib_rep} buses {line_bus rep_bus} {
        set y [dict get [set $buses] ib]
        pin $name metal4 0.75 [expr {$y - 0.4}] 1.25 [expr {$y + 0.4}]
    }

    box 0 0 [um $right] [um $top]
    puts [format "delay_core: %.2f x %.2f um, %.0f um2" $right $top [expr {$right * $top}]]
}

# run

# Every cell is drawn afresh: a .mag left from an earlier run would be loaded and drawn over.
# The stage's file is read and evaluated rather than sourced, because its own guard for a run
# alone tests the name of the script being sourced.
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] { file delete $old }
if {[catch {
    # DELAY_CORE_STAGE may name another stage script, such as a stand-in with the stage's ports
    set stage [file join $root layout ap_stage.tcl]
    if {[info exists env(DELAY_CORE_STAGE)]} { set stage $env(DELAY_CORE_STAGE) }
    set file [open $stage]
    set text [read $file]
    close $file
    eval $text
    draw_ap_stage
    draw_delay_core

    # write every cell under build/layout
    load delay_core
    catch {cellname delete (UNNAMED)}
    foreach cell [cellname list allcells] { cellname filepath $cell $out }
    writeall force
    gds write [file join $out delay_core.gds]
    load ap_stage
    gds write [file join $out ap_stage.gds]
} message]} {
    puts stderr "delay_core.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
