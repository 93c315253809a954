set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir
random seed 1
snap internal

# drawing helpers, all coordinates in microns

proc grid5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [grid5 $x1]um [grid5 $y1]um [grid5 $x2]um [grid5 $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of the given width centred on a straight segment
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

proc centred {x y width height} {
    setbox [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via stacks from metal1 upwards, each cut drawn by the kit's own helper
proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

proc via4 {x y} {
    centred $x $y 1.18 1.18
    sky130::via4_draw
}

proc stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set i $first} {$i < $last} {incr i} {
        via[expr {$i + 1}] $x $y
        if {$i > $first} {
            centred $x $y 0.5 0.5
            paint [lindex $levels $i]
        }
    }
}

# one cell per parameter set, drawn once by the kit's generator
proc device {inst type x y args} {
    global generated
    set key [list $type {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    setbox $x $y $x $y
    getcell $generated($key) child 0 0
    identify $inst
}

# place one of our own cells with orientation 0 or v (upside down)
proc place {inst cell x y {orient 0}} {
    setbox $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell child 0 0 $orient
    }
    identify $inst
}

# a leaf pin in top-cell coordinates
proc leafpin {cell name x y {orient 0}} {
    global pins
    lassign $pins($cell,$name) layer x1 y1 x2 y2
    if {$orient eq "v"} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc pin {name layer x1 y1 x2 y2 order} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $order
    set pins([cellname list self],$name) [list $layer $x1 $y1 $x2 $y2]
}

# tap strips of contact, local interconnect and implant, with mcon to metal1
proc tap {implant contact x1 y1 x2 y2} {
    rect $implant [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect $contact $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

proc ptap {x1 y1 x2 y2} {
    tap psd psc $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    tap nsd nsc $x1 $y1 $x2 $y2
}

proc newcell {name} {
    load $name
    select top cell
    box values 0 0 0 0
}

# magic writes the rpm implant of a res_high_po cell only the first time that cell
# goes out to gds, so every resistor cell is redrawn before each write.
proc writegds {name} {
    global outdir
    foreach cell [cellname list allcells] {
        if {[string match sky130_fd_pr__res_high_po* $cell]} {
            load $cell
            box values -1000000 -1000000 1000000 1000000
            erase *
            sky130::[cellname list property $cell gencell]_draw [cellname list property $cell parameters]
        }
    }
    load $name
    gds write [file join $outdir $name.gds]
}

# extent of a finished cell in microns
proc extent {name} {
    load $name
    select top cell
    set values {}
    foreach v [box values] {
        lappend values [expr {$v * 0.005}]
    }
    select clear
    return $values
}

# generated mos geometry
# the generator centres the whole drawing on its origin, so a device with a gate
# contact on one side only sits off the origin by half the difference.

proc mos_size {type args} {
    set par [dict merge {nf 1 m 1 topc 1 botc 1} $args]
    set w [dict get $par w]
    set l [dict get $par l]
    set gpc [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set top [expr {[dict get $par topc] ? $gpc + 0.165 : 0.13}]
    set bottom [expr {[dict get $par botc] ? $gpc + 0.165 : 0.13}]
    set fh [expr {$w + $top + $bottom}]
    set dy [expr {$fh + 0.21}]
    set pitch [expr {$l + 0.29}]
    set m [dict get $par m]
    set nf [dict get $par nf]
    return [dict create w $w l $l nf $nf m $m pitch $pitch dy $dy gpc $gpc \
        shift [grid5 [expr {($bottom - $top) / 2.0}]] \
        hx [grid5 [expr {($nf * $pitch + 1.14) / 2.0}]] \
        hy [grid5 [expr {(($m - 1) * $dy + $fh + 0.69) / 2.0}]]]
}

# place a mos with its guard ring centred on (x, y)
proc mos {inst type x y args} {
    set g [mos_size $type {*}$args]
    device $inst $type $x $y {*}$args
    dict set g x $x
    dict set g y [expr {$y + [dict get $g shift]}]
    dict set g ox $x
    dict set g oy $y
    return $g
}

# source or drain contact k, counted from the left from zero
proc sdx {g k} {
    dict with g {}
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# two metal4 lines up from ylow to y, joined there on metal3
proc join_lines {xs ylow y} {
    foreach x $xs {
        wire m4 1.2 $x $ylow $x $y
        via3 $x $y
    }
    wire m3 0.4 [lindex $xs 0] $y [lindex $xs end] $y
}

# odd contacts strapped on metal1 from the row to ystrap, even ones taken up by via1
proc strap {g nf y ystrap} {
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [sdx $g $k]
        if {$k % 2} {
            rect m1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] $ystrap
        } else {
            via1 $xk $y
        }
    }
}

# centre of row r
proc rowy {g {r 0}} {
    dict with g {}
    return [expr {$y + ($r - ($m - 1) / 2.0) * $dy}]
}

# gate contact row above (side 1) or below (side -1) row r
proc gatey {g side {r 0}} {
    dict with g {}
    return [expr {[rowy $g $r] + $side * ($w / 2.0 + $gpc)}]
}

# metal1 bar over the gate contacts of all fingers
proc gatebar {g side {r 0}} {
    dict with g {}
    set yg [gatey $g $side $r]
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {$x - $nf * $pitch / 2.0 + $pitch / 2.0 - $half}] [expr {$yg - 0.115}] \
        [expr {$x + $nf * $pitch / 2.0 - $pitch / 2.0 + $half}] [expr {$yg + 0.115}]
    return $yg
}

# bounding box of an instance in microns
proc bbox {inst} {
    select cell $inst
    set values {}
    foreach v [box values] {
        lappend values [expr {$v * 0.005}]
    }
    select clear
    return $values
}

# poly resistor of straight segments centred on (x, y), joined alternately at the
# bottom and the top, the first join at the bottom (or at the top with first 1).
# returns the offset of the end contacts from y.
proc res_chain {inst x y seg n {first 0}} {
    device $inst res_high_po_0p35 $x $y w 0.35 l $seg nx $n
    set pad [expr {($seg - 0.16) / 2.0 + 1.0775}]
    set x0 [expr {$x - ($n - 1) * 0.83 / 2.0}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set yj [expr {($i + $first) % 2 ? $y + $pad : $y - $pad}]
        set xa [expr {$x0 + $i * 0.83}]
        rect m1 [expr {$xa - 0.125}] [expr {$yj - 0.2}] [expr {$xa + 0.83 + 0.125}] [expr {$yj + 0.2}]
    }
    return $pad
}

# m1 from source or drain contact k to the gate bar on the given side, for a diode
proc tiegate {g k side} {
    set xk [sdx $g $k]
    set yr [rowy $g]
    set yg [gatey $g $side]
    set xf [expr {$xk + ($k == [dict get $g nf] ? -1 : 1) * [dict get $g pitch] / 2.0}]
    rect m1 [expr {$xk - 0.115}] [expr {min($yr, $yg)}] [expr {$xk + 0.115}] [expr {max($yr, $yg)}]
    rect m1 [expr {min($xk, $xf) - 0.115}] [expr {$yg - 0.115}] [expr {max($xk, $xf) + 0.115}] [expr {$yg + 0.115}]
}

# transmission gate

proc draw_tgate {} {
    newcell tgate

    # nmos row: pass device and inverter pull-down, shifted for their one-sided gate contacts
    set xinv 1.5
    device M1 nfet_01v8_lvt 0 -0.155 w 0.64 l 0.15 nf 1 guard 0 topc 0 botc 1
    device M4 nfet_01v8 $xinv 0.155 w 0.55 l 0.18 nf 1 guard 0 topc 1 botc 0

    # pmos row
    set yp 2.0
    device M2 pfet_01v8_lvt 0 [expr {$yp + 0.18}] w 0.84 l 0.35 nf 1 guard 0 topc 1 botc 0
    device M3 pfet_01v8 $xinv [expr {$yp - 0.18}] w 0.84 l 0.18 nf 1 guard 0 topc 0 botc 1

    # a and b between the rows
    rect m1 -0.435 -0.32 -0.105 [expr {$yp + 0.42}]
    rect m1 0.105 -0.32 0.435 [expr {$yp + 0.42}]

    # inverter gates, widened on the right for the phi via
    rect m1 [expr {$xinv - 0.145}] 0.435 [expr {$xinv + 0.145}] [expr {$yp - 0.625}]
    rect m1 [expr {$xinv - 0.145}] 0.77 [expr {$xinv + 0.6}] 1.03

    # phib from the inverter drains to the pmos pass gate
    set xd [expr {$xinv - 0.235}]
    set ytop [expr {$yp + 0.74}]
    via1 $xd 0
    via1 $xd $yp
    via1 0 $ytop
    wire m2 0.26 $xd 0 $xd $ytop
    wire m2 0.26 0 $ytop $xd $ytop

    # phi from the nmos pass gate to the inverter gates
    set xphi [expr {$xinv + 0.45}]
    via1 0 -0.595
    via1 $xphi 0.9
    wire m2 0.26 $xphi -0.595 $xphi 0.9
    wire m2 0.26 0 -0.595 $xphi -0.595

    # rails, tap strips and the well
    set xl -0.8
    set xr [expr {$xinv + 0.8}]
    rect m1 $xl -1.55 $xr -1.07
    ptap [expr {$xl + 0.2}] -1.395 [expr {$xr - 0.2}] -1.225
    rect m1 [expr {$xinv + 0.12}] -1.1 [expr {$xinv + 0.35}] -0.275
    set yr [expr {$yp + 1.25}]
    rect m1 $xl $yr $xr [expr {$yr + 0.48}]
    ntap [expr {$xl + 0.2}] [expr {$yr + 0.155}] [expr {$xr - 0.2}] [expr {$yr + 0.325}]
    rect m1 [expr {$xinv + 0.12}] [expr {$yp + 0.42}] [expr {$xinv + 0.35}] [expr {$yr + 0.1}]
    rect nwell [expr {$xl - 0.2}] [expr {$yp - 1.0}] [expr {$xr + 0.2}] [expr {$yr + 0.8}]

    pin a m1 0.105 0.6 0.435 1.2 1
    pin b m1 -0.435 0.6 -0.105 1.2 2
    pin phi m2 0.4 -0.725 0.9 -0.465 3
    pin vdd m1 $xl $yr $xr [expr {$yr + 0.48}] 4
    pin vss m1 $xl -1.55 $xr -1.07 5
}

# two-stage miller op-amp

proc draw_opamp {name args} {
    set par [dict merge {
        pair_type nfet_01v8_lvt pair_w 40 pair_l 1 pair_nf 4
        mirror_w 6 mirror_l 4 mirror_nf 1
        tail_w 3 tail_l 4 tail_n 2 tail_rows 1
        m7_w 16 m7_l 1.5 m7_nf 4
        sink_w 0.5 sink_l 20 sink_n 4
        rz_l 180 rz_segments 9
        cc_w 33 cc_l 33
        follower 0 split 0
        cascode 0 cascode_w 40 cascode_l 1 cascode_nf 4
    } $args]
    dict with par {}
    if {$pair_nf % 2} {
        error "$name: the input pair needs an even finger count for the quad"
    }
    set wq [expr {double($pair_w) / $pair_nf}]
    if {$wq < 1.5} {
        error "$name: input pair fingers under 1.5 um leave no room for three routing levels"
    }
    if {$tail_n % $tail_rows || $tail_rows > 2} {
        error "$name: the tail is drawn in one row or two equal rows"
    }
    if {$rz_segments % 2 == 0} {
        error "$name: an odd segment count brings the zero end of rz out at the bottom"
    }
    set wc [expr {double($cascode_w) / $cascode_nf}]
    if {$cascode && ($wc < 5.4 || $follower || $split)} {
        error "$name: cascodes need fingers of 5.4 um or more and a plain amplifier"
    }
    newcell $name

    # sizes first, so that the blocks can be stacked
    set tail_nf [expr {$tail_n / $tail_rows}]
    set szT [mos_size nfet_01v8 w $tail_w l $tail_l nf $tail_nf topc 1 botc 0]
    set szS [mos_size nfet_01v8 w $sink_w l $sink_l nf 1 m $sink_n]
    set szQ [mos_size $pair_type w $wq l $pair_l nf [expr {$pair_nf / 2}]]
    set szC [mos_size nfet_01v8_lvt w $wc l $cascode_l nf $cascode_nf]
    set szP [mos_size pfet_01v8_lvt w [expr {double($mirror_w) / $mirror_nf}] l $mirror_l \
        nf [expr {2 * $mirror_nf}] topc 0 botc 1]
    set sz7 [mos_size pfet_01v8_lvt w [expr {double($m7_w) / $m7_nf}] l $m7_l nf $m7_nf topc 0 botc 1]
    set hxT [dict get $szT hx]
    set hyT [dict get $szT hy]
    set hxS [dict get $szS hx]
    set hyS [dict get $szS hy]
    set hxQ [dict get $szQ hx]
    set hyQ [dict get $szQ hy]
    set hxC [expr {$cascode ? [dict get $szC hx] : 0.0}]
    set hxP [dict get $szP hx]
    set hyP [dict get $szP hy]
    set hx7 [dict get $sz7 hx]
    set hy7 [dict get $sz7 hy]
    set rzseg [expr {double($rz_l) / $rz_segments}]
    set hlR [expr {($rzseg - 0.16) / 2.0}]
    set hxR [grid5 [expr {(($rz_segments - 1) * 0.83 + 1.48) / 2.0}]]
    set hyR [grid5 [expr {$hlR + 2.725}]]

    # quad outline: unit rings meet on the centre lines, deep n-well around them
    set qx [expr {2 * $hxQ}]
    set qy [expr {2 * $hyQ}]
    set dx [expr {$qx + 0.085 + 0.6 + 1.03}]
    set dy [expr {$qy + 0.085 + 1.6 + 1.03}]
    set dout [expr {$dx + 0.4}]
    set dxr [expr {$dx + 2 * $hxC}]

    # columns
    set xrc [grid5 [expr {max($hxT + 0.6, $hxP + 0.6, $dout + 1.0)}]]
    set xS [expr {$xrc + $hxS}]
    set x7 [expr {$xrc + $hx7}]
    set xR [expr {($cascode ? max($xrc, [grid5 [expr {$dxr + 1.4}]]) : $xrc) + $hxR}]

    # the miller capacitor must clear the zero via stack below it and stay under the
    # top rail, so its size is taken from a trial copy before the rows are set
    set ccpar [list w $cc_w l $cc_l wmax 100 lmax 100]
    device CC cap_mim_m3_2 0 0 {*}$ccpar
    lassign [bbox CC] cx1 cy1 cx2 cy2
    select cell CC
    delete
    set cch [expr {$cy2 - $cy1}]

    # rows, left column from the bottom up
    set yT1 [expr {3 * $hyT + 0.6}]
    set htail [expr {$tail_rows == 2 ? $yT1 + $hyT : 2 * $hyT}]
    set yQ [expr {$htail + 0.085 + 1.5 + $dy + 0.4}]
    set yz [expr {2 * $hyS + 1.5}]

    # the cascodes widen the deep n-well over the sink, so the pair rises clear of it
    if {$cascode} {
        set yQ [grid5 [expr {max($yQ, 2 * $hyS + 0.085 + 1.5 + $dy + 0.4)}]]
    }
    set left [expr {$yQ + $dy + 0.4 + 2.5 + 2 * $hyP}]
    set yR [expr {$yz + 1.6 + $hyR}]
    set right [expr {$yR + $hyR + 3.5 + 2 * $hy7}]
    set ytop [grid5 [expr {max($left, $right, $yz + 3.0 + $cch) + 0.005}]]

    # devices
    set gT [mos MT0 nfet_01v8 0 $hyT w $tail_w l $tail_l nf $tail_nf topc 1 botc 0 viagb 100]
    if {$tail_rows == 2} {
        set gU [mos MT1 nfet_01v8 0 $yT1 w $tail_w l $tail_l nf $tail_nf topc 0 botc 1 viagt 100]
    }
    set gS [mos MS nfet_01v8 $xS $hyS w $sink_w l $sink_l nf 1 m $sink_n viagate 70 viagb 100]
    set nu [expr {$pair_nf / 2}]
    set quad {}

    # in a follower the pair's metal1 drain strips cover only the middle third of
    # each finger, which cuts the fringe from the input gates to stage1 by a fifth.
    # local interconnect still runs the whole finger.
    set drains [expr {$follower ? {viadrn 30} : {}}]
    foreach {inst ux uy side} [list \
            MA0 -$hxQ [expr {$yQ + $hyQ}] l MB0 $hxQ [expr {$yQ + $hyQ}] r \
            MB1 -$hxQ [expr {$yQ - $hyQ}] l MA1 $hxQ [expr {$yQ - $hyQ}] r] {
        dict set quad $inst [mos $inst $pair_type $ux $uy w $wq l $pair_l nf $nu viag$side 100 {*}$drains]
    }
    if {$cascode} {
        set xc [expr {$qx + $hxC}]
        set g15 [mos M15 nfet_01v8_lvt $xc [expr {$yQ + $hyQ}] w $wc l $cascode_l nf $cascode_nf viagr 100]
        set g14 [mos M14 nfet_01v8_lvt $xc [expr {$yQ - $hyQ}] w $wc l $cascode_l nf $cascode_nf viagr 100]
    }
    set gP [mos MP pfet_01v8_lvt 0 [expr {$ytop - $hyP}] w [expr {double($mirror_w) / $mirror_nf}] \
        l $mirror_l nf [expr {2 * $mirror_nf}] topc 0 botc 1 viagt 100]
    set g7 [mos M7 pfet_01v8_lvt $x7 [expr {$ytop - $hy7}] w [expr {double($m7_w) / $m7_nf}] \
        l $m7_l nf $m7_nf topc 0 botc 1 viagt 100]

    # wells: deep n-well under the pair, n-well joining it to the pmos row
    setbox [expr {-$dx}] [expr {$yQ - $dy}] $dxr [expr {$yQ + $dy}]
    sky130::deep_nwell_draw
    set ypb [expr {$ytop - 2 * $hyP - 0.265}]
    rect nwell [expr {-$hxP - 0.265}] [expr {$yQ + $dy - 1.0}] [expr {$hxP + 0.265}] [expr {$ypb + 0.1}]
    rect nwell [expr {$hxP}] [expr {$ytop - 2 * $hy7}] [expr {$xrc}] [expr {$ytop + 0.1}]

    # supply rails on the guard rings
    rect m1 [expr {-$hxT}] -0.24 [expr {$xrc + 2 * $hxS}] 0.24
    rect m1 [expr {-$hxP}] [expr {$ytop - 0.24}] [expr {$xrc + 2 * $hx7}] [expr {$ytop + 0.24}]

    # tail: sources down to the rail, drains on metal2, gate bar up
    set yt [rowy $gT]
    strap $gT $tail_nf $yt 0
    set xtd [expr {max(0.0, [sdx $gT [expr {$tail_nf - $tail_nf % 2}]])}]
    wire m2 0.4 [sdx $gT 0] $yt $xtd $yt
    set ygT [gatebar $gT 1]

    # upper tail row: sources up to its ring, which a strip on the left takes
    # down to the rail, and gate bar down to meet the lower one
    if {$tail_rows == 2} {
        set yu [rowy $gU]
        set yring [expr {$yT1 + $hyT}]
        strap $gU $tail_nf $yu $yring
        wire m2 0.4 [sdx $gU 0] $yu $xtd $yu
        set ygU [gatebar $gU -1]
        set xgate [expr {[sdx $gT 0] + [dict get $gT pitch] / 2.0}]
        rect m1 [expr {$xgate - 0.15}] $ygT [expr {$xgate + 0.15}] $ygU
        rect m1 [expr {-$hxT - 0.115}] 0 [expr {-$hxT + 0.115}] [expr {$yring + 0.1}]
    }

    # sink rows: left column to the rail, right column is out, gate bar down the middle
    set xsl [sdx $gS 0]
    set xsr [sdx $gS 1]
    set ys0 [rowy $gS 0]
    set ysn [rowy $gS [expr {$sink_n - 1}]]
    set hws [expr {$sink_w / 2.0}]
    rect m1 [expr {$xsl - 0.115}] 0 [expr {$xsl + 0.115}] [expr {$ysn + $hws}]
    rect m1 [expr {$xsr - 0.115}] [expr {$ys0 - $hws}] [expr {$xsr + 0.115}] [expr {$ysn + $hws}]
    set ygs0 [gatey $gS -1 0]
    rect m1 [expr {$xS - 0.15}] [expr {$ygs0 - 0.115}] [expr {$xS + 0.15}] [expr {[gatey $gS 1 [expr {$sink_n - 1}]] + 0.115}]

    # quad levels: stage1 above, mirror in the middle, tail below, in each row
    set lv [expr {min(0.8, ($wq - 0.5) / 2.0)}]
    set tq 1.0
    set xlevel [expr {$cascode ? [sdx $g15 $cascode_nf] + 0.2 : $qx + 0.2}]
    foreach row {0 1} units [list {MA0 MB0} {MB1 MA1}] {
        set uy [rowy [dict get $quad [lindex $units 0]]]
        set ys1 [expr {$uy + $lv}]
        set ymr $uy
        set ytl [expr {$uy - $lv}]
        wire m2 0.4 [expr {-$qx - 0.2}] $ys1 $xlevel $ys1
        wire m2 0.4 [expr {-$qx - 0.2}] $ymr $xlevel $ymr
        wire m2 0.4 [expr {-$qx - 0.2}] $ytl [expr {$qx + 0.2}] $ytl
        foreach inst $units {
            set g [dict get $quad $inst]
            set ydrain [expr {[string match MA* $inst] ? $ys1 : $ymr}]
            for {set k 0} {$k <= $nu} {incr k} {
                via1 [sdx $g $k] [expr {$k % 2 ? $ytl : $ydrain}]
            }
        }
        via1 [expr {-$qx}] $ytl
        via1 $qx $ytl
        rect m1 [expr {-$qx - 0.115}] [expr {$yQ - $qy}] [expr {-$qx + 0.115}] [expr {$yQ + $qy}]
        rect m1 [expr {$qx - 0.115}] [expr {$yQ - $qy}] [expr {$qx + 0.115}] [expr {$yQ + $qy}]
        via2 [expr {-$tq}] $ys1
        via2 $tq $ymr
        via2 0 $ytl
    }

    # cascodes: sources on the pair's drain levels, drains on a level of their own
    # toward the middle, gate tabs out to the vcasc trunk on their right
    if {$cascode} {
        set xvc [expr {$xc + 2.0}]
        set yd15 [expr {[rowy $g15] - 2.4}]
        set yd14 [expr {[rowy $g14] + 2.4}]
        foreach g [list $g15 $g14] ysource [list [expr {[rowy $g15] + $lv}] [rowy $g14]] ydrain [list $yd15 $yd14] {
            for {set k 0} {$k <= $cascode_nf} {incr k} {
                via1 [sdx $g $k] [expr {$k % 2 ? $ydrain : $ysource}]
            }
            wire m2 0.4 [sdx $g 1] $ydrain [sdx $g [expr {$cascode_nf - 1}]] $ydrain
        }
        set xring [expr {$qx + 2 * $hxC}]
        rect m1 [expr {$xring - 0.115}] [expr {$yQ - $qy}] [expr {$xring + 0.115}] [expr {$yQ + $qy}]
        foreach g [list $g15 $g14] side {1 -1} level [list [expr {$yQ + $qy + 0.6}] [expr {$yQ - $qy - 0.6}]] {
            set yg [gatebar $g $side]
            rect m1 [expr {$xvc - 0.15}] $yg [expr {$xvc + 0.15}] [expr {$level + $side * 0.15}]
            via1 $xvc $level
            via2 $xvc $level
        }
    }

    # quad gates: tabs across the outer ring sides to two levels each side
    set yt1 [expr {$yQ + $qy + 0.6}]
    set yt2 [expr {$yt1 + 0.7}]
    set yb1 [expr {$yQ - $qy - 0.6}]
    set yb2 [expr {$yb1 - 0.7}]
    set xinn [expr {-$dout - 0.8}]
    set xinp [expr {$xinn - 0.8}]
    foreach inst {MA0 MB0 MB1 MA1} side {1 1 -1 -1} level [list $yt1 $yt2 $yb1 $yb2] \
            trunk [list $xinp $xinn $xinn $xinp] {
        set g [dict get $quad $inst]
        set yg [gatebar $g $side]
        set xg [dict get $g x]
        rect m1 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] [expr {$level + $side * 0.15}]
        via1 $xg $level
        wire m2 0.4 $xg $level $trunk $level
        via2 $trunk $level
    }
    set ypin [expr {$ytop + 1.2}]
    wire m3 0.4 $xinp $yb2 $xinp $ypin
    wire m3 0.4 $xinn $yb1 $xinn $ypin

    # a follower's inverting input is its output, so it guards the input trunk on
    # its open side and from below, where metal2 is free of the gate levels
    if {$follower} {
        set xg [expr {$xinp - 0.8}]
        set yg [expr {$yb2 - 0.8}]
        wire m3 0.4 $xg $ypin $xg $yg
        wire m3 0.4 $xg $yg $xinn $yg
        wire m3 0.4 $xinn $yg $xinn $yb1
        foreach {ya yb} [list [expr {$yb2 + 0.5}] [expr {$yt1 - 0.5}] [expr {$yt1 + 0.5}] [expr {$ypin - 0.4}]] {
            rect m2 [expr {$xg - 0.2}] $ya [expr {$xinn + 0.2}] $yb
        }
        via2 $xinn [expr {$ypin - 0.7}]
        set xq [expr {[dict get [dict get $quad MA1] x] + 0.5}]
        wire m2 0.4 [expr {$xg - 0.2}] [expr {$yg + 0.1}] $xq [expr {$yg + 0.1}]
        via2 $xinn [expr {$yg + 0.05}]
    }

    # mirror and second-stage pmos
    set yp [rowy $gP]
    set hwp [expr {[dict get $gP w] / 2.0}]
    set ypm [expr {$yp + min(0.8, $hwp - 0.3)}]
    set yps [expr {$yp - min(0.8, $hwp - 0.3)}]
    for {set k 0} {$k <= 2 * $mirror_nf} {incr k} {
        set xk [sdx $gP $k]
        if {$k % 2} {
            rect m1 [expr {$xk - 0.115}] $yp [expr {$xk + 0.115}] $ytop
        } elseif {($k / 2) % 2} {
            via1 $xk $yps
        } else {
            via1 $xk $ypm
        }
    }
    set ygP [gatebar $gP -1]
    via1 $tq $ygP
    via2 $tq $ygP
    via2 $tq $ypm
    wire m2 0.4 [expr {-$hxP + 0.3}] $ypm [expr {$hxP - 0.3}] $ypm

    # stage1 crosses the second stage to its own trunk on the right
    set xg [expr {$xrc + 2 * $hx7 + 1.0}]
    wire m2 0.4 [expr {-$hxP + 0.3}] $yps $xg $yps
    via2 $xg $yps
    set yq [expr {$yQ + $qy}]
    set yqb [expr {$yQ - $qy}]
    if {$cascode} {
        wire m3 0.4 [expr {-$tq}] [expr {$yqb + $hyQ + $lv}] [expr {-$tq}] [expr {$yq - $hyQ + $lv}]
        wire m3 0.4 $tq [expr {$yqb + $hyQ}] $tq [expr {$yq - $hyQ}]
        wire m3 0.4 $tq $ygP $tq $ypm

        # cascode drains up to stage1 and the mirror
        set xs1 [expr {$xc - 0.65}]
        set xmr [expr {$xc + 0.65}]
        wire m2 0.4 [expr {$hxP - 0.3}] $ypm $xmr $ypm
        foreach x [list $xs1 $xmr] ya [list $yd15 $yd14] yb [list $yps $ypm] {
            via2 $x $ya
            via2 $x $yb
            wire m3 0.4 $x $ya $x $yb
        }
    } else {
        via2 [expr {-$tq}] $yps
        wire m3 0.4 [expr {-$tq}] [expr {$yqb + $hyQ + $lv}] [expr {-$tq}] $yps
        wire m3 0.4 $tq [expr {$yqb + $hyQ}] $tq $ypm
    }
    set ybot -1.5
    wire m3 0.4 0 [expr {$yq - $hyQ - $lv}] 0 [expr {$split ? $ybot : $yt}]

    # tail drains take the tail trunk, or in a split amplifier a trunk of their own
    # on the left, which the pair's tail crosses on the way to its pin
    set xtdrain [expr {$split ? [sdx $gT 0] : 0}]
    via2 $xtdrain $yt
    if {$tail_rows == 2} {
        via2 $xtdrain $yu
    }
    if {$split} {
        wire m3 0.4 $xtdrain $ybot $xtdrain [expr {$tail_rows == 2 ? $yu : $yt}]
    }

    # second stage drains to out
    set y7 [rowy $g7]
    set xout $xsr
    strap $g7 $m7_nf $y7 $ytop
    wire m2 0.4 [sdx $g7 0] $y7 $xout $y7
    via2 $xout $y7
    set yg7 [gatebar $g7 -1]
    set y7tab [expr {$ytop - 2 * $hy7 - 0.7}]
    wire m1 0.3 $x7 $yg7 $x7 $y7tab
    via1 $x7 $y7tab
    wire m2 0.4 $x7 $y7tab $xg $y7tab
    via2 $xg $y7tab

    # nulling resistor
    set pad [res_chain RZ $xR $yR $rzseg $rz_segments]
    set x0 [expr {$xR - ($rz_segments - 1) * 0.83 / 2.0}]
    set yrtab [expr {$yR + $hyR + 0.7}]
    wire m1 0.25 $x0 [expr {$yR + $pad}] $x0 $yrtab
    via1 $x0 $yrtab
    wire m2 0.4 $x0 $yrtab $xg $yrtab
    via2 $xg $yrtab
    wire m3 0.4 $xg $yrtab $xg $yps

    # zero: free end of the last segment, taken out of the ring and up to metal5
    set xz [expr {$x0 + ($rz_segments - 1) * 0.83}]
    set side [expr {($rz_segments - 2) % 2 ? -1 : 1}]
    set yz [expr {$yR + $side * ($hyR + 1.6)}]
    wire m1 0.25 $xz [expr {$yR + $side * $pad}] $xz $yz
    set xzs [expr {$xz + 1.2}]
    wire m1 0.3 $xz $yz $xzs $yz
    stack $xzs $yz m1 m5

    # output trunk from the sink column to the second stage and the pin. split, the
    # sink column has its own trunk down to the bottom.
    via1 $xout $ysn
    via2 $xout $ysn
    if {$split} {
        wire m3 0.4 $xout $ybot $xout $ysn
        set ylow [expr {min($y7, $ytop - 0.5 - $cch / 2.0)}]
        wire m3 0.4 $xout $ylow $xout $ypin
    } else {
        wire m3 0.4 $xout $ysn $xout $ypin
    }

    # compensation capacitor over the amplifier, bottom plate on out
    set ccbottom [expr {$ytop - 0.5 - $cch}]
    device CC cap_mim_m3_2 [expr {$xout + 2.0 - $cx2}] [expr {$ccbottom - $cy1}] {*}$ccpar
    lassign [bbox CC] cx1 cy1 cx2 cy2
    set ycc [expr {($cy1 + $cy2) / 2.0}]
    via3 $xout $ycc

    # top plate reaches down to the zero via stack
    rect m5 [expr {$xzs - 0.9}] [expr {$yz - 0.9}] [expr {$xzs + 0.9}] [expr {$cy1 + 2.0}]

    # pins: inputs and output at the top, biases at the bottom
    set xvb [expr {[sdx $gT $tail_nf] + 0.2}]
    via1 $xvb $ygT
    via2 $xvb $ygT
    rect m1 [sdx $gT 0] [expr {$ygT - 0.115}] $xvb [expr {$ygT + 0.115}]
    wire m3 0.4 $xvb $ygT $xvb $ybot
    via1 $xS $ygs0
    via2 $xS $ygs0
    wire m3 0.4 $xS $ygs0 $xS $ybot

    pin inp m3 [expr {$xinp - 0.2}] [expr {$ypin - 0.4}] [expr {$xinp + 0.2}] $ypin 1
    pin inn m3 [expr {$xinn - 0.2}] [expr {$ypin - 0.4}] [expr {$xinn + 0.2}] $ypin 2
    pin out m3 [expr {$xout - 0.2}] [expr {$ypin - 0.4}] [expr {$xout + 0.2}] $ypin 3
    pin vb m3 [expr {$xvb - 0.2}] $ybot [expr {$xvb + 0.2}] [expr {$ybot + 0.4}] 4
    pin vbs m3 [expr {$xS - 0.2}] $ybot [expr {$xS + 0.2}] [expr {$ybot + 0.4}] 5
    pin vdd m1 [expr {-$hxP}] [expr {$ytop - 0.24}] [expr {$xrc + 2 * $hx7}] [expr {$ytop + 0.24}] 6
    pin vss m1 [expr {-$hxT}] -0.24 [expr {$xrc + 2 * $hxS}] 0.24 7
    if {$cascode} {
        wire m3 0.4 $xvc [expr {$yQ - $qy - 0.6}] $xvc $ypin
        pin vcasc m3 [expr {$xvc - 0.2}] [expr {$ypin - 0.4}] [expr {$xvc + 0.2}] $ypin 8
    }
    if {$split} {
        pin tail m3 -0.2 $ybot 0.2 [expr {$ybot + 0.4}] 8
        pin tail_drain m3 [expr {$xtdrain - 0.2}] $ybot [expr {$xtdrain + 0.2}] [expr {$ybot + 0.4}] 9
        pin sink_drain m3 [expr {$xout - 0.2}] $ybot [expr {$xout + 0.2}] [expr {$ybot + 0.4}] 10
    }
}

# capacitor array
# c1 (a), c2 (b) and cint (c) share the centre of a 3 x 3 core whose centre unit is
# a dummy, and sixteen dummies ring the core. the c1 top plates meet on a metal4
# spine in the left column gap, which lies between shields on a3o over an a3o
# plane, so that v2 sees little but a3o and v1. v1 runs down the right column gap,
# and det, vin and vh leave on metal4 lines beside the array. plates reach metal5
# stubs over their own row. the ring is merged on metal3 and held on vref, like the
# c2 bottom plates, which are taken down to metal2 under the array. vh and det
# follow vref, so every plate and shield beside them is on vref rather than vss.

proc draw_array {x0 y0} {
    set side 15.65
    set cint_side 14.9
    set colx {-42.5 -23.5 0 23.5 42.5}
    set rowy {-34.7 -17.35 0 17.35 34.7}
    set core {{c a b} {b d a} {a b c}}

    # unit as the generator draws it, relative to its origin
    set mx 8.755
    set my 8.025
    set plate_l -8.36
    set plate_r 6.9
    set plate_h 7.63
    set capm_l -8.555
    set strip_r 8.735
    set strip_h 7.965

    # magic reads a via4 over the top plate contact as a break in that contact, so
    # the top plate is reached by a via4 just outside its edge. the bottom plate is
    # reached over its own contact strip.
    set top_x -9.19
    set bottom_x 7.995

    # dummy shorts by column and row, the ring rows alternating. the short of the
    # ring unit left of the upper c1 unit runs on as the upper shield of that unit's
    # stub, which puts the dummy on a3o.
    set dummy_track {0,1 -4.8 0,2 -4.8 0,3 1.0 4,1 0 4,2 4.8 4,3 -4.8 2,2 4.8}

    for {set ci 0} {$ci < 5} {incr ci} {
        for {set ri 0} {$ri < 5} {incr ri} {
            set x [expr {$x0 + [lindex $colx $ci]}]
            set y [expr {$y0 + [lindex $rowy $ri]}]
            if {$ci in {1 2 3} && $ri in {1 2 3}} {
                set role [lindex $core [expr {$ri - 1}] [expr {$ci - 1}]]
            } else {
                set role x
            }
            set w [expr {$role eq "c" ? $cint_side : $side}]
            set inset($ci,$ri) [expr {($side - $w) / 2.0}]
            device C$role${ci}$ri cap_mim_m3_1 $x $y w $w l $w

            # dummies: top plate shorted to the bottom plate on metal5
            if {$role in {x d}} {
                if {$ri in {0 4}} {
                    set yd [expr {$y + ($ci % 2 ? -1.6 : 1.6)}]
                } else {
                    set yd [expr {$y + [dict get $dummy_track $ci,$ri]}]
                }
                topvia [expr {$x + $top_x}] $yd [expr {$x + $plate_l}]
                via4 [expr {$x + $bottom_x}] $yd
                wire m5 1.6 [expr {$x + $top_x}] $yd [expr {$x + $bottom_x}] $yd
                set short($ci,$ri) $yd
            }
        }
    }

    # ring on metal3, except across the left gap and around the dummies on a3o.
    # its two parts meet in the plane under the lines on the left.
    set bridges {}
    for {set i 0} {$i < 4} {incr i} {
        lappend bridges [list $i 0 h] [list $i 4 h] [list 0 $i v] [list 4 $i v]
    }
    foreach bridge $bridges {
        if {$bridge in {{1 0 h} {2 0 h} {0 2 v} {0 3 v}}} continue
        lassign $bridge ci ri dir
        set x [expr {$x0 + [lindex $colx $ci]}]
        set y [expr {$y0 + [lindex $rowy $ri]}]
        if {$dir eq "h"} {
            rect m3 [expr {$x + $mx}] [expr {$y - $my}] \
                [expr {$x0 + [lindex $colx [expr {$ci + 1}]] - $mx}] [expr {$y + $my}]
        } else {
            rect m3 [expr {$x - $mx}] [expr {$y + $my}] \
                [expr {$x + $mx}] [expr {$y0 + [lindex $rowy [expr {$ri + 1}]] - $my}]
        }
    }

    # left gap, between the unit strips on its left and the top via pads on its right
    set gap_l [expr {$x0 + [lindex $colx 1] + $strip_r + 0.3}]
    set gap_r [expr {$x0 + [lindex $colx 2] + $top_x - 0.59 - 0.3}]
    set xspine [grid5 [expr {($gap_l + $gap_r) / 2.0}]]
    set xshield_l [expr {($gap_l + $xspine - 1.0) / 2.0}]
    set xshield_r [expr {($gap_r + $xspine + 1.0) / 2.0}]
    set ytop [expr {$y0 + [lindex $rowy 4] + $my + 2.0}]
    set ybot [expr {$y0 - [lindex $rowy 4] - $my - 2.0}]

    # metal4 lines: net, where, x, and whether they run out at the top and the bottom
    set lines {
        v1 gap 9.76 0 1      det gap 12.76 1 0
        vin left -53.5 1 0   det left -55.0 1 0    vh left -58.0 1 1
        vin right 53.5 1 1   vh right 56.0 1 1
    }
    foreach {net where x up down} $lines {
        set xline($net,$where) [expr {$x0 + $x}]
    }

    # stubs: row, column, net, plate, track, line. v2 reaches the spine on metal5
    # between two shields, or straight along metal4 from a plate beside it. vh
    # leaves the c2 unit under the top row from its top edge.
    set stubs {
        3 1 v2 top -2.2 spine    3 1 v1 bottom 4.2 gap     3 2 vh edge 8.47 right
        3 3 det top -1.6 gap     3 3 vin bottom 1.6 right
        2 1 vh top 1.6 left      2 3 v2 top -4.8 spine     2 3 v1 bottom 1.6 gap
        1 1 det top 1.6 left     1 1 vin bottom 4.8 left   1 2 v2 top 4.8 join
        1 2 v1 bottom -1.6 gap   1 3 vh top -4.8 right
    }
    set joins {}
    foreach {ri ci net plate track where} $stubs {
        set x [expr {$x0 + [lindex $colx $ci]}]
        set y [expr {$y0 + [lindex $rowy $ri] + $track}]
        set d $inset($ci,$ri)
        if {$where eq "join"} {
            rect m4 [expr {$xspine + 0.6}] [expr {$y - 0.59}] [expr {$x + $plate_l + $d + 0.05}] [expr {$y + 0.59}]
            lappend joins $y
            dict lappend reach $net,$where $y
            continue
        }
        if {$plate eq "bottom"} {
            set xa [expr {$x + $bottom_x - $d}]
            via4 $xa $y
        } elseif {$plate eq "edge"} {
            set xa $x
            via4 $xa $y
            rect m4 [expr {$xa - 0.59}] [expr {$y0 + [lindex $rowy $ri] + $plate_h - 0.05}] [expr {$xa + 0.59}] $y
        } else {
            set xa [expr {$x + $top_x + $d}]
            topvia $xa $y [expr {$x + $plate_l + $d}]
        }
        if {$where eq "spine"} {
            set xl $xspine
            set xs [expr {$xa < $xspine ? $xshield_l : $xshield_r}]
            foreach side {-3.2 3.2} {
                set ysh [expr {$y + $side}]
                via4 $xs $ysh
                wire m5 1.6 $xa $ysh $xs $ysh
                lappend shields($xs) $ysh
            }
            if {$xa < $xspine} {
                set yc [expr {$y + 3.2}]
                rect m5 [expr {$x0 + [lindex $colx 0] + $bottom_x}] [expr {$yc - 0.8}] $xa [expr {$yc + 0.8}]
            }
        } else {
            set xl $xline($net,$where)
        }
        via4 $xl $y
        wire m5 1.6 $xa $y $xl $y
        dict lappend reach $net,$where $y
    }

    # spine, from the upper c1 stub out of the array, between its shields and over
    # the a3o plane. the right shield stops short of the c2 plate above the centre
    # dummy, and the plane is kept narrow, since a3o steps with v2.
    set yspine [expr {[tcl::mathfunc::max {*}[dict get $reach v2,spine]] + 0.59}]
    rect m4 [expr {$xspine - 0.6}] $yspine [expr {$xspine + 0.6}] $ybot
    set yshield_r [expr {$y0 + [lindex $rowy 3] - $plate_h - 1.0}]
    set yshield_l $yshield_r
    if {[info exists shields($xshield_l)]} {
        set yshield_l [expr {[tcl::mathfunc::max {*}$shields($xshield_l)] + 0.65}]
    }
    rect m4 $gap_l $ybot [expr {$xspine - 1.0}] $yshield_l
    set ya $ybot
    foreach y [lsort -real $joins] {
        rect m4 [expr {$xspine + 1.0}] $ya $gap_r [expr {$y - 0.99}]
        set ya [expr {$y + 0.99}]
    }
    rect m4 [expr {$xspine + 1.0}] $ya $gap_r $yshield_r
    set xplane_l [expr {$xspine - 1.9}]
    set xplane_r [expr {$xspine + 1.9}]
    rect m3 $xplane_l $ybot $xplane_r $yshield_r
    rect m3 $xplane_l $yshield_r [expr {$xspine + 0.8}] $yshield_l
    for {set y [expr {$ybot + 0.6}]} {$y < $yshield_l - 0.6} {set y [expr {$y + 6.0}]} {
        via3 $xshield_l $y
        if {[tcl::mathfunc::min {*}[lmap j $joins {expr {abs($y - $j)}}]] > 1.2 && $y < $yshield_r - 0.6} {
            via3 $xshield_r $y
        }
    }

    # dummies on a3o onto the right shield and the plane
    foreach {ci ri} {2 2 2 0} {
        set x [expr {$x0 + [lindex $colx $ci]}]
        set y [expr {$y0 + [lindex $rowy $ri]}]
        rect m4 $gap_r [expr {$short($ci,$ri) - 0.59}] [expr {$x + $top_x}] [expr {$short($ci,$ri) + 0.59}]
        rect m3 $xplane_r [expr {$y - $my + 1.0}] [expr {$x - $mx}] [expr {$y + $my - 1.0}]
    }

    # a3o line in the row gap over the upper c1 unit, where the ring is on vss,
    # taken up from the upper shield of its stub
    if {[info exists shields($xshield_l)]} {
        set x [expr {$x0 + [lindex $colx 1]}]
        set y [expr {$y0 + ([lindex $rowy 3] + [lindex $rowy 4]) / 2.0}]
        set xc [expr {$x + $plate_l + 1.5}]
        wire m4 0.8 [expr {$x + $plate_l}] $y [expr {$x + $plate_r}] $y
        via4 $xc $y
        wire m5 1.6 $xc [tcl::mathfunc::max {*}$shields($xshield_l)] $xc $y
    }

    # a3o beside the c1 unit right of the centre dummy: a line in the right gap, met
    # by the shields of its stub, and the dummy's bottom plate drawn on under it.
    # the plate stops 1.35 um short of the c1 cap, as capm.11 requires.
    set xa [expr {$xline(v1,gap) + 0.9}]
    set xb [expr {$x0 + [lindex $colx 3] + $top_x - 0.59 - 0.3}]
    set ys $shields($xshield_r)
    rect m4 $xa [expr {[tcl::mathfunc::min {*}$ys] - 0.59}] $xb [expr {$y0 + $plate_h - 0.6}]
    foreach y $ys {
        via4 [expr {($xa + $xb) / 2.0}] $y
    }
    rect m3 [expr {$x0 + $mx}] [expr {$y0 - $my + 1.0}] [expr {$x0 + [lindex $colx 3] + $capm_l - 1.35}] [expr {$y0 + $my - 1.0}]

    # c2 bottom plates: a via2 in each contact strip, 3 um under the unit's centre
    # and clear of the strip's own via3
    set vref {}
    foreach {ci ri} {1 2 2 3 3 1} {
        set x [expr {$x0 + [lindex $colx $ci] + 8.3}]
        set y [expr {$y0 + [lindex $rowy $ri] - 3.0}]
        via2 $x $y
        lappend vref $x $y
    }

    # row-gap shields
    # v2 and a3o step by the previous frame's output when s2 closes, and across a
    # 1.7 um row gap that step reaches det and the floating vh. each gap where c1 or
    # the dummy on a3o faces c2 or cint gets a metal4 line on one unit's strip: v1
    # beside c1, since v1 ends every frame at vin, and vref under c2. where c1 faces
    # c2 or cint the gap is split into two lines, each tied to the strip of the unit
    # it faces, so that vh and det see no v1 and v2 no vref.
    set gap_shields {1 2 split  3 2 split  3 1 split  2 2 up}
    foreach {ci ri tie} $gap_shields {
        set x [expr {$x0 + [lindex $colx $ci]}]
        set ylo [expr {$y0 + [lindex $rowy $ri]}]
        set yhi [expr {$y0 + [lindex $rowy [expr {$ri + 1}]]}]
        set dlo $inset($ci,$ri)
        set dhi $inset($ci,[expr {$ri + 1}])
        set ya [expr {$ylo + $plate_h - $dlo + 0.45}]
        set yb [expr {$yhi - $plate_h + $dhi - 0.45}]
        set xl [expr {$x + $capm_l - 0.05}]
        set xr [expr {$x + $plate_r + 0.55}]
        set xt [expr {$x + $plate_r + 0.45}]
        set ylower [expr {$ylo + $strip_h - $dlo - 0.1}]
        set yupper [expr {$yhi - $strip_h + $dhi + 0.1}]
        if {$tie eq "split"} {
            set ym [grid5 [expr {($ya + $yb) / 2.0}]]
            rect m4 $xl $ya $xr [expr {$ym - 0.15}]
            rect m4 $xl [expr {$ym + 0.15}] $xr $yb
            rect m4 $xt $ylower [expr {$x + $strip_r - $dlo}] [expr {$ya + 0.3}]
            rect m4 $xt [expr {$yb - 0.3}] [expr {$x + $strip_r - $dhi}] $yupper
            continue
        }
        rect m4 $xl $ya $xr $yb
        if {$tie eq "up"} {
            rect m4 $xt [expr {$yb - 0.5}] [expr {$x + $strip_r - $dhi}] $yupper
        } else {
            rect m4 $xt $ylower [expr {$x + $strip_r - $dlo}] [expr {$ya + 0.5}]
        }
    }

    foreach {net where x up down} $lines {
        set ys [dict get $reach $net,$where]
        set ya [expr {$down ? $ybot : [tcl::mathfunc::min {*}$ys]}]
        set yb [expr {$up ? $ytop : [tcl::mathfunc::max {*}$ys]}]
        wire m4 1.2 $xline($net,$where) $ya $xline($net,$where) $yb
        dict set out $net,$where $xline($net,$where)
    }

    # vref planes under the side lines, merged with the ring columns. the left
    # plane keeps 1.4 um off the dummy on a3o, as capm.11 requires.
    set xring_l [expr {$x0 + [lindex $colx 0] - $mx}]
    set xring_r [expr {$x0 + [lindex $colx 4] + $mx}]
    set yplane [expr {$ybot - 1.6}]
    set ytopplane [expr {$ytop - 0.2}]
    rect m3 [expr {$xline(vh,left) - 5.0}] $yplane [expr {$xring_l - 1.4}] $ytopplane
    foreach ri {0 1 2 4} {
        set y [expr {$y0 + [lindex $rowy $ri]}]
        rect m3 [expr {$xring_l - 1.4}] [expr {$y - $my + 1.0}] $xring_l [expr {$y + $my - 1.0}]
    }
    rect m3 $xring_r $yplane [expr {$xline(vh,right) + 3.5}] $ytopplane

    # vref lines on metal4 beside vh and det, and between vin and vh on the right,
    # tied down to the planes. over a plane alone magic still puts much of a line's
    # fringe on the substrate, and a neighbour on the same layer takes it.
    set xvh $xline(vh,left)
    set xvhr $xline(vh,right)
    foreach {xa xb} [list [expr {$xvh - 3.0}] [expr {$xvh - 1.0}] \
            [expr {$xvh + 1.0}] [expr {$xline(det,left) - 1.0}] \
            [expr {$xline(vin,right) + 0.9}] [expr {$xvhr - 0.9}] \
            [expr {$xvhr + 1.0}] [expr {$xvhr + 3.0}]] {
        rect m4 $xa $yplane $xb $ytop
        for {set y [expr {$yplane + 1.0}]} {$y < $ytopplane - 0.5} {set y [expr {$y + 8.0}]} {
            via3 [expr {($xa + $xb) / 2.0}] $y
        }
    }

    # c2 bottom plates merged with the ring units beside them, over the gaps, and
    # drawn on under the top via of the lower one
    foreach {ci ri cj rj} {3 1 4 1  3 1 3 0  1 2 0 2  2 3 2 4} {
        set xa [expr {$x0 + [lindex $colx $ci]}]
        set ya [expr {$y0 + [lindex $rowy $ri]}]
        set xb [expr {$x0 + [lindex $colx $cj]}]
        set yb [expr {$y0 + [lindex $rowy $rj]}]
        if {$ri == $rj} {
            rect m3 [expr {min($xa, $xb) + $mx}] [expr {$ya - $my}] [expr {max($xa, $xb) - $mx}] [expr {$ya + $my}]
        } else {
            rect m3 [expr {$xa - $mx}] [expr {min($ya, $yb) + $my}] [expr {$xa + $mx}] [expr {max($ya, $yb) - $my}]
        }
    }
    set x [expr {$x0 + [lindex $colx 3] - $mx}]
    set y [expr {$y0 + [lindex $rowy 1]}]
    rect m3 [expr {$xline(v1,gap) + 0.85}] [expr {$y - $my}] $x [expr {$y + $my}]

    # vref under det in the right gap, from its stub up to the ring, held 1.35 um
    # off the cint cap
    set x [expr {$x0 + [lindex $colx 3]}]
    set ya [expr {[tcl::mathfunc::min {*}[dict get $reach det,gap]] - 1.4}]
    set yb [expr {$y0 + [lindex $rowy 4] - $my}]
    rect m3 [expr {$xline(det,gap) - 1.6}] $ya [expr {$x + $capm_l + $inset(3,3) - 1.35}] $yb

    return [dict create lines $out spine $xspine gap [list $gap_l $gap_r] ytop $ytop ybot $ybot \
        vref $vref ring [expr {$y0 + [lindex $rowy 4]}]]
}

# via4 left of a top plate, tied to the plate edge by a metal4 tab
proc topvia {x y plate} {
    via4 $x $y
    rect m4 [expr {$x + 0.59}] [expr {$y - 0.59}] [expr {$plate + 0.05}] [expr {$y + 0.59}]
}

# bias block
# the pmos mirror and the bus copy hang on the vdd rail beside the tail copy pair,
# which stands on the vss rail, and the sink and bus diodes hang under that rail.
# the six mim units sit above with their bottom plates on vss, and the filter runs
# under them. every pin is on the left edge.

proc draw_bias {} {
    newcell readout_bias
    set unit {w 15.65 l 15.65}
    set width 44.5
    set colx [list [expr {$width - 27.755}] [expr {$width - 8.755}]]
    set rowy {8.325 25.675 43.025}
    set mx 8.755
    set my 8.025

    # upper row
    set parN {w 3 l 4 nf 2 topc 1 botc 0}
    set parP {w 4 l 8 nf 2 topc 0 botc 1}
    set parQ {w 4 l 8 nf 1 topc 0 botc 1}
    set szN [mos_size nfet_01v8 {*}$parN]
    set szP [mos_size pfet_01v8_lvt {*}$parP]
    set szQ [mos_size pfet_01v8_lvt {*}$parQ]
    set hyP [dict get $szP hy]
    set yvss [expr {-2 * $hyP - 1.2}]
    set xN [expr {0.5 + [dict get $szN hx]}]
    set xP [expr {$xN + [dict get $szN hx] + 1.5 + [dict get $szP hx]}]
    set xQ [expr {$xP + [dict get $szP hx] + 1.5 + [dict get $szQ hx]}]
    set gN [mos MN nfet_01v8 $xN [expr {$yvss + [dict get $szN hy]}] {*}$parN viagb 100]
    set gP [mos MP pfet_01v8_lvt $xP [expr {-$hyP}] {*}$parP viagt 100]
    set gQ [mos MQ pfet_01v8_lvt $xQ [expr {-$hyP}] {*}$parQ viagt 100]
    rect nwell [expr {$xP + [dict get $szP hx] - 0.6}] [expr {-2 * $hyP - 0.265}] \
        [expr {$xQ - [dict get $szQ hx] + 0.6}] 0.265

    # lower row: bus and sink diodes. their rings sit 0.8 um under those of the upper
    # row, since rings that share a line put their contacts too close.
    set parB {w 3 l 4 nf 1 topc 0 botc 1}
    set parS {w 0.5 l 20 nf 1 topc 0 botc 1}
    set szB [mos_size nfet_01v8 {*}$parB]
    set szS [mos_size nfet_01v8 {*}$parS]
    set xB [expr {0.5 + [dict get $szB hx]}]
    set xS [expr {$xB + [dict get $szB hx] + 1.5 + [dict get $szS hx]}]
    set ylow [expr {$yvss - 0.8}]
    set gB [mos MB nfet_01v8 $xB [expr {$ylow - [dict get $szB hy]}] {*}$parB viagt 100]
    set gS [mos MS nfet_01v8 $xS [expr {$ylow - [dict get $szS hy]}] {*}$parS viagt 100]
    set xright [expr {$xQ + [dict get $szQ hx]}]
    rect m1 0 -0.24 $width 0.24
    rect m1 0 [expr {$yvss - 0.24}] $xright [expr {$yvss + 0.24}]
    rect m1 0.5 [expr {$ylow - 0.115}] [expr {$xS + [dict get $szS hx]}] $yvss

    # sources to their rails, diodes to their gates
    set yn [rowy $gN]
    set yp [rowy $gP]
    set yb [rowy $gB]
    set ys [rowy $gS]
    foreach {g k y rail} [list $gN 1 $yn $yvss $gP 1 $yp 0 $gQ 1 $yp 0 $gB 1 $yb $yvss $gS 0 $ys $yvss] {
        set xk [sdx $g $k]
        rect m1 [expr {$xk - 0.115}] [expr {min($y, $rail)}] [expr {$xk + 0.115}] [expr {max($y, $rail)}]
    }
    gatebar $gN 1
    set ygp [gatebar $gP -1]
    gatebar $gQ -1
    gatebar $gB -1
    gatebar $gS -1
    tiegate $gN 0 1
    tiegate $gP 0 -1
    tiegate $gB 0 -1
    tiegate $gS 1 -1
    rect m1 $xP [expr {$ygp - 0.115}] $xQ [expr {$ygp + 0.115}]

    # mirror: copy drain to the pmos diode
    set xa [sdx $gN 2]
    set xb [sdx $gP 0]
    via1 $xa $yn
    via1 $xb $yp
    wire m2 0.4 $xa $yn $xb $yn
    wire m2 0.4 $xb $yn $xb $yp

    # filter under the units, its first end on vbs and its last on sink
    set seg 40.0
    set nseg 25
    set hxR [expr {(($nseg - 1) * 0.83 + 1.48) / 2.0}]
    set xR [expr {[lindex $colx 0] - $mx + 1.0 + $hxR}]
    set yR 25.0
    set pad [res_chain RF $xR $yR $seg $nseg]
    set x0 [expr {$xR - ($nseg - 1) * 0.83 / 2.0}]
    set xz [expr {$x0 + ($nseg - 1) * 0.83}]

    # sink: pmos copy drain, filter, and down past the rail to the sink diode
    set xc [sdx $gP 2]
    set xd [sdx $gS 1]
    via1 $xc $yp
    via1 $xd $ys
    via1 $xz [expr {$yR - $pad}]
    wire m2 0.4 $xc $yp $xz $yp
    wire m2 0.4 $xz [expr {$yR - $pad}] $xz $ys
    wire m2 0.4 $xd $ys $xz $ys

    # vb_bus: bus copy drain down to the bus diode, out on the left and up the
    # right side to its unit
    set xbus [expr {$width + 2.5}]
    set y2 [lindex $rowy 2]
    set xq [sdx $gQ 0]
    set xe [sdx $gB 0]
    via1 $xq $yp
    via1 $xe $yb
    wire m2 0.4 $xq $yp $xq $yb
    wire m2 0.4 0 $yb $xbus $yb
    wire m2 0.4 $xbus $yb $xbus $y2
    stack $xbus $y2 m2 m5

    # units: three on vbs in the first column, ibias, vbs and vb_bus up the second.
    # bottom plates are bridged on metal3.
    set xtop -9.19
    set plate_l -8.36
    foreach ci {0 1} {
        foreach ri {0 1 2} {
            set x [lindex $colx $ci]
            set y [lindex $rowy $ri]
            device CB$ci$ri cap_mim_m3_1 $x $y {*}$unit
            topvia [expr {$x + $xtop}] $y [expr {$x + $plate_l}]
            if {$ri < 2} {
                rect m3 [expr {$x - $mx}] [expr {$y + $my}] [expr {$x + $mx}] [expr {[lindex $rowy [expr {$ri + 1}]] - $my}]
            }
        }
    }
    foreach y $rowy {
        rect m3 [expr {[lindex $colx 0] + $mx}] [expr {$y - $my}] [expr {[lindex $colx 1] - $mx}] [expr {$y + $my}]
    }
    wire m5 1.6 $xbus $y2 [expr {[lindex $colx 1] + $xtop}] $y2

    # vbs on metal5: a trunk left of the first column, tracks to the second
    set xv [expr {[lindex $colx 0] + $xtop}]
    set yfirst [expr {$yR + $pad}]
    set xstack [expr {$xv - 2.05}]
    set ypin [expr {[lindex $rowy 2] + $my + 1.5}]
    wire m1 0.3 $x0 $yfirst $xstack $yfirst
    stack $xstack $yfirst m1 m5
    wire m5 1.6 $xstack $yfirst $xv $yfirst
    wire m5 1.6 $xv [lindex $rowy 0] $xv $ypin
    set y1 [lindex $rowy 1]
    wire m5 1.6 $xv $y1 [expr {[lindex $colx 1] + $xtop}] $y1
    stack $xv $ypin m3 m5
    wire m3 0.4 0 $ypin $xv $ypin

    # ibias: the tail diode on metal3 under the units, up the right side to the
    # bottom unit of the second column
    set y0 [lindex $rowy 0]
    set xib [expr {$width + 1.0}]
    set yib -1.5
    set xk [sdx $gN 0]
    via1 $xk $yn
    via2 $xk $yn
    wire m3 0.4 $xk $yn $xk $yib
    wire m3 0.4 0 $yib $xib $yib
    via2 $xib $yib
    wire m2 0.4 $xib $yib $xib $y0
    stack $xib $y0 m2 m5
    wire m5 1.6 [expr {[lindex $colx 1] + $xtop}] $y0 $xib $y0

    # vss: transistor rail up to the first unit
    set xt 2.8
    set yt [expr {$y0 - $my + 2.4}]
    via1 $xt $yvss
    wire m2 0.4 $xt $yvss $xt $yt
    via2 $xt $yt
    rect m3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {[lindex $colx 0] - $mx}] [expr {$yt + 0.3}]

    pin ibias m3 0 [expr {$yib - 0.2}] 0.5 [expr {$yib + 0.2}] 1
    pin vb_bus m2 0 [expr {$yb - 0.2}] 0.5 [expr {$yb + 0.2}] 2
    pin vbs m3 0 [expr {$ypin - 0.2}] 0.5 [expr {$ypin + 0.2}] 3
    pin vdd m1 0 -0.24 0.5 0.24 4
    pin vss m1 0 [expr {$yvss - 0.24}] 0.5 [expr {$yvss + 0.24}] 5
}

# pixel

# centre of a leaf pin in top-cell coordinates
proc pinxy {cell name x y {orient 0}} {
    lassign [leafpin $cell $name $x $y $orient] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# metal3 path through a list of points
proc path3 {args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        wire m3 0.4 {*}[lrange $args $i [expr {$i + 3}]]
    }
}

# label of an inner net, for probes after flat extraction
proc tag {name layer x y} {
    setbox $x $y $x $y
    label $name c $layer
}

proc draw_pixel {} {
    global pins rails
    set op [extent opamp]
    set casc [extent opamp_cascode]
    set bus [extent opamp_bus]
    newcell pixel
    set arr [draw_array 0 0]
    set line [dict get $arr lines]
    set xspine [dict get $arr spine]
    set ylow [dict get $arr ybot]
    set yhigh [dict get $arr ytop]

    # buffers below the array with the input of a3 under the spine, the integrator
    # above it upside down, the series resistor right of the array. vb and vbs pass
    # over the integrator and down the right side to the lines under the buffers.
    # a3's output leaves down a gap on its right, 2 um clear of both miller caps.
    set ypins -62.0
    set ypin [lindex $pins(opamp,inp) 4]
    set ypincasc [lindex $pins(opamp_cascode,inp) 4]
    set ypinbus [lindex $pins(opamp_bus,inp) 4]
    set xinp [lindex [pinxy opamp inp 0 0] 0]
    set xinn [lindex [pinxy opamp_cascode inn 0 0] 0]
    set xdet -12.24
    set x3 [expr {$xspine - $xinp}]
    set x4 [expr {$x3 + [lindex $bus 0] - 3.0 - [lindex $casc 2]}]
    set x2 [expr {$x3 + [lindex $bus 2] + 4.0 - [lindex $op 0]}]
    set x1 [expr {$xdet - $xinn}]
    set xa3o [expr {$x3 + [lindex $bus 2] + 2.0}]
    set ys -53.0
    set place_list [list \
        xa4 opamp_cascode $x4 [expr {$ypins - $ypincasc}] 0 \
        xa3 opamp_bus $x3 [expr {$ypins - $ypinbus}] 0 \
        xa2 opamp $x2 [expr {$ypins - $ypin}] 0 \
        xa1 opamp_cascode $x1 [expr {-$ypins + $ypincasc}] v \
        xs2 tgate [expr {$xspine + 0.27}] $ys 0 \
        xs3 tgate 1.0 $ys 0 \
        xs1 tgate 6.0 $ys 0 \
        xs4 tgate 16.5 $ys 0 \
        xsr tgate -8.0 50.0 0]
    foreach {inst cell x y orient} $place_list {
        place $inst $cell $x $y $orient
        set at($inst) [list $cell $x $y $orient]
    }
    foreach inst {xa1 xa2 xa3 xa4} {
        foreach name {inp inn out vb vbs} {
            lassign $at($inst) cell x y orient
            set p($inst,$name) [pinxy $cell $name $x $y $orient]
        }
    }
    foreach name {tail tail_drain sink_drain} {
        lassign $at(xa3) cell x y
        set p(xa3,$name) [pinxy $cell $name $x $y]
    }
    foreach inst {xa1 xa4} {
        lassign $at($inst) cell x y orient
        set p($inst,vcasc) [pinxy $cell vcasc $x $y $orient]
    }
    foreach inst {xa1 xa2 xa3 xa4 xs1 xs2 xs3 xs4 xsr} {
        foreach name {vdd vss} {
            lassign $at($inst) cell x y orient
            set rail($inst,$name) [lrange [leafpin $cell $name $x $y $orient] 1 end]
        }
    }

    # switch terminals, taken up to metal3 on the a and b wires
    foreach inst {xs1 xs2 xs3 xs4 xsr} {
        lassign $at($inst) cell x y
        set sa($inst) [list [expr {$x + 0.27}] [expr {$y + 0.6}]]
        set sb($inst) [list [expr {$x - 0.27}] [expr {$y + 1.8}]]
        stack {*}$sa($inst) m1 [expr {$inst eq "xs2" ? "m2" : "m3"}]
        stack {*}$sb($inst) m1 m3
    }

    # v2: the spine on down to s2, then on metal3 into a3 between its inverting
    # input and the guard beside its input trunk, all under the a3o plane
    lassign [dict get $arr gap] gap_l gap_r
    lassign $sb(xs2) bx by
    lassign $p(xa3,inp) ix iy
    lassign $p(xa3,inn) nx ny
    set yout -60.5
    set ya3 [expr {$iy + 0.5}]
    rect m4 [expr {$xspine - 0.6}] $ylow [expr {$xspine + 0.6}] [expr {$by - 0.16}]
    via3 $bx $by
    rect m4 $gap_l [expr {$by - 0.6}] $gap_r $ya3
    rect m4 $gap_l $ylow [expr {$xspine - 1.0}] [expr {$by - 0.6}]
    rect m4 [expr {$xspine + 1.0}] $ylow $gap_r [expr {$by - 0.6}]
    rect m3 [expr {$xspine - 1.9}] $ylow [expr {$xspine + 1.9}] [expr {$by + 0.65}]
    foreach x [list [expr {($gap_l + $xspine - 1.0) / 2.0}] [expr {($gap_r + $xspine + 1.0) / 2.0}]] {
        via3 $x [expr {$ylow - 0.6}]
        via3 $x [expr {$by + 1.2}]
    }
    wire m3 0.4 $bx $by $ix $iy
    tag v2 m3 $bx [expr {$by - 2.0}]
    foreach x [list [expr {2 * $ix - $nx}] $nx] {
        wire m3 0.4 $x $iy $x $by
    }
    foreach y [list [expr {$by - 3.0}] [expr {$by - 6.0}] [expr {$by - 8.5}]] {
        via3 $nx $y
    }

    # a4o: s2 on metal2 under v2, a4 output and inverting input
    lassign $sa(xs2) ax ay
    lassign $p(xa4,out) ox oy
    lassign $p(xa4,inn) nx ny
    wire m2 0.4 $ax $ay $ox $ay
    via2 $ox $ay
    path3 $ox $ay $ox $oy
    path3 $nx $ny $nx $yout $ox $yout
    tag a4o m3 $ox $yout

    # vh: the left line down to a4, the right one to s4
    set yvh -47.0
    set xvhl [dict get $line vh,left]
    set xvhr [dict get $line vh,right]
    foreach x [list $xvhl $xvhr] {
        wire m4 1.2 $x $ylow $x $yvh
        via3 $x $yvh
    }
    lassign $p(xa4,inp) ix iy
    path3 $xvhl $yvh $ix $yvh $ix $iy
    lassign $sb(xs4) bx by
    path3 $xvhr $yvh $bx $yvh $bx $by

    # vref under and beside the run to s4, up to the plane under the right line
    set xa [expr {$bx + 0.5}]
    set xb [expr {$xvhr + 3.3}]
    rect m2 [expr {$bx - 1.0}] [expr {$yvh - 1.7}] $xb [expr {$ylow - 0.9}]
    via2 [expr {$xvhr + 2.9}] [expr {$ylow - 1.2}]
    rect m3 $xa [expr {$yvh + 0.7}] $xb [expr {$ylow - 1.2}]
    rect m3 $xa [expr {$yvh - 1.25}] $xb [expr {$yvh - 0.55}]
    for {set x [expr {$xa + 0.5}]} {$x < $xb} {set x [expr {$x + 8.0}]} {
        via2 $x [expr {$yvh - 0.9}]
    }
    tag vh m3 $xvhr $yvh

    # vin below: the right line across to a column beside v1, then to s4 and a2
    set xvin [expr {[dict get $line v1,gap] + 3.0}]
    set xvinr [dict get $line vin,right]
    set yvin -49.5
    lassign $sa(xs4) ax ay
    wire m4 1.2 $xvinr $ylow $xvinr $yvin
    wire m4 1.2 $xvinr $yvin $xvin $yvin
    wire m4 1.2 $xvin $yvin $xvin -58.0
    path3 $ax $ay $xvin $ay
    via3 $xvin $ay
    via3 $xvin -58.0
    lassign $p(xa2,inp) ix iy
    path3 $xvin -58.0 $ix -58.0 $ix $iy
    tag vin m3 $ix -58.0

    # v1: s3 and s1 on one run to the array line
    set xv1 [dict get $line v1,gap]
    lassign $sb(xs3) bx by
    path3 $bx $by $xv1 $by
    wire m4 1.2 $xv1 $ylow $xv1 $by
    via3 $xv1 $by
    tag v1 m4 $xv1 [expr {$ylow - 1.0}]

    # a2o: a2 output and inverting input, up to the series resistor right of the
    # array. its sixteen segments make the 1 megohm of the four in the schematic,
    # with both ends at the bottom.
    lassign $p(xa2,out) ox oy
    lassign $p(xa2,inn) nx ny
    path3 $nx $ny $nx $yout $ox $yout $ox $oy
    tag a2o m3 $ox $yout
    set nseg 16
    set seg 62.5
    set xR [expr {$ox - ($nseg - 1) * 0.83 / 2.0}]
    set yR -17.75
    set pad [res_chain xr1 $xR $yR $seg $nseg 1]
    set yend [expr {$yR - $pad}]
    set xfirst [expr {$xR - ($nseg - 1) * 0.83 / 2.0}]
    stack $ox $yend m1 m3
    path3 $ox $yout $ox $yend

    # s1a: from the first end of the resistor to s1
    lassign $sa(xs1) ax ay
    stack $xfirst $yend m1 m3
    path3 $ax $ay $ax -56.0 $xfirst -56.0 $xfirst $yend
    tag s1a m3 $xfirst -56.0

    # a3o: a3 output and inverting input, and on down the gap to the switches
    lassign $p(xa3,out) ox oy
    lassign $p(xa3,inn) nx ny
    path3 $nx $ny $nx $yout $ox $yout $ox $oy
    wire m3 0.4 $ox $yout $xa3o $yout
    via3 $xa3o $yout
    tag a3o m3 $ox $yout

    # vh above: the two halves meet on a run over the array
    set yvhh 45.3
    join_lines [list $xvhl $xvhr] $yhigh $yvhh

    # det above: both lines onto one run, then up to the integrator and sr. det
    # turns to metal3 short of the integrator, to stay clear of its miller capacitor.
    set ydet 47.9
    set xdetl [dict get $line det,left]
    set xdetr [dict get $line det,gap]
    join_lines [list $xdetl $xdetr] $yhigh $ydet
    lassign $p(xa1,inn) nx ny
    set yturn [expr {$ny - 1.7}]
    via3 $xdet $ydet
    wire m4 1.2 $xdet $ydet $xdet $yturn
    via3 $xdet $yturn
    path3 $xdet $yturn $xdet $ny
    lassign $sb(xsr) bx by
    path3 $bx $by $xdet $by
    via3 $xdet $by

    # vin above: both lines onto one run under the integrator, its output and sr
    set yvinh 55.0
    set xvinl [dict get $line vin,left]
    join_lines [list $xvinl $xvinr] $yhigh $yvinh
    lassign $p(xa1,out) ox oy
    path3 $ox $yvinh $ox $oy
    lassign $sa(xsr) ax ay
    path3 $ax $ay [expr {$ax + 1.7}] $ay [expr {$ax + 1.7}] $yvinh

    # vref: the integrator's input down on metal2 under the array to the c2 plates
    # and the ring
    lassign $p(xa1,inp) rx ry
    via2 $rx $ry
    set ylast $ry
    foreach {x y} [dict get $arr vref] {
        wire m2 0.4 $rx $y $x $y
        set ylast [expr {min($ylast, $y)}]
    }
    wire m2 0.4 $rx $ry $rx $ylast
    via2 $rx [dict get $arr ring]

    # vref under and beside the vh and det runs, between them and the sr rails
    set xa [expr {$xvhl - 4.4}]
    set xb [expr {$xvhr + 3.5}]
    rect m2 $xa [expr {$yhigh - 2.7}] $xb [expr {$ydet + 0.95}]
    rect m3 $xvhl [expr {$yhigh - 2.0}] $xvhr [expr {$yvhh - 0.7}]
    rect m3 $xvhl [expr {$yvhh + 0.55}] $xvhr [expr {$ydet - 0.55}]
    rect m3 [expr {$xdetl - 1.15}] [expr {$ydet + 0.55}] [expr {$xdetr + 1.15}] [expr {$ydet + 1.3}]
    foreach x [list [expr {$xdetl - 0.9}] [expr {$xdetr + 0.9}]] {
        rect m3 [expr {$x - 0.25}] [expr {$ydet - 0.6}] [expr {$x + 0.25}] [expr {$ydet + 0.6}]
    }
    for {set x [expr {$xvhl + 0.5}]} {$x < $xvhr} {set x [expr {$x + 8.0}]} {
        via2 $x [expr {($yvhh + $ydet) / 2.0}]
    }

    # vcasc of a1 beside the integrator's input, and of a4 on down the left gap
    # under the a3o plane, then across above the switch row
    lassign $p(xa1,vcasc) cx cy
    set yc [expr {$ry - 1.4}]
    via2 $cx $cy
    wire m2 0.4 $cx $cy $cx $yc
    wire m2 0.4 $cx $yc $rx $yc
    lassign $p(xa4,vcasc) cx cy
    set yc [expr {$ylow - 1.6}]
    wire m2 0.4 $rx $ylast $rx $yc
    wire m2 0.4 $rx $yc $cx $yc
    wire m2 0.4 $cx $yc $cx $cy
    via2 $cx $cy

    # supplies: switch rails along their row and one metal1 line over the buffers'
    # top rails, all out to metal2 down the left side
    set xvdd -64.0
    set xvss -63.0
    foreach net {vdd vss} {
        lassign $rail(xs2,$net) x1 y1 x2 y2
        lassign $rail(xs4,$net) x3r y3 x4r y4
        rect m1 [expr {($net eq "vdd" ? $xvdd : $xvss) - 0.3}] $y1 $x4r $y2
        set yrow($net) [expr {($y1 + $y2) / 2.0}]
    }
    lassign $rail(xa2,vdd) x1 y1 x2 y2
    set yvdd [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$xvdd - 0.3}] $y1 $x2 $y2
    via1 $xvdd $yrow(vdd)
    via1 $xvss $yrow(vss)

    # right edge: the vb and vbs lines down the right side
    set xrvbs [expr {[lindex $at(xa2) 1] + [lindex $op 2] + 1.5}]
    set xrib [expr {$xrvbs + 1.0}]
    set xright [expr {$xrib + 0.2}]

    # vss line under the buffers on the bottom rail of a3, joined to the others
    lassign $rail(xa3,vss) x1 y1 x2 y2
    set ybus [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$xvss - 0.3}] [expr {$ybus - 0.24}] $xright [expr {$ybus + 0.24}]
    foreach inst {xa4 xa2} {
        lassign $rail($inst,vss) x1 y1 x2 y2
        rect m1 $x1 $ybus [expr {$x1 + 0.48}] $y2
    }

    # integrator and sr supplies down the left side
    lassign $rail(xa1,vdd) x1 y1 x2 y2
    set ya1vdd [expr {($y1 + $y2) / 2.0}]
    rect m1 [expr {$xvdd - 0.3}] $y1 $x2 $y2
    lassign $rail(xa1,vss) x1 y1 x2 y2
    rect m1 [expr {$xvss - 0.3}] $y1 $x2 $y2
    set ya1vss [expr {($y1 + $y2) / 2.0}]
    foreach net {vdd vss} {
        lassign $rail(xsr,$net) x1 y1 x2 y2
        rect m1 [expr {($net eq "vdd" ? $xvdd : $xvss) - 0.3}] $y1 $x2 $y2
        set ysr($net) [expr {($y1 + $y2) / 2.0}]
    }
    foreach {x ya yb ymid} [list $xvdd $ya1vdd $yvdd $ysr(vdd) $xvss $ya1vss $ybus $ysr(vss)] {
        via1 $x $ya
        via1 $x $yb
        via1 $x $ymid
        wire m2 0.4 $x $ya $x $yb
    }

    # lines under the buffers, edge to edge: vb_bus and vbs on metal2, vb on
    # metal3, then sel and phi_2 on metal2 over the switches of a3 and the row
    set yvbbus [expr {[lindex $p(xa3,vb) 1] - 1.2}]
    set ybvbs [expr {$yvbbus - 1.0}]
    set ybib [expr {$ybvbs - 1.0}]
    set ysel [expr {$ybib - 1.0}]
    set yphi2 [expr {$ysel - 1.0}]
    set xleft [expr {$xvdd - 0.3}]
    foreach {layer y} [list m2 $yvbbus m2 $ybvbs m3 $ybib m2 $ysel m2 $yphi2] {
        wire $layer 0.4 [expr {$xleft + 0.2}] $y [expr {$xright - 0.2}] $y
    }

    # vb and vbs: over the integrator, down the right side, under the buffers
    lassign $p(xa1,vb) bx by
    set ytib [expr {$by + 2.0}]
    set ytvbs [expr {$by + 1.0}]
    path3 $bx $by $bx $ytib $xrib $ytib $xrib $ybib
    lassign $p(xa1,vbs) sx sy
    path3 $sx $sy $sx $ytvbs $xrvbs $ytvbs $xrvbs $ybvbs
    via2 $xrvbs $ybvbs
    foreach inst {xa4 xa3 xa2} {
        lassign $p($inst,vb) bx by
        if {$inst eq "xa3"} {
            path3 $bx $by $bx $yvbbus
            via2 $bx $yvbbus
        } else {
            path3 $bx $by $bx $ybib
        }
        lassign $p($inst,vbs) sx sy
        path3 $sx $sy $sx $ybvbs
        via2 $sx $ybvbs
    }

    # switches of a3 and the row, upside down under the lines. a3's tail, drains
    # and output come down on metal4 across the lines, and each group of switches
    # joins its two nets on metal3 at two heights.
    set yt [expr {$yphi2 - 1.6}]
    lassign $p(xa3,tail) xtail
    lassign $p(xa3,tail_drain) xtdrain
    lassign $p(xa3,sink_drain) xsdrain
    set t1 [expr {$xtdrain + 2.0}]
    set t2 [expr {$t1 + 5.0}]
    set u2 [expr {$xsdrain - 3.0}]
    set u1 [expr {$u2 - 5.0}]
    set r [expr {$xa3o + 1.5}]
    foreach {inst x phi} [list xa3tail_sel $t1 sel xa3tail_phi2 $t2 phi2 \
            xa3sink_sel $u1 sel xa3sink_phi2 $u2 phi2 xrow $r sel] {
        place $inst tgate $x $yt v
        stack [expr {$x + 0.27}] [expr {$yt - 0.6}] m1 m3
        stack [expr {$x - 0.27}] [expr {$yt - 1.8}] m1 m3
        set xphi [expr {$x + 0.65}]
        set yline [expr {$phi eq "sel" ? $ysel : $yphi2}]
        via2 $xphi [expr {$yt + 0.595}]
        wire m3 0.4 $xphi [expr {$yt + 0.595}] $xphi $yline
        via2 $xphi $yline
    }
    set ya [expr {$yt - 0.6}]
    set yb [expr {$yt - 1.8}]
    path3 [expr {$t1 + 0.27}] $ya $xtail $ya
    path3 $xtdrain $yb [expr {$t2 - 0.27}] $yb
    path3 [expr {$u1 + 0.27}] $ya $xsdrain $ya
    path3 [expr {$u1 - 0.27}] $yb [expr {$r - 0.27}] $yb
    foreach {x y net} [list $xtail $ya a3tail $xtdrain $yb a3tail_drain $xsdrain $ya a3sink_drain] {
        lassign $p(xa3,[string range $net 2 end]) xp yp
        via3 $xp $yp
        wire m4 0.6 $xp $yp $x $y
        via3 $x $y
        tag $net m4 $x [expr {$yp - 2.0}]
    }
    wire m4 0.6 $xa3o $yout $xa3o $yb
    via3 $xa3o $yb
    tag a3o m4 $xa3o $ybus

    # col: the row switch's far side straight down to the bottom edge
    set xcol [expr {$r + 0.27}]
    set ybottom [expr {$yt - 4.05}]
    centred $xcol $ya 0.6 0.6
    paint m3
    via3 $xcol $ya
    wire m4 0.6 $xcol $ya $xcol $ybottom

    # switch rails: vss up to a3's bottom rail, vdd from the left side
    set xs_l [expr {$t1 - 0.8}]
    set xs_r [expr {$r + 2.3}]
    rect m1 $xs_l [expr {$yt + 1.07}] $xs_r [expr {$yt + 1.55}]
    rect m1 [expr {$xtail + 1.76}] [expr {$yt + 1.3}] [expr {$xtail + 2.24}] $ybus
    set yvddt [expr {$yt - 3.49}]
    set rails(vdd) $yvddt
    set rails(vss) $ybus
    rect m1 $xleft [expr {$yvddt - 0.24}] $xright [expr {$yvddt + 0.24}]
    rect m1 [expr {$xvdd - 0.24}] $yvddt [expr {$xvdd + 0.24}] $yvdd

    # phi_2 of s2 down the gap left of a3 to its line
    set xphi2 [expr {$x4 + [lindex $casc 2] + 1.8}]
    lassign [pinxy tgate phi {*}[lrange $at(xs2) 1 2]] px py
    wire m2 0.26 $px $py $xphi2 $py
    stack $xphi2 $py m2 m4
    wire m4 0.6 $xphi2 $py $xphi2 $yphi2
    stack $xphi2 $yphi2 m2 m4

    # ports: shared lines on the edges, the rest on the leaf pins
    set order 1
    foreach {name inst leafpin} {
        vdd {} {}  vss {} {}  det {} {}  vref xa1 inp  vl {} {}  vb {} {}  vbs {} {}
        vb_bus {} {}  phi_r xsr phi  phi_1 xs1 phi  phi_2 {} {}  phi_3 xs3 phi
        phi_4 xs4 phi  sel {} {}  col {} {}
    } {
        set edge [expr {$xright - 0.5}]
        switch $name {
            vdd {
                pin vdd m2 [expr {$xvdd - 0.2}] $yvdd [expr {$xvdd + 0.2}] [expr {$yvdd + 1.0}] $order
            }
            vss {
                pin vss m2 [expr {$xvss - 0.2}] [expr {$ybus + 0.3}] [expr {$xvss + 0.2}] [expr {$ybus + 1.3}] $order
            }
            det {
                set ytop [expr {$ydet + 1.5}]
                pin det m4 [expr {$xdet - 0.6}] [expr {$ytop - 1.2}] [expr {$xdet + 0.6}] $ytop $order
            }
            vl {
                lassign $sa(xs3) ax ay
                pin vl m3 [expr {$ax - 0.3}] [expr {$ay - 0.3}] [expr {$ax + 0.3}] [expr {$ay + 0.3}] $order
            }
            vb { pin vb m3 $edge [expr {$ybib - 0.2}] [expr {$xright - 0.2}] [expr {$ybib + 0.2}] $order }
            vbs { pin vbs m2 $edge [expr {$ybvbs - 0.2}] [expr {$xright - 0.2}] [expr {$ybvbs + 0.2}] $order }
            vb_bus { pin vb_bus m2 $edge [expr {$yvbbus - 0.2}] [expr {$xright - 0.2}] [expr {$yvbbus + 0.2}] $order }
            phi_2 { pin phi_2 m2 $edge [expr {$yphi2 - 0.2}] [expr {$xright - 0.2}] [expr {$yphi2 + 0.2}] $order }
            sel { pin sel m2 $edge [expr {$ysel - 0.2}] [expr {$xright - 0.2}] [expr {$ysel + 0.2}] $order }
            col { pin col m4 [expr {$xcol - 0.3}] $ybottom [expr {$xcol + 0.3}] [expr {$ybottom + 0.6}] $order }
            default {
                lassign $at($inst) cell x y orient
                pin $name {*}[leafpin $cell $leafpin $x $y $orient] $order
            }
        }
        incr order
    }
}

# readout cell: the pixel with its bias on the right, sel tied to vdd and col as
# out. the pixel's lines meet the bias pins on metal3 runs and metal2 columns in
# the channel between them.

proc draw_top {} {
    global pins rails
    lassign [extent pixel] px1 py1 px2 py2
    lassign [extent readout_bias] bx1 by1 bx2 by2
    newcell readout_cell
    place xpixel pixel 0 0
    set xb [expr {$px2 + 8.0 - $bx1}]
    set yb [expr {$py1 - $by1}]
    place xbias readout_bias $xb $yb

    # pixel edge, bias edge, channel column and the layer at each end, per net
    set xe [expr {$px2 + 0.5}]
    set xbe [expr {$xb + 0.25}]
    set runs {
        vss    vss 1 m1 vss    m1
        vb_bus vb_bus 2 m2 vb_bus m2
        vbs    vbs 3 m2 vbs    m3
        vb     vb 4 m3 ibias  m3
        vdd    sel 5 m2 {}     {}
        vdd    vdd 5 m1 vdd    m1
    }
    foreach {net ppin column player bpin blayer} $runs {
        if {$player eq "m1"} {
            set yp $rails($ppin)
        } else {
            lassign [pinxy pixel $ppin 0 0] x yp
        }
        set xc [expr {$px2 + 1.0 * $column + 1.0}]
        wire $player 0.4 [expr {$px2 - 0.4}] $yp $xe $yp
        stack $xe $yp $player m3
        wire m3 0.4 $xe $yp $xc $yp
        via2 $xc $yp
        if {$bpin ne ""} {
            lassign [pinxy readout_bias $bpin $xb $yb] x ybp
            wire m2 0.4 $xc $yp $xc $ybp
            via2 $xc $ybp
            wire m3 0.4 $xc $ybp $xbe $ybp
            stack $xbe $ybp $blayer m3
        }
    }

    set order 1
    foreach {name cell leafpin} {
        vdd pixel vdd  vss pixel vss  det pixel det  vref pixel vref  vl pixel vl
        ibias readout_bias ibias  phi_r pixel phi_r  phi_1 pixel phi_1  phi_2 pixel phi_2
        phi_3 pixel phi_3  phi_4 pixel phi_4  out pixel col
    } {
        if {$cell eq "pixel"} {
            pin $name {*}[leafpin pixel $leafpin 0 0] $order
        } else {
            pin $name {*}[leafpin readout_bias $leafpin $xb $yb] $order
        }
        incr order
    }
}

draw_tgate
writegds tgate
draw_opamp opamp mirror_w 16 mirror_l 2 mirror_nf 2 tail_n 3 m7_w 32 m7_nf 8 \
    sink_n 5 rz_l 140 rz_segments 7 cc_w 38.5 cc_l 38.5
writegds opamp
draw_opamp opamp_bus mirror_w 6 mirror_l 4 mirror_nf 1 tail_n 8 tail_rows 2 m7_w 16 m7_nf 4 \
    sink_n 12 rz_l 54 rz_segments 3 cc_w 36 cc_l 36 follower 1 split 1
writegds opamp_bus
draw_bias
writegds readout_bias
draw_opamp opamp_cascode mirror_w 16 mirror_l 2 mirror_nf 2 tail_n 3 m7_w 32 m7_nf 8 \
    sink_n 5 rz_l 140 rz_segments 7 cc_w 38.5 cc_l 38.5 \
    pair_type nfet_01v8 pair_w 20 pair_l 2 pair_nf 2 cascode 1
writegds opamp_cascode
draw_pixel
writegds pixel
draw_top
writegds readout_cell

quit -noprompt
