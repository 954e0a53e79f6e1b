# delay_core: the four-stage line, its two-stage replica, followers, mirrors and dummy loads

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_core.tcl

set root [pwd]
set out [file join $root build layout]

# stage cell ap_stage, drawn from the kit's device generators

# grid and shapes

proc stage_internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc stage_box {x1 y1 x2 y2} {
    box values [stage_internal [expr {min($x1, $x2)}]]i [stage_internal [expr {min($y1, $y2)}]]i \
        [stage_internal [expr {max($x1, $x2)}]]i [stage_internal [expr {max($y1, $y2)}]]i
}

proc stage_rect {layer x1 y1 x2 y2} {
    stage_box $x1 $y1 $x2 $y2
    paint $layer
}

# A wire of width w from (x1, y1) to (x2, y2); an L is drawn horizontal first.
proc stage_wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 != $x2} {
        stage_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
    if {$y1 != $y2} {
        stage_rect $layer [expr {$x2 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x2 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# vias through the kit's own generators; a box larger than one cut becomes an array

proc stage_via {kind x y {w 0} {h 0}} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set w [expr {max($w, $size) / 2.0}]
    set h [expr {max($h, $size) / 2.0}]
    stage_box [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]

    # metal3 pads meet the minimum area on their own
    if {$kind in {via2 via3}} {
        stage_rect metal3 [expr {$x - max($w, 0.25)}] [expr {$y - max($h, 0.25)}] \
            [expr {$x + max($w, 0.25)}] [expr {$y + max($h, 0.25)}]
        stage_box [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
    switch $kind {
        mcon {sky130::mcon_draw}
        via1 {sky130::via1_draw}
        via2 {sky130::via2_draw}
        via3 {sky130::via3_draw}
    }
}

# devices

# Places a kit device with its own origin at (x, y) and keeps its contact shapes, which the
# wiring reads back, because the generators' offsets change with type, length and fingers.
proc stage_device {name type x y args} {
    global stage_at stage_shapes stage_dir
    set flip 0
    if {[lindex $args 0] eq "-flip"} {
        set flip 1
        set args [lrange $args 1 end]
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    pushstack $cell
    select top cell
    set own [box values]
    if {![info exists stage_shapes($cell)]} {
        cellname filepath $cell $stage_dir
        save
    }
    popstack
    select cell $name
    set llx [expr {[stage_internal $x] + [lindex $own 0]}]
    set lly [expr {[stage_internal $y] + [lindex $own 1]}]
    move to ${llx}i ${lly}i
    if {$flip} {sideways}
    select clear
    set stage_at($name) [list $x $y]
    set stage_at($name,flip) [expr {$flip ? ([lindex $own 0] + [lindex $own 2]) / 200.0 : ""}]
    if {![info exists stage_shapes($cell)]} {
        set stage_shapes($cell) [stage_read_mag $stage_dir/$cell.mag]
    }
    set stage_at($name,cell) $cell
}

proc stage_read_mag {path} {
    set scale 0.01
    set shapes [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line all num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line all layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $shapes
}

# A device's shapes on one layer in the stage's coordinates, sorted by x then y.
proc stage_shapes {name layer} {
    global stage_at stage_shapes
    lassign $stage_at($name) x y
    set all $stage_shapes($stage_at($name,cell))
    if {![dict exists $all $layer]} {return {}}
    set out {}
    set flip $stage_at($name,flip)
    foreach r [dict get $all $layer] {
        lassign $r x1 y1 x2 y2
        if {$flip ne ""} {
            lassign [list [expr {$flip - $x2}] [expr {$flip - $x1}]] x1 x2
        }
        lappend out [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $out]]
}

# Source and drain contacts, left to right: {x ylow yhigh} of each stripe.
proc stage_stripes {name} {
    set out {}
    foreach layer {ndiffc pdiffc} {
        foreach r [stage_shapes $name $layer] {
            lassign $r x1 y1 x2 y2
            lappend out [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    return [lsort -real -index 0 $out]
}

# Gate contacts: {x y} of each, the top row (side 1) or the bottom row (side -1).
proc stage_gates {name side} {
    global stage_at
    set cy [lindex $stage_at($name) 1]
    set out {}
    foreach r [stage_shapes $name polycont] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {($yc - $cy) * $side > 0} {
            lappend out [list [expr {($x1 + $x2) / 2.0}] $yc]
        }
    }
    return [lsort -real -index 0 $out]
}

# One metal1 strap over a row of gate contacts, reaching xfrom and xto as well.
proc stage_gate_strap {name side {xfrom ""} {xto ""}} {
    set gates [stage_gates $name $side]
    set y [lindex $gates 0 1]
    set x1 [lindex $gates 0 0]
    set x2 [lindex $gates end 0]
    if {$xfrom ne ""} {set x1 [expr {min($x1, $xfrom)}]}
    if {$xto ne ""} {set x2 [expr {max($x2, $xto)}]}
    stage_rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
    return $y
}

# Vias from every other stripe (parity 0 for the outer ones) to a metal2 strap of width w at y.
proc stage_stripe_strap {name parity y w {xfrom ""} {xto ""}} {
    set xs {}
    set i 0
    foreach s [stage_stripes $name] {
        if {$i % 2 == $parity} {
            lappend xs [lindex $s 0]
            stage_via via1 [lindex $s 0] $y 0.26 [expr {max($w - 0.1, 0.26)}]
        }
        incr i
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$xfrom ne ""} {set x1 [expr {min($x1, $xfrom)}]}
    if {$xto ne ""} {set x2 [expr {max($x2, $xto)}]}
    stage_rect metal2 [expr {$x1 - 0.13}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.13}] [expr {$y + $w / 2.0}]
    return $xs
}

# Stripes of one parity carried to a metal1 line at y (below or above the device).
proc stage_stripes_to {name parity y} {
    set i 0
    foreach s [stage_stripes $name] {
        if {$i % 2 == $parity} {
            lassign $s x y1 y2
            if {$y < $y1} {
                stage_rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y2
            } else {
                stage_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y
            }
        }
        incr i
    }
}


# x of each stripe of one parity (0 for the outer ones)
proc stage_xs {name parity} {
    set out {}
    set i 0
    foreach s [stage_stripes $name] {
        if {$i % 2 == $parity} {lappend out [lindex $s 0]}
        incr i
    }
    return $out
}

# centre of a device's shapes on one layer
proc stage_centre {name layer {index 0}} {
    lassign [lindex [stage_shapes $name $layer] $index] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# bounding box of a device's shapes on one layer
proc stage_extent {name layer} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r [stage_shapes $name $layer] {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc stage_label {name layer x1 y1 x2 y2} {
    stage_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the stage

proc draw_ap_stage {} {
    global stage_at stage_shapes stage_dir
    array unset stage_at
    array unset stage_shapes
    set stage_dir build/layout
    file mkdir $stage_dir

    # The negative capacitance's MOS capacitors (3.5 to 6 um wide) and the fixed tuning MIM
    # (2.0 to 3.6 um a side) are set by four-stage AC runs, and the layout has room for either range.
    set capacitor_width 5.0
    set fixed_side 3.0

    set width 60.0
    set height 46.0
    set xc [expr {$width / 2.0}]
    set xleft 2.3
    set xright [expr {$width - 2.3}]

    # rows above the band
    set ynegative 22.7
    set yfollower 24.0
    set ytie 27.1
    set ylevel 31.8
    set ysource 40.2
    set yvtune 44.9

    # Band of tracks on metal3: outn, inn, outp, inp from the bottom. Tracks of opposite
    # polarity that run over the same stretch are two pitches apart, and the neighbours inn
    # and outp share no stretch.
    set toutn 13.9
    set tinn 15.9
    set toutp 16.9
    set tinp 17.9
    set yn 15.9
    set yp 17.9

    # follower outputs cross the centre line above the band, drvp low and drvn high
    set ydrvp 19.9
    set ydrvn 20.6

    load ap_stage -silent
    cellname filepath ap_stage $stage_dir
    box values 0 0 0 0

    # rails with a substrate tie under vss
    stage_rect metal1 0 0 $width 1.0
    stage_rect metal1 0 [expr {$height - 1.0}] $width $height
    stage_box 1.3 0.33 [expr {$width - 1.3}] 0.67
    sky130::subconn_draw
    stage_via mcon $xc 0.5 [expr {$width - 3.0}] 0.17

    # shared devices on the centre line
    stage_device xrs sky130_fd_pr__res_high_po_2p85 $xc 8.0 w 2.85 l 7.255 guard 0
    stage_device xmpd sky130_fd_pr__pfet_01v8 $xc $ysource w 5 l 0.5 nf 4 guard 1 topc 0 botc 1
    stage_device xmb sky130_fd_pr__nfet_01v8 [expr {$xc - 7.1}] 4.055 w 4 l 0.5 nf 2 guard 0 topc 1 botc 0
    stage_device xmpm sky130_fd_pr__nfet_01v8 [expr {$xc + 7.1}] 4.055 w 4 l 0.5 nf 2 guard 0 topc 1 botc 0

    # ibias line over the sinks, vss down from every sink's outer stripes
    set ybias [lindex [stage_gates xmb 1] 0 1]
    stage_rect metal1 [expr {$xc - 27.3}] [expr {$ybias - 0.115}] [expr {$xc + 27.3}] [expr {$ybias + 0.115}]
    foreach dev {xmb xmpm} {
        stage_stripes_to $dev 0 0.5
        stage_stripe_strap $dev 1 3.9 0.4
    }

    # bias diode, and ibias up to its stub on metal4
    set xbias [expr {$xc - 7.1}]
    set ystub [expr {$yvtune - 0.8}]
    stage_wire metal2 0.3 $xbias 3.9 $xbias $ybias
    stage_via via1 $xbias $ybias
    stage_via via2 $xbias $ybias
    stage_via via3 $xbias $ybias
    stage_wire metal4 0.3 $xbias $ybias $xbias $ystub
    stage_via via3 $xbias $ystub
    stage_via via2 $xbias $ystub
    stage_wire metal2 0.3 $xbias $ystub $xbias [expr {$height - 0.15}]

    # pmos bias: diode at the top, mirror drain up on metal4
    set ypbias [lindex [stage_gates xmpd -1] 0 1]
    set ydiode [expr {$ysource - 1.2}]
    stage_rect metal1 [expr {$xc - 10.2}] [expr {$ypbias - 0.115}] [expr {$xc + 10.2}] [expr {$ypbias + 0.115}]
    stage_stripes_to xmpd 0 [expr {$height - 0.5}]
    foreach x [stage_stripe_strap xmpd 1 $ydiode 0.4] {
        stage_wire metal2 0.3 $x $ydiode $x $ypbias
        stage_via via1 $x $ypbias
    }
    set xmirror [expr {$xc + 7.1}]
    stage_via via2 $xmirror 3.9
    stage_via via3 $xmirror 3.9
    stage_wire metal4 0.3 $xmirror 3.9 $xmirror $ypbias
    stage_via via3 $xmirror $ypbias
    stage_via via2 $xmirror $ypbias
    stage_via via1 $xmirror $ypbias

    # vss up the centre line to the pmos followers and the MOS capacitors, with a second
    # substrate tie for the followers and the negative capacitance (LU.2)
    set yvss [expr {$ylevel + 1.2}]
    stage_via via1 $xc 0.5
    stage_wire metal2 0.3 $xc 0.5 $xc $yvss
    stage_box [expr {$xc - 3.0}] [expr {$ytie - 0.15}] [expr {$xc + 3.0}] [expr {$ytie + 0.15}]
    sky130::subconn_draw
    stage_via mcon $xc $ytie
    stage_via via1 $xc $ytie

    # degeneration resistor: srcp on its top head, srcn on its bottom head
    set heads [lsort -real -index 1 [stage_shapes xrs xpolycontact]]
    set ylow [expr {([lindex $heads 0 1] + [lindex $heads 0 3]) / 2.0}]
    set yhigh [expr {([lindex $heads 1 1] + [lindex $heads 1 3]) / 2.0}]

    # stubs on metal2, stepping to their tracks at the edges
    foreach {y x1 x2} [list $yp 0 [expr {$xleft + 0.2}] $yn 0 [expr {$xleft + 0.2}] \
            $yp [expr {$xright - 0.2}] $width $yn [expr {$xright - 0.2}] $width] {
        stage_rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    foreach {x y} [list $xleft $tinn $xleft $tinp $xright $toutn $xright $toutp] {
        stage_via via2 $x $y
    }
    foreach {x y track} [list $xleft $yn $tinn $xleft $yp $tinp $xright $yn $toutn $xright $yp $toutp] {
        stage_wire metal2 0.3 $x $track $x $y
    }

    # vtune on metal5 across the top
    stage_rect metal5 0 [expr {$yvtune - 0.8}] $width [expr {$yvtune + 0.8}]

    # nwell joining the pmos bias diode to its mirrors
    set well [stage_extent xmpd nwell]
    stage_rect nwell [expr {$xc - 3.0}] [lindex $well 1] [expr {$xc + 3.0}] [lindex $well 3]

    # leftmost point that each output track must reach
    set reach(outn) [expr {$xc - 0.6}]
    set reach(outp) [expr {$xc - 0.6}]

    foreach side {-1 1} {
        if {$side < 0} {
            set s p; set o n; set out outn; set flip -flip; set noflip ""
            set tout $toutn; set tother $toutp; set tin $tinn; set ydrv $ydrvp; set yfdrv $ydrvn
        } else {
            set s n; set o p; set out outp; set flip ""; set noflip -flip
            set tout $toutp; set tother $toutn; set tin $tinp; set ydrv $ydrvn; set yfdrv $ydrvp
        }
        set X [list apply {{xc side d} {expr {$xc + $side * $d}}} $xc $side]

        # sinks, all 8/0.5 units on one ibias line
        stage_device xmt$s sky130_fd_pr__nfet_01v8 [{*}$X 4.0] 4.055 w 4 l 0.5 nf 4 guard 0 topc 1 botc 0
        stage_device xmnct$o sky130_fd_pr__nfet_01v8 [{*}$X 9.5] 4.055 w 4 l 0.5 nf 2 guard 0 topc 1 botc 0
        stage_device xms$s sky130_fd_pr__nfet_01v8 [{*}$X 19.1] 4.055 w 4 l 0.5 nf 20 guard 0 topc 1 botc 0
        foreach dev [list xmt$s xmnct$o xms$s] {
            stage_stripes_to $dev 0 0.5
            stage_stripe_strap $dev 1 3.9 0.4
        }

        # pair, drain up to this side's output track
        stage_device xm$s sky130_fd_pr__nfet_01v8_lvt [{*}$X 4.0] 11.0 w 5 l 0.15 nf 2 guard 0
        set top [lindex [stage_gates xm$s 1] 0]
        set bottom [lindex [stage_gates xm$s -1] 0]
        set xlink [{*}$X 5.0]
        stage_wire metal1 0.23 [lindex $top 0] [lindex $top 1] $xlink [lindex $bottom 1]
        stage_wire metal1 0.23 [lindex $bottom 0] [lindex $bottom 1] $xlink [lindex $bottom 1]
        stage_stripe_strap xm$s 0 9.3 0.4
        stage_wire metal2 0.3 [{*}$X 4.48] 9.3 [{*}$X 4.48] 3.9
        set xdrain [lindex [stage_xs xm$s 1] 0]
        stage_via via1 $xdrain 12.4 0.26 1.2
        stage_wire metal2 0.3 $xdrain 12.4 $xdrain $tout
        stage_via via2 $xdrain $tout
        if {$side < 0} {
            stage_wire metal1 0.3 [{*}$X 3.52] $yhigh $xc $yhigh
        } else {
            stage_via via1 [expr {$xc + 0.7}] $ylow
            stage_wire metal2 0.3 [expr {$xc + 0.7}] $ylow [{*}$X 3.21] 3.9
        }

        # gatep from the level follower down to the pair
        set ygate [expr {$ylevel - 1.8}]
        stage_via via1 $xlink [lindex $top 1]
        stage_wire metal2 0.3 $xlink [lindex $top 1] $xlink $ygate

        # negative capacitance: drain to this side's output, gate to the other's
        stage_device xmnc$o sky130_fd_pr__nfet_01v8_lvt [{*}$X 1.6] $ynegative w 3 l 0.15 nf 1 guard 0
        stage_device xmcc$o sky130_fd_pr__nfet_01v8 [{*}$X 4.3] $ynegative w $capacitor_width l 2.1 nf 1 guard 0
        set stripes [stage_stripes xmnc$o]
        if {$side < 0} {
            set drain [lindex $stripes 0 0]; set source [lindex $stripes 1 0]
        } else {
            set drain [lindex $stripes 1 0]; set source [lindex $stripes 0 0]
        }
        set ydrain [expr {[lindex $stripes 0 1] + 0.3}]
        stage_via via1 $drain $ydrain
        stage_wire metal2 0.3 $drain $ydrain $drain $tout
        stage_via via2 $drain $tout
        set pad [lindex [stage_gates xmnc$o 1] 0]
        stage_rect metal1 [expr {[lindex $pad 0] - 0.25}] [expr {[lindex $pad 1] - 0.115}] \
            [expr {[lindex $pad 0] + 0.25}] [expr {[lindex $pad 1] + 0.115}]
        set gate [lindex [stage_gates xmnc$o -1] 0]
        set xgate [{*}$X 0.6]
        stage_wire metal1 0.23 [lindex $gate 0] [lindex $gate 1] $xgate [lindex $gate 1]
        stage_via via1 $xgate [lindex $gate 1]
        stage_wire metal2 0.3 $xgate [lindex $gate 1] $xgate $tother
        stage_via via2 $xgate $tother

        # its source node: tail and MOS capacitor gate, on metal2 and metal3
        set yncn [expr {[lindex $stripes 0 2] - 0.3}]
        stage_via via1 $source $yncn
        stage_via via2 $source $yncn
        set xncn [{*}$X 5.94]
        stage_wire metal3 0.3 $source $yncn $xncn $yncn
        stage_via via2 $xncn $yncn
        set xtail [lindex [stage_xs xmnct$o 1] 0]
        stage_wire metal2 0.3 $xncn $yncn $xncn 2.6
        stage_wire metal2 0.3 $xncn 2.6 $xtail 3.9
        set cap [lindex [stage_gates xmcc$o -1] 0]
        stage_wire metal1 0.23 [lindex $cap 0] [lindex $cap 1] $xncn [lindex $cap 1]
        stage_via via1 $xncn [lindex $cap 1]

        # MOS capacitor plates to vss on metal3
        set plates {}
        foreach r [stage_stripes xmcc$o] {
            lappend plates [lindex $r 0]
            stage_via via1 [lindex $r 0] $ynegative
            stage_via via2 [lindex $r 0] $ynegative
        }
        stage_wire metal3 0.3 $xc $ynegative [lindex $plates [expr {$side < 0 ? 0 : 1}]] $ynegative
        stage_via via2 $xc $ynegative

        # Each input follower sits on the side of the other polarity's output, so that a
        # stage's output and the next stage's input on each polarity add up to the same
        # length of track. Its output crosses back over the centre line.
        stage_device xmf$o sky130_fd_pr__nfet_01v8_lvt [{*}$X 8.9] $yfollower w 5 l 0.15 nf 8 guard 0
        set xvdd [{*}$X 11.65]
        set ylow_strap [stage_gate_strap xmf$o -1]
        set yhigh_strap [stage_gate_strap xmf$o 1]
        stage_wire metal1 0.23 [lindex [stage_gates xmf$o -1] [expr {$side < 0 ? 0 : "end"}] 0] $ylow_strap $xvdd $yhigh_strap
        stage_wire metal1 0.23 [lindex [stage_gates xmf$o 1] [expr {$side < 0 ? 0 : "end"}] 0] $yhigh_strap $xvdd $yhigh_strap
        set xgate [{*}$X 8.9]
        stage_via via1 $xgate $ylow_strap
        stage_via via2 $xgate $tin
        stage_wire metal2 0.3 $xgate $tin $xgate $ylow_strap
        set ystrap [expr {$yfollower - 1.5}]
        set xs [stage_stripe_strap xmf$o 1 $ystrap 0.4]
        set xcross [lindex $xs [expr {$side < 0 ? "end" : 0}]]
        stage_wire metal2 0.3 $xcross $ystrap $xcross $yfdrv
        stage_via via2 $xcross $yfdrv
        stage_wire metal3 0.3 $xcross $yfdrv [expr {$xc - $side * 9.8}] $yfdrv
        stage_stripe_strap xmf$o 0 [expr {$yfollower + 1.3}] 0.4 $xvdd $xvdd

        # vdd down to the follower drains and the loads
        stage_wire metal2 0.3 $xvdd 14.3 $xvdd [expr {$height - 0.5}]
        stage_via via1 $xvdd [expr {$height - 0.5}]

        # drvp from the other side's follower to the level follower's gate
        set xdrive [{*}$X 6.4]
        stage_device xmg$s sky130_fd_pr__pfet_01v8 [{*}$X 4.0] $ylevel w 5 l 0.15 nf 8 guard 1
        set ylow_pad [stage_gate_strap xmg$s -1 $xdrive $xdrive]
        set yhigh_pad [stage_gate_strap xmg$s 1 $xdrive $xdrive]
        stage_via via1 $xdrive $ylow_pad
        stage_via via1 $xdrive $yhigh_pad
        stage_via via2 $xdrive $ydrv
        stage_wire metal2 0.3 $xdrive $ydrv $xdrive $yhigh_pad

        # level follower: gatep strap low, vss strap high, body to gatep
        stage_stripe_strap xmg$s 1 $ygate 0.4
        stage_stripe_strap xmg$s 0 [expr {$ylevel + 1.2}] 0.4 $xc $xc
        set ring [lindex [lsort -real -index 1 [stage_shapes xmg$s nsubdiffcont]] 0]
        set yring [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
        set xring [{*}$X 4.0]
        stage_via mcon $xring $yring
        stage_via via1 $xring $yring
        stage_wire metal2 0.3 $xring $yring $xring $ygate

        # pmos current source: vdd to the rail, gatep down on metal3
        stage_device xmc$s sky130_fd_pr__pfet_01v8 [{*}$X 6.6] $ysource w 5 l 0.5 nf 8 guard 1 topc 0 botc 1
        stage_stripes_to xmc$s 0 [expr {$height - 0.5}]
        set ring [lindex [lsort -real -index 1 [stage_shapes xmc$s nsubdiffcont]] end]
        set yring [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
        foreach x [stage_xs xmc$s 0] {
            stage_via mcon $x $yring
        }
        stage_stripe_strap xmc$s 1 $ydiode 0.4 $xlink $xlink
        stage_via via2 $xlink $ydiode
        stage_wire metal3 0.3 $xlink $ydiode $xlink $ygate
        stage_via via2 $xlink $ygate

        # loads beside the pair: vdd on the outer unit's top head, the output on the inner's
        stage_device xrd$o sky130_fd_pr__res_high_po_2p85 [{*}$X 10.9] 11.2 w 2.85 l 4.215 guard 0
        stage_device xrd${o}2 sky130_fd_pr__res_high_po_2p85 [{*}$X 7.5] 11.2 w 2.85 l 4.215 guard 0
        set ytop [lindex [stage_centre xrd$o xpolycontact 1] 1]
        set ybot [lindex [stage_centre xrd$o xpolycontact 0] 1]
        stage_wire metal1 0.6 [{*}$X 10.9] $ybot [{*}$X 7.5] $ybot
        stage_via via1 [{*}$X 10.9] $ytop
        stage_wire metal2 0.4 [{*}$X 10.9] $ytop $xvdd $ytop
        set xload [{*}$X 7.5]
        stage_via via1 $xload $ytop
        stage_wire metal2 0.3 $xload $ytop $xload $tout
        stage_via via2 $xload $tout

        # fixed tuning capacitor over the upper varactor row, whose gate drop ends on its free
        # bottom plate, and its top plate up to the series MIM's
        stage_device xcf$s sky130_fd_pr__cap_mim_m3_1 [{*}$X 14.8] 23.0 {*}$noflip w $fixed_side l $fixed_side
        set yplate 23.0
        stage_wire metal4 0.6 [{*}$X 15.2] 23.0 [{*}$X 15.2] 29.0

        # drvp spine on metal4: sink, the far follower's crossing, the series MIM's top plate
        set xspine [{*}$X 9.8]
        set xsink [{*}$X 12.0]
        stage_via via2 $xsink 3.9
        stage_via via3 $xsink 3.9
        stage_wire metal4 0.3 $xsink 3.9 $xspine [expr {$ylevel - 2.8}]
        stage_via via3 $xspine $ydrv
        stage_wire metal3 0.3 $xspine $ydrv $xdrive $ydrv

        # series MIM above the varactor, its free bottom plate on the outer side
        stage_device xcc$s sky130_fd_pr__cap_mim_m3_1 [{*}$X 18.0] [expr {$ysource - 4.7}] {*}$flip w 15.73 l 15.73

        # The varactor's eight fingers are two rows of four on either side of the band, each
        # contacted only at the end that faces the band, so that the gate wiring stays short.
        stage_device xcv$s sky130_fd_pr__cap_var_lvt [{*}$X 18.6] 12.0 w 5 l 0.5 nf 4 guard 0 topc 1 botc 0
        stage_device xcv${s}2 sky130_fd_pr__cap_var_lvt [{*}$X 18.0] 22.8 w 5 l 0.5 nf 4 guard 0 topc 0 botc 1

        # Each finger's well is carried 0.15 um past its gate poly, which the generator leaves at
        # 0.015 um and the kit's varactor rule (varac.5) wants at 0.15 um.
        foreach dev [list xcv$s xcv${s}2] {
            foreach r [stage_shapes $dev nwell] {
                lassign $r x1 y1 x2 y2
                stage_rect nwell $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
            }
        }

        # Varactor wiring. Each row's well contacts are joined on metal1 through the middle of
        # its fingers and its gate contacts by metal1 along the end nearest the band. Each gate
        # row drops to the output track over its innermost finger, and the upper one carries
        # on to the fixed MIM's free bottom plate.
        set xwell [{*}$X 24.6]
        set wells {}
        set drops {}
        foreach dev [list xcv$s xcv${s}2] end {1 -1} {
            set yrow [lindex $stage_at($dev) 1]
            lappend wells $yrow
            lassign [stage_extent $dev nsubdiffcont] x1 y1 x2 y2
            stage_rect metal1 $x1 [expr {$yrow - 0.4}] $x2 [expr {$yrow + 0.4}]
            set xexit [expr {$side < 0 ? $x1 + 0.085 : $x2 - 0.085}]
            stage_via via1 $xexit $yrow
            stage_wire metal2 0.4 $xexit $yrow $xwell $yrow
            set pads [stage_gates $dev $end]
            set y [lindex $pads 0 1]
            stage_wire metal1 0.23 [lindex $pads 0 0] $y [lindex $pads end 0] $y
            set xgate [lindex $pads [expr {$side < 0 ? "end" : 0}] 0]
            set reach($out) [expr {min($reach($out), $xgate)}]
            stage_via via1 $xgate $y
            if {$end > 0} {
                stage_wire metal2 0.3 $xgate $y $xgate $tout
            } else {
                stage_wire metal2 0.3 $xgate $yplate $xgate $tout
                stage_via via2 $xgate $yplate
            }
            stage_via via2 $xgate $tout
            lappend drops $xgate
        }
        lassign [lsort -real $drops] x1 x2
        stage_rect metal3 [expr {$x1 - 0.25}] [expr {$tout - 0.25}] [expr {$x2 + 0.25}] [expr {$tout + 0.25}]

        # the wells up to the series MIM's free bottom plate and to the well resistor
        set yfree [expr {$ylevel + 6.2}]
        stage_wire metal2 0.4 $xwell [lindex $wells 0] $xwell $yfree
        set xfree [{*}$X 25.9]
        stage_wire metal2 0.4 $xwell $yfree $xfree $yfree
        stage_via via2 $xfree $yfree

        # well resistor, varp on the inner head, vtune on the outer
        stage_device xrv$s sky130_fd_pr__res_high_po_0p35 [{*}$X 27.0] [expr {$ylevel + 2.7}] w 0.35 l 15.94 nx 4 snake 1 guard 0
        set heads [stage_shapes xrv$s xpolycontact]
        set inner [lindex $heads [expr {$side < 0 ? "end" : 0}]]
        set outer [lindex $heads [expr {$side < 0 ? 0 : "end"}]]
        set xinner [expr {([lindex $inner 0] + [lindex $inner 2]) / 2.0}]
        set yhead [expr {([lindex $inner 1] + [lindex $inner 3]) / 2.0}]
        set xouter [expr {([lindex $outer 0] + [lindex $outer 2]) / 2.0}]
        foreach head [list $inner $outer] {
            stage_rect locali {*}$head
            stage_via mcon [expr {([lindex $head 0] + [lindex $head 2]) / 2.0}] $yhead 0.17 0.6
        }
        stage_via via1 $xinner $yhead
        stage_wire metal2 0.4 $xinner $yhead $xwell [lindex $wells 0]
        set xstack [{*}$X 26.9]
        set yturn [expr {$yvtune - 0.5}]
        stage_wire metal1 0.3 $xouter $yhead $xouter $yturn
        stage_via via1 $xouter $yturn
        stage_wire metal2 0.3 $xouter $yturn $xstack $yvtune
        stage_rect metal4 [expr {$xstack - 0.75}] [expr {$yvtune - 0.75}] [expr {$xstack + 0.75}] [expr {$yvtune + 0.75}]
        stage_via via2 $xstack $yvtune
        stage_via via3 $xstack $yvtune
        stage_box [expr {$xstack - 0.6}] [expr {$yvtune - 0.6}] [expr {$xstack + 0.6}] [expr {$yvtune + 0.6}]
        sky130::via4_draw
    }

    # the tracks themselves
    stage_wire metal3 0.3 $xleft $tinn [expr {$xc - 8.9}] $tinn
    stage_wire metal3 0.3 $xleft $tinp [expr {$xc + 8.9}] $tinp
    stage_wire metal3 0.3 $reach(outn) $toutn $xright $toutn
    stage_wire metal3 0.3 $reach(outp) $toutp $xright $toutp

    # ports
    stage_label vss metal1 0 0 $width 1.0
    stage_label vdd metal1 0 [expr {$height - 1.0}] $width $height
    stage_label inp metal2 0 [expr {$yp - 0.25}] 0.5 [expr {$yp + 0.25}]
    stage_label inn metal2 0 [expr {$yn - 0.25}] 0.5 [expr {$yn + 0.25}]
    stage_label outp metal2 [expr {$width - 0.5}] [expr {$yp - 0.25}] $width [expr {$yp + 0.25}]
    stage_label outn metal2 [expr {$width - 0.5}] [expr {$yn - 0.25}] $width [expr {$yn + 0.25}]
    stage_label ibias metal2 [expr {$xbias - 0.15}] [expr {$height - 0.5}] [expr {$xbias + 0.15}] $height
    stage_label vtune metal5 0 [expr {$yvtune - 0.8}] $width [expr {$yvtune + 0.8}]

    save
}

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
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] { file delete $old }
if {[catch {
    draw_ap_stage
    draw_delay_core

    # Every cell goes under build/layout, and one GDS holds the block with its stage cell. A second
    # GDS written in the same run lost most of the resistors' implant layer (rpm).
    load delay_core
    catch {cellname delete (UNNAMED)}
    foreach cell [cellname list allcells] { cellname filepath $cell $out }
    writeall force
    gds write [file join $out delay_core.gds]
} message]} {
    puts stderr "delay_core.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
