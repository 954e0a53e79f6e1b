# delay_core: the four-stage line and its two-stage replica, drawn from the schematics' sizes
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_core.tcl

set root [pwd]
set out [file join $root build layout]

# schematic sizes, by device name, with the block's under "core/"
proc read_spice {path {prefix ""}} {
    global spice
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {![regexp -nocase {^(x\S+)\s+(.*)$} $line all name rest]} { continue }
        set nets {}
        foreach field $rest {
            if {[string match *=* $field]} {
                lassign [split $field =] key value
                dict set spice $prefix$name $key $value
            } else {
                lappend nets $field
            }
        }
        dict set spice $prefix$name nets [lrange $nets 0 end-1]
    }
    close $file
}

proc size {name key} {
    if {![dict exists $::spice $name]} { error "no device $name in the schematics" }
    if {$key eq "m" && ![dict exists $::spice $name m]} { return 1 }
    return [dict get $::spice $name $key]
}

proc device_count {pattern} { llength [lsearch -all [dict keys $::spice] $pattern] }

proc fingers {name width} {
    set total [expr {[size $name w] * [size $name m]}]
    set count [expr {int(round($total / $width))}]
    if {abs($count * $width - $total) > 0.01} { error "$name: $total um is no whole number of $width um fingers" }
    return $count
}

# frame and shapes

# coordinates in um in a frame, x = ox + u and y = oy + s v, so a half is drawn for each sign of s
set frame {0 0 1}

proc frame {ox oy s} { set ::frame [list $ox $oy $s] }

proc internal {um} { return [expr {int(round($um * 200.0))}]i }

proc place_box {u1 v1 u2 v2} {
    lassign $::frame ox oy s
    set y1 [expr {$oy + $s * $v1}]
    set y2 [expr {$oy + $s * $v2}]
    box values [internal [expr {$ox + min($u1, $u2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {$ox + max($u1, $u2)}]] [internal [expr {max($y1, $y2)}]]
}

proc rect {layer u1 v1 u2 v2} {
    place_box $u1 $v1 $u2 $v2
    paint $layer
}

proc around {layer u v hw hh} {
    rect $layer [expr {$u - $hw}] [expr {$v - $hh}] [expr {$u + $hw}] [expr {$v + $hh}]
}

# a wire of width w through the points given, each step horizontal or vertical
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {u1 v1} [lrange $args 0 end-2] {u2 v2} [lrange $args 2 end] {
        if {$u2 eq ""} { break }
        rect $layer [expr {min($u1, $u2) - $h}] [expr {min($v1, $v2) - $h}] \
            [expr {max($u1, $u2) + $h}] [expr {max($v1, $v2) + $h}]
    }
}

# a via from the kit's generators, an array where w by h is given
proc via {kind u v {w 0} {h 0}} {
    set cut [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set w [expr {max($w, $cut) / 2.0}]
    set h [expr {max($h, $cut) / 2.0}]

    # metal3 and metal4 pads at the minimum area
    if {$kind in {via2 via3}} { around metal3 $u $v [expr {max($w, 0.26)}] [expr {max($h, 0.26)}] }
    if {$kind eq "via3"} { around metal4 $u $v [expr {max($w, 0.3)}] [expr {max($h, 0.3)}] }
    place_box [expr {$u - $w}] [expr {$v - $h}] [expr {$u + $w}] [expr {$v + $h}]
    sky130::${kind}_draw
}

# vias from metal low (0 for local interconnect) to metal high
proc stack {u v low high {w 0} {h 0}} {
    for {set level $low} {$level < $high} {incr level} { via [expr {$level ? "via$level" : "mcon"}] $u $v $w $h }
}

# down to a metal4 track from metal1 at (u, v)
proc track {u v net} {
    via via1 $u $v
    wire metal2 0.3 $u $v $u $::row($net)
    stack $u $::row($net) 2 4
}

proc pin {name layer u1 v1 u2 v2} {
    rect $layer $u1 $v1 $u2 $v2
    label $name c $layer
    port make
}

# devices

# A kit device at (u, v), upside down for flip -1. Its shapes are kept for the wiring, because the
# generators' offsets change with type, length and fingers.
proc device {name type u v flip args} {
    global shapes_of cell_of at_of out
    set mirror [expr {[lindex $args 0] eq "-mirror"}]
    if {$mirror} { set args [lrange $args 1 end] }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    if {![info exists shapes_of($cell)]} {
        pushstack $cell
        select top cell
        set own [lmap value [box values] {expr {$value / 200.0}}]
        cellname filepath $cell $out
        save
        popstack
        set shapes_of($cell) [list $own [read_mag [file join $out $cell.mag]]]
    }
    lassign [lindex $shapes_of($cell) 0] x1 y1 x2 y2
    set turn [expr {$flip * [lindex $::frame 2]}]
    select cell $name
    if {$turn < 0} { upsidedown }
    if {$mirror} { sideways }
    lassign $::frame ox oy s
    set llx [expr {$ox + $u + ($mirror ? -$x2 : $x1)}]
    set lly [expr {$oy + $s * $v + ($turn > 0 ? $y1 : -$y2)}]
    move to [internal $llx] [internal $lly]
    select clear
    set cell_of($name) $cell
    set at_of($name) [list $u $v $flip [expr {$mirror ? -1 : 1}]]
}

# a .mag file's rectangles by layer, in um
proc read_mag {path} {
    set scale 0.01
    set shapes [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line all num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line all layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    close $file
    return $shapes
}

# a device's rectangles on one layer in frame coordinates, sorted by u then v
proc shapes {name layer} {
    lassign $::at_of($name) u v flip mirror
    set all [lindex $::shapes_of($::cell_of($name)) 1]
    if {![dict exists $all $layer]} { return {} }
    set out {}
    foreach r [dict get $all $layer] {
        lassign $r x1 y1 x2 y2
        set u1 [expr {$u + $mirror * $x1}]
        set u2 [expr {$u + $mirror * $x2}]
        set v1 [expr {$v + $flip * $y1}]
        set v2 [expr {$v + $flip * $y2}]
        lappend out [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $out]]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc extent {name layer} {
    set rects [shapes $name $layer]
    lmap index {0 1 2 3} pick {min min max max} { tcl::mathfunc::$pick {*}[lmap r $rects {lindex $r $index}] }
}

# the lowest or highest contact of a device's ring, {u v}
proc ring {name layer end} { centre [lindex [lsort -real -index 1 [shapes $name $layer]] $end] }

# source and drain stripes from the left, {u vlow vhigh}, parity 0 for the outer ones
proc stripes {name {parity ""}} {
    set all {}
    foreach layer {ndiffc pdiffc mvndiffc} {
        foreach r [shapes $name $layer] {
            lassign $r x1 y1 x2 y2
            lappend all [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    set all [lsort -real -index 0 $all]
    if {$parity eq ""} { return $all }
    set index -1
    return [lmap stripe $all { if {[incr index] % 2 != $parity} continue; set stripe }]
}

proc xs {stripes} { lmap stripe $stripes {lindex $stripe 0} }

# gate contacts {u v} from the left, above the device's origin (side 1) or below it (side -1)
proc gates {name side} {
    set v [lindex $::at_of($name) 1]
    set out {}
    foreach r [shapes $name polycont] {
        lassign [centre $r] cu cv
        if {($cv - $v) * $side > 0} { lappend out [list $cu $cv] }
    }
    return [lsort -real -index 0 $out]
}

# a metal1 strap over one row of gate contacts, reaching out to the u values given
proc gate_strap {name side args} {
    set row [gates $name $side]
    set v [lindex $row 0 1]
    set us [concat [lmap g $row {lindex $g 0}] $args]
    rect metal1 [expr {[tcl::mathfunc::min {*}$us] - 0.145}] [expr {$v - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$us] + 0.145}] [expr {$v + 0.115}]
    return $v
}

# both gate rows strapped and joined beside the device at u
proc gate_loop {name u} {
    set low [gate_strap $name -1 $u]
    set high [gate_strap $name 1 $u]
    wire metal1 0.23 $u $low $u $high
    return [list $low $high]
}

# one parity's stripes on vias to a metal2 strap at v, reaching out to the u values given
proc stripe_strap {name parity v args} {
    set us [xs [stripes $name $parity]]
    foreach u $us { via via1 $u $v 0.26 0.4 }
    set all [concat $us $args]
    rect metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.15}] [expr {$v - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.15}] [expr {$v + 0.2}]
    return $us
}

# one parity's stripes, or all, on metal1 out to v
proc stripes_to {name parity v} {
    foreach stripe [stripes $name $parity] {
        lassign $stripe u v1 v2
        rect metal1 [expr {$u - 0.115}] [expr {min($v, $v1)}] [expr {$u + 0.115}] [expr {max($v, $v2)}]
    }
}

# a pmos's sources to vdd, with its ring's contacts where they cross it
proc sources_to_vdd {name} {
    stripes_to $name 0 [expr {$::row(vdd) + 0.5}]
    set vring [lindex [ring $name nsubdiffcont end] 1]
    foreach u [xs [stripes $name 0]] { via mcon $u $vring }
}

# a MIM's bottom plate down to the vss strap
proc mim_to_vss {name} {
    lassign [extent $name via3] x1 y1 x2 y2
    set u [expr {($x1 + $x2) / 2.0}]
    wire metal4 0.4 $u [expr {$y1 + 0.2}] $u $::row(stack)
    via via4 $u $::row(stack)
}

# the stage

# heights in a half from the stage's centre line
array set row {tie 0.8 vtune 0 ibias 0.9 pbias 1.8 vref 2.7 drvp 3.6 bias 5.35 port 9.95 spine 11.0 \
    signal 12.9 pmos 22.6 vdd 29.2 edge 30.2 mim 5.4 stack 3.9 strap 4.65 top 28.45}
array set zone {follower 0 series 10.0}

# a pin 0.4 um high on the line v
proc pin_on {name layer u1 u2 v} { pin $name $layer $u1 [expr {$v - 0.2}] $u2 [expr {$v + 0.2}] }

# a MIM at its schematic size, its origin at (u, v)
proc mim {name size u v args} {
    device $name sky130_fd_pr__cap_mim_m3_1 $u $v 1 {*}$args w [size $size w] l [size $size l]
}

# a 0.35 um high-poly resistor folded in four upwards from v0, returning its heads left and right
proc resistor {name u v0 length} {
    device $name sky130_fd_pr__res_high_po_0p35 $u [expr {$v0 + 7.97}] 1 w 0.35 l [expr {$length / 4.0 + 0.94}] nx 4 snake 1 guard 0
    set heads {}
    foreach head [lsort -real -index 0 [shapes $name xpolycontact]] {
        rect locali {*}$head
        lassign [centre $head] uh vh
        via mcon $uh $vh 0.17 0.6
        lappend heads [list $uh $vh]
    }
    return $heads
}

# input follower and its sink at u0, returning the output on metal4
proc follower {tag u0 fingers sink_fingers} {
    global row
    device xmf$tag sky130_fd_pr__nfet_01v8_lvt [expr {$u0 + 3.3}] $row(signal) 1 w 5 l 0.15 nf $fingers guard 0
    device xms$tag sky130_fd_pr__nfet_01v8 [expr {$u0 + 5.3}] $row(bias) 1 w 8 l 0.5 nf $sink_fingers guard 0 topc 1 botc 0

    # gate from the port
    set ugate [expr {$u0 + 0.8}]
    set low [lindex [gate_loop xmf$tag $ugate] 0]
    via via1 $ugate $low
    wire metal2 0.4 $u0 $row(port) $ugate $row(port) $ugate $low

    # drain to vdd, source to metal4 and to the sink
    set vvdd [expr {$row(signal) + 1.5}]
    set vdrv [expr {$row(signal) - 1.3}]
    set vsink [expr {$row(bias) - 1.0}]
    set udrv [expr {$u0 + 6.0}]
    set uout [expr {$udrv + 0.4}]
    set uvdd [expr {$u0 + 5.5}]
    stripe_strap xmf$tag 0 $vvdd $uvdd
    wire metal2 0.3 $uvdd $vvdd $uvdd [expr {$row(vdd) + 0.5}]
    via via1 $uvdd [expr {$row(vdd) + 0.5}]
    stripe_strap xmf$tag 1 $vdrv $uout
    stack $uout $vdrv 2 4
    stripes_to xms$tag 0 $row(tie)
    stripe_strap xms$tag 1 $vsink $udrv
    wire metal2 0.3 $udrv $vsink $udrv $vdrv

    # sink gates to ibias
    set uib [expr {$u0 + 10.0}]
    track $uib [gate_strap xms$tag 1 $uib] ibias
    return [list $uout $vdrv]
}

# one half of the stage, inp to outn above the centre line or inn to outp below it
proc stage_half {pol} {
    global row zone
    set out [expr {$pol eq "p" ? "n" : "p"}]
    set W $zone(width)
    lassign [follower $pol $zone(follower) [fingers xmf$pol 5] [fingers xms$pol 8]] udrv vdrv

    # series MIM, its top plate from the follower on to the pair's zone
    set l [size xcc$pol l]
    mim xcc$pol xcc$pol [expr {$zone(series) + ([size xcc$pol w] + 1.86) / 2.0}] [expr {$row(mim) + ($l + 0.4) / 2.0}]
    lassign [extent xcc$pol metal3] cx1 cy1 cx2 cy2
    wire metal4 0.6 $udrv $vdrv [expr {$cx1 + 1.0}] $vdrv
    wire metal4 0.6 [expr {$cx2 - 4.0}] [expr {$cy1 + 1.0}] [expr {$cx2 - 4.0}] $row(drvp) \
        [expr {$zone(pair) + 10.2}] $row(drvp)

    # The drain-side MIM is drawn over the varactors with the drain on its top plate, so its bottom
    # plate's parasitic lands on polyp, which the varactor gates carry anyway. It is mirrored to
    # open its top plate toward the pair.
    set u0 $zone(drain)
    set fw [size xcv${pol}1 w]
    set uc [expr {$u0 + 4.2 + $zone(inner) / 2.0}]
    set vrow [expr {$row(mim) + $fw / 2.0 + 1.2}]
    device xcv$pol sky130_fd_pr__cap_var_lvt $uc $vrow 1 w $fw l [size xcv${pol}1 l] \
        nf [device_count xcv$pol*] guard 0 topc 1 botc 0
    foreach r [shapes xcv$pol nwell] {
        lassign $r x1 y1 x2 y2
        rect nwell $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    }
    set vx2 [lindex [extent xcv$pol nwell] 2]
    if {[lindex [size xcg$pol nets] 0] ne "out$out"} { error "xcg$pol: the drain must be its top plate" }
    mim xcg$pol xcg$pol $uc [expr {$row(mim) + ([size xcg$pol l] + 0.4) / 2.0}] -mirror
    lassign [extent xcg$pol metal3] gx1 gy1 gx2 gy2

    # spine from the top plate to the output edge
    set uup [expr {$gx2 + 1.7}]
    stack $uup $row(spine) 2 4
    wire metal4 0.6 $uup $row(spine) [expr {$gx2 - 1.2}] $row(spine)
    wire metal2 0.4 $uup $row(spine) [expr {$W - 0.8}] $row(spine) [expr {$W - 0.8}] $row(port) $W $row(port)

    # polyp, from the gate row past the MIM's edge to its bottom plate and to the bias resistor
    set vg [gate_strap xcv$pol 1]
    lassign [extent xcg$pol via3] x1 y1 x2 y2
    set uout [expr {$gx1 - 1.6}]
    set vpoly [expr {$vg + 3.0}]
    wire metal4 0.4 [expr {($x1 + $x2) / 2.0}] $vpoly $uout $vpoly
    stack $uout $vpoly 1 4
    set ugate [lindex [gates xcv$pol 1] 0 0]
    wire metal1 0.3 $uout $vpoly $ugate $vpoly $ugate $vg
    lassign [resistor xrg$pol [expr {$u0 + 1.6}] $row(mim) [size xrg$pol l]] left right
    lassign $right ul vl
    wire metal1 0.3 $ul $vl $ul [expr {$vg + 1.0}] $ugate [expr {$vg + 1.0}] $ugate $vg
    track {*}$left vref
    set uvref [lindex $left 0]

    # varp, from the wells' bar through the well resistor and back to the series MIM's bottom plate
    set vbar [expr {$vrow - $fw / 2.0 + 1.0}]
    set uwell [expr {$u0 + 3.6}]
    rect metal1 $uwell [expr {$vbar - 0.4}] [lindex [extent xcv$pol nsubdiffcont] 2] [expr {$vbar + 0.4}]
    via via1 $uwell $vbar
    lassign [resistor xrv$pol [expr {max($vx2, $gx2) + 2.3}] $row(mim) [size xrv$pol l]] left right
    track {*}$right vtune
    lassign $left uv vv
    via via1 $uv $vv
    set vvar [expr {$row(port) - 1.6}]
    set ugap [expr {$u0 - 1.5}]
    wire metal2 0.4 $uv $vv $uv $vbar $uwell $vbar $uwell $vvar $ugap $vvar
    via via2 $ugap $vvar
    wire metal3 0.5 $ugap $vvar $cx2 $vvar

    # pair above its tail, negative capacitance and its MOS capacitor beside them
    set u0 $zone(pair)
    set upair [expr {$u0 + 6.2}]
    device xm$pol sky130_fd_pr__nfet_01v8_lvt $upair $row(signal) 1 w 5 l 0.15 nf [fingers xm$pol 5] guard 0 topc 1 botc 0
    device xmt$pol sky130_fd_pr__nfet_01v8 $upair $row(bias) 1 w 8 l 0.5 nf [fingers xmt$pol 8] guard 0 topc 1 botc 0
    device xmnct$out sky130_fd_pr__nfet_01v8 [expr {$u0 + 8.5}] $row(bias) 1 w 8 l 0.5 nf 1 guard 0 topc 1 botc 0
    device xmnc$out sky130_fd_pr__nfet_01v8_lvt [expr {$u0 + 10.8}] [expr {1.6 + [size xmnc$out w] / 2.0}] 1 \
        w [size xmnc$out w] l 0.15 nf 1 guard 0 topc 0 botc 1
    device xmcc$out sky130_fd_pr__nfet_01v8 [expr {$u0 + 13.3}] 4.5 1 w [size xmcc$out w] l [size xmcc$out l] nf 1 guard 0 topc 1 botc 0
    set udrain [lindex [stripes xm$pol 1] 0 0]
    via via1 $udrain [expr {$row(signal) - 1.6}] 0.26 0.6
    wire metal2 0.4 $udrain [expr {$row(signal) - 1.6}] $udrain $row(spine)

    # sources and the tail's drain to the degeneration resistor's head, under the spine on metal3
    set usource [expr {$u0 + 4.6}]
    set vsource [expr {$row(signal) + 1.6}]
    set vunder [expr {$row(spine) - 1.4}]
    stripe_strap xm$pol 0 $vsource $usource
    stripe_strap xmt$pol 1 [expr {$row(bias) - 1.0}] $usource
    via via2 $usource $vsource
    wire metal3 0.3 $usource $vsource $usource $vunder
    via via2 $usource $vunder
    wire metal2 0.3 $usource $vunder $usource 4.6 [expr {$u0 + 2.7}] 4.6
    via via1 [expr {$u0 + 2.7}] 4.6 0.6 0.26

    # bias row's gates to ibias, sources to vss
    set uib [expr {$u0 + 7.9}]
    track $uib [gate_strap xmt$pol 1 [lindex [gates xmnct$out 1] end 0] $uib] ibias
    stripes_to xmt$pol 0 $row(tie)
    stripes_to xmnct$out 0 $row(tie)

    # negative capacitance: drain up to the spine, source to its tail and the MOS capacitor's gate
    lassign [stripes xmnc$out] source drain
    set unc [lindex $drain 0]
    set usrc [lindex $source 0]
    set vn [expr {[lindex $source 1] + 0.3}]
    via via1 $unc [expr {[lindex $drain 2] - 0.3}]
    wire metal2 0.3 $unc [expr {[lindex $drain 2] - 0.3}] $unc $row(spine)
    wire metal1 0.23 [lindex [stripes xmnct$out 1] 0 0] $vn $usrc $vn
    lassign [lindex [gates xmcc$out 1] 0] ucap vcap
    via via1 $usrc $vn
    via via1 $ucap $vcap
    wire metal2 0.3 $usrc $vn $ucap $vn $ucap $vcap
    stripes_to xmcc$out "" $row(tie)

    # fixed tuning MIM, bottom plate down to the spine, top plate on drvp
    mim xcf$pol xcf$pol [expr {$u0 + 10.7}] $row(signal)
    lassign [extent xcf$pol via3] x1 y1 x2 y2
    set ubottom [expr {$x2 - 0.16}]
    set vstack [expr {$row(spine) - 1.0}]
    wire metal4 0.4 $ubottom [expr {$y1 + 0.2}] $ubottom $vstack
    stack $ubottom $vstack 2 4
    wire metal2 0.4 $ubottom $vstack $ubottom $row(spine)
    set udrvp [expr {$u0 + 10.2}]
    set vdrvp [expr {$row(pmos) - 3.3}]
    wire metal4 0.6 $udrvp $row(drvp) $udrvp $vdrvp

    # current source and level follower, each in its own well
    device xmc$pol sky130_fd_pr__pfet_01v8 [expr {$u0 + 5.0}] $row(pmos) 1 w 10 l 0.5 nf [fingers xmc$pol 10] guard 1 topc 0 botc 1
    device xmg$pol sky130_fd_pr__pfet_01v8 [expr {$u0 + 14.0}] $row(pmos) 1 w 10 l 0.15 nf [fingers xmg$pol 10] guard 1

    # pbias from the current source's gates over the spine on metal3
    set vpb [gate_strap xmc$pol -1 $u0]
    stack $u0 $vpb 1 3
    wire metal3 0.3 $u0 $vpb $u0 $row(pbias)
    via via3 $u0 $row(pbias)
    sources_to_vdd xmc$pol

    # gatep: current source drains, level follower sources and body, pair gate
    set vgatep [expr {$row(pmos) - 1.4}]
    stripe_strap xmc$pol 1 $vgatep [lindex [stripes xmg$pol 1] end 0]
    stripe_strap xmg$pol 1 $vgatep
    lassign [ring xmg$pol nsubdiffcont 0] uring vring
    stack $uring $vring 0 2
    wire metal2 0.3 $uring $vring $uring $vgatep
    gate_loop xm$pol [expr {$upair - 1.0}]
    lassign [lindex [gates xm$pol 1] 0] ug vg
    set ustripe [lindex [lsort -real -index 0 [lmap u [xs [stripes xmc$pol 1]] {list [expr {abs($u - $ug)}] $u}]] 0 1]
    via via1 $ug $vg
    wire metal2 0.3 $ug $vg $ug [expr {$vgatep - 1.0}] $ustripe [expr {$vgatep - 1.0}] $ustripe $vgatep

    # drvp down to the level follower's gates
    set ug [expr {$udrvp + 0.2}]
    set low [lindex [gate_loop xmg$pol $ug] 0]
    wire metal4 0.6 $udrvp $vdrvp $ug $vdrvp
    via via3 $ug $vdrvp
    wire metal3 0.3 $ug $vdrvp $ug $low
    stack $ug $low 1 3

    # level follower drains on metal4 down to the vss stack, over the spine
    set vdrain [expr {$row(pmos) + 1.4}]
    set uvss [expr {$u0 + 16.0}]
    stripe_strap xmg$pol 0 $vdrain $uvss
    stack $uvss $vdrain 2 4
    wire metal4 0.4 $uvss $vdrain $uvss $row(stack)

    # loads in series from vdd to the spine
    set uload [expr {$u0 + 19.0}]
    foreach name [list xrd${out}2 xrd$out] v {3.11 11.9} {
        device $name sky130_fd_pr__res_high_po_2p85 $uload [expr {$row(spine) + $v}] 1 w 2.85 l [size $name l] guard 0
        lappend heads {*}[lmap r [lsort -real -index 1 [shapes $name xpolycontact]] {lindex [centre $r] 1}]
    }
    via via1 $uload $row(spine) 1.0 0.4
    wire metal1 1.0 $uload [lindex $heads 1] $uload [lindex $heads 2]
    wire metal1 1.0 $uload [lindex $heads 3] $uload [expr {$row(vdd) + 0.5}]
    return [dict create cross [lindex [gates xmnc$out -1] 0] vref $uvref]
}

# the stage cell, its halves mirrored about the vss rail, returning its interface
proc draw_stage {} {
    global row zone
    set zone(drain) [expr {$zone(series) + [size xccp w] + 1.86 + 3.0}]
    set zone(inner) [expr {max(3.1 * [device_count xcvp*] - 0.7, [size xcgp w] + 1.86)}]
    set zone(pair) [expr {$zone(drain) + 4.2 + $zone(inner) + 4.6}]
    set zone(width) [expr {$zone(pair) + 21.3}]
    set W $zone(width)
    set yc $row(edge)
    load ap_stage -silent
    cellname filepath ap_stage $::out
    box values 0 0 0 0
    frame 0 $yc 1

    # rails, the substrate tie broken for the degeneration resistor
    set ures [expr {$zone(pair) + 2.7}]
    rect metal1 0 -$row(tie) $W $row(tie)
    foreach {u1 u2} [list 1.0 [expr {$ures - 2.1}] [expr {$ures + 2.1}] [expr {$W - 1.0}]] {
        place_box $u1 -0.6 $u2 0.6
        sky130::subconn_draw
        via mcon [expr {($u1 + $u2) / 2.0}] 0 [expr {$u2 - $u1 - 0.6}] 0.6
    }
    foreach s {1 -1} { rect metal1 0 [expr {$s * $row(vdd)}] $W [expr {$s * $row(edge)}] }

    # vdd rails joined before the series MIM
    set ulink [expr {$zone(series) - 1.6}]
    wire metal3 0.6 $ulink [expr {$row(vdd) + 0.5}] $ulink [expr {-$row(vdd) - 0.5}]
    foreach s {1 -1} { stack $ulink [expr {$s * ($row(vdd) + 0.5)}] 1 3 0.6 0.6 }

    # halves
    foreach pol {p n} s {1 -1} {
        frame 0 $yc $s
        set half($pol) [stage_half $pol]
    }
    frame 0 $yc 1

    # degeneration resistor across the centre line, its heads on the sources' wires
    device xrs sky130_fd_pr__res_high_po_2p85 $ures 0 1 w 2.85 l [size xrs l] guard 0

    # rail stacks in the follower's and the pair's zones, the second taking the level followers' drains
    set ::stacks {}
    foreach uss [list 6.8 [expr {$zone(pair) + 16.0}]] udd [list 3.0 [lindex [xs [stripes xmcp 0]] 1]] wss {0.6 1.2} {
        rail_stacks $uss $udd 1.2 $wss [expr {$row(edge) - 0.99}]
    }

    # metal5 over the rails, continued by the block's straps
    rect metal5 0 -$row(strap) $W $row(strap)
    foreach s {1 -1} { rect metal5 0 [expr {$s * $row(top)}] $W [expr {$s * $row(edge)}] }

    # negative capacitance gates, each to the other half's spine
    lassign [dict get $half(p) cross] ug vg
    foreach s {1 -1} du {-0.7 -1.2} {
        set u [expr {$ug + $du}]
        wire metal1 0.23 $ug [expr {$s * $vg}] $u [expr {$s * $vg}]
        via via1 $u [expr {$s * $vg}]
        wire metal2 0.3 $u [expr {$s * $vg}] $u [expr {-$s * $row(spine)}]
    }

    # shared nets, each half's track joined across the centre line on metal3
    foreach name {ibias pbias vref} u [list [expr {$zone(follower) + 10.0}] $zone(pair) [dict get $half(p) vref]] {
        wire metal3 0.3 $u -$row($name) $u $row($name)
        foreach s {1 -1} { pin_on $name metal4 0 $W [expr {$s * $row($name)}] }
    }
    pin_on vtune metal4 0 $W 0

    # ports
    pin vss metal1 0 -$row(tie) $W $row(tie)
    pin vdd metal1 0 $row(vdd) $W $row(edge)
    pin vdd metal1 0 -$row(edge) $W -$row(vdd)
    foreach name {inp inn outn outp} u1 [list 0 0 [expr {$W - 0.5}] [expr {$W - 0.5}]] s {1 -1 1 -1} {
        pin_on $name metal2 $u1 [expr {$u1 + 0.5}] [expr {$s * $row(port)}]
    }
    save
    select top cell
    set corner [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return [dict create width $W height [expr {2 * $yc}] corner $corner stacks $::stacks]
}

# rails netlist

# Sheet resistance (ohm a square) and cut resistance (ohm) from the kit's Magic technology, with
# each via's cut, spacing and enclosure (um) for counting the cuts of a drawn array
array set sheet {metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.029}
array set cut {via1 {4.5 0.15 0.17 0.085} via2 {3.41 0.2 0.2 0.085} via3 {3.41 0.2 0.2 0.09} via4 {0.38 0.8 0.8 0.19}}

proc via_ohms {kind side {other ""}} {
    lassign $::cut($kind) ohms size space enclosure
    if {$other eq ""} { set other $side }
    set n 1
    foreach length [list $side $other] {
        set n [expr {$n * max(1, int(($length - 2 * $enclosure + $space) / ($size + $space)))}]
    }
    return [expr {$ohms / $n}]
}

proc bar_ohms {layer length width} { expr {$::sheet($layer) * abs($length) / $width} }

# rail stacks up to the metal5 straps, vss at uss and vdd at udd, kept for the netlist
proc rail_stacks {uss udd {w 1.2} {wss 1.2} {vdd ""}} {
    global row
    if {$vdd eq ""} { set vdd [expr {$row(vdd) + 0.5}] }
    stack $uss 0 1 3 $wss 1.2
    wire metal3 $wss $uss -$row(stack) $uss $row(stack)
    foreach s {1 -1} {
        stack $uss [expr {$s * $row(stack)}] 3 5 1.2 1.2
        stack $udd [expr {$s * $vdd}] 1 5 $w 1.2
    }
    set rss [expr {([via_ohms via1 1.2 $wss] + [via_ohms via2 1.2 $wss] + [bar_ohms metal3 $row(stack) $wss]) / 2.0 \
        + ([via_ohms via3 1.2] + [via_ohms via4 1.18]) / 2.0}]
    set rdd [expr {[via_ohms via1 1.2 $w] + [via_ohms via2 1.2 $w] + [via_ohms via3 1.2 $w] + [via_ohms via4 1.18 $w]}]
    lassign $::frame ox oy
    lappend ::stacks [list [expr {$ox + $uss}] $oy [expr {$ox + $udd}] $rss $rdd]
}

# Each line is a metal1 rail and its metal5 strap joined by the stacks, with a pin at both ends.
# Each group draws from its own middle through the metal1 rail to the nearest stacks.
proc write_rails {path lines groups found length} {
    set out {}
    set count 0
    set ports {}
    foreach line $lines {
        lassign $line name net rail strap keys

        # stacks at one place in parallel
        set xs {}
        set ohms {}
        foreach item [lsort -real -index 0 [concat {*}[lmap key $keys {dict get $found $key}]]] {
            lassign $item x r
            if {[llength $xs] && abs($x - [lindex $xs end]) < 1e-6} {
                lset ohms end [expr {1.0 / (1.0 / [lindex $ohms end] + 1.0 / $r)}]
            } else {
                lappend xs $x
                lappend ohms $r
            }
        }
        foreach x $xs r $ohms k [lsearch -all $xs *] {
            lappend out "R[incr count] ${name}_m1_$k ${name}_m5_$k [format %.4g $r]"
            if {$k > 0} {
                set ohms_strap [bar_ohms metal5 [expr {$x - [lindex $xs $k-1]}] $strap]
                lappend out "R[incr count] ${name}_m5_[expr {$k - 1}] ${name}_m5_$k [format %.4g $ohms_strap]"
            }
        }
        foreach end {left right} x [list 0 $length] k [list 0 [expr {[llength $xs] - 1}]] {
            set pin ${net}_pin_${end}_$name
            lappend ports $pin
            lappend out "R[incr count] $pin ${name}_m5_$k [format %.4g [bar_ohms metal5 [expr {$x - [lindex $xs $k]}] $strap]]"
        }
        dict set at $name [list $xs $rail]
    }

    foreach group $groups {
        lassign $group name net centre names
        lappend ports ${net}_$name
        foreach line $names {
            lassign [dict get $at $line] xs rail
            set k [lsearch -sorted -real -bisect $xs [expr {$centre + 1e-6}]]
            set sides [expr {max($k, 0)}]
            if {$k >= 0 && $k < [llength $xs] - 1 && abs([lindex $xs $k] - $centre) > 1e-6} { lappend sides [expr {$k + 1}] }
            foreach k $sides {
                set ohms [expr {max(0.01, [bar_ohms metal1 [expr {[lindex $xs $k] - $centre}] $rail])}]
                lappend out "R[incr count] ${net}_$name ${line}_m1_$k [format %.4g $ohms]"
            }
        }
    }
    set file [open $path w]
    puts $file "* generated by layout/delay_core.tcl: the drawn vdd and vss rails, straps and stacks of delay_core"
    puts $file "* sheet and cut resistance from the kit's Magic technology, typical"
    puts $file ".subckt delay_core_rails [join [lsort -unique $ports]]"
    puts $file [join $out "\n"]
    puts $file ".ends delay_core_rails"
    close $file
}

# the block

# column, dummy stage, end and margin widths
array set block {column 7.6 dummy 24.0 end 6.0 margin 3.0}

# rails, substrate tie and tracks where no stage cell draws them
proc row_fill {u1 u2} {
    global row
    rect metal1 $u1 -$row(tie) $u2 $row(tie)
    if {$u2 - $u1 > 1.6} {
        place_box [expr {$u1 + 0.4}] -0.6 [expr {$u2 - 0.4}] 0.6
        sky130::subconn_draw
        via mcon [expr {($u1 + $u2) / 2.0}] 0 [expr {$u2 - $u1 - 1.2}] 0.6
    }
    foreach s {1 -1} {
        rect metal1 $u1 [expr {$s * $row(vdd)}] $u2 [expr {$s * $row(edge)}]
        foreach name {ibias pbias vref} {
            rect metal4 $u1 [expr {$s * $row($name) - 0.2}] $u2 [expr {$s * $row($name) + 0.2}]
        }
    }
    rect metal4 $u1 -0.2 $u2 0.2
}

# junction column at u0, returning its tap point on metal3
proc column {tag u0 dummy} {
    global row block
    lassign $::frame ox oy s
    set W $block(column)
    frame [expr {$ox + $u0}] $oy $s
    row_fill 0 $W
    set vvdd [expr {$row(signal) + 1.5}]
    set vtap [expr {$row(signal) - 1.3}]
    foreach half {1 -1} end {o i} {
        frame [expr {$ox + $u0}] $oy [expr {$s * $half}]
        set name $tag$end

        # drain through the column, the follower's gate on it
        wire metal2 0.4 0 $row(port) $W $row(port)
        device xmt$name sky130_fd_pr__nfet_03v3_nvt 3.5 $row(signal) 1 w 5 l 0.5 nf [fingers core/xm0p 5] guard 0
        set low [lindex [gate_loop xmt$name 1.0] 0]
        via via1 1.0 $low
        wire metal2 0.3 1.0 $low 1.0 $row(port)

        # follower drain to vdd, source to the tap
        stripe_strap xmt$name 0 $vvdd 1.0
        wire metal2 0.3 1.0 $vvdd 1.0 [expr {$row(vdd) + 0.5}]
        stripe_strap xmt$name 1 $vtap 5.6
        stack 5.6 $vtap 2 3

        # sink: gates to ibias, sources to vss, drains up to the tap on metal3
        device xms$name sky130_fd_pr__nfet_01v8 3.5 $row(bias) 1 w 8 l 0.5 nf [fingers core/xms0p 8] guard 0 topc 0 botc 1
        track 2.4 [gate_strap xms$name -1 2.4] ibias
        stripe_strap xms$name 0 3.0 6.2
        wire metal2 0.3 6.2 3.0 6.2 0.6
        stripe_strap xms$name 1 7.5 5.6
        stack 5.6 7.5 2 3
        wire metal3 0.3 5.6 7.5 5.6 $vtap

        # dummy pre-driver gate in its own substrate ring, all but the gate on vss
        if {$dummy} {
            set vd 21.0
            device xmd$name sky130_fd_pr__nfet_01v8_lvt 3.5 $vd 1 w 4 l 0.3 nf 2 guard 1
            set low [lindex [gate_loop xmd$name 5.6] 0]
            stack 5.6 $low 1 3
            wire metal3 0.3 5.6 $vtap 5.6 $low
            stripe_strap xmd$name 0 $vd 6.8
            stripe_strap xmd$name 1 $vd
            lassign [ring xmd$name psubdiffcont end] ur vr
            stack $ur $vr 0 2
            wire metal2 0.3 $ur $vr $ur $vd
            stack 6.8 $vd 2 4
            wire metal4 0.6 6.8 $vd 6.8 $row(stack)
        }
    }
    frame [expr {$ox + $u0}] $oy $s
    rail_stacks 6.8 1.8 2.8
    frame $ox $oy $s
    return [list 5.6 $vtap]
}

# a column's two taps out to the row's outer edge on metal3, the inner one beside the outer one
proc exit_taps {u0 tap outer inner reach} {
    lassign $tap ut vt
    set uo [expr {$u0 + $ut}]
    set ui [expr {$u0 + 4.0}]
    wire metal3 0.3 $uo $vt $uo $reach
    wire metal3 0.3 $uo -$vt $ui -$vt $ui $reach
    pin $outer metal3 [expr {$uo - 0.15}] [expr {$reach - 0.5}] [expr {$uo + 0.15}] $reach
    pin $inner metal3 [expr {$ui - 0.15}] [expr {$reach - 0.5}] [expr {$ui + 0.15}] $reach
}

# a next stage's two input followers at u0, each with its 2Ct MIM
proc dummy_stage {tag u0} {
    global row
    lassign $::frame ox oy s
    foreach half {1 -1} pol {p n} {
        frame [expr {$ox + $u0}] $oy [expr {$s * $half}]
        lassign [follower $tag$pol 0 [fingers core/xmdfp 5] [fingers core/xmdsp 8]] ud vd
        mim xcd$tag$pol core/xcdp 17.0 [expr {$row(mim) + 7.0}]
        wire metal4 0.6 $ud $vd [expr {[lindex [extent xcd$tag$pol metal4] 0] + 1.0}] $vd
        mim_to_vss xcd$tag$pol
    }
    frame $ox $oy $s
}

# the bias chain and the varactor gate reference at u0, shared by the line and the replica
proc bias_block {u0} {
    global row
    lassign $::frame ox oy s
    frame [expr {$ox + $u0}] $oy $s
    rail_stacks 38.6 38.6

    # nmos diode, pbias and vref sinks on ibias
    foreach name {xmb xmpm xmref} u {2.5 5.0 7.5} {
        device $name sky130_fd_pr__nfet_01v8 $u $row(bias) 1 w [size core/$name w] l 0.5 nf 1 guard 0 topc 1 botc 0
        stripes_to $name 0 $row(tie)
    }
    set vg [gate_strap xmb 1 1.0 [lindex [gates xmref 1] end 0]]
    track 1.0 $vg ibias
    lassign [lindex [stripes xmb 1] 0] u v1 v2
    rect metal1 [expr {$u - 0.115}] $v1 [expr {$u + 0.115}] $vg
    foreach name {xmpm xmref} net {pbias vref} {
        track [lindex [stripes $name 1] 0 0] [expr {$row(bias) - 1.0}] $net
    }

    # pmos diode on pbias
    device xmpd sky130_fd_pr__pfet_01v8 5.0 $row(pmos) 1 w 5 l 0.5 nf [fingers core/xmpd 5] guard 1 topc 0 botc 1
    sources_to_vdd xmpd
    set vp [gate_strap xmpd -1 1.8]
    foreach u [xs [stripes xmpd 1]] { rect metal1 [expr {$u - 0.115}] $vp [expr {$u + 0.115}] $row(pmos) }
    track 1.8 $vp pbias

    # vref's MIM to vss, top plate down to its track
    mim xcref core/xcref 22.0 [expr {$row(mim) + 9.5}]
    lassign [extent xcref metal4] x1 y1
    wire metal4 0.6 [expr {$x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$x1 + 1.0}] $row(vref)
    mim_to_vss xcref

    # the reference's load units in series from vdd, in the inner half
    frame [expr {$ox + $u0}] $oy [expr {-$s}]
    set heads {}
    set count [device_count core/xrref*]
    for {set k 1} {$k <= $count} {incr k} {
        device xrref$k sky130_fd_pr__res_high_po_2p85 [expr {8.0 + 4.2 * $k}] 20.0 1 w 2.85 l [size core/xrref$k l] guard 0
        lappend heads [lmap r [lsort -real -index 1 [shapes xrref$k xpolycontact]] {centre $r}]
    }
    set first [lindex $heads 0 1]
    wire metal1 1.0 {*}$first [lindex $first 0] [expr {$row(vdd) + 0.5}]
    for {set k 0} {$k < $count - 1} {incr k} {
        wire metal1 1.0 {*}[lindex $heads $k [expr {$k % 2}]] {*}[lindex $heads $k+1 [expr {$k % 2}]]
    }
    lassign [lindex $heads end [expr {($count - 1) % 2}]] u v
    via via1 $u $v 1.0 0.4
    wire metal2 0.4 $u $v $u $row(vref)
    stack $u $row(vref) 2 4
    frame $ox $oy $s
}

# The replica's row is the mirror image of the line's, so each replica stage has its twin's
# orientation, wiring and neighbours.
proc draw_block {stage} {
    global block row stacks
    set W [dict get $stage width]
    set H [dict get $stage height]
    set C $block(column)
    set pitch [expr {$W + $C}]
    set length [expr {4 * $pitch + $C + $block(dummy) + $block(end)}]
    set yrep [expr {$H / 2.0 + $block(margin)}]
    set yline [expr {$yrep + $H}]
    set top [expr {$yline + $H / 2.0 + $block(margin)}]
    set reach [expr {$H / 2.0 + $block(margin)}]
    set stages {xs1 1 line 1 xs2 2 line -1 xs3 3 line 1 xs4 4 line -1 xrs1 1 rep -1 xrs2 2 rep 1}
    set y(line) $yline
    set y(rep) $yrep
    load delay_core -silent
    cellname filepath delay_core $::out
    box values 0 0 0 0

    # stages, placed by their bounding box's corner
    lassign [dict get $stage corner] cx cy cx2 cy2
    foreach {name k rows turn} $stages {
        set x [expr {$C + ($k - 1) * $pitch + $cx}]
        set yb [expr {$turn > 0 ? $y($rows) - $H / 2.0 + $cy : $y($rows) + $H / 2.0 - $cy2}]
        box values [internal $x] [internal $yb] [internal $x] [internal $yb]
        getcell ap_stage
        identify $name
        if {$turn < 0} { upsidedown }
        select clear
    }

    # line: columns with t0, t2 and t4 out at the top edge, and its dummy stage
    set stacks {}
    frame 0 $yline 1
    foreach j {0 1 2 3 4} {
        set u [expr {$j * $pitch}]
        set tap [column line$j $u [expr {$j % 2}]]
        if {$j % 2 == 0} { exit_taps $u $tap t${j}p t${j}n $reach }
    }
    set udummy [expr {4 * $pitch + $C}]
    set uend [expr {$udummy + $block(dummy)}]
    row_fill $udummy $length
    dummy_stage line_dummy $udummy

    # replica: columns with routp and routn out at the bottom edge, its dummy stage and the bias block
    frame 0 $yrep -1
    foreach j {0 1 2} {
        set u [expr {$j * $pitch}]
        set tap [column rep$j $u [expr {$j < 2}]]
    }
    exit_taps $u $tap routp routn $reach
    set udummy [expr {2 * $pitch + $C}]
    row_fill $udummy $length
    dummy_stage rep_dummy $udummy
    bias_block [expr {$udummy + $block(dummy)}]

    # inputs at the left edge
    frame 0 0 1
    foreach name {inp inn rinp rinn} v [list [expr {$yline + $row(port)}] [expr {$yline - $row(port)}] \
            [expr {$yrep - $row(port)}] [expr {$yrep + $row(port)}]] {
        pin_on $name metal2 0 0.5 $v
    }

    # the rows' shared nets joined at the end, vtune and ibias out at the right edge
    foreach t {0 0.9 1.8 2.7} k {0 1 2 3} {
        set u [expr {$uend + 1.0 + 1.2 * $k}]
        wire metal3 0.3 $u [expr {$yline - $t}] $u [expr {$yrep + $t}]
        via via3 $u [expr {$yline - $t}]
        via via3 $u [expr {$yrep + $t}]
    }
    pin_on vtune metal4 [expr {$length - 0.5}] $length $yline
    pin_on ibias metal4 [expr {$length - 0.5}] $length [expr {$yline + $row(ibias)}]

    # metal5 straps over both rows' rails, with pins at both ends
    set e $row(edge)
    set straps {}
    foreach {net y1 y2} [list vdd [expr {$yline + $row(top)}] [expr {$yline + $e + $block(margin)}] \
            vss [expr {$yline - $row(strap)}] [expr {$yline + $row(strap)}] \
            vdd [expr {$yrep + $row(top)}] [expr {$yline - $row(top)}] \
            vss [expr {$yrep - $row(strap)}] [expr {$yrep + $row(strap)}] \
            vdd [expr {$yrep - $e - $block(margin)}] [expr {$yrep - $row(top)}]] {
        rect metal5 0 $y1 $length $y2
        lappend straps [list $net $y1 $y2]
    }
    foreach u [list 0 [expr {$length - 1.6}]] {
        foreach strap $straps {
            lassign $strap net y1 y2
            pin $net metal5 $u $y1 [expr {$u + 1.6}] $y2
        }
    }

    # The rows' vss rails are joined at the end too, because the replica's vss would otherwise
    # reach the line's only through the substrate.
    set u [expr {$uend + 5.4}]
    wire metal2 0.6 $u $yline $u $yrep
    via via1 $u $yline 0.6 0.6
    via via1 $u $yrep 0.6 0.6

    # rails netlist, the stacks by line and the groups by where they draw
    set found {}
    foreach item $stacks {
        lassign $item xss v xdd rss rdd
        set rows [expr {$v > $yrep + 1.0 ? "line" : "rep"}]
        dict lappend found ${rows}_vdd [list $xdd $rdd]
        dict lappend found ${rows}_vss [list $xss $rss]
    }
    foreach {name k rows turn} $stages {
        set x [expr {$C + ($k - 1) * $pitch}]
        foreach item [dict get $stage stacks] {
            lassign $item uss - udd rss rdd
            dict lappend found ${rows}_vdd [list [expr {$x + $udd}] $rdd]
            dict lappend found ${rows}_vss [list [expr {$x + $uss}] $rss]
        }
    }
    set outer [expr {$e + $block(margin) - $row(top)}]
    set lines [list [list top vdd 1.0 $outer line_vdd] \
        [list line vss [expr {2 * $row(tie)}] [expr {2 * $row(strap)}] line_vss] \
        [list mid vdd 2.0 [expr {2 * ($e - $row(top))}] {line_vdd rep_vdd}] \
        [list rep vss [expr {2 * $row(tie)}] [expr {2 * $row(strap)}] rep_vss] \
        [list bottom vdd 1.0 $outer rep_vdd]]
    set centres {}
    foreach {name k rows turn} $stages { lappend centres ${rows}_s$k [expr {$C + ($k - 1) * $pitch + $W / 2}] $rows }
    lappend centres line_dummy [expr {4 * $pitch + $C + $block(dummy) / 2}] line \
        rep_dummy [expr {2 * $pitch + $C + $block(dummy) / 2}] rep bias [expr {2 * $pitch + $C + $block(dummy) + 20.0}] rep
    foreach {rows count} {line 4 rep 2} {
        for {set j 0} {$j <= $count} {incr j} { lappend centres ${rows}_c$j [expr {$j * $pitch + $C / 2}] $rows }
    }
    set groups {}
    foreach {name centre rows} $centres {
        set outer [expr {$rows eq "line" ? "top" : "bottom"}]
        lappend groups [list $name vdd $centre [list $outer mid]] [list $name vss $centre [list $rows]]
    }
    write_rails [file join $::out delay_core_rails.spice] $lines $groups $found $length

    box values 0 0 [internal $length] [internal $top]
    puts [format "delay_core: %.2f x %.2f um, %.0f um2" $length $top [expr {$length * $top}]]
}

# run

# Every cell is drawn afresh, because a .mag left from an earlier run would be loaded and drawn over.
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] { file delete $old }
if {[catch {
    read_spice [file join $root analog ap_stage.spice]
    read_spice [file join $root analog delay_core.spice] core/
    set stage [draw_stage]
    puts "delay_core: ap_stage [dict get $stage width] x [dict get $stage height] um"
    draw_block $stage

    # One GDS holds the block with its stage cell, because a second GDS written in the same run
    # lost most of the resistors' implant layer (rpm).
    load delay_core
    catch {cellname delete (UNNAMED)}
    foreach cell [cellname list allcells] { cellname filepath $cell $out }
    writeall force
    gds write [file join $out delay_core.gds]
} message]} {
    puts stderr "delay_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
