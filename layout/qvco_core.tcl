# qvco_core layout, drawn from the kit's device generators
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl
# Cells go to build/layout and the GDS to build/layout/qvco_core.gds.
#
# The I half is drawn once in qvco_half, ip above the axis and in below it as its mirror image.
# The Q half is the same cell flipped left to right, so both tanks see exactly the same wiring.
# Only the eight gate buses in the middle column differ between the halves, because the stack
# gates cross over in one rotation sense, and no tank wire runs in that column.

drc off
set out [file normalize build/layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }

# Drawing frame
# Every coordinate is in um in the frame of the slice being drawn. The frame maps (x, y) to
# (ox + x, oy + sy * y) in the cell, so a slice drawn with sy = -1 is the mirror of one with sy = 1.
set ox 0.0
set oy 0.0
set sy 1

proc frame {x y s} {
    global ox oy sy
    set ox $x
    set oy $y
    set sy $s
}

proc R {layer x0 y0 x1 y1} {
    global ox oy sy
    set ya [expr {$oy + $sy * $y0}]
    set yb [expr {$oy + $sy * $y1}]
    set xa [expr {$ox + $x0}]
    set xb [expr {$ox + $x1}]
    if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
    if {$xa > $xb} { set t $xa; set xa $xb; set xb $t }
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Contacts with their metal enclosures
# Magic's contact area already holds the minimum enclosure; the metals get the directional extra.
proc grow {layer x0 y0 x1 y1 d} { R $layer [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}] }
proc V1 {x0 y0 x1 y1} { grow metal1 $x0 $y0 $x1 $y1 0.03; grow metal2 $x0 $y0 $x1 $y1 0.03; R via1 $x0 $y0 $x1 $y1 }
proc V2 {x0 y0 x1 y1} { grow metal2 $x0 $y0 $x1 $y1 0.05; grow metal3 $x0 $y0 $x1 $y1 0.05; R via2 $x0 $y0 $x1 $y1 }
proc V3 {x0 y0 x1 y1} { grow metal3 $x0 $y0 $x1 $y1 0.05; grow metal4 $x0 $y0 $x1 $y1 0.05; R via3 $x0 $y0 $x1 $y1 }
proc V4 {x0 y0 x1 y1} { grow metal4 $x0 $y0 $x1 $y1 0.1; grow metal5 $x0 $y0 $x1 $y1 0.15; R via4 $x0 $y0 $x1 $y1 }

# Square contacts centred on a point
proc v1 {x y} { V1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc v2 {x y} { V2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc v3 {x y} { V3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# Wires of a given width between two points on one axis
proc H {layer x0 x1 y w} { R $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc W {layer x y0 y1 w} { R $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }

# Devices
# A generated cell is kept by its parameters and placed by its origin, which the generators put
# at the device's centre.
array set made {}

proc edit {cell} {
    global current
    set current $cell
    load $cell
}

proc D {name type x y args} {
    global ox oy sy made current flip
    set key "$type $args"
    if {![info exists made($key)]} {
        box 0 0 0 0
        eval magic::gencell sky130::$type scratch_instance $args
        set made($key) [lindex [instance list celldef scratch_instance] 0]
        select cell scratch_instance
        delete
        load $current
    }
    set px [expr {$ox + $x}]
    set py [expr {$oy + $sy * $y}]
    set orient [expr {$flip ? ($sy < 0 ? "180" : "h") : ($sy < 0 ? "v" : "0")}]
    box 0 0 0 0
    getcell $made($key) $orient child 0 0 parent ${px}um ${py}um
    identify $name
    set flip 0
}

# The next device only is mirrored left to right
set flip 0
proc flipped {} { global flip; set flip 1 }

# MOSFET geometry
# The generators put nf + 1 contacted stripes at a fixed pitch, gate pads above and below the
# fingers and a tap ring around them. A transistor is remembered by its centre so that its
# stripes, gate and ring can be wired.
proc M {name type x y w l nf} {
    global mos
    D $name $type $x $y w $w l $l nf $nf
    # Short fingers sit at 0.48 um, except a single finger, whose stripes are closer
    if {$l < 0.2} {
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set pad [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
    set ring [expr {[string match *pfet* $type] ? 0.83 : 0.785}]
    set mos($name) [list $x $y $w $l $nf $pitch $pad $ring]
}

proc stripe {name k} {
    global mos
    lassign $mos($name) x y w l nf pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# Strap of one set of stripes (parity 0 takes the stripes at both ends) on metal2 from x0 to x1,
# between heights v0 and v1 measured from the device's centre
proc S {name parity v0 v1 x0 x1} {
    global mos
    lassign $mos($name) x y w l nf
    set ya [expr {$y + $v0}]
    set yb [expr {$y + $v1}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [stripe $name $k]
        V1 [expr {$xs - 0.13}] $ya [expr {$xs + 0.13}] $yb
        if {$xs - 0.16 < $x0} { set x0 [expr {$xs - 0.16}] }
        if {$xs + 0.16 > $x1} { set x1 [expr {$xs + 0.16}] }
    }
    R metal2 $x0 [expr {$ya - 0.03}] $x1 [expr {$yb + 0.03}]
}

# Gate pads joined by bars above and below the fingers and a link on the right, with a
# metal2 landing on the bar of the given side (1 above, -1 below); returns its centre.
# The link runs over the tap ring's local interconnect, clear of the last stripe's via.
proc G {name side} {
    global mos
    lassign $mos($name) x y w l nf pitch pad
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch - 0.145}]
    set link0 [expr {$x + $nf / 2.0 * $pitch + 0.33}]
    set link1 [expr {$link0 + 0.17}]
    set top0 [expr {$y + $w / 2.0 + $pad}]
    set top1 [expr {$top0 + 0.23}]
    set bottom1 [expr {$y - $w / 2.0 - $pad}]
    set bottom0 [expr {$bottom1 - 0.23}]
    R metal1 $first $top0 $link1 $top1
    R metal1 $first $bottom0 $link1 $bottom1
    R metal1 $link0 $bottom0 $link1 $top1
    set xv [expr {$link0 + 0.13}]
    if {$side > 0} {
        V1 $link0 $top0 [expr {$link0 + 0.26}] [expr {$top0 + 0.26}]
        return [list $xv [expr {$top0 + 0.13}]]
    }
    V1 $link0 [expr {$bottom1 - 0.26}] [expr {$link0 + 0.26}] $bottom1
    return [list $xv [expr {$bottom1 - 0.13}]]
}

# Tap ring contacts: the left side (the right side is the gate link's) and the bottom or top side
proc ring_left {name v0 v1} {
    global mos
    lassign $mos($name) x y w l nf pitch pad ring
    set xr [expr {$x - $nf / 2.0 * $pitch - 0.57}]
    R viali [expr {$xr - 0.085}] [expr {$y + $v0}] [expr {$xr + 0.085}] [expr {$y + $v1}]
    R metal1 [expr {$xr - 0.115}] [expr {$y + $v0 - 0.06}] [expr {$xr + 0.115}] [expr {$y + $v1 + 0.06}]
    return $xr
}

proc ring_edge {name side} {
    global mos
    lassign $mos($name) x y w l nf pitch pad ring
    set yr [expr {$y + $side * ($w / 2.0 + $ring)}]
    set half [expr {$nf / 2.0 * $pitch + 0.4}]
    R viali [expr {$x - $half}] [expr {$yr - 0.085}] [expr {$x + $half}] [expr {$yr + 0.085}]
    R metal1 [expr {$x - $half - 0.06}] [expr {$yr - 0.115}] [expr {$x + $half + 0.06}] [expr {$yr + 0.115}]
    return $yr
}

# Stack column
# NMOS row below, PMOS row above, each int, mid and ext from the outside in, with the footer or
# header quarter at the inner end next to the gate buses. Straps run across each row on metal2
# in fixed bands, so a strap only touches the stripes it has vias on.
set nrow 12.0
set prow 27.0
set xint -29.79
set xmid -19.28
set xext -12.13
set xrail -4.5

proc tank_stack {x y} {
    V2 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    V3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    V4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

proc stacks {tag} {
    global nrow prow xint xmid xext xrail

    # nmos stack and footer quarter
    M mn_int_$tag sky130_fd_pr__nfet_01v8_lvt $xint $nrow 10.75 0.15 20
    M mn_mid_$tag sky130_fd_pr__nfet_01v8_lvt $xmid $nrow 10.75 0.15 10
    M mn_ext_$tag sky130_fd_pr__nfet_01v8_lvt $xext $nrow 10.75 0.15 6
    M mfoot_$tag sky130_fd_pr__nfet_01v8 $xrail $nrow 10 0.15 5
    S mn_int_$tag 1 3.4 5.0 -34.6 -25.0
    S mn_int_$tag 1 -5.0 -3.4 -34.6 -25.0
    S mn_int_$tag 0 1.6 2.4 -34.8 -16.8
    S mn_mid_$tag 1 1.6 2.4 -34.8 -16.8
    S mn_mid_$tag 0 -0.4 0.4 -21.8 -9.7
    S mn_ext_$tag 1 -0.4 0.4 -21.8 -9.7
    S mn_ext_$tag 0 -2.4 -1.6 -14.4 -0.5
    S mfoot_$tag 1 -2.4 -1.6 -14.4 -0.5
    S mfoot_$tag 0 -4.4 -3.6 -6.4 -2.6
    foreach x {-32.8 -29.8 -26.8} {
        tank_stack $x [expr {$nrow + 4.2}]
        tank_stack $x [expr {$nrow - 4.2}]
    }

    # nmos taps on vss, joined under the row
    set yr [ring_edge mn_int_$tag -1]
    ring_edge mn_mid_$tag -1
    ring_edge mn_ext_$tag -1
    set yf [ring_edge mfoot_$tag -1]
    H metal1 -35.3 -2.6 $yr 0.23
    R metal1 -6.3 [expr {$yr - 0.115}] -2.6 [expr {$yf + 0.115}]
    set xr [ring_left mfoot_$tag -4.6 -3.4]
    v1 $xr [expr {$nrow - 4.0}]
    v1 -34.0 $yr
    to_line -34.0 $yr 1.2

    # pmos stack and header quarter, wells of int and mid on their sources
    M mp_int_$tag sky130_fd_pr__pfet_01v8 $xint $prow 11.25 0.15 20
    M mp_mid_$tag sky130_fd_pr__pfet_01v8 $xmid $prow 11.25 0.15 10
    M mp_ext_$tag sky130_fd_pr__pfet_01v8 $xext $prow 11.25 0.15 6
    M mhead_$tag sky130_fd_pr__pfet_01v8 $xrail $prow 10 0.15 12
    S mp_int_$tag 1 3.6 5.2 -34.6 -25.0
    S mp_int_$tag 1 -5.2 -3.6 -34.6 -25.0
    S mp_int_$tag 0 1.6 2.4 -35.4 -16.8
    S mp_mid_$tag 1 1.6 2.4 -35.4 -16.8
    S mp_mid_$tag 0 -0.4 0.4 -22.5 -9.7
    S mp_ext_$tag 1 -0.4 0.4 -22.5 -9.7
    S mp_ext_$tag 0 -2.4 -1.6 -14.4 -0.5
    S mhead_$tag 1 -2.4 -1.6 -14.4 -0.5
    S mhead_$tag 0 -4.4 -3.6 -14.4 -0.5
    foreach x {-32.8 -29.8 -26.8} {
        tank_stack $x [expr {$prow + 4.4}]
        tank_stack $x [expr {$prow - 4.4}]
    }
    set xr [ring_left mp_int_$tag 1.0 3.0]
    v1 $xr [expr {$prow + 2.0}]
    set xr [ring_left mp_mid_$tag -1.0 1.0]
    v1 $xr $prow
    set xr [ring_left mp_ext_$tag -5.0 -3.0]
    v1 $xr [expr {$prow - 4.0}]
    set xr [ring_left mhead_$tag -5.0 -3.0]
    v1 $xr [expr {$prow - 4.0}]
    to_line -7.5 [expr {$prow - 4.0}] 0.4

    # gates down to the nmos channel and up to the pmos channel
    foreach {device line} [list mn_int_$tag 3.6 mn_mid_$tag 2.6 mn_ext_$tag 1.6 mfoot_$tag 0.0] {
        lassign [G $device -1] x y
        gate_drop $x $y $line
    }
    foreach {device line} [list mp_int_$tag 36.4 mp_mid_$tag 35.4 mp_ext_$tag 34.4 mhead_$tag 38.4] {
        lassign [G $device 1] x y
        gate_drop $x $y $line
    }
    foreach line {3.6 2.6 1.6 34.4 35.4 36.4 38.4} {
        H metal2 -27.0 0.0 $line 0.4
    }
    H metal2 -6.0 0.0 0.0 0.6
}

# From a gate landing on metal2 through metal3 to a channel line
proc gate_drop {x y line} {
    v2 $x $y
    W metal3 $x $y $line 0.4
    v2 $x $line
}


# MIM capacitors
# The generator puts the top plate contact (metal4) left of centre and the bottom plate's via
# strip on the right edge; cap_top returns the top contact as x0 y0 x1 y1.
proc C {name x y w l} {
    global mimcap flip
    set side [expr {$flip ? -1 : 1}]
    D $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    set mimcap($name) [list $x $y $w $l $side]
}

proc cap_top {name} {
    global mimcap
    lassign $mimcap($name) x y w l side
    set a [expr {$x - $side * ($w / 2.0 + 0.53)}]
    set b [expr {$x + $side * ($w / 2.0 - 0.93)}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    return [list $a [expr {$y - $l / 2.0 + 0.2}] $b [expr {$y + $l / 2.0 - 0.2}]]
}

proc cap_plate {name} {
    global mimcap
    lassign $mimcap($name) x y w l side
    return [list [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $l / 2.0 - 0.2}] [expr {$x + $w / 2.0 + 0.93}] [expr {$y + $l / 2.0 + 0.2}]]
}

# Via4 block on a top plate, inset from its contact
proc tank_via {name x0 x1 y0 y1} {
    V4 $x0 $y0 $x1 $y1
}

# Resistors: terminal pads on metal1 at both ends, tap ring on vss
proc Rs {name x y l} {
    global res
    D $name sky130_fd_pr__res_high_po_0p35 $x $y l $l
    set res($name) [list $x $y $l]
}

proc res_end {name side} {
    global res
    lassign $res($name) x y l
    set body [expr {($l - 0.16) / 2.0}]
    return [list $x [expr {$y + $side * ($body + 1.08)}]]
}

proc res_ring {name} {
    global res
    lassign $res($name) x y l
    set body [expr {($l - 0.16) / 2.0}]
    set xr [expr {$x - 0.74}]
    R viali [expr {$xr - 0.085}] [expr {$y - $body}] [expr {$xr + 0.085}] [expr {$y + $body}]
    R metal1 [expr {$xr - 0.115}] [expr {$y - $body - 0.06}] [expr {$xr + 0.115}] [expr {$y + $body + 0.06}]
    return $xr
}


# Risers: from metal2 at (x, y) down or up on metal3 to a metal4 line at cell height line,
# or to a metal2 line (landing 2). Lines of the half are fixed in the cell, so a mirrored
# slice reaches them at the same cell height.
proc to_line {x y line} {
    global sy
    set target [expr {$sy * $line}]
    v2 $x $y
    W metal3 $x $y $target 0.4
    v3 $x $target
}

# The varactor lines run along the slice's own outer edge, so they mirror with it
proc to_edge {x y line} {
    v2 $x $y
    W metal3 $x $y $line 0.4
    v3 $x $line
}

# Service lines on metal4
# Along the axis for the banks and gate bias (cell heights), and along each slice's outer
# edge for the varactors (slice heights)
set line(band0) -2.8
set line(band1) -2.0
set line(band2) -1.2
set line(band3) -0.4
set line(vdd) 0.4
set line(vss) 1.2
set line(vbgn) 2.0
set line(vbgp) 2.8
set line(top_vss) 141.0
set line(vctrl) 142.0
set line(vb_lo) 143.0
set line(vb_hi) 144.0
set line(vb_sd) 145.0
set line(top_vdd) 146.0

# Cap row, x of the unit columns and y of the two rows
set cn_x {-18.9 -52.9}
set cp_x {-86.9 -120.9}
set row_y {58.3 91.3}
set gn_x -37.0
set gp_x -70.2
set half_edge -144.0

proc slice {tag} {
    global line cn_x cp_x row_y gn_x gp_x half_edge sy

    stacks $tag

    # tank on metal5: a column over the int devices joins every branch
    R metal5 -33.8 6.5 -25.8 127.5

    # gate coupling arrays, bottom plates filled between units
    set k 0
    foreach x $cn_x {
        foreach y $row_y {
            C cn_${tag}_$k $x $y 30 30
            incr k
        }
    }
    set k 0
    foreach x $cp_x {
        foreach y $row_y {
            C cp_${tag}_$k $x $y 30 30
            incr k
        }
    }
    R metal3 -68.83 43.1 -2.97 106.5
    R metal3 -136.83 43.1 -70.97 106.5
    foreach y $row_y {
        foreach x [concat $cn_x $cp_x] {
            V4 [expr {$x - 12.0}] [expr {$y - 3.0}] [expr {$x + 10.0}] [expr {$y + 3.0}]
        }
        R metal5 $half_edge [expr {$y - 3.2}] -4.0 [expr {$y + 3.2}]
    }

    # gate nets to the channels, with their bias resistors
    W metal3 $gn_x 4.6 44.0 0.4
    v2 $gn_x 4.6
    H metal2 $gn_x 0.0 4.6 0.4
    W metal3 $gp_x 37.4 44.5 0.4
    R metal3 -71.0 43.5 [expr {$gp_x + 0.2}] 44.5
    v2 $gp_x 37.4
    H metal2 $gp_x 0.0 37.4 0.4

    Rs rn_$tag -40.0 28.0 9
    Rs rp_$tag -43.5 28.0 9
    lassign [res_end rn_$tag 1] x y
    v1 $x $y
    H metal2 $x $gn_x $y 0.4
    v2 $gn_x $y
    lassign [res_end rn_$tag -1] x y
    v1 $x $y
    to_line $x $y $line(vbgn)
    lassign [res_end rp_$tag 1] x y
    v1 $x $y
    W metal2 $x $y 37.4 0.4
    lassign [res_end rp_$tag -1] x y
    v1 $x $y
    to_line $x $y $line(vbgp)
    foreach r [list rn_$tag rp_$tag] {
        set xr [res_ring $r]
        v1 $xr 26.0
        H metal2 [expr {$xr - 0.6}] $xr 26.0 0.4
        to_line [expr {$xr - 0.6}] 26.0 $line(vss)
    }

    # bank halves on this tank node, with their pull-down and pull-up
    # The largest capacitor is raised so that its plate clears the pull-down's metal3 below it.
    foreach {bit xc w} {0 -58.0 6.58 1 -76.0 9.25 2 -96.0 13.03 3 -118.0 18.50} {
        set yc [expr {max(21.0, 11.8 + $w / 2.0)}]
        C cb${bit}_$tag $xc $yc $w $w
        lassign [cap_top cb${bit}_$tag] x0 y0 x1 y1
        V4 [expr {$x0 + 0.6}] 19.4 [expr {$x1 - 0.6}] 22.6
        W metal3 $xc 3.0 [expr {$yc - $w / 2.0}] 0.4
        v2 $xc 3.0

        M mpd${bit}_$tag sky130_fd_pr__nfet_01v8 [expr {$xc - 3.0}] 10.0 1.5 0.5 1
        M mpu${bit}_$tag sky130_fd_pr__pfet_01v8 [expr {$xc + 4.5}] 10.0 0.42 4 1
        S mpd${bit}_$tag 1 -0.13 0.13 [expr {$xc - 2.6}] $xc
        S mpu${bit}_$tag 0 -0.13 0.13 $xc [expr {$xc + 2.4}]
        v2 $xc 10.0
        foreach device [list mpd${bit}_$tag mpu${bit}_$tag] {
            lassign [G $device -1] x y
            W metal2 $x $y [expr {$y - 0.8}] 0.3
            to_line $x [expr {$y - 0.8}] $line(band$bit)
        }

        # pull-down source
        S mpd${bit}_$tag 0 -0.13 0.13 [expr {$xc - 4.1}] [expr {$xc - 3.0}]
        to_line [expr {$xc - 3.9}] 10.0 $line(vss)

        # pull-up source and well up to the tank strip, clear of the capacitor's bottom-plate contact on its right
        set xs [expr {$xc + max(9.0, $w / 2.0 + 3.0)}]
        S mpu${bit}_$tag 1 -0.13 0.13 [expr {$xc + 6.4}] [expr {$xc + 8.2}]
        set yr [ring_edge mpu${bit}_$tag 1]
        v1 [expr {$xc + 6.2}] $yr
        H metal2 [expr {$xc + 6.0}] [expr {$xc + 8.2}] $yr 0.4
        W metal2 [expr {$xc + 8.0}] 10.0 $yr 0.4
        H metal2 [expr {$xc + 8.0}] [expr {$xs + 0.25}] 10.0 0.4
        v2 $xs 10.0
        v3 $xs 10.0
        W metal4 $xs 10.0 21.0 0.6
        V4 [expr {$xs - 0.6}] 20.2 [expr {$xs + 0.6}] 21.8
    }
    R metal5 -128.2 19.1 -25.8 22.9

    # varactor groups beside their coupling caps
    flipped
    C cv_lo_$tag -20.0 124.0 28 28
    flipped
    C cv_hi_$tag -68.0 124.0 28 28
    V4 -32.5 112.0 -26.5 136.0
    V4 -60.0 121.0 -54.0 127.0
    R metal5 -60.2 120.8 -25.8 127.2
    foreach {group xv xr plate vsd} {lo -42.0 -50.5 -34.93 top_vss hi -90.0 -99.5 -82.93 vb_sd} {
        M mvar_${group}_$tag sky130_fd_pr__pfet_01v8 $xv 124.0 10 0.35 14
        Rs rg_${group}_$tag $xr 124.0 18
        lassign [G mvar_${group}_$tag -1] xg yg
        lassign [res_end rg_${group}_$tag -1] x y
        v1 $x $y
        H metal2 $x [expr {$plate - 1.1}] $y 0.4
        W metal2 $xg $y $yg 0.4
        v2 [expr {$plate - 1.1}] $y
        H metal3 [expr {$plate - 1.3}] [expr {$plate + 0.5}] $y 0.4
        lassign [res_end rg_${group}_$tag 1] x y
        v1 $x $y
        to_edge $x $y $line(vb_$group)
        set xr [res_ring rg_${group}_$tag]
        v1 $xr 130.0
        H metal2 $xr [expr {$xr + 2.2}] 130.0 0.4
        to_edge [expr {$xr + 2.2}] 130.0 $line(top_vss)

        # source and drain together, well on vctrl
        S mvar_${group}_$tag 0 2.6 3.4 [expr {$xv - 3.0}] [expr {$xv + 5.2}]
        S mvar_${group}_$tag 1 2.6 3.4 [expr {$xv - 3.0}] [expr {$xv + 5.2}]
        to_edge [expr {$xv + 4.4}] 127.0 $line($vsd)
        set xw [ring_left mvar_${group}_$tag -1.0 1.0]
        v1 $xw 124.0
        H metal2 [expr {$xw - 1.0}] $xw 124.0 0.4
        to_edge [expr {$xw - 1.0}] 124.0 $line(vctrl)
    }
}


# Bank switches astride the axis
# Each bit is two equal devices side by side; the upper strap takes the ip side's bank node
# and the lower strap the in side's. The second device has its ends on the lower strap, so
# both bank nodes carry the same junction area.
proc bank_switches {} {
    global line
    foreach {bit xc nf} {0 -58.0 1 1 -76.0 2 2 -96.0 4 3 -118.0 8} {
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
        set half [expr {$nf * $pitch / 2.0 + 0.655}]
        set xa [expr {$xc - $half - 1.0}]
        set xb [expr {$xc + $half + 1.0}]
        M msw${bit}a sky130_fd_pr__nfet_01v8 $xa 0.0 13.44 0.15 $nf
        M msw${bit}b sky130_fd_pr__nfet_01v8 $xb 0.0 13.44 0.15 $nf
        S msw${bit}a 0 2.6 3.4 $xa $xc
        S msw${bit}b 1 2.6 3.4 $xc $xb
        S msw${bit}a 1 -3.4 -2.6 $xa $xc
        S msw${bit}b 0 -3.4 -2.6 $xc $xb
        foreach device [list msw${bit}a msw${bit}b] {
            lassign [G $device 1] x y
            to_line $x $y $line(band$bit)
        }
    }
}

# Service lines of the half and the column at its outer edge that joins them
proc service {} {
    global line half_edge
    foreach name {band0 band1 band2 band3 vdd vss vbgn vbgp} {
        H metal4 $half_edge 0.0 $line($name) 0.5
    }
    foreach sign {1 -1} {
        foreach name {top_vss vctrl vb_lo vb_hi vb_sd top_vdd} {
            H metal4 $half_edge 0.0 [expr {$sign * $line($name)}] 0.5
        }
    }
    set x -139.4
    foreach {name axis} {vdd vdd vss vss vctrl {} vb_lo {} vb_hi {} vb_sd {}} {
        set top [expr {$name eq "vdd" ? "top_vdd" : ($name eq "vss" ? "top_vss" : $name)}]
        W metal3 $x -$line($top) $line($top) 0.4
        v3 $x $line($top)
        v3 $x -$line($top)
        if {$axis ne ""} { v3 $x $line($axis) }
        set x [expr {$x - 0.8}]
    }
}


# Middle column
# Each half reaches its own copy of every gate bus, and a link joins the two copies, so no
# line from one half crosses a line from the other at the same height. The copies are ordered
# so that every pair of the four nets lies side by side exactly once over both sides, and every
# net lies once next to a vss track: a coupling then repeats for every quarter turn of the
# four phases.
set column 9.0
set nbus_left {gn_ip -7.9 gn_qp -7.1 gn_in -6.3 gn_qn -5.5}
set nbus_right {gn_qp 7.9 gn_qn 7.1 gn_ip 6.3 gn_in 5.5}
set pbus_left {gp_ip -3.9 gp_qp -3.1 gp_in -2.3 gp_qn -1.5}
set pbus_right {gp_qp 3.9 gp_qn 3.1 gp_ip 2.3 gp_in 1.5}

# Lines of the left half by height, and the same heights in the right half
set nline_left {4.6 gn_ip 3.6 gn_in 2.6 gn_qp 1.6 gn_qn -1.6 gn_qp -2.6 gn_qn -3.6 gn_ip -4.6 gn_in}
set nline_right {4.6 gn_qp 3.6 gn_qn 2.6 gn_in 1.6 gn_ip -1.6 gn_in -2.6 gn_ip -3.6 gn_qp -4.6 gn_qn}
set pline_left {37.4 gp_ip 36.4 gp_in 35.4 gp_qp 34.4 gp_qn -34.4 gp_qp -35.4 gp_qn -36.4 gp_ip -37.4 gp_in}
set pline_right {37.4 gp_qp 36.4 gp_qn 35.4 gp_in 34.4 gp_ip -34.4 gp_in -35.4 gp_ip -36.4 gp_qp -37.4 gp_qn}

proc buses {left right lines_left lines_right bottom top links} {
    global column
    array set xl $left
    array set xr $right
    foreach name [array names xl] {
        W metal3 $xl($name) $bottom $top 0.4
        W metal3 $xr($name) $bottom $top 0.4
    }
    foreach {y name} $lines_left {
        H metal2 -$column $xl($name) $y 0.4
        v2 $xl($name) $y
    }
    foreach {y name} $lines_right {
        H metal2 $xr($name) $column $y 0.4
        v2 $xr($name) $y
    }
    foreach {y name} $links {
        H metal2 $xl($name) $xr($name) $y 0.4
        v2 $xl($name) $y
        v2 $xr($name) $y
    }
}

proc middle {} {
    global column line nbus_left nbus_right pbus_left pbus_right nline_left nline_right pline_left pline_right
    buses $nbus_left $nbus_right $nline_left $nline_right -7.8 7.8 {5.6 gn_ip 7.6 gn_in -5.6 gn_qp -7.6 gn_qn}
    buses $pbus_left $pbus_right $pline_left $pline_right -37.6 37.6 {14.0 gp_ip 16.0 gp_in 18.0 gp_qp 20.0 gp_qn}
    foreach {x bottom top} {8.7 -7.8 7.8 4.7 -37.6 37.6 0.7 -37.6 37.6} {
        foreach side {-1 1} {
            W metal3 [expr {$side * $x}] $bottom $top 0.4
            v3 [expr {$side * $x}] $line(vss)
        }
    }

    # rails, enables and service lines across
    foreach y {10.0 -10.0 25.0 -25.0} {
        H metal2 -9.6 9.6 $y 0.8
    }
    H metal2 -9.6 9.6 0.0 0.6
    H metal2 -9.6 9.6 38.4 0.4
    H metal2 -9.6 9.6 -38.4 0.4
    foreach name {band0 band1 band2 band3 vdd vss vbgn vbgp} {
        H metal4 -$column $column $line($name) 0.5
    }
    foreach sign {1 -1} {
        foreach name {top_vss vctrl vb_lo vb_hi vb_sd top_vdd} {
            H metal4 -$column $column [expr {$sign * $line($name)}] 0.5
        }
    }
}


# Varactor bias ladder and enable inverter above the top varactor lines
proc ladder {} {
    global line link

    Rs rv_top -5.0 158.0 7.4
    Rs rv_mid -9.0 168.0 24
    Rs rv_bot -13.0 162.0 12.2
    Rs rv_foot -17.0 162.0 12.2
    foreach {name bottom top jog} {rv_top top_vdd vb_hi -3.6 rv_mid vb_hi vb_lo -7.4 rv_foot vb_sd top_vss -18.6} {
        lassign [res_end $name -1] x y
        v1 $x $y
        to_line $x $y $line($bottom)
        lassign [res_end $name 1] x y
        v1 $x $y
        H metal2 $x $jog $y 0.4
        to_line $jog $y $line($top)
    }
    lassign [res_end rv_bot -1] x y
    v1 $x $y
    to_line $x $y $line(vb_lo)
    lassign [res_end rv_bot 1] x y
    v1 $x $y
    H metal2 -14.6 $x $y 0.4
    to_line -14.6 $y $line(vb_sd)

    # inverter for the headers
    M men_p sky130_fd_pr__pfet_01v8 6.0 158.0 4 0.15 2
    M men_n sky130_fd_pr__nfet_01v8 10.0 158.0 4 0.15 1
    S men_p 1 0.6 0.86 0.5 10.6
    S men_n 1 0.6 0.86 0.5 10.6
    v1 $link(enb) 158.73
    S men_p 0 -0.86 -0.6 4.0 6.6
    set xw [ring_left men_p -1.0 -0.4]
    v1 $xw 157.27
    to_line 4.2 157.27 $line(top_vdd)
    S men_n 0 -0.86 -0.6 9.6 11.7
    to_line 11.5 157.27 $line(top_vss)
    foreach device {men_p men_n} {
        lassign [G $device 1] x y
        W metal2 $x $y 161.0 0.3
    }
    H metal2 $link(en) 10.84 161.0 0.4
    v1 $link(en) 161.0
}

# Rail capacitors below the bottom varactor lines
proc rail_caps {} {
    global line
    R metal4 -104.0 -154.0 104.0 -152.0
    R metal4 -104.0 -151.0 104.0 -149.0
    foreach x {-91.0 -65.0 -39.0 -13.0 13.0 39.0 65.0 91.0} {
        set side [expr {$x < 0 ? 1 : -1}]
        set name [expr {$x < 0 ? "crail_[expr {int(-$x)}]" : "cprail_[expr {int($x)}]"}]
        if {$side < 0} { flipped }
        C $name $x -165.0 20 20
        if {$x < 0} {
            R metal4 [expr {$x - 5.0}] -156.0 [expr {$x + 5.0}] -152.0
        } else {
            V4 [expr {$x - 5.0}] -158.5 [expr {$x + 5.0}] -156.5
            V4 [expr {$x - 5.0}] -150.8 [expr {$x + 5.0}] -149.2
            R metal5 [expr {$x - 5.15}] -158.65 [expr {$x + 5.15}] -149.05
        }
        R metal3 [expr {$x + $side * 10.9}] -166.0 [expr {$x + $side * 12.0}] -165.0
        to_line [expr {$x + $side * 11.8}] -165.5 -$line(top_vss)
    }
}

# Links in the middle column on metal1, under the inner vss tracks
set link(en) -0.75
set link(nrail) -0.25
set link(prail) 0.25
set link(enb) 0.75

proc links {} {
    global link
    set x $link(nrail)
    W metal1 $x -153.0 10.0 0.3
    v1 $x 10.0
    v1 $x -10.0
    v1 $x -153.0
    v2 $x -153.0
    v3 $x -153.0
    set x $link(prail)
    W metal1 $x -150.0 25.0 0.3
    v1 $x 25.0
    v1 $x -25.0
    v1 $x -150.0
    v2 $x -150.0
    v3 $x -150.0
    W metal1 $link(en) 0.0 176.8 0.3
    v1 $link(en) 0.0
    W metal1 $link(enb) -38.4 158.9 0.3
    v1 $link(enb) 38.4
    v1 $link(enb) -38.4
}

# Ports, labelled on metal in this cell, in the schematic's order
proc pin {name layer x0 y0 x1 y1 index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}


# Ladder capacitors: top plate out on metal4 away from the bottom plate's strip, both plates
# down to their lines on metal3
proc ladder_cap {name x y w net} {
    global line
    C $name $x $y $w $w
    set left [expr {$x - $w / 2.0}]
    R metal4 [expr {$left - 2.75}] [expr {$y - 1.0}] [expr {$left - 0.4}] [expr {$y + 1.0}]
    v3 [expr {$left - 2.5}] $y
    to_line [expr {$left - 2.5}] $y $line($net)
    set right [expr {$x + $w / 2.0}]
    R metal3 [expr {$right + 0.9}] [expr {$y - 0.5}] [expr {$right + 2.0}] [expr {$y + 0.5}]
    to_line [expr {$right + 1.8}] $y [expr {$y > 0 ? $line(top_vss) : -$line(top_vss)}]
}

proc ladder_caps {} {
    global line
    foreach x {-41.0 -77.0 -112.0} k {0 1 2} {
        ladder_cap cv_sd_$k $x 165.0 28 vb_sd
    }
    ladder_cap cv_hi 30.0 165.0 20 vb_hi
    ladder_cap cv_lo 56.0 165.0 20 vb_lo
    ladder_cap cv_sd_3 94.0 165.0 28 vb_sd
    ladder_cap cv_sd_4 128.0 165.0 28 vb_sd
    set line(bottom_vb_sd) -$line(vb_sd)
    ladder_cap cv_sd_5 -127.0 -165.0 28 bottom_vb_sd
}

# Build
edit qvco_half
frame 0 0 1
slice ip
frame 0 0 -1
slice in
frame 0 0 1
bank_switches
service

edit qvco_core
frame 0 0 1
box 0 0 0 0
getcell qvco_half child 0 0 parent -${column}um 0um
identify half_i
box 0 0 0 0
getcell qvco_half h child 0 0 parent ${column}um 0um
identify half_q
middle
ladder
ladder_caps
rail_caps
links

set edge [expr {$column - $half_edge}]
set inner [expr {$edge - 2.0}]
pin ip metal5 -$edge 57.3 -$inner 59.3 1
pin in metal5 -$edge -59.3 -$inner -57.3 2
pin qp metal5 $inner 57.3 $edge 59.3 3
pin qn metal5 $inner -59.3 $edge -57.3 4
pin vctrl metal4 -$edge 141.8 -$inner 142.2 5
set index 6
foreach name {band0 band1 band2 band3} {
    pin $name metal4 -$edge [expr {$line($name) - 0.2}] -$inner [expr {$line($name) + 0.2}] $index
    incr index
}
pin en metal2 -0.3 -0.2 0.3 0.2 10
pin vbgn metal4 -$edge 1.8 -$inner 2.2 11
pin vbgp metal4 -$edge 2.6 -$inner 3.0 12
pin vdd metal4 -$edge 0.2 -$inner 0.6 13
pin vss metal4 -$edge 1.0 -$inner 1.4 14

writeall force
gds write qvco_core
quit -noprompt
