# DEVICES
# name, model, total width (MOS) or width (passives), length, fingers, units, then nets:
# MOS d g s b, MIM top bottom, resistor ends a b.
set devices {
    MT    pfet_01v8_lvt   192   1     12  1  {tail vbp vdd vdd}
    MSA   pfet_01v8_lvt   60    0.35  6   1  {ta p1 tail vdd}
    MSB   pfet_01v8_lvt   60    0.35  6   1  {tb p2 tail vdd}
    MIAP  pfet_01v8_lvt   300   1     20  4  {fp inap ta ta}
    MIAN  pfet_01v8_lvt   300   1     20  4  {fn inan ta ta}
    MIBP  pfet_01v8_lvt   300   1     20  4  {fp inbp tb tb}
    MIBN  pfet_01v8_lvt   300   1     20  4  {fn inbn tb tb}
    MPTP  pfet_01v8_lvt   96    1     6   2  {cp vbp vdd vdd}
    MPTN  pfet_01v8_lvt   96    1     6   2  {cn vbp vdd vdd}
    MPKP  pfet_01v8_lvt   32    0.5   4   2  {x1p vbpc cp vdd}
    MPKN  pfet_01v8_lvt   32    0.5   4   2  {x1n vbpc cn vdd}
    MNKP  nfet_01v8_lvt   8     0.5   2   2  {x1p vbnc fp vss}
    MNKN  nfet_01v8_lvt   8     0.5   2   2  {x1n vbnc fn vss}
    MNFP  nfet_01v8       12    1     2   2  {fp vbn vss vss}
    MNFN  nfet_01v8       12    1     2   2  {fn vbn vss vss}
    MNCP  nfet_01v8       19.5  0.5   5   5  {fp cmfb vss vss}
    MNCN  nfet_01v8       19.5  0.5   5   5  {fn cmfb vss vss}
    MP2P  pfet_01v8_lvt   288   1     18  2  {sp vbp vdd vdd}
    MP2N  pfet_01v8_lvt   288   1     18  2  {sn vbp vdd vdd}
    MSTAP pfet_01v8_lvt   20    0.35  2   1  {oap p1 sp vdd}
    MSTBP pfet_01v8_lvt   20    0.35  2   1  {obp p2 sp vdd}
    MSTAN pfet_01v8_lvt   20    0.35  2   1  {oan p1 sn vdd}
    MSTBN pfet_01v8_lvt   20    0.35  2   1  {obn p2 sn vdd}
    MDAP  nfet_01v8_lvt   50    0.5   10  1  {oap gap dap vss}
    MDBP  nfet_01v8_lvt   50    0.5   10  1  {obp gbp dbp vss}
    MDAN  nfet_01v8_lvt   50    0.5   10  1  {oan gan dan vss}
    MDBN  nfet_01v8_lvt   50    0.5   10  1  {obn gbn dbn vss}
    MSDAP nfet_01v8       20    0.15  2   2  {dap p2 vss vss}
    MSDBP nfet_01v8       20    0.15  2   2  {dbp p1 vss vss}
    MSDAN nfet_01v8       20    0.15  2   2  {dan p2 vss vss}
    MSDBN nfet_01v8       20    0.15  2   2  {dbn p1 vss vss}
    MPUAP pfet_01v8_lvt   36    0.35  3   1  {oap p2 vdd vdd}
    MPUBP pfet_01v8_lvt   36    0.35  3   1  {obp p1 vdd vdd}
    MPUAN pfet_01v8_lvt   36    0.35  3   1  {oan p2 vdd vdd}
    MPUBN pfet_01v8_lvt   36    0.35  3   1  {obn p1 vdd vdd}
    MGAP  pfet_01v8_lvt   20    0.35  4   1  {gap p2b x1p gap}
    MGBP  pfet_01v8_lvt   20    0.35  4   1  {gbp p1b x1p gbp}
    MGAN  pfet_01v8_lvt   20    0.35  4   1  {gan p2b x1n gan}
    MGBN  pfet_01v8_lvt   20    0.35  4   1  {gbn p1b x1n gbn}
    MGNAP nfet_01v8_lvt   2     0.15  1   1  {x1p p2 gap vss}
    MGNBP nfet_01v8_lvt   2     0.15  1   1  {x1p p1 gbp vss}
    MGNAN nfet_01v8_lvt   2     0.15  1   1  {x1n p2 gan vss}
    MGNBN nfet_01v8_lvt   2     0.15  1   1  {x1n p1 gbn vss}
    MQAP  pfet_01v8_lvt   2     0.35  1   1  {gap p1b vdd vdd}
    MQBP  pfet_01v8_lvt   2     0.35  1   1  {gbp p2b vdd vdd}
    MQAN  pfet_01v8_lvt   2     0.35  1   1  {gan p1b vdd vdd}
    MQBN  pfet_01v8_lvt   2     0.35  1   1  {gbn p2b vdd vdd}
    CCAP  cap_mim_m3_1    29.5  29.5  1   1  {gap zap}
    CCBP  cap_mim_m3_1    29.5  29.5  1   1  {gbp zbp}
    CCAN  cap_mim_m3_1    29.5  29.5  1   1  {gan zan}
    CCBN  cap_mim_m3_1    29.5  29.5  1   1  {gbn zbn}
    CKAP  cap_mim_m3_1    6     6     1   1  {p2 gap}
    CKBP  cap_mim_m3_1    6     6     1   1  {p1 gbp}
    CKAN  cap_mim_m3_1    6     6     1   1  {p2 gan}
    CKBN  cap_mim_m3_1    6     6     1   1  {p1 gbn}
    RZAP  res_high_po     0.69  1.5   1   1  {oap zap}
    RZBP  res_high_po     0.69  1.5   1   1  {obp zbp}
    RZAN  res_high_po     0.69  1.5   1   1  {oan zan}
    RZBN  res_high_po     0.69  1.5   1   1  {obn zbn}
}

# FLOORPLAN
# Rows from the bottom up, each with the net of its tap ring ({} for none).
# A name takes the device's next unit, and ~NAME is a one-finger dummy of
# NAME with every terminal on its body.
set rows {
    {{}  {CCAP CCAN}}
    {{}  {CCBP CCBN}}
    {{}  {CKAP CKAN CKBP CKBN}}
    {vss {RZAP RZAN RZBP RZBN}}
    {vss {MDAP MSDAP MSDAP MDAN MSDAN MSDAN MDBP MSDBP MSDBP MDBN MSDBN MSDBN}}
    {vss {MNKP MNKN MNKN MNKP MNFP MNFN MNFN MNFP
          MNCP MNCN MNCN MNCP MNCP MNCN MNCN MNCP MNCP MNCN}}
    {vss {MGNAP MGNBP MGNAN MGNBN}}
    {gap {MGAP}}
    {gbp {MGBP}}
    {gan {MGAN}}
    {gbn {MGBN}}
    {vdd {MSTAP MSTBP MSTAN MSTBN MPUAP MPUBP MPUAN MPUBN MQAP MQBP MQAN MQBN}}
    {vdd {MP2P MP2N MP2N MP2P}}
    {vdd {MPTP MPTN MPTN MPTP MPKP MPKN MPKN MPKP}}
    {vdd {MSA MT MSB}}
    {ta  {~MIAP MIAN MIAP MIAP MIAN ~MIAP}}
    {tb  {~MIBP MIBN MIBP MIBP MIBN ~MIBP}}
    {tb  {~MIBP MIBP MIBN MIBN MIBP ~MIBP}}
    {ta  {~MIAP MIAP MIAN MIAN MIAP ~MIAP}}
}

set ports {inap inan inbp inbn oap oan obp obn cmfb p1 p1b p2 p2b vbp vbpc vbnc vbn vcm vdd vss}

# TRACK AND SPINE ORDER
# Tracks stack from the bottom of each channel in this order, with path b's
# nets in the same order as path a's. A vss between two nets is a shield: the
# channel gets a vss track there when the nets on both sides of it move.
set track_order {
    vss vdd vbp vbpc vbnc vbn cmfb
    vss tail vss ta vss tb
    vss inap vss inan vss inbp vss inbn
    vss fp vss fn vss cp vss cn vss x1p vss x1n
    vss sp vss sn
    vss p1 p2 p1b p2b
    vss dap gap zap oap vss dan gan zan oan
    vss dbp gbp zbp obp vss dbn gbn zbn obn vss
}

# Spines from left to right. Path b's spines mirror path a's, each vss is a
# shield spine over the whole height, and the inputs come first so that their
# tracks cross no other spine.
set spine_order {
    vss inap vss inan vss inbn vss inbp vss
    ta vss tb vss
    fp vss fn vss
    x1p vss x1n vss
    vdd vbp vbpc vbnc vbn cmfb vss
    sp vss sn vss
    p2b p2 p1 p1b vss
    gap zap oap vss gan zan oan vss obn zbn gbn vss obp zbp gbp vss
}

# nets that hold still, which need no shield beside them, and the clocks,
# which need none between each other
set quiet {vss vdd vbp vbpc vbnc vbn vcm}
set clocks {p1 p2 p1b p2b}

# A spine and its partner in the other path, or on the other side, span the
# same height, so that both carry the same wire.
set partners {inap inbp inan inbn ta tb fp fn x1p x1n sp sn p1 p2 p1b p2b
    gap gbp gan gbn zap zbp zan zbn oap obp oan obn}

# WIRING PITCHES, um
set slot_min 2.6        ;# room for three stubs over a unit
set slot_gap 0.4
set cap_gap 3.0
set ring_margin 1.4     ;# ring contact line to the row's devices
set track_pitch 0.9
set track_width 0.4
set stub_width 0.4
set stub_offset 0.8     ;# source and drain stubs either side of the gate stub
set spine_pitch 0.9

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout

# DRAWING HELPERS
# Magic's internal grid is 5 nm once snap is internal.
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc internal {v} {
    return [expr {round($v * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via12 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via23 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via34 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# A stub is an m3 riser from a terminal, already on m2 at (x, y), up to its
# net's track in the channel above the row.
proc stub {net x y} {
    global stubs
    via23 $x $y
    lappend stubs [list $net $x $y]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

set cells [dict create]
proc generate {model args} {
    global cells
    set key [list $model {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return [dict get $cells $key]
}

# UNIT GEOMETRY
# Half-widths and heights, measured from the unit's centre, follow the
# generator's own rules so that terminals can be reached without reading
# the cells back.
proc mos_pitch {l nf} {
    set effective [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {$effective + 0.29}]
}

proc unit_size {model w l nf} {
    global slot_min
    switch -glob $model {
        cap* {return [list [expr {$w + 1.86}] [expr {$l + 4.0}]]}
        res* {return [list $slot_min [expr {$l + 5.2}]]}
        default {
            set width [expr {$nf * [mos_pitch $l $nf] + 0.65}]
            if {$width < $slot_min} {set width $slot_min}
            return [list $width [expr {$w + 2.0}]]
        }
    }
}

# MOS UNIT
proc mos_unit {model fw l nf nets cx cy} {
    global stub_offset
    lassign $nets d g s
    set cell [generate $model w $fw l $l nf $nf guard 0]
    place $cell $cx $cy
    set pitch [mos_pitch $l $nf]
    set gate_gap [expr {[string match p* $model] ? 0.32 : 0.275}]

    # gate bars over both rows of contacts, via stack just above the top one
    set yg [expr {$cy + $fw / 2.0 + $gate_gap}]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set x0 [expr {min($cx + (0.5 - $nf / 2.0) * $pitch - $pad, $cx - 0.3)}]
    set x1 [expr {max($cx + ($nf - 0.5 - $nf / 2.0) * $pitch + $pad, $cx + 0.3)}]
    rect m1 $x0 [expr {$yg - 0.115}] $x1 [expr {$yg + 0.115}]
    set yb [expr {2 * $cy - $yg}]
    rect m1 $x0 [expr {$yb - 0.115}] $x1 [expr {$yb + 0.115}]
    rect m1 [expr {$cx - 0.16}] $yg [expr {$cx + 0.16}] [expr {$yg + 0.6}]
    via12 $cx [expr {$yg + 0.44}]
    stub $g $cx [expr {$yg + 0.44}]

    # drain and source bars on m2
    # Sources take the even strips, the outer ones, which keeps drain junctions
    # small on the high-impedance nodes.
    set ys [dict create $d [expr {$cy + $fw / 4.0}] $s [expr {$cy - $fw / 4.0}]]
    set xstub [dict create $d [expr {$cx + $stub_offset}] $s [expr {$cx - $stub_offset}]]
    foreach net [list $s $d] first {0 1} {
        set y [dict get $ys $net]
        set xs [dict get $xstub $net]
        set lo $xs
        set hi $xs
        for {set i $first} {$i <= $nf} {incr i 2} {
            set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            via12 $x $y
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
        }
        rect m2 [expr {$lo - 0.23}] [expr {$y - 0.16}] [expr {$hi + 0.23}] [expr {$y + 0.16}]
        stub $net $xs $y
    }
}

# A dummy shorts its own strips and gate with m1, then joins its body net.
proc dummy_unit {model fw l net cx cy} {
    set cell [generate $model w $fw l $l nf 1 guard 0]
    place $cell $cx $cy
    set gate_gap [expr {[string match p* $model] ? 0.32 : 0.275}]
    set half [expr {[mos_pitch $l 1] / 2.0 + 0.115}]
    set yg [expr {$cy + $fw / 2.0 + $gate_gap}]
    rect m1 [expr {$cx - $half}] [expr {$cy + $fw / 2.0 - 0.5}] [expr {$cx + $half}] [expr {$yg + 0.115}]
    rect m1 [expr {$cx - 0.16}] $yg [expr {$cx + 0.16}] [expr {$yg + 0.6}]
    via12 $cx [expr {$yg + 0.44}]
    stub $net $cx [expr {$yg + 0.44}]
}

# MIM UNIT
# The top plate leaves through m4 and drops to m3 clear of the bottom plate;
# the bottom plate rises on its own m3.
proc cap_unit {w l nets cx cy} {
    lassign $nets top bottom
    place [generate cap_mim_m3_1 w $w l $l] $cx $cy
    set xt [expr {$cx - $w / 4.0}]
    set xb [expr {$cx + $w / 4.0}]
    set edge [expr {$cy + $l / 2.0 + 0.2}]
    set yv [expr {$edge + 1.6}]
    rect m4 [expr {$xt - 0.3}] [expr {$cy + $l / 2.0 - 1.0}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]
    via34 $xt $yv
    stub $top $xt $yv
    rect m3 [expr {$xb - 0.2}] [expr {$edge - 0.5}] [expr {$xb + 0.2}] $yv
    stub $bottom $xb $yv
}

# RESISTOR UNIT
proc res_unit {w l nets cx cy} {
    global stub_offset
    lassign $nets a b
    place [generate res_high_po_0p69 w $w l $l guard 0] $cx $cy
    foreach net [list $a $b] side {1 -1} {
        set y [expr {$cy + $side * ($l / 2.0 + 1.0)}]
        set xs [expr {$cx - $side * $stub_offset}]
        via12 $cx $y
        rect m2 $cx [expr {$y - 0.16}] $xs [expr {$y + 0.16}]
        stub $net $xs $y
    }
}

# TAP RING
# The kit's own guard ring, with m1 over most of its top and bottom sides; its
# nwell or psub covers the whole ring. The riser to the track starts near the
# corner, past the end of that m1, so it takes its own mcon.
proc tap_ring {net kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types \
        {viagb 90 viagt 90 viagl 0 viagr 0 full_metal 1}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [internal $cx] [internal $cy] [internal $cx] [internal $cy]
    tech unlock *
    sky130::guard_ring [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]] $params
    tech revert
    set xr [expr {$x1 + 0.8}]
    square mcon $xr $y2 0.17
    via12 $xr $y2
    stub $net $xr $y2
}

# PLACEMENT
load opamp
snap internal
box values 0 0 0 0

set units [dict create]
foreach {name model w l nf count nets} $devices {
    dict set units $name [dict create model $model w $w l $l nf $nf count $count nets $nets used 0]
}

set y 0.0
set right 0.0
set tracks {}
foreach row $rows {
    lassign $row ring members
    set stubs {}

    # slot widths and row height
    set slots {}
    set height 0.0
    foreach member $members {
        set name [string trimleft $member ~]
        set unit [dict get $units $name]
        set model [dict get $unit model]
        set nf [expr {[string index $member 0] eq "~" ? 1 : [dict get $unit nf] / [dict get $unit count]}]
        set fw [expr {[string match cap* $model] || [string match res* $model] ? \
            [dict get $unit w] : [dict get $unit w] / double([dict get $unit nf])}]
        lassign [unit_size $model $fw [dict get $unit l] $nf] width tall
        lappend slots [list $member $name $model $fw $nf $width]
        set height [expr {max($height, $tall)}]
    }
    set gap [expr {[string match cap* [lindex $slots 0 2]] ? $cap_gap : $slot_gap}]
    set inset [expr {$ring eq "" ? 0.0 : $ring_margin + 0.5}]
    set cy [grid [expr {$y + $inset + $height / 2.0}]]
    set x [expr {$inset}]

    foreach slot $slots {
        lassign $slot member name model fw nf width
        set cx [grid [expr {$x + $width / 2.0}]]
        set unit [dict get $units $name]
        set nets [dict get $unit nets]
        set l [dict get $unit l]
        if {[string index $member 0] eq "~"} {
            dummy_unit $model $fw $l [lindex $nets 3] $cx $cy
        } else {
            switch -glob $model {
                cap* {cap_unit $fw $l $nets $cx $cy}
                res* {res_unit $fw $l $nets $cx $cy}
                default {mos_unit $model $fw $l $nf $nets $cx $cy}
            }
            dict set units $name used [expr {[dict get $unit used] + 1}]
        }
        set x [expr {$x + $width + $gap}]
    }
    set x [expr {$x - $gap}]

    # ring
    set top [expr {$y + $inset + $height}]
    if {$ring ne ""} {
        set kind [expr {[string match p* [lindex $slots 0 2]] ? "n" : "p"}]
        set edge [expr {$x + $ring_margin}]
        tap_ring $ring $kind 0.0 [expr {$y + 0.5}] $edge [expr {$top + $ring_margin}]
        set x [expr {$edge + 0.5}]
        set top [expr {$top + $ring_margin + 0.5}]
    }
    set right [expr {max($right, $x)}]

    # channel above the row, tracks in track order with shields between
    set present {}
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {$net ni $present} {lappend present $net}
    }
    foreach net $present {
        if {$net ni $track_order} {error "$net: not in the track order"}
    }
    set order [expr {"vss" in $present ? "vss" : ""}]
    set shield 0
    foreach entry $track_order {
        if {$entry eq "vss"} {
            set shield 1
            continue
        }
        if {$entry ni $present} continue
        set last [lindex $order end]
        if {$shield && $last ne "" && $last ni $quiet && $entry ni $quiet &&
                !($last in $clocks && $entry in $clocks)} {
            lappend order vss
        }
        lappend order $entry
        set shield 0
    }
    set xs [lmap stub $stubs {lindex $stub 1}]
    set left [tcl::mathfunc::min {*}$xs]
    set far [tcl::mathfunc::max {*}$xs]
    set track_y [dict create]
    set base [expr {$top + 1.2}]
    foreach net $order {
        if {![dict exists $track_y $net]} {dict set track_y $net $base}
        if {$net eq "vss"} {
            lappend tracks [list vss $base $left $far]
        } else {
            set xs [lmap stub $stubs {if {[lindex $stub 0] eq $net} {lindex $stub 1} else continue}]
            lappend tracks [list $net $base [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set base [expr {$base + $track_pitch}]
    }
    foreach stub $stubs {
        lassign $stub net sx sy
        set ty [dict get $track_y $net]
        rect m3 [expr {$sx - $stub_width / 2}] $sy [expr {$sx + $stub_width / 2}] $ty
        via23 $sx $ty
    }
    set y [expr {$base + 1.0}]
}

foreach name [dict keys $units] {
    set unit [dict get $units $name]
    if {[dict get $unit used] != [dict get $unit count]} {
        error "$name: [dict get $unit used] of [dict get $unit count] units placed"
    }
}

# SPINES
# A net with tracks in more than one channel, or a port, gets an m3 spine right
# of the rows. Every vss track runs on to the last shield and joins each one.
set channels [dict create]
foreach t $tracks {
    dict lappend channels [lindex $t 0] [lindex $t 1]
}
set spine_x [dict create]
set shields {}
set sx [expr {$right + 2.0}]
set previous ""
foreach entry $spine_order {
    if {$entry eq "vss"} {
        if {$previous eq "vss"} continue
        lappend shields $sx
    } elseif {[dict exists $channels $entry] &&
            ([llength [dict get $channels $entry]] > 1 || $entry in $ports)} {
        dict set spine_x $entry $sx
    } else {
        continue
    }
    set previous $entry
    set sx [expr {$sx + $spine_pitch}]
}
dict for {net ys} $channels {
    if {$net ne "vss" && ([llength $ys] > 1 || $net in $ports) && ![dict exists $spine_x $net]} {
        error "$net: not in the spine order"
    }
}
set last_shield [lindex $shields end]
foreach t $tracks {
    lassign $t net ty lo hi
    if {$net eq "vss"} {
        foreach x $shields {via23 $x $ty}
        set hi $last_shield
    } elseif {[dict exists $spine_x $net]} {
        set hi [dict get $spine_x $net]
        via23 $hi $ty
    }
    rect m2 [expr {$lo - 0.2}] [expr {$ty - $track_width / 2}] [expr {$hi + 0.2}] [expr {$ty + $track_width / 2}]
}

# spine heights, shared with the partner
set span [dict create]
dict for {net xs} $spine_x {
    set ys [dict get $channels $net]
    dict set span $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach {a b} $partners {
    if {![dict exists $span $a] || ![dict exists $span $b]} continue
    lassign [dict get $span $a] alo ahi
    lassign [dict get $span $b] blo bhi
    set both [list [expr {min($alo, $blo)}] [expr {max($ahi, $bhi)}]]
    dict set span $a $both
    dict set span $b $both
}
set all_ys [dict get $channels vss]
dict for {net range} $span {lappend all_ys {*}$range}
set bottom [tcl::mathfunc::min {*}$all_ys]
set summit [tcl::mathfunc::max {*}$all_ys]

set label_at [dict create]
dict for {net xs} $spine_x {
    lassign [dict get $span $net] lo hi
    rect m3 [expr {$xs - 0.2}] [expr {$lo - 0.2}] [expr {$xs + 0.2}] [expr {$hi + 1.0}]
    dict set label_at $net [list [expr {$xs - 0.2}] [expr {$hi + 0.3}] [expr {$xs + 0.2}] [expr {$hi + 1.0}]]
}
foreach x $shields {
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$summit + 1.0}]
}
set x [lindex $shields 0]
dict set label_at vss [list [expr {$x - 0.2}] [expr {$summit + 0.3}] [expr {$x + 0.2}] [expr {$summit + 1.0}]]

# PORTS
# vcm has no device in the opamp, so its pin is a lone m3 pad at the top right.
set index 0
foreach net $ports {
    incr index
    if {![dict exists $label_at $net]} {
        set x [expr {$sx + 0.2}]
        set sx [expr {$sx + $spine_pitch}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y - 0.3}]
        dict set label_at $net [list [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y - 0.3}]]
    }
    lassign [dict get $label_at $net] x1 y1 x2 y2
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $net c m3
    port make $index
}

# OUTPUT
# Each guard ring leaves its own FIXED_BBOX on the top cell, which would stand in
# for the cell's extent.
property FIXED_BBOX {}
select top cell
gds write $root/build/layout/opamp.gds
quit -noprompt
