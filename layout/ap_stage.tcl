# all-pass delay stage ap_stage, drawn from the kit's device generators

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

    # band of tracks, metal3: inn, outn, inp, outp from the bottom, so that neither pair
    # of a differential signal runs side by side
    set tinn 15.9
    set toutn 16.9
    set tinp 17.9
    set toutp 18.9
    set yn $tinn
    set yp $tinp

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

    # stubs on metal2, the outputs stepping down from their tracks at the right edge
    foreach {y x1 x2} [list $yp 0 [expr {$xleft + 0.2}] $yn 0 [expr {$xleft + 0.2}] \
            $yp [expr {$xright - 0.2}] $width $yn [expr {$xright - 0.2}] $width] {
        stage_rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    foreach {x y} [list $xleft $tinn $xleft $tinp $xright $toutn $xright $toutp] {
        stage_via via2 $x $y
    }
    stage_wire metal2 0.3 $xright $toutn $xright $yn
    stage_wire metal2 0.3 $xright $toutp $xright $yp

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
        stage_device xmcc$o sky130_fd_pr__nfet_01v8 [{*}$X 4.3] $ynegative w 4 l 2.1 nf 1 guard 0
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

        # fixed tuning capacitor above the band, beside the follower: the varactor's gate feed
        # passes its free bottom plate on the way down to the output track, and its top plate
        # climbs to the series MIM's
        stage_device xcf$s sky130_fd_pr__cap_mim_m3_1 [{*}$X 14.8] 23.0 {*}$noflip w 3.52 l 3.52
        set xfeed [{*}$X 13.35]
        stage_via via2 $xfeed 23.0
        set reach($out) [expr {min($reach($out), $xfeed)}]
        stage_wire metal4 0.6 [{*}$X 15.2] 23.0 [{*}$X 15.2] 29.0

        # drvp spine on metal4: sink, the far follower's crossing, the series MIM's top plate
        set xspine [{*}$X 9.8]
        set xsink [{*}$X 12.0]
        stage_via via2 $xsink 3.9
        stage_via via3 $xsink 3.9
        stage_wire metal4 0.3 $xsink 3.9 $xspine [expr {$ylevel - 2.8}]
        stage_via via3 $xspine $ydrv
        stage_wire metal3 0.3 $xspine $ydrv $xdrive $ydrv

        # series MIM over its varactor, its free bottom plate on the outer side
        stage_device xcc$s sky130_fd_pr__cap_mim_m3_1 [{*}$X 18.0] [expr {$ysource - 4.7}] {*}$flip w 15.73 l 15.73

        # the varactor's eight fingers as two rows of four
        stage_device xcv$s sky130_fd_pr__cap_var_lvt [{*}$X 18.0] [expr {$ylevel - 1.3}] w 5 l 0.5 nf 4 guard 0
        stage_device xcv${s}2 sky130_fd_pr__cap_var_lvt [{*}$X 18.0] [expr {$ylevel + 6.2}] w 5 l 0.5 nf 4 guard 0

        # Each finger's well is carried 0.15 um past its gate poly, which the generator leaves at
        # 0.015 um and the kit's varactor rule (varac.5) wants at 0.15 um.
        foreach dev [list xcv$s xcv${s}2] {
            foreach r [stage_shapes $dev nwell] {
                lassign $r x1 y1 x2 y2
                stage_rect nwell $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
            }
        }

        # Varactor wiring. Each row's well contacts are joined on metal1 through the middle of
        # its fingers, and its gate contacts by metal1 along both ends. The gate rows meet on a
        # metal2 line over the innermost finger, which then runs down to the output track, so
        # that the gate wiring lies over the wells (varp) rather than over the substrate.
        set xwell [{*}$X 24.6]
        set wells {}
        set rows {}
        foreach dev [list xcv$s xcv${s}2] {
            set yrow [lindex $stage_at($dev) 1]
            lappend wells $yrow
            lassign [stage_extent $dev nsubdiffcont] x1 y1 x2 y2
            stage_rect metal1 $x1 [expr {$yrow - 0.4}] $x2 [expr {$yrow + 0.4}]
            set xexit [expr {$side < 0 ? $x1 + 0.085 : $x2 - 0.085}]
            stage_via via1 $xexit $yrow
            stage_wire metal2 0.4 $xexit $yrow $xwell $yrow
            foreach end {-1 1} {
                set pads [stage_gates $dev $end]
                set y [lindex $pads 0 1]
                stage_wire metal1 0.23 [lindex $pads 0 0] $y [lindex $pads end 0] $y
                stage_via via1 $xfeed $y
                lappend rows $y
            }
        }
        set rows [lsort -real $rows]
        stage_wire metal2 0.3 $xfeed [lindex $rows end] $xfeed $tout
        stage_via via2 $xfeed $tout

        # the wells out to the series MIM's free bottom plate and to the well resistor
        stage_wire metal2 0.4 $xwell [lindex $wells 0] $xwell [lindex $wells end]
        set xfree [{*}$X 25.9]
        stage_wire metal2 0.4 $xwell [lindex $wells end] $xfree [lindex $wells end]
        stage_via via2 $xfree [lindex $wells end]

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

# run alone, the stage is drawn and written as GDS
if {[file tail [info script]] eq "ap_stage.tcl"} {
    draw_ap_stage
    gds write build/layout/ap_stage.gds
    quit -noprompt
}
