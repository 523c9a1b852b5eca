# DEVICE TABLE
# W is the schematic's total width, drawn as separate units of equal
# fingers. Dummies take the unit size of their row.
#        name  model          W     L     units fingers
set table {
    MET   pfet_01v8_lvt   32    1     1  4
    MES   pfet_01v8_lvt   24    1     2  1
    MER   pfet_01v8_lvt   24    1     2  1
    MLS   pfet_01v8_lvt   8     1     2  1
    MLR   pfet_01v8_lvt   8     1     2  1
    MM    pfet_01v8_lvt   10.5  1     1  3
    MKS   nfet_01v8       12    1     2  1
    MKR   nfet_01v8       12    1     2  1
    MXS   nfet_01v8_lvt   2     1     1  1
    MXR   nfet_01v8_lvt   2     1     1  1
    MNK   nfet_01v8_lvt   2     0.5   1  1
    MN    nfet_01v8       3     0.5   1  1
    MRSA  nfet_01v8       1     0.15  1  1
    MRSB  nfet_01v8       1     0.15  1  1
    MCSA  nfet_01v8_lvt   2     0.15  1  1
    MCSB  nfet_01v8_lvt   2     0.15  1  1
    MRG1  nfet_01v8       1     0.15  1  1
    MRG2  nfet_01v8       1     0.15  1  1
    CSAP  cap_mim_m3_1    8.5   8.5   1  1
    CSAN  cap_mim_m3_1    8.5   8.5   1  1
    CSBP  cap_mim_m3_1    8.5   8.5   1  1
    CSBN  cap_mim_m3_1    8.5   8.5   1  1
    CRA   cap_mim_m3_1    8.45  8.45  1  1
    CRB   cap_mim_m3_1    8.45  8.45  1  1
}

foreach {name model width length units fingers} $table {
    set size($name,model) $model
    set size($name,w) [expr {double($width) / $units / $fingers}]
    set size($name,l) $length
    set size($name,nf) $fingers
}

set root [pwd]
file mkdir $root/build/layout
cd $root/build/layout
load cmfb -silent
tech unlock *

# GEOMETRY HELPERS
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.38}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.42}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# DEVICES
# Each unit is placed with its cell origin, the centre of its diffusion,
# at (x, y). Gate contacts sit above and below every finger.
proc device {inst name x y {orient 0}} {
    global size unit
    set model $size($name,model)
    set w $size($name,w)
    set l $size($name,l)
    set nf $size($name,nf)
    if {$model eq "cap_mim_m3_1"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 1 botc 1]
    }
    load cmfb
    if {$orient eq 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $inst
    set unit($inst,x) $x
    set unit($inst,y) $y
    set unit($inst,w) $w
    set unit($inst,l) $l
    set unit($inst,nf) $nf
    set unit($inst,pad) [expr {[string match p* $model] ? 0.32 : 0.275}]
}

# x of source/drain strip k, counted from the left
proc strip {inst k} {
    global unit
    set pitch [expr {$unit($inst,l) + 0.29}]
    return [expr {$unit($inst,x) + ($k - $unit($inst,nf) / 2.0) * $pitch}]
}

# x of the gate of finger k
proc finger {inst k} {
    global unit
    set pitch [expr {$unit($inst,l) + 0.29}]
    return [expr {$unit($inst,x) + ($k + 0.5 - $unit($inst,nf) / 2.0) * $pitch}]
}

proc top {inst} {
    global unit
    return [expr {$unit($inst,y) + $unit($inst,w) / 2.0}]
}

proc bottom {inst} {
    global unit
    return [expr {$unit($inst,y) - $unit($inst,w) / 2.0}]
}

# centre of the gate contact above or below the diffusion
proc pad {inst {side top}} {
    global unit
    set offset [expr {$unit($inst,w) / 2.0 + $unit($inst,pad)}]
    if {$side eq "top"} {
        return [expr {$unit($inst,y) + $offset}]
    }
    return [expr {$unit($inst,y) - $offset}]
}

# metal1 on a short-gate contact grown away from the diffusion to reach the
# minimum metal1 area, which the generator's contact alone does not
proc padfill {inst} {
    global unit
    set h [padhalf $inst]
    for {set k 0} {$k < $unit($inst,nf)} {incr k} {
        set x [finger $inst $k]
        set yt [pad $inst top]
        set yb [pad $inst bottom]
        rect m1 [expr {$x - $h}] [expr {$yt - 0.115}] [expr {$x + $h}] [expr {$yt + 0.215}]
        rect m1 [expr {$x - $h}] [expr {$yb + 0.115}] [expr {$x + $h}] [expr {$yb - 0.215}]
    }
}

proc padhalf {inst} {
    global unit
    return [expr {max($unit($inst,l) / 2.0 - 0.02, 0.145)}]
}

# via1 on a gate contact, moved off the diffusion so that the metal1 it
# adds keeps its spacing to the strips
proc gatevia {inst k {side top}} {
    set x [finger $inst $k]
    if {$side eq "top"} {
        set y [expr {[pad $inst top] + 0.015}]
    } else {
        set y [expr {[pad $inst bottom] - 0.015}]
    }
    via1 $x $y
    return $y
}

# metal1 bar along the gate contacts of fingers of several units
proc gatebar {insts {side top}} {
    global unit
    set xs {}
    foreach inst $insts {
        for {set k 0} {$k < $unit($inst,nf)} {incr k} {
            set h [padhalf $inst]
            lappend xs [expr {[finger $inst $k] - $h}] [expr {[finger $inst $k] + $h}]
        }
    }
    set y [pad [lindex $insts 0] $side]
    hwire m1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.23
    return $y
}

# dummy: gate and both strips joined by metal1 above the diffusion
proc shortdummy {inst} {
    set left [expr {[strip $inst 0] - 0.115}]
    set right [expr {[strip $inst 1] + 0.115}]
    set t [top $inst]
    rect m1 $left [expr {$t - 0.3}] $right [expr {[pad $inst top] + 0.115}]
}

# diode: gate contact joined to one strip only
proc diode {inst k} {
    set xs [strip $inst $k]
    set xg [finger $inst 0]
    set t [top $inst]
    set py [pad $inst top]
    if {$xs > $xg} {
        rect m1 [expr {$xg - 0.3}] [expr {$py - 0.115}] [expr {$xs + 0.115}] [expr {$py + 0.115}]
    } else {
        rect m1 [expr {$xs - 0.115}] [expr {$py - 0.115}] [expr {$xg + 0.3}] [expr {$py + 0.115}]
    }
    rect m1 [expr {$xs - 0.115}] [expr {$t - 0.3}] [expr {$xs + 0.115}] [expr {$py + 0.115}]
}

# tap ring drawn with the kit's guard-ring helper, with metal1 over it
proc ring {kind x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {
        sky130::guard_ring_draw nsc nsd
    } else {
        sky130::guard_ring_draw psc psd
    }
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        hwire m1 $ay [expr {$ax - 0.115}] [expr {$bx + 0.115}] 0.23
        hwire mcon $ay [expr {$ax + 0.3}] [expr {$bx - 0.3}] 0.17
    }
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        vwire m1 $ax [expr {$ay - 0.115}] [expr {$by + 0.115}] 0.23
        vwire mcon $ax [expr {$ay + 0.3}] [expr {$by - 0.3}] 0.17
    }
}

# CAPACITOR ARRAY
# Path a is the left column, mirrored, path b the right one. Top plates face
# the centre lane, which carries p1 and p2 up on metal4.
set lane 2.0
set capgap 1.2
proc capx {name side} {
    global size lane
    set offset [expr {$lane + $size($name,w) / 2.0 + 0.93}]
    return [expr {$side eq "a" ? -$offset : $offset}]
}
proc caph {name} {
    global size
    return [expr {$size($name,l) + 0.4}]
}
proc capface {name side} {
    global size
    set x [capx $name $side]
    set reach [expr {$size($name,w) / 2.0 + 0.535}]
    return [expr {$side eq "a" ? $x + $reach : $x - $reach}]
}

set y 0.0
foreach {a b} {CSAN CSBN CRA CRB CSAP CSBP} {
    set yc [expr {$y + [caph $a] / 2.0}]
    device $a $a [capx $a a] $yc h
    device $b $b [capx $b b] $yc
    set capy($a) $yc
    set capy($b) $yc
    set y [expr {$y + [caph $a] + $capgap}]
}
set captop [expr {$y - $capgap}]

# bottom plates of a column joined on metal4 over the bottom-plate contacts
foreach {side names} {a {CSAN CRA CSAP} b {CSBN CRB CSBP}} {
    set inner 1e9
    set outer 0.0
    foreach name $names {
        set reach [expr {$size($name,w) / 2.0}]
        set inner [expr {min($inner, abs([capx $name a]) + $reach + 0.43)}]
        set outer [expr {max($outer, abs([capx $name a]) + $reach + 0.91)}]
    }
    set sign [expr {$side eq "a" ? -1 : 1}]
    set bus($side) [expr {$sign * ($inner + $outer) / 2.0}]
    rect m4 [expr {$sign * $inner}] 0.2 [expr {$sign * $outer}] [expr {$captop + 1.6}]
}

# SWITCHES
# One row: MRSA MCSA MCSB MRSB, neighbours share a strip net through
# metal1. The gate resets MRG2 and MRG1 sit in a short row above.
set xconnect 0.9
set xreset 2.6
set sinkbottom [expr {$captop + 1.5}]
set ybar1 [expr {$sinkbottom + 1.1}]
set ybar2 [expr {$ybar1 + 0.6}]
set tallest [expr {max($size(MCSA,w), $size(MRSA,w))}]
set swtop [expr {$ybar2 + 0.75 + $tallest}]
device MRSA MRSA -$xreset [expr {$swtop - $size(MRSA,w) / 2.0}]
device MCSA MCSA -$xconnect [expr {$swtop - $size(MCSA,w) / 2.0}]
device MCSB MCSB $xconnect [expr {$swtop - $size(MCSB,w) / 2.0}]
device MRSB MRSB $xreset [expr {$swtop - $size(MRSB,w) / 2.0}]
set yjoin [expr {$swtop - min($size(MRSA,w), $size(MCSA,w)) / 2.0}]

# shared strips
hwire m1 $yjoin [expr {[strip MRSA 1] - 0.115}] [expr {[strip MCSA 0] + 0.115}] 0.23
hwire m1 $yjoin [expr {[strip MCSA 1] - 0.115}] [expr {[strip MCSB 0] + 0.115}] 0.23
hwire m1 $yjoin [expr {[strip MCSB 1] - 0.115}] [expr {[strip MRSB 0] + 0.115}] 0.23

# switch gates from below, each to its own pad on metal2
foreach {inst bar} [list MRSA $ybar1 MCSA $ybar2 MCSB $ybar1 MRSB $ybar2] {
    set x [finger $inst 0]
    vwire m1 $x $bar [pad $inst bottom] 0.29
    via1 $x $bar
}

# sense nodes down to the bottom plates. The metal3 keeps clear of the
# MIM top plates by the capm.11 distance, so it starts well above them.
set yplate [expr {$captop + 1.4}]
foreach {side first second} {a MRSA MCSA b MCSB MRSB} {
    set x [expr {([strip $first 1] + [strip $second 0]) / 2.0}]
    via1 $x $yjoin
    via2 $x $yjoin
    vwire m3 $x $yplate $yjoin
    via3 $x $yplate
    hwire m4 $yplate $bus($side) $x 0.4
}

foreach inst {MRSA MCSA MCSB MRSB} {
    padfill $inst
}

set resety [expr {$swtop + 1.8}]
device MRG2 MRG2 -1.8 $resety
device MRG1 MRG1 -0.6 $resety
padfill MRG2
padfill MRG1

# REFERENCE CAPACITOR DRIVES
# CRA takes p1b from the lower gate pad of MRG1 and CRB p2b from the upper one
# of MRG2, both on metal4 up the centre lane. The via stacks stand clear of the
# gate net on metal3 at x = 0.
foreach {cap side inst padside xstack} {CRA a MRG1 bottom -1.2 CRB b MRG2 top -2.4} {
    set x [expr {$side eq "a" ? -$xconnect : $xconnect}]
    set face [capface $cap $side]
    set inner [expr {$side eq "a" ? $face - 0.6 : $face + 0.6}]
    rect m4 $inner [expr {$capy($cap) - 0.5}] [expr {$x + ($side eq "a" ? 0.2 : -0.2)}] \
        [expr {$capy($cap) + 0.5}]
    set ystack [expr {[pad $inst $padside] + ($padside eq "top" ? 0.08 : -0.08)}]
    vwire m4 $x [expr {$capy($cap) - 0.5}] [expr {$ystack + 0.2}]
    hwire m4 $ystack $xstack $x 0.4
    via3 $xstack $ystack
    via2 $xstack $ystack
    via1 $xstack $ystack
    rect m3 [expr {$xstack - 0.3}] [expr {$ystack - 0.3}] [expr {$xstack + 0.3}] [expr {$ystack + 0.3}]
    hwire m1 $ystack $xstack [finger $inst 0] 0.26
}
hwire m1 $resety [expr {[strip MRG2 1] - 0.115}] [expr {[strip MRG1 0] + 0.115}] 0.23
hwire m1 $resety [expr {[strip MRG1 1] - 0.115}] 0.0 0.26
via1 0.0 $resety
via2 0.0 $resety
via1 0.0 $yjoin
via2 0.0 $yjoin

# FOLDING SINKS
# D MKS MKR MKR MKS D, all gates on vbn
set pitch [expr {$size(MKS,l) + 1.1}]
set ysink [expr {$resety + 1.8 + $size(MKS,w) / 2.0 + 0.5}]
set order {DK1 MKS MKS_1 MKS MKR_1 MKR MKR_2 MKR MKS_2 MKS DK2 MKS}
set i 0
foreach {inst name} $order {
    device $inst $name [expr {($i - 2.5) * $pitch}] $ysink
    incr i
}
shortdummy DK1
shortdummy DK2
set vbny [gatebar {MKS_1 MKR_1 MKR_2 MKS_2}]

set ktrack(vss) [expr {$ysink + $size(MKS,w) / 3.0}]
set ktrack(fs) $ysink
set ktrack(fr) [expr {$ysink - $size(MKS,w) / 3.0}]
foreach {inst left right} {DK1 vss vss MKS_1 vss fs MKR_1 fr vss MKR_2 vss fr MKS_2 fs vss DK2 vss vss} {
    via1 [strip $inst 0] $ktrack($left)
    via1 [strip $inst 1] $ktrack($right)
}

# CASCODES AND CMFB OUTPUT
# MXS MXR (gates on vbnc), then MNK and MN, tops aligned
set cascodetop [expr {$vbny + 0.6 + 0.4 + max($size(MXS,w), $size(MN,w))}]
set xcascode [expr {$size(MXS,l) / 2.0 + 0.75}]
device MXS MXS -$xcascode [expr {$cascodetop - $size(MXS,w) / 2.0}]
device MXR MXR $xcascode [expr {$cascodetop - $size(MXR,w) / 2.0}]
device MNK MNK [expr {$xcascode + 2.6}] [expr {$cascodetop - $size(MNK,w) / 2.0}]
device MN MN [expr {$xcascode + 4.2}] [expr {$cascodetop - $size(MN,w) / 2.0}]
set vbncy [gatebar {MXS MXR MNK}]

set ycascode $unit(MXS,y)
# fs leaves to the left and fr to the right, so they share a height
set xtrack(ds) [expr {$ycascode + 0.6}]
set xtrack(fs) $ycascode
set xtrack(fr) $ycascode
set xtrack(dr) [expr {$ycascode - 0.6}]
via1 [strip MXS 0] $xtrack(ds)
via1 [strip MXS 1] $xtrack(fs)
via1 [strip MXR 0] $xtrack(fr)
via1 [strip MXR 1] $xtrack(dr)

# nx between MNK and MN, MN gate to cmfb
set ynx [expr {$cascodetop - min($size(MNK,w), $size(MN,w)) / 2.0}]
hwire m1 $ynx [expr {[strip MNK 1] - 0.115}] [expr {[strip MN 0] + 0.115}] 0.23
set ycmfb $xtrack(ds)
via1 [strip MNK 0] $ycmfb
set ymngate [gatevia MN 0 top]
vwire m2 [finger MN 0] $ycmfb $ymngate 0.26

# ERROR PAIR
# D MES MER MER MES D in the tail well
set pitch [expr {$size(MES,l) + 1.1}]
set sinktop [expr {$cascodetop + 1.4}]
set tailbottom [expr {$sinktop + 2.0}]
set ypair [expr {$tailbottom + 0.95 + $size(MES,w) / 2.0}]
set i 0
foreach {inst name} {DE1 MES MES_1 MES MER_1 MER MER_2 MER MES_2 MES DE2 MES} {
    device $inst $name [expr {($i - 2.5) * $pitch}] $ypair
    incr i
}
shortdummy DE1
shortdummy DE2
set ptrack(tail) [expr {$ypair + 0.3 * $size(MES,w)}]
set ptrack(fs) $ypair
set ptrack(fr) [expr {$ypair - 0.3 * $size(MES,w)}]
foreach {inst left right} {DE1 tail tail MES_1 fs tail MER_1 tail fr MER_2 fr tail MES_2 tail fs DE2 tail tail} {
    via1 [strip $inst 0] $ptrack($left)
    via1 [strip $inst 1] $ptrack($right)
}

# MES gates on metal2 over the MER contacts, MER gates on vss below
set ygate [gatevia MES_1 0 top]
gatevia MES_2 0 top
hwire m2 $ygate [finger MES_1 0] [finger MES_2 0]
via2 0.0 $ygate
set yvss [gatebar {MER_1 MER_2} bottom]
via1 0.0 $yvss
vwire m2 0.0 $sinktop $yvss 0.26
via1 0.0 $sinktop

set pairhalf [expr {3 * $pitch + 0.5}]
set column(tail) [expr {-$pairhalf + 0.4}]
set column(fs) [expr {-$pairhalf - 0.7}]
set column(ds) [expr {$column(fs) - 1.0}]
set column(fr) [expr {$pairhalf + 0.7}]
set column(dr) [expr {$column(fr) + 1.0}]
set column(cmfb) [expr {$column(dr) + 1.6}]
set tailtop [expr {$ypair + $size(MES,w) / 2.0 + 1.0}]

# LOADS AND CMFB MIRROR
# D MLS MLR MLR MLS D, diode connected, then MM
set pitch [expr {$size(MLS,l) + 1.1}]
set vddbottom [expr {$tailtop + 2.5}]
set yload [expr {$vddbottom + 0.75 + $size(MLS,w) / 2.0}]
set i 0
foreach {inst name} {DL1 MLS MLS_1 MLS MLR_1 MLR MLR_2 MLR MLS_2 MLS DL2 MLS} {
    device $inst $name [expr {($i - 2.5) * $pitch}] $yload
    incr i
}
set mmhalf [expr {$size(MM,nf) / 2.0 * ($size(MM,l) + 0.29) + 0.145}]
set xmm [expr {2.5 * $pitch + $size(MLS,l) / 2.0 + 0.29 + 0.6 + $mmhalf}]
device MM MM $xmm $yload
shortdummy DL1
shortdummy DL2
diode MLS_1 1
diode MLR_1 0
diode MLR_2 1
diode MLS_2 0

set ltrack(vdd) [expr {$yload + 0.3 * $size(MLS,w)}]
set ltrack(ds) $yload
set ltrack(dr) [expr {$yload - 0.3 * $size(MLS,w)}]
set ltrack(cmfb) $yload
foreach {inst left right} {DL1 vdd vdd MLS_1 vdd ds MLR_1 dr vdd MLR_2 vdd dr MLS_2 ds vdd DL2 vdd vdd} {
    via1 [strip $inst 0] $ltrack($left)
    via1 [strip $inst 1] $ltrack($right)
}
for {set k 0} {$k <= $size(MM,nf)} {incr k} {
    via1 [strip MM $k] [expr {$k % 2 ? $ltrack(cmfb) : $ltrack(vdd)}]
}
for {set k 0} {$k < $size(MM,nf)} {incr k} {
    set ymmgate [gatevia MM $k top]
}

# TAIL SOURCE
set ytail [expr {$yload + $size(MLS,w) / 2.0 + 1.6 + $size(MET,w) / 2.0}]
device MET MET 0.0 $ytail
set vbpy [gatebar MET]
set ttrack(vdd) [expr {$ytail + 0.25 * $size(MET,w)}]
set ttrack(tail) [expr {$ytail - 0.25 * $size(MET,w)}]
for {set k 0} {$k <= $size(MET,nf)} {incr k} {
    via1 [strip MET $k] [expr {$k % 2 ? $ttrack(tail) : $ttrack(vdd)}]
}
set vddtop [expr {$vbpy + 1.0}]

# RINGS
set sinkleft [expr {$column(ds) - 1.5}]
set sinkright [expr {$column(cmfb) + 0.9}]
ring p $sinkleft $sinkbottom $sinkright $sinktop
ring n -$pairhalf $tailbottom $pairhalf $tailtop
set vddleft [expr {$column(ds) - 0.6}]
set vddright [expr {$xmm + $mmhalf + 1.0}]
ring n $vddleft $vddbottom $vddright $vddtop
rect nwell [expr {-$pairhalf - 0.5}] [expr {$tailbottom - 0.5}] \
    [expr {$pairhalf + 0.5}] [expr {$tailtop + 0.5}]
rect nwell [expr {$vddleft - 0.5}] [expr {$vddbottom - 0.5}] \
    [expr {$vddright + 0.5}] [expr {$vddtop + 0.5}]

# supplies to the rings
foreach {y x1 x2} [list $ktrack(vss) $sinkleft $sinkright \
                        $ptrack(tail) -$pairhalf $pairhalf \
                        $ltrack(vdd) $vddleft $vddright \
                        $ttrack(vdd) $vddleft $vddright] {
    hwire m2 $y $x1 $x2
    via1 $x1 $y
    via1 $x2 $y
}
hwire m1 $yjoin $sinkleft [strip MRSA 0] 0.23
hwire m1 $yjoin [strip MRSB 1] $sinkright 0.23
hwire m1 $resety $sinkleft [strip MRG2 0] 0.23
set yvssmn [expr {$unit(MN,y) - 0.25 * $size(MN,w)}]
hwire m1 $yvssmn [strip MN 1] $sinkright 0.23

# VERTICAL NETS
# metal3, each at its own x, with metal2 tracks out to it
hwire m2 $ktrack(fs) $column(fs) [strip MKS_2 0]
hwire m2 $ktrack(fr) [strip MKR_1 0] $column(fr)
hwire m2 $xtrack(ds) $column(ds) [strip MXS 0]
hwire m2 $xtrack(fs) $column(fs) [strip MXS 1]
hwire m2 $xtrack(fr) [strip MXR 0] $column(fr)
hwire m2 $xtrack(dr) [strip MXR 1] $column(dr)
hwire m2 $ycmfb [strip MNK 0] $column(cmfb)
hwire m2 $ptrack(fs) $column(fs) [strip MES_2 1]
hwire m2 $ptrack(fr) [strip MER_1 1] $column(fr)
hwire m2 $ltrack(ds) $column(ds) [strip MLS_2 0]
hwire m2 $ltrack(dr) [strip MLR_1 0] $column(dr)
hwire m2 $ltrack(cmfb) [strip MM 1] [strip MM $size(MM,nf)]
hwire m2 $ymmgate [expr {min($column(dr), [finger MM 0])}] [finger MM [expr {$size(MM,nf) - 1}]]
hwire m2 $ttrack(tail) $column(tail) [strip MET [expr {$size(MET,nf) - 1}]]

foreach {net ys} [list \
    fs   [list $ktrack(fs) $xtrack(fs) $ptrack(fs)] \
    fr   [list $ktrack(fr) $xtrack(fr) $ptrack(fr)] \
    ds   [list $xtrack(ds) $ltrack(ds)] \
    dr   [list $xtrack(dr) $ltrack(dr) $ymmgate] \
    cmfb [list $ycmfb $ltrack(cmfb)] \
    tail [list $ptrack(tail) $ttrack(tail)] \
    gate [list $yjoin $resety $ygate]] {
    set x [expr {$net eq "gate" ? 0.0 : $column($net)}]
    foreach y $ys {
        via2 $x $y
    }
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# PORTS
foreach {name side} {CSAP a CSAN a CSBP b CSBN b} {
    set x [capx $name $side]
    set port [string map {CSA oa CSB ob P p N n} $name]
    pin $port m4 $x $capy($name)
}
pin p2 m2 [finger MCSA 0] $ybar2
pin p1 m2 [finger MCSB 0] $ybar1
pin reset_a m2 [finger MRSA 0] $ybar1
pin reset_b m2 [finger MRSB 0] $ybar2
pin p1b m1 [finger MRG1 0] [pad MRG1 top]
pin p2b m1 [finger MRG2 0] [pad MRG2 top]
pin vbn m1 0.0 $vbny
pin vbnc m1 0.0 $vbncy
pin vbp m1 0.0 $vbpy
pin cmfb m3 $column(cmfb) [expr {($ycmfb + $ltrack(cmfb)) / 2.0}]
pin vss m1 $sinkleft [expr {($sinkbottom + $sinktop) / 2.0}]
pin vdd m1 $vddleft [expr {($vddbottom + $vddtop) / 2.0}]
hwire m2 [expr {$vddtop + 1.0}] [expr {$vddleft}] [expr {$vddleft + 1.0}]
pin vcm m2 [expr {$vddleft + 0.5}] [expr {$vddtop + 1.0}]
hwire m2 [expr {$vddtop + 1.0}] [expr {$vddleft + 2.0}] [expr {$vddleft + 3.0}]
pin vbpc m2 [expr {$vddleft + 2.5}] [expr {$vddtop + 1.0}]

# OUTPUT
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
set count 0
foreach {why boxes} $errors {
    incr count [llength $boxes]
    puts "DRC: $why: [llength $boxes] at [lrange $boxes 0 2]"
}
puts "DRC count: $count"
select top cell
puts [format "Size: %.3f x %.3f um" [magic::i2u [box width]] [magic::i2u [box height]]]
gds write cmfb.gds
quit -noprompt
