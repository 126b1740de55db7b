# run from the project root; writes build/layout/vga_chain.gds

set stage_k {1 0.7 0.5 0.5}

# triode of the gain element: width per unit of k, length, fingers
set stage_triode_w {16 17 20.5 20.5}
set stage_triode_l {0.5 0.55 0.6 0.6}
set triode_fingers 4
set stage_nsink {12 10 10 10}
# follower and follower source copies of each stage (mf in the schematic)
set stage_follower_m {1 1 4 4}
set rlen 11.5

# STAGES=1 draws stage 1 alone for a quick DRC
set stage_count 4
if {[info exists env(STAGES)]} {set stage_count $env(STAGES)}

file mkdir build/layout
cd build/layout
load vga_chain
snap internal

# row heights (um), top half; the bottom half is the mirror image
set y_nfet 15.0
set y_pfet 30.0
set y_loop 19.5

# tracks, as offsets from the row centre
array set track {
    axis,fp 0.78 axis,tail 0.26 axis,vss -0.26 axis,fn -0.78
    nfet,d 0.26 nfet,g -0.26 nfet,vss -0.78
    pfet,vdd -1.75 pfet,f -1.05 pfet,g -0.35 pfet,d 0.35 pfet,out 1.05 pfet,vss 1.75
    loop,vdd 0.78 loop,share 0.26 loop,sense -0.26 loop,sink -0.78
}

# gate tracks, absolute for the top half
set y_inp 6.72
set y_vbn 6.2
set y_sink 22.1
set y_vtri 22.62
set y_gcm 13.5
set y_dcm 12.98
set y_vbp 36.0
set y_vcp 36.52
set y_vbr 37.04
set y_vdd 39.2
set y_vss 42.2

proc fmt {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc at {x y w h} {
    box values [fmt [expr {$x - $w / 2.0}]] [fmt [expr {$y - $h / 2.0}]] \
        [fmt [expr {$x + $w / 2.0}]] [fmt [expr {$y + $h / 2.0}]]
}

proc via1 {x y} {at $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {at $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {at $x $y 0.32 0.32; sky130::via3_draw}
proc m3v {x y1 y2} {rect metal3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2}

# m2 tracks are collected by net and height, then painted once
proc use {net y x} {
    global wire
    set key [list $net [format %.3f $y]]
    lappend wire($key) $x
}

proc paint_tracks {} {
    global wire
    foreach key [array names wire] {
        lassign $key net y
        set xs [lsort -real $wire($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.19}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.19}]
    }
}

# m3 drop from one track to another, with its vias
proc drop {net x y1 y2 {net2 {}}} {
    if {$net2 eq {}} {set net2 $net}
    via2 $x $y1
    via2 $x $y2
    m3v $x $y1 $y2
    use $net $y1 $x
    use $net2 $y2 $x
}

# geometry of a generated cell, read back from its own file
proc shape {def} {
    writeall force $def
    set f [open $def.mag]
    set text [read $f]
    close $f
    set layer {}
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend result $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set result fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    return $result
}

# generated cell with its own origin on x y
proc place {name model params x y} {
    global dev
    set p [sky130::${model}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    set geometry [shape [instance list celldef $name]]
    lassign [dict get $geometry fixed] fx0 fy0
    lassign [instance list abutment $name] ax ay
    select cell $name
    move [fmt [expr {$x + $fx0 - $ax * 0.005}]] [fmt [expr {$y + $fy0 - $ay * 0.005}]]
    select clear
    set dev($name,origin) [list $x $y]
    return $geometry
}

proc absolute {name px py} {
    global dev
    lassign $dev($name,origin) ox oy
    return [list [expr {$ox + $px}] [expr {$oy + $py}]]
}

# transistor with its guard ring starting at x and its diffusion centred on y;
# side 1 puts the gate contacts above, -1 below; the ring carries metal on
# its sides; returns the right edge of the ring
proc mos {name model w l nf x y side} {
    global dev
    set params [list w $w l $l nf $nf guard 1 viagl 100 viagr 100]
    if {$side > 0} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    # fingers shorter than 0.26 um get a wider pitch, so every finger
    # takes its contact on the same side
    if {$l < 0.26 && $nf > 1} {lappend params min_effl 0.26 min_allc 0}
    set geometry [place $name $model $params 0 0]
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $geometry $layer]} {set contacts [dict get $geometry $layer]}
    }
    set columns {}
    set ylo 1e9
    set yhi -1e9
    foreach r $contacts {
        lassign $r a b c d
        lappend columns [expr {($a + $c) / 2.0}]
        set ylo [expr {min($ylo, $b)}]
        set yhi [expr {max($yhi, $d)}]
    }
    lassign [dict get $geometry fixed] fx0 fy0 fx1 fy1
    set dx [expr {$x - $fx0}]
    set dy [expr {$y - ($ylo + $yhi) / 2.0}]
    select cell $name
    move [fmt $dx] [fmt $dy]
    select clear
    set dev($name,origin) [list $dx $dy]
    set dev($name,columns) {}
    foreach c [lsort -real $columns] {
        lappend dev($name,columns) [expr {$c + $dx}]
    }
    set dev($name,pads) {}
    foreach r [dict get $geometry polycont] {
        lassign $r a b c d
        lappend dev($name,pads) [absolute $name [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] \
            [expr {$c - $a}]
    }
    set dev($name,ring) [list [expr {$fx0 + $dx}] [expr {$fy0 + $dy}] [expr {$fx1 + $dx}] [expr {$fy1 + $dy}]]
    set dev($name,y) $y
    return [expr {$fx1 + $dx}]
}

# two pmos rings in one well: fill the gap between their wells
proc join_wells {a b} {
    global dev
    lassign $dev($a,ring) ax0 ay0 ax1 ay1
    lassign $dev($b,ring) bx0 by0 bx1 by1
    rect nwell $ax1 [expr {max($ay0, $by0) - 0.265}] $bx0 [expr {min($ay1, $by1) + 0.265}]
}

# source and drain columns onto their tracks, drain first from the left
proc sd {name dnet dy snet sy} {
    global dev
    set dev($name,nets) {}
    # a dummy's columns are strapped on metal 1 and take a single via
    if {$dnet eq $snet} {
        set xs $dev($name,columns)
        rect metal1 [lindex $xs 0] [expr {$dy - 0.13}] [lindex $xs end] [expr {$dy + 0.13}]
        via1 [lindex $xs 0] $dy
        use $dnet $dy [lindex $xs 0]
        foreach x $xs {lappend dev($name,nets) $dnet}
        return
    }
    set i 0
    foreach x $dev($name,columns) {
        if {$i % 2 == 0} {
            lassign [list $dnet $dy] net y
        } else {
            lassign [list $snet $sy] net y
        }
        via1 $x $y
        use $net $y $x
        lappend dev($name,nets) $net
        incr i
    }
}

# body: guard ring onto a track on both sides; where the next column is
# on the same net, a metal 1 bridge to it takes the place of a via
proc tie {name net y} {
    global dev
    lassign $dev($name,ring) x0 y0 x1 y1
    foreach x [list $x0 $x1] column [list [lindex $dev($name,columns) 0] [lindex $dev($name,columns) end]] \
            side [list [lindex $dev($name,nets) 0] [lindex $dev($name,nets) end]] {
        if {$side eq $net} {
            rect metal1 $x [expr {$y - 0.13}] $column [expr {$y + 0.13}]
        } else {
            via1 $x $y
            use $net $y $x
        }
    }
}

# gate bar over the contacts, then up or down on metal 3 to a track;
# the via sits mid-bar, or over the first finger where a line passes
proc gate {name net y {end 0}} {
    global dev
    set xs {}
    foreach {point width} $dev($name,pads) {
        lassign $point px py
        lappend xs [expr {$px - $width / 2.0 - 0.06}] [expr {$px + $width / 2.0 + 0.06}]
    }
    set xs [lsort -real $xs]
    rect metal1 [lindex $xs 0] [expr {$py - 0.115}] [lindex $xs end] [expr {$py + 0.115}]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    if {$end} {set x [lindex $dev($name,pads) 0 0]}
    via1 $x $py
    via2 $x $py
    via2 $x $y
    m3v $x $py $y
    use $net $y $x
}

# high-resistance poly resistor standing upright; returns its end contacts,
# lower one first
proc resistor {name w l x y} {
    global dev
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set geometry [place $name $model [list l $l guard 1] $x $y]
    set ends {}
    foreach r [dict get $geometry xpolycontact] {
        lassign $r a b c d
        lappend ends [absolute $name [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
    lassign [dict get $geometry fixed] fx0 fy0 fx1 fy1
    set dev($name,ring) [concat [absolute $name $fx0 $fy0] [absolute $name $fx1 $fy1]]
    return [lsort -real -index 1 $ends]
}

# resistor end up or down to a track, on metal 2 when the track is close
proc end_to {point net y {dx 0}} {
    lassign $point x py
    set x [expr {$x + $dx}]
    via1 $x $py
    if {abs($py - $y) < 1.0} {
        rect metal2 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
        use $net $y $x
    } else {
        drop $net $x $py $y
    }
}

proc label_port {net layer x y} {
    at $x $y 0.3 0.3
    label $net FreeSans 0.3um 0 0 0 c $layer
    port make
}

set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt

# isolated p-well in deep n-well around a triode, its ring to vdd
proc pocket {name s vdd vdd_y} {
    global dev
    lassign $dev($name,ring) x0 y0 x1 y1
    set m 1.7
    box values [fmt [expr {$x0 - $m}]] [fmt [expr {$y0 - $m}]] [fmt [expr {$x1 + $m}]] [fmt [expr {$y1 + $m}]]
    sky130::deep_nwell_draw
    set tap_x [expr {$x0 - $m + 0.7}]
    set tap_y [expr {$s > 0 ? $y1 + $m + 0.03 : $y0 - $m - 0.03}]
    at $tap_x $tap_y 0.17 0.17
    sky130::mcon_draw
    via1 $tap_x $tap_y
    drop $vdd $tap_x $tap_y $vdd_y
}

# one half of a stage: fold, cascode, load, triode, element, follower;
# s is 1 for the top half and -1 for its mirror; returns the right edge
proc half {i k nsink x0 s side} {
    global pmos pmos_lvt nmos nmos_lvt track y_nfet y_pfet y_sink y_vtri \
        y_vbp y_vcp y_vbr y_vdd stage_triode_w stage_triode_l triode_fingers rlen dev \
        stage_follower_m
    set n [expr {$s * $y_nfet}]
    set p [expr {$s * $y_pfet}]
    foreach key {d g vss} {set tn($key) [expr {$n + $s * $track(nfet,$key)}]}
    foreach key {vdd f g d out vss} {set tp($key) [expr {$p + $s * $track(pfet,$key)}]}
    set f f$side$i
    set g g$side$i
    set d d$side$i
    set out out$side$i
    set vdd vdd$i
    set vss vss$i

    # pmos row, each gap wide enough for two wells
    set x [expr {$x0 + 5.0}]
    set mf [lindex $stage_follower_m [expr {$i - 1}]]
    foreach {role model w l nf} [list \
            fold $pmos 10 1 8 casc $pmos_lvt 10 0.5 4 lsrc $pmos 10 1 4 \
            foll $pmos_lvt 8 0.35 [expr {2 * $mf}] fsrc $pmos 10 1 [expr {2 * $mf}]] {
        set x [expr {[mos x${i}_$role$side $model [expr {$w * $k}] $l $nf $x $p $s] + 2.0}]
    }
    set right $x
    sd x${i}_fold$side $f $tp(f) $vdd $tp(vdd)
    tie x${i}_fold$side $vdd $tp(vdd)
    gate x${i}_fold$side vbp [expr {$s * $y_vbp}]
    sd x${i}_casc$side $g $tp(g) $f $tp(f)
    tie x${i}_casc$side $f $tp(f)
    gate x${i}_casc$side vcp [expr {$s * $y_vcp}]
    sd x${i}_lsrc$side $d $tp(d) $vdd $tp(vdd)
    tie x${i}_lsrc$side $vdd $tp(vdd)
    gate x${i}_lsrc$side vbp [expr {$s * $y_vbp}]
    sd x${i}_foll$side $vss $tp(vss) $out $tp(out)
    tie x${i}_foll$side $out $tp(out)
    gate x${i}_foll$side $d $tp(d)
    sd x${i}_fsrc$side $out $tp(out) $vdd $tp(vdd)
    tie x${i}_fsrc$side $vdd $tp(vdd)
    gate x${i}_fsrc$side vbr [expr {$s * $y_vbr}]

    # vdd down from the rail between the wells
    foreach role {lsrc fsrc} {
        set x [expr {[lindex $dev(x${i}_${role}$side,ring) 2] + 1.0}]
        via2 $x $tp(vdd)
        use $vdd $tp(vdd) $x
        m3v $x $tp(vdd) [expr {$s * $y_vdd}]
        via3 $x [expr {$s * $y_vdd}]
    }

    # nmos row: sink, then the load halves round the triode pocket
    set x [expr {$x0 + 5.0}]
    set x [expr {[mos x${i}_sink$side $nmos [expr {$nsink * $k}] 1 2 $x $n $s] + 0.7}]
    set wl [expr {12.5 * $k}]
    set x [expr {[mos x${i}_loada$side $nmos_lvt $wl 0.25 2 $x $n $s] + 3.1}]
    set triode_w [expr {[lindex $stage_triode_w [expr {$i - 1}]] * $k / $triode_fingers}]
    set triode_l [lindex $stage_triode_l [expr {$i - 1}]]
    set x [expr {[mos x${i}_tri$side $nmos $triode_w $triode_l $triode_fingers $x $n $s] + 3.1}]
    set x [mos x${i}_loadb$side $nmos_lvt $wl 0.25 2 $x $n $s]
    set right [expr {max($right, $x + 0.7)}]

    sd x${i}_sink$side $g $tn(g) $vss $tn(vss)
    tie x${i}_sink$side $vss $tn(vss)
    gate x${i}_sink$side sink$i [expr {$s * $y_sink}]
    foreach role {loada loadb} {
        sd x${i}_$role$side $d $tn(d) $vss $tn(vss)
        tie x${i}_$role$side $vss $tn(vss)
        gate x${i}_$role$side $g $tn(g)
    }
    sd x${i}_tri$side $d $tn(d) $g $tn(g)
    tie x${i}_tri$side $g $tn(g)
    gate x${i}_tri$side vtri [expr {$s * $y_vtri}] 1
    pocket x${i}_tri$side $s $vdd $tp(vdd)

    # fold node straight down to the pair between fold source and cascode;
    # load gate and load drain through the channel
    drop $f [expr {[lindex $dev(x${i}_fold$side,ring) 2] + 1.5}] [expr {$s * 0.78}] $tp(f)
    drop $g [expr {$x0 + 2.1}] $tn(g) $tp(g)
    drop $d [expr {$x0 + 2.9}] $tn(d) $tp(d)
    return $right
}

# one stage from x0; returns its right edge
proc stage {i k nsink x0} {
    global nmos nmos_lvt pmos pmos_lvt track y_inp y_vbn y_sink y_gcm y_dcm \
        y_loop y_vbp y_vdd y_vss y_nfet y_pfet rlen dev
    set vss vss$i
    set x_right [half $i $k $nsink $x0 1 p]
    set x_right [expr {max($x_right, [half $i $k $nsink $x0 -1 n])}]

    # axis row: the pair as dummy A B B A dummy, then the tail
    set x [expr {$x0 + 5.0}]
    foreach {role nf side} {dl 1 1 a1 4 1 b1 4 -1 b2 4 -1 a2 4 1 dr 1 1} {
        set x [expr {[mos x${i}_$role $nmos_lvt [expr {5 * $k}] 0.15 $nf $x 0 $side] + 0.7}]
    }
    set x [expr {[mos x${i}_tail $nmos [expr {10 * $k}] 1 4 $x 0 1] + 0.7}]
    sd x${i}_tail tail$i $track(axis,tail) $vss $track(axis,vss)
    tie x${i}_tail $vss $track(axis,vss)
    gate x${i}_tail vbn $y_vbn
    foreach role {dl dr} {
        sd x${i}_$role $vss $track(axis,vss) $vss $track(axis,vss)
        tie x${i}_$role $vss $track(axis,vss)
        gate x${i}_$role $vss $track(axis,vss)
    }
    foreach role {a1 a2} {
        sd x${i}_$role fp$i $track(axis,fp) tail$i $track(axis,tail)
        tie x${i}_$role $vss $track(axis,vss)
        gate x${i}_$role inp$i $y_inp
    }
    foreach role {b1 b2} {
        sd x${i}_$role fn$i $track(axis,fn) tail$i $track(axis,tail)
        tie x${i}_$role $vss $track(axis,vss)
        gate x${i}_$role inn$i [expr {-$y_inp}]
    }
    set x_right [expr {max($x_right, $x)}]

    # channel: inputs from the stage before, vss through every row
    set yo [expr {$y_pfet + $track(pfet,out)}]
    drop inp$i [expr {$x0 + 0.5}] $y_inp $yo outp[expr {$i - 1}]
    drop inn$i [expr {$x0 + 0.5}] [expr {-$y_inp}] [expr {-$yo}] outn[expr {$i - 1}]
    set xv [expr {$x0 + 3.7}]
    set yv [expr {$y_pfet + $track(pfet,vss)}]
    set yn [expr {$y_nfet + $track(nfet,vss)}]
    m3v $xv [expr {-$y_vss}] $y_vss
    foreach y [list $yv $yn $track(axis,vss) [expr {-$yn}] [expr {-$yv}]] {
        via2 $xv $y
        use $vss $y $xv
    }
    via3 $xv $y_vss
    via3 $xv [expr {-$y_vss}]

    # gain resistors, one above and one below the axis; the inner end takes
    # the load gate, the outer end the load drain
    set x [expr {$x_right + 2.5}]
    set len [format %.2f [expr {$rlen / $k}]]
    set tpg [expr {$y_nfet + $track(nfet,g)}]
    set tpd [expr {$y_nfet + $track(nfet,d)}]
    foreach s {1 -1} side {p n} {
        set ends [resistor x${i}_r$side 1.41 $len $x 0]
        lassign $dev(x${i}_r$side,ring) rx0 ry0 rx1 ry1
        set dy [expr {$s * (0.6 + ($ry1 - $ry0) / 2.0)}]
        select cell x${i}_r$side
        move 0um [fmt $dy]
        select clear
        set inner [lindex $ends [expr {$s > 0 ? 0 : 1}]]
        set outer [lindex $ends [expr {$s > 0 ? 1 : 0}]]
        lset inner 1 [expr {[lindex $inner 1] + $dy}]
        lset outer 1 [expr {[lindex $outer 1] + $dy}]
        end_to $inner g$side$i [expr {$s * $tpg}] -0.35
        end_to $outer d$side$i [expr {$s * $tpd}] 0.35
    }

    # element loop column: averaging resistors, sink line, capacitor
    set x [expr {$x + 2.2}]
    set ends {}
    foreach role {r3 r5 r6 r4} {
        lappend ends [resistor x${i}_$role 0.69 46 [expr {$x + 0.6}] 0]
        set x [expr {$x + 2.4}]
    }
    lassign $ends r3 r5 r6 r4
    end_to [lindex $r3 1] gp$i $tpg
    end_to [lindex $r3 0] gcm$i $y_gcm
    end_to [lindex $r5 1] dp$i $tpd
    end_to [lindex $r5 0] dcm$i $y_dcm
    end_to [lindex $r6 1] dcm$i $y_dcm
    end_to [lindex $r6 0] dn$i [expr {-$tpd}]
    end_to [lindex $r4 1] gcm$i $y_gcm
    end_to [lindex $r4 0] gn$i [expr {-$tpg}]

    # the capacitor keeps 1.34 um of its own from any other metal 3
    set x_sink [expr {$x + 0.6}]
    set x_cap [expr {$x_sink + 13.4}]
    set geometry [place x${i}_cap sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $x_cap 0]
    set cap_x0 $x_cap
    set cap_y0 0
    foreach r [dict get $geometry metal3] {
        lassign $r a b c d
        set cap_x0 [expr {min($cap_x0, $x_cap + $a)}]
        set cap_y0 [expr {min($cap_y0, $b)}]
    }
    set x_sense [expr {$x_cap + 12.7}]

    # top plate onto the sink line, bottom plate onto vss below
    rect metal4 [expr {$x_sink - 0.2}] -0.5 [expr {$cap_x0 + 2.0}] 0.5
    via3 $x_sink 0
    m3v $x_sink [expr {-$y_sink}] $y_sink
    foreach y [list $y_sink [expr {-$y_sink}] [expr {$y_loop + $track(loop,sink)}] \
            [expr {-$y_loop - $track(loop,sink)}]] {
        via2 $x_sink $y
        use sink$i $y $x_sink
    }

    # loop amplifier above the capacitor: tail, then both inputs in one well
    set yl $y_loop
    foreach key {vdd share sense sink} {set tl($key) [expr {$yl + $track(loop,$key)}]}
    set x [expr {$x_sink + 2.0}]
    set x [expr {[mos x${i}_ltail $pmos 4 1 1 $x $yl 1] + 2.0}]
    set x [expr {[mos x${i}_lin1 $pmos_lvt 10 5 1 $x $yl -1] + 0.7}]
    mos x${i}_lin2 $pmos_lvt 10 5 1 $x $yl -1
    join_wells x${i}_lin1 x${i}_lin2
    sd x${i}_ltail share$i $tl(share) vddl$i $tl(vdd)
    tie x${i}_ltail vddl$i $tl(vdd)
    gate x${i}_ltail vbp $y_vbp
    sd x${i}_lin1 sense$i $tl(sense) share$i $tl(share)
    tie x${i}_lin1 share$i $tl(share)
    gate x${i}_lin1 gcm$i $y_gcm
    sd x${i}_lin2 sink$i $tl(sink) share$i $tl(share)
    tie x${i}_lin2 share$i $tl(share)
    gate x${i}_lin2 dcm$i $y_dcm
    set xd [expr {[lindex $dev(x${i}_ltail,ring) 0] - 0.9}]
    via2 $xd $tl(vdd)
    use vddl$i $tl(vdd) $xd
    m3v $xd $tl(vdd) $y_vdd
    via3 $xd $y_vdd

    # current mirror below the capacitor
    set yl [expr {-$y_loop}]
    set tm(vss) [expr {$yl - 0.26}]
    set tm(sense) [expr {$yl + 0.26}]
    set tm(sink) [expr {$yl + 0.78}]
    set x [expr {$x_sink + 2.0}]
    set x [expr {[mos x${i}_mdio $nmos 4 4 1 $x $yl -1] + 0.7}]
    set gap_x [expr {$x - 0.35}]
    mos x${i}_mout $nmos 4 4 1 $x $yl -1
    sd x${i}_mdio sense$i $tm(sense) vssl$i $tm(vss)
    tie x${i}_mdio vssl$i $tm(vss)
    gate x${i}_mdio sense$i $tm(sense)
    sd x${i}_mout sink$i $tm(sink) vssl$i $tm(vss)
    tie x${i}_mout vssl$i $tm(vss)
    gate x${i}_mout sense$i $tm(sense)
    via2 $gap_x $tm(vss)
    use vssl$i $tm(vss) $gap_x
    m3v $gap_x [expr {$cap_y0 + 0.5}] $tm(vss)
    set xd [expr {[lindex $dev(x${i}_mdio,ring) 0] - 0.9}]
    via2 $xd $tm(vss)
    use vssl$i $tm(vss) $xd
    m3v $xd $tm(vss) [expr {-$y_vss}]
    via3 $xd [expr {-$y_vss}]

    drop sense$i $x_sense $tl(sense) $tm(sense)
    return [expr {$x_sense + 1.5}]
}

# supply rails on metal 4 along both edges
proc rails {x0 x1} {
    global y_vdd y_vss
    foreach s {1 -1} {
        rect metal4 $x0 [expr {$s * $y_vdd - 1.0}] $x1 [expr {$s * $y_vdd + 1.0}]
        rect metal4 $x0 [expr {$s * $y_vss - 1.0}] $x1 [expr {$s * $y_vss + 1.0}]
    }
}

# mute: pmos switch above, nmos switch below, each with its inverter half
set ym 10.0
set x 5.0
set x [expr {[mos mute_p $pmos 4 0.15 32 $x $ym 1] + 0.7}]
set x_end [mos mute_ip $pmos 4 0.15 1 $x $ym 1]
join_wells mute_p mute_ip
set x 5.0
set x [expr {[mos mute_n $nmos 4 0.15 16 $x -$ym -1] + 0.7}]
mos mute_in $nmos 2 0.15 1 $x -$ym -1
sd mute_p outp0 [expr {$ym + 0.78}] outn0 [expr {$ym - 0.78}]
tie mute_p vddm [expr {$ym - 0.26}]
gate mute_p muteb [expr {$ym + 0.26}]
sd mute_ip muteb [expr {$ym + 0.26}] vddm [expr {$ym - 0.26}]
tie mute_ip vddm [expr {$ym - 0.26}]
gate mute_ip mute [expr {$ym + 2.9}]
sd mute_n outp0 [expr {-$ym + 0.78}] outn0 [expr {-$ym - 0.78}]
tie mute_n vssm [expr {-$ym - 0.26}]
gate mute_n mute [expr {-$ym - 2.9}]
sd mute_in muteb [expr {-$ym + 0.26}] vssm [expr {-$ym - 0.26}]
tie mute_in vssm [expr {-$ym - 0.26}]
gate mute_in mute [expr {-$ym - 2.9}]

# inputs, mute lines and supplies along the left edge
set yo [expr {$y_pfet + $track(pfet,out)}]
drop outp0 0.5 [expr {-$ym + 0.78}] $yo
via2 0.5 [expr {$ym + 0.78}]
use outp0 [expr {$ym + 0.78}] 0.5
drop outn0 1.3 [expr {$ym - 0.78}] [expr {-$yo}]
via2 1.3 [expr {-$ym - 0.78}]
use outn0 [expr {-$ym - 0.78}] 1.3
drop mute 2.1 [expr {-$ym - 2.9}] [expr {$ym + 2.9}]
drop muteb 2.9 [expr {-$ym + 0.26}] [expr {$ym + 0.26}]
via2 3.7 [expr {$ym - 0.26}]
use vddm [expr {$ym - 0.26}] 3.7
m3v 3.7 [expr {$ym - 0.26}] $y_vdd
via3 3.7 $y_vdd
via2 3.7 [expr {-$ym - 0.26}]
use vssm [expr {-$ym - 0.26}] 3.7
m3v 3.7 [expr {-$ym - 0.26}] -$y_vss
via3 3.7 -$y_vss
set x_stage [expr {$x_end + 2.0}]
set x_first $x_stage

# stages
for {set i 1} {$i <= $stage_count} {incr i} {
    set x_stage [stage $i [lindex $stage_k [expr {$i - 1}]] \
        [lindex $stage_nsink [expr {$i - 1}]] $x_stage]
}

# spine at the right end joins the two halves of every bias line and rail
set x $x_stage
foreach {net y} [list vtri $y_vtri vbp $y_vbp vcp $y_vcp vbr $y_vbr] {
    drop $net $x -$y $y
    set spine($net) $x
    set x [expr {$x + 0.8}]
}
foreach {net y} [list vdd $y_vdd vss $y_vss] {
    m3v $x -$y $y
    via3 $x -$y
    via3 $x $y
    set x [expr {$x + 0.8}]
}
use vbn $y_vbn $x
use outp$stage_count $yo $x
use outn$stage_count -$yo $x
rails 0 [expr {$x + 1.0}]
paint_tracks

# ports on metal in the top cell; vbn_ref and bias_en are not used inside
label_port inp metal2 0.5 $yo
label_port inn metal2 1.3 -$yo
label_port mute metal3 2.1 0
label_port corrp metal3 [expr {$x_first + 2.1}] 20
label_port corrn metal3 [expr {$x_first + 2.1}] -20
label_port vtri metal3 $spine(vtri) 0
label_port vbp_gm metal3 $spine(vbp) 0
label_port vcp metal3 $spine(vcp) 0
label_port vbp_ref metal3 $spine(vbr) 0
label_port vbn_gm metal2 $x $y_vbn
label_port chp metal2 $x $yo
label_port chn metal2 $x -$yo
label_port vdd metal4 1.0 $y_vdd
label_port vss metal4 1.0 $y_vss
foreach {net y} {vbn_ref 1.5 bias_en -1.5} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label_port $net metal2 $x $y
}

select top cell
writeall force vga_chain
gds write vga_chain.gds
quit -noprompt
