file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain sense_amp*.mag] {file delete $old}
drc off
snap internal

# HELPERS, all in um
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1,$x2)-$w/2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+$w/2}] [expr {$y+$w/2}]}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)-$w/2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+$w/2}]}

proc via1 {x y} {rect via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}
proc via2 {x y} {rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# tap strip with its rail on metal 1
proc tap {type x1 x2 y {rail 1}} {
    set diff [expr {$type eq "n" ? "mvnsd" : "mvpsd"}]
    set cont [expr {$type eq "n" ? "mvnsc" : "mvpsc"}]
    rect $diff [expr {$x1-0.205}] [expr {$y-0.205}] [expr {$x2+0.205}] [expr {$y+0.205}]
    rect $cont [expr {$x1-0.085}] [expr {$y-0.085}] [expr {$x2+0.085}] [expr {$y+0.085}]
    rect li [expr {$x1-0.165}] [expr {$y-0.085}] [expr {$x2+0.165}] [expr {$y+0.085}]
    if {$rail} {
        rect mcon [expr {$x1-0.085}] [expr {$y-0.085}] [expr {$x2+0.085}] [expr {$y+0.085}]
        rect m1 [expr {$x1-0.2}] [expr {$y-0.17}] [expr {$x2+0.2}] [expr {$y+0.17}]
    }
}

# p+ ring on local interconnect, with metal 1 on its bottom side
proc ring {x1 y1 x2 y2} {
    tap p $x1 $x2 $y1
    tap p $x1 $x2 $y2 0
    foreach x [list $x1 $x2] {
        rect mvpsd [expr {$x-0.205}] [expr {$y1-0.205}] [expr {$x+0.205}] [expr {$y2+0.205}]
        rect mvpsc [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
        rect li [expr {$x-0.085}] [expr {$y1-0.165}] [expr {$x+0.085}] [expr {$y2+0.165}]
    }
}

# DEVICES
# Each device is a kit generator cell, placed by the centre of its fingers (x) and the bottom of
# its diffusion (y). Gate contacts are on one side only: top or bottom.
set made {}
proc fet {kind w l nf side x y} {
    global made
    set name [string map {. p} "sense_amp_${kind}_${w}_${l}_${nf}_$side"]
    if {$name ni $made} {
        cellname create $name
        load $name
        box values 0 0 0 0
        set fet [expr {$kind eq "p" ? "pfet" : "nfet"}]
        set params [sky130::sky130_fd_pr__${fet}_g5v0d10v5_defaults]
        set top [expr {$side eq "top"}]
        foreach {key value} [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]] {
            dict set params $key $value
        }
        sky130::sky130_fd_pr__${fet}_g5v0d10v5_draw $params
        save $name
        lappend made $name
        load sense_amp
    }
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    set y0 [expr {$side eq "top" ? $y + $w/2.0 + $offset : $y + $w/2.0 - $offset}]
    box values [um $x] [um $y0] [um $x] [um $y0]
    getcell $name child 0 0
}

# strip i of a device, and the centre line of its gate contacts
proc sx {x l nf i} {expr {$x + ($i - $nf/2.0) * ($l + 0.29)}}
proc pady {kind w side y} {
    set reach [expr {$kind eq "p" ? 0.32 : 0.275}]
    expr {$side eq "top" ? $y + $w + $reach : $y - $reach}
}

proc mim {w x y} {
    global made
    set name [string map {. p} "sense_amp_cap_$w"]
    if {$name ni $made} {
        cellname create $name
        load $name
        box values 0 0 0 0
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $w
        dict set params l $w
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        save $name
        lappend made $name
        load sense_amp
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# The kit's SRAM macros hold a cell of the same name, so the new cell is created before it is loaded.
cellname create sense_amp
load sense_amp

# ISOLATION PAIR
# X A B B A X, two 5 um fingers a unit, gate contacts below, sources in the middle strips. Each
# unit sits under its common-gate unit, so na and nb run the same way along their bars.
set iso_y 0.0
set iso_pad [pady n 5 bot $iso_y]
foreach x {-19.0 -11.4 -3.8 3.8 11.4 19.0} {fet n 5 0.5 2 bot $x $iso_y}

# dummies to the ring
foreach x {-19.0 19.0} {
    rect m1 [expr {$x-0.905}] -1.77 [expr {$x+0.905}] 0.5
}

# gate bar and its exit under the ring
hwire m1 $iso_pad -12.2 12.2 0.23
via1 0 $iso_pad
vwire m2 0 $iso_pad -3.0

# drains: lx below, sns above, each on a bar across the pair
foreach x {-11.4 11.4} {
    foreach i {0 2} {via1 [sx $x 0.5 2 $i] 1.5}
}
foreach x {-3.8 3.8} {
    foreach i {0 2} {via1 [sx $x 0.5 2 $i] 3.5}
}
hwire m2 1.5 -23.0 [sx 11.4 0.5 2 2] 0.4
hwire m2 3.5 [sx -3.8 0.5 2 0] 23.0 0.4
set lx_port [list -23.0 1.5]
set sns_port [list 23.0 3.5]

ring -21.2 -1.6 21.2 6.2

# NA AND NB
# Two equal bars, 0.5 um wide, between the pair and the common-gate pair. The lower bar (na) has
# the longer straps on the common-gate side and the upper one (nb) on the isolation side, so
# both paths have the same length, width and six vias.
set na_y 7.25
set nb_y 8.25
set cg_y 9.6
foreach bar [list $na_y $nb_y] {hwire m2 $bar -14.99 14.99 0.5}
foreach x {-11.4 11.4} {
    vwire m1 $x 5.0 $na_y
    via1 $x $na_y
}
foreach x {-3.8 3.8} {
    vwire m1 $x 5.0 $nb_y
    via1 $x $nb_y
}

# COMMON-GATE PAIR
# X A B B A X, two 18 um fingers a unit, gate contacts above. Sources outside, drain in the middle.
foreach x {-19.0 -11.4 -3.8 3.8 11.4 19.0} {fet n 18 3 2 top $x $cg_y}
set cg_top [expr {$cg_y + 18}]
set cg_pad [pady n 18 top $cg_y]
foreach x {-11.4 11.4} {
    foreach i {0 2} {
        set xs [sx $x 3 2 $i]
        vwire m1 $xs $na_y $cg_y
        via1 $xs $na_y
    }
}
foreach x {-3.8 3.8} {
    foreach i {0 2} {
        set xs [sx $x 3 2 $i]
        vwire m1 $xs $nb_y $cg_y
        via1 $xs $nb_y
    }
}

# ncg: gate bar over A and B, A drains up into it
rect m1 -14.5 [expr {$cg_pad-0.115}] 14.5 [expr {$cg_pad+0.3}]
foreach x {-11.4 11.4} {vwire m1 $x [expr {$cg_top-1}] $cg_pad 0.23}
hwire m1 $cg_pad -14.5 -13.0 0.23
via1 -13.0 $cg_pad

# nout: B drains up on metal 2 over the ncg bar
set nout_y 29.85
foreach x {-3.8 3.8} {
    via1 $x [expr {$cg_top-1.0}]
    vwire m2 $x [expr {$cg_top-1.0}] 31.0 0.3
}
hwire m2 $nout_y -3.8 13.0 0.3

# dummies
foreach x {-19.0 19.0} {
    rect m1 [expr {$x-3.405}] [expr {$cg_top-0.3}] [expr {$x+3.405}] [expr {$cg_pad+0.115}]
    vwire m1 $x $cg_pad 29.2 0.6
}
tap p -23.0 23.0 29.2

# CURRENT DETECTOR
# X M M D M M X on nout, gate contacts below. The two g1 strips are the only g1 diffusion.
set det_y 30.6
set det_pad [pady n 2 bot $det_y]
fet n 2 2 3 bot -6.235 $det_y
fet n 2 2 1 bot 0 $det_y
fet n 2 2 3 bot 6.235 $det_y
hwire m1 $det_pad -7.22 7.22 0.23
# the end dummies' gates to vss, under the diffusion and round to their outer strips
foreach side {-1 1} {
    set inner [expr {7.545 * $side}]
    set outer [expr {10.2 * $side}]
    rect m1 $inner [expr {$det_pad-0.115}] $outer [expr {$det_pad+0.115}]
    rect m1 [expr {$outer-0.115}] [expr {$det_pad-0.115}] [expr {$outer+0.115}] [expr {$det_y+2.4}]
    rect m1 $outer [expr {$det_y+2.2}] [expr {9.67 * $side}] [expr {$det_y+2.4}]
}
vwire m1 -1.145 $det_y $det_pad 0.23
foreach x {-3.8 3.8} {via1 $x $det_pad}
foreach x {-9.67 -7.38 -2.8 1.145 2.8 7.38 9.67} {vwire m1 $x [expr {$det_y+1}] 34.0 0.23}
set g1_y 31.6
foreach x {-5.09 5.09} {via1 $x $g1_y}
hwire m2 $g1_y -5.09 5.09 0.3

# LOGIC BAND
# Every gate of the core is a column with its NMOS below and its PMOS above, gate contacts facing
# and joined by a metal 1 strap across the gap. Drains meet on metal 2. Nets between columns run
# on metal 3, or on metal 4 where they pass other columns, through the eight gap tracks.
set band 34.0
set ntop [expr {$band + 4.8}]
set pbot [expr {$band + 11.2}]
set vin_rail [expr {$pbot + 2.8}]
for {set k 0} {$k < 8} {incr k} {set g$k [expr {$ntop + 0.5 + 0.7 * $k}]}
tap p -104.0 28.0 $band

proc strap {x {half 0.115}} {
    global ntop pbot
    rect m1 [expr {$x-$half}] [expr {$ntop+0.16}] [expr {$x+$half}] [expr {$pbot-0.2}]
}

proc column {x pw pl nw nl {nf 1}} {
    global ntop pbot
    if {$nw ne ""} {fet n $nw $nl $nf top $x [expr {$ntop - $nw}]}
    if {$pw ne ""} {fet p $pw $pl $nf bot $x $pbot}
}

# drain strap from the nmos strip up to the pmos strip
proc drain {xn nw xp pw} {
    global ntop pbot
    set yn [expr {$ntop - $nw/2.0}]
    set yp [expr {$pbot + $pw/2.0}]
    via1 $xn $yn
    via1 $xp $yp
    vwire m2 $xn $yn $yp 0.14
    rect m2 [expr {min($xn,$xp)-0.16}] [expr {$yp-0.16}] [expr {max($xn,$xp)+0.16}] [expr {$yp+0.16}]
}

proc to_vss {x} {global band ntop; vwire m1 $x $band [expr {$ntop-0.5}] 0.23}
proc to_vin {x} {global vin_rail pbot; vwire m1 $x [expr {$pbot+0.5}] $vin_rail 0.23}
# An input next to its own drain strap takes its upper vias half a micron aside (dx).
proc pin12 {x y {dx 0}} {
    via1 $x $y
    if {$dx != 0} {rect m2 [expr {min($x,$x+$dx)-0.16}] [expr {$y-0.16}] [expr {max($x,$x+$dx)+0.16}] [expr {$y+0.16}]}
    via2 [expr {$x+$dx}] $y
}
proc pin123 {x y {dx 0}} {
    pin12 $x $y $dx
    via3 [expr {$x+$dx}] $y
}

# g1 switch: gate_b in, g1 out, pmos source on g1p
set xg -1.6
column $xg 2 0.5 1 0.5
strap $xg
to_vss [expr {$xg-0.395}]
drain [expr {$xg+0.395}] 1 [expr {$xg+0.395}] 2
vwire m2 [expr {$xg+0.395}] $g1_y [expr {$ntop-0.5}] 0.14

# first inverter, g1 to x1, on a weak pmos
set xx 0.8
column $xx 0.42 1 2 0.5
strap $xx
to_vss [expr {$xx-0.395}]
to_vin [expr {$xx-0.645}]
drain [expr {$xx+0.395}] 2 [expr {$xx+0.645}] 0.42

# hysteretic inverter: feedback nmos to vin, feedback pmos to vss, then the stack
set xb2 3.0
set xb1 4.8
set xa 7.0
column $xb2 "" "" 1 0.5
column $xb1 1 0.5 "" ""
column $xa 2 0.5 1 0.5 2
strap $xb2
strap $xb1
strap $xa 0.625
to_vss [expr {$xa-0.79}]
to_vin [expr {$xa-0.79}]
drain [expr {$xa+0.79}] 1 [expr {$xa+0.79}] 2
via1 [expr {$xb1-0.395}] [expr {$pbot+0.5}]
vwire m2 [expr {$xb1-0.395}] [expr {$pbot+0.5}] $band 0.14
via1 [expr {$xb1-0.395}] $band
via1 [expr {$xb2-0.395}] [expr {$ntop-0.5}]
vwire m2 [expr {$xb2-0.395}] [expr {$ntop-0.5}] $vin_rail 0.14
via1 [expr {$xb2-0.395}] $vin_rail
# h1 on metal 2, h3 on metal 3
via1 [expr {$xb1+0.395}] [expr {$pbot+1.0}]
via1 $xa [expr {$pbot+1.0}]
hwire m2 [expr {$pbot+1.0}] [expr {$xb1+0.395}] $xa 0.14
pin12 [expr {$xb2+0.395}] [expr {$ntop-0.5}]
pin12 $xa [expr {$ntop-0.5}]
hwire m3 [expr {$ntop-0.5}] [expr {$xb2+0.395}] $xa

# output gate, hs and armed to trip_b
set xn 9.4
column $xn 2 0.5 2 0.5 2
strap [expr {$xn-0.395}]
strap [expr {$xn+0.395}]
to_vss [expr {$xn-0.79}]
to_vin [expr {$xn-0.79}]
to_vin [expr {$xn+0.79}]
via1 [expr {$xn+0.79}] [expr {$ntop-1.0}]
via1 $xn [expr {$pbot+1.0}]
vwire m2 [expr {$xn+0.79}] [expr {$ntop-1.0}] [expr {$pbot+1.0}] 0.14
hwire m2 [expr {$pbot+1.0}] $xn [expr {$xn+0.79}] 0.14

# trip inverter
set xt 11.6
column $xt 2 0.5 1 0.5
strap $xt
to_vss [expr {$xt-0.395}]
to_vin [expr {$xt-0.395}]
drain [expr {$xt+0.395}] 1 [expr {$xt+0.395}] 2

# centre nets
via2 [expr {$xg+0.395}] $g5
hwire m3 $g5 [expr {$xg+0.395}] [expr {$xx-0.5}]
pin12 $xx $g5 -0.5
via2 [expr {$xx+0.395}] $g1
hwire m3 $g1 [expr {$xx+0.395}] $xa
pin12 $xa $g1
via2 [expr {$xa+0.79}] $g2
hwire m3 $g2 [expr {$xb2+0.5}] [expr {$xn-0.105}]
pin12 $xb2 $g2 0.5
pin12 $xb1 $g2 0.5
pin12 [expr {$xn+0.395}] $g2 -0.5
via2 [expr {$xn+0.79}] $g4
hwire m3 $g4 [expr {$xn+0.79}] [expr {$xt-0.5}]
pin12 $xt $g4 -0.5

# DRIVE AND BIAS
# en and en_b
set xe -101.0
column $xe 2 0.5 1 0.5
strap $xe
to_vss [expr {$xe-0.395}]
to_vin [expr {$xe-0.395}]
drain [expr {$xe+0.395}] 1 [expr {$xe+0.395}] 2

# bias switch: Mpoff to vin and Mpib to ib, both on en, out on vbp
set xi -98.0
column $xi 1 0.5 2 0.5
strap $xi
to_vin [expr {$xi-0.395}]
drain [expr {$xi+0.395}] 2 [expr {$xi+0.395}] 1
set ib_port [list [expr {$xi-0.395}] [expr {$ntop-1.0}]]

# vbn: Mnden from vbn_d, Mnoff on en_b, the diode Mnd
set xden -93.0
set xoff -91.0
set xnd -87.5
column $xden "" "" 1 0.5
column $xoff "" "" 1 0.5
column $xnd "" "" 1 4
strap $xden
strap $xoff
strap $xnd
to_vss [expr {$xoff+0.395}]
to_vss [expr {$xnd+2.145}]
set yvbn [expr {$ntop-0.5}]
foreach x [list [expr {$xden+0.395}] [expr {$xoff-0.395}] [expr {$xnd-2.145}]] {via1 $x $yvbn}
hwire m2 $yvbn [expr {$xden+0.395}] $xnd 0.14
vwire m2 $xnd $yvbn $g2 0.14
pin12 $xnd $g2
set xvd [expr {$xden-0.395}]
via1 $xvd $yvbn

# BLANKING
# Mk3, the starved sink on vbn, next to the diode so vbn stays short and away from gate_b
set xk3 -82.5
set xk -78.0
set xr -75.0
column $xk3 "" "" 4 4
column $xk 2 0.5 1 0.5
column $xr 2 0.5 1 0.5
strap $xk3
strap $xk
strap $xr
to_vss [expr {$xk3-2.145}]
hwire m3 $g2 $xnd $xk3
pin12 $xk3 $g2
set yk2 [expr {$ntop-0.5}]
via1 [expr {$xk3+2.145}] $yk2
via1 [expr {$xk-0.395}] $yk2
hwire m2 $yk2 [expr {$xk3+2.145}] [expr {$xk-0.395}] 0.14
to_vin [expr {$xk-0.395}]
drain [expr {$xk+0.395}] 1 [expr {$xk+0.395}] 2
to_vss [expr {$xr-0.395}]
to_vin [expr {$xr-0.395}]
drain [expr {$xr+0.395}] 1 [expr {$xr+0.395}] 2
via2 [expr {$xk+0.395}] $g5
hwire m3 $g5 [expr {$xk+0.395}] [expr {$xr-0.5}]
pin12 $xr $g5 -0.5

# armed on metal 4 to the output gate
set x_armed [expr {$xr+0.395}]
via2 $x_armed $g2
via3 $x_armed $g2
hwire m4 $g2 $x_armed [expr {$xn-0.395}]
vwire m4 [expr {$xn-0.395}] $g2 $g4
pin123 [expr {$xn-0.395}] $g4

# gate and gate_b
set xgt -71.0
column $xgt 2 0.5 1 0.5
strap $xgt
to_vss [expr {$xgt-0.395}]
to_vin [expr {$xgt-0.395}]
drain [expr {$xgt+0.395}] 1 [expr {$xgt+0.395}] 2

# gate_d, the charge dummy driver, pmos as two fingers of 2 um
set xgd -68.0
column $xgd 2 0.5 "" "" 2
fet n 2 0.5 1 top $xgd [expr {$ntop - 2}]
strap $xgd 0.625
to_vin [expr {$xgd-0.79}]
to_vin [expr {$xgd+0.79}]
to_vss [expr {$xgd-0.395}]
drain [expr {$xgd+0.395}] 2 $xgd 2

# bit switch drive: a nand of gate and trim for each bit, then an inverter
# nmos stack: gate next to vss, trim next to the output
foreach bit {3 2 1 0} x {-64.0 -60.5 -57.0 -53.5} {
    set xnand($bit) $x
    column $x 1 0.5 2 0.5 2
    strap [expr {$x-0.395}]
    strap [expr {$x+0.395}]
    to_vss [expr {$x-0.79}]
    to_vin [expr {$x-0.79}]
    to_vin [expr {$x+0.79}]
    via1 [expr {$x+0.79}] [expr {$ntop-1.0}]
    via1 $x [expr {$pbot+0.5}]
    vwire m2 [expr {$x+0.79}] [expr {$ntop-1.0}] [expr {$pbot+0.5}] 0.14
    hwire m2 [expr {$pbot+0.5}] $x [expr {$x+0.79}] 0.14
}
foreach bit {3 2 1 0} x {-49.0 -46.0 -43.0 -40.0} {
    set xinv($bit) $x
    column $x 2 0.5 1 0.5
    strap $x
    to_vss [expr {$x-0.395}]
    to_vin [expr {$x-0.395}]
    drain [expr {$x+0.395}] 1 [expr {$x+0.395}] 2
}

tap n -104.0 115.5 $vin_rail
rect m1 115.5 [expr {$vin_rail-0.17}] 116.5 [expr {$vin_rail+0.17}]
rect nwell -105.0 [expr {$pbot-1.0}] 29.0 [expr {$vin_rail+0.7}]

# DRIVE NETS
# en, en_b
pin12 $xe $g0 -0.5
pin12 $xi $g0 -0.5
pin12 $xden $g0 0.5
hwire m3 $g0 [expr {$xe-0.5}] [expr {$xden+0.5}]
set en_port [list [expr {$xe-0.5}] $g0]
via2 [expr {$xe+0.395}] $g1
hwire m3 $g1 [expr {$xe+0.395}] $xoff
pin12 $xoff $g1

# vbp out to the left edge, where the array's gate bars meet
set x_vbp -116.25
via2 [expr {$xi+0.395}] $g3
hwire m3 $g3 $x_vbp [expr {$xi+0.395}]
pin12 $x_vbp $g3

# gate on metal 4: from the isolation pair, to the gate inverter, the nands and Mk1, Mk2
set x_gate -25.0
hwire m2 -3.0 0 $x_gate 0.3
via2 $x_gate -3.0
via3 $x_gate -3.0
vwire m4 $x_gate -3.0 $g0
hwire m4 $g0 [expr {$xk-0.5}] $x_gate
pin123 $xgt $g0 -0.5
foreach bit {3 2 1 0} {pin123 [expr {$xnand($bit)-0.395}] $g0 -0.5}
pin123 $xk $g0 -0.5

# gate_b on metal 4: to the gate_d driver, the g1 switch, and up to the leg switches at x_gb
set x_gb -12.4
via2 [expr {$xgt+0.395}] $g1
via3 [expr {$xgt+0.395}] $g1
hwire m4 $g1 [expr {$xgt+0.395}] $xg
pin123 $xgd $g1 -0.5
pin123 $xg $g1 -0.5
via3 $x_gb $g1

# trim inputs, each on its own metal 3 pad
foreach bit {3 2 1 0} {
    set xp [expr {$xnand($bit)-0.105}]
    pin12 [expr {$xnand($bit)+0.395}] $g7 -0.5
    rect m3 [expr {$xp-0.25}] [expr {$g7-0.25}] [expr {$xp+0.25}] [expr {$g7+0.25}]
    set trim_port($bit) [list $xp $g7]
}

# sw_b lines: nand out, inverter in, then up at x_sw
set x_sw(3) -13.1
set x_sw(2) -13.8
set x_sw(1) -14.5
set x_sw(0) -15.2
foreach bit {3 2 1 0} track [list $g3 $g4 $g5 $g6] {
    set xo [expr {$xnand($bit)+0.79}]
    via2 $xo $track
    hwire m3 $track $xo $x_sw($bit)
    pin12 $xinv($bit) $track -0.5
    set sw_track($bit) $track
}

# sw and gate_d to the charge dummies, on metal 3 under the nmos, then up the left edge
set x_cd(3) -121.5
set x_cd(2) -120.5
set x_cd(1) -119.5
set x_cd(0) -118.5
set x_cd(d) -117.5
foreach bit {3 2 1 0} y {35.0 35.7 36.4 37.1} {
    set xo [expr {$xinv($bit)+0.395}]
    vwire m2 $xo $y [expr {$ntop-0.5}] 0.14
    via2 $xo $y
    hwire m3 $y $x_cd($bit) $xo
    set cd_y($bit) $y
}
via2 [expr {$xgd+0.395}] $g4
hwire m3 $g4 $x_cd(d) [expr {$xgd+0.395}]
set cd_y(d) $g4

# LEG SWITCHES
# Leg A's switches left of the axis, leg B's mirrored right. Drains meet on the ncg and nout bars,
# sources take the spines from the array, gates the five lines above.
set sw_top [expr {$vin_rail + 4.8}]
set sw_pad [expr {$sw_top + 0.32}]
set y_drain [expr {$sw_top - 0.5}]
set y_source [expr {$vin_rail + 1.3}]
set sw_line(b) [expr {$sw_pad + 0.7}]
foreach bit {3 2 1 0} k {1 2 3 4} {set sw_line($bit) [expr {$sw_line(b) + 0.6 * $k}]}
foreach side {-1 1} {
    set x [expr {2.5 * $side}]
    fet p 4 0.5 2 top $x [expr {$sw_top - 4}]
    foreach i {0 2} {
        set xs [sx $x 0.5 2 $i]
        via1 $xs $y_source
    }
    hwire m2 $y_source [sx $x 0.5 2 0] [sx $x 0.5 2 2] 0.3
    via2 [sx $x 0.5 2 [expr {$side < 0 ? 0 : 2}]] $y_source
    via1 $x $y_drain
    rect m1 [expr {$x-0.625}] [expr {$sw_pad-0.115}] [expr {$x+0.625}] [expr {$sw_pad+0.115}]
    vwire m1 $x $sw_pad $sw_line(b) 0.23
    via1 $x $sw_line(b)
    foreach bit {3 2 1 0} w {4 2 1 1} offset {5.0 7.0 9.0 11.0} {
        set x [expr {$offset * $side}]
        fet p $w 0.5 1 top $x [expr {$sw_top - $w}]
        set xs [expr {$x + 0.395 * $side}]
        set xd [expr {$x - 0.395 * $side}]
        vwire m1 $xs [expr {$sw_top - $w}] [expr {$y_source - 0.2}] 0.23
        via1 $xs $y_source
        via2 $xs $y_source
        via1 $xd $y_drain
        vwire m1 $x $sw_pad $sw_line($bit) 0.23
        via1 $x $sw_line($bit)
    }
}
hwire m2 $y_drain -13.0 -2.5 0.3
hwire m2 $y_drain 2.5 13.0 0.3
vwire m2 -13.0 $y_drain $cg_pad 0.3
vwire m2 13.0 $y_drain $nout_y 0.3
hwire m2 $sw_line(b) $x_gb 2.5
vwire m3 $x_gb $g1 $sw_line(b)
via2 $x_gb $sw_line(b)
foreach bit {3 2 1 0} offset {5.0 7.0 9.0 11.0} {
    hwire m2 $sw_line($bit) $x_sw($bit) $offset
    vwire m3 $x_sw($bit) $sw_track($bit) $sw_line($bit)
    via2 $x_sw($bit) $sw_line($bit)
}

# DETECTOR SOURCE
# g1p, six leg units as two mirrored groups of three, with Mpn (vbn_d) at the far left
set g1p_y [expr {$sw_top - 2.5}]
set y_g1p [expr {$g1p_y + 0.6}]
fet p 2.5 7.5 3 top -26.0 $g1p_y
fet p 2.5 7.5 3 top 26.0 $g1p_y
foreach x {-29.895 -14.315 14.315 29.895} {vwire m1 $x $vin_rail $g1p_y 0.23}
foreach x {-37.685 -22.105 22.105 37.685} {pin123 $x $y_g1p}
hwire m4 $y_g1p -37.685 37.685
vwire m4 [expr {$xg-0.395}] $y_g1p [expr {$pbot+1.0}]
pin123 [expr {$xg-0.395}] [expr {$pbot+1.0}]

set xpn [expr {$xvd - 3.895}]
fet p 2.5 7.5 1 top $xpn $g1p_y
vwire m1 [expr {$xpn-3.895}] $vin_rail $g1p_y 0.23
via1 $xvd $y_g1p
vwire m2 $xvd $yvbn $y_g1p 0.14

# gate contacts on vbp: the left bar runs to the left edge, the right one joins it on metal 4
hwire m1 $sw_pad $x_vbp -14.1 0.23
hwire m1 $sw_pad 14.1 37.9 0.23
pin123 -36.0 $sw_pad
pin123 36.0 $sw_pad
hwire m4 $sw_pad -36.0 36.0

# LEG ARRAY
# Four rows of two 12-finger halves and a single unit on the axis. Each half has an end dummy on
# each side and five unit pairs, one pair to a drain strip. Rows 0 and 3 are mirrored in x, rows 1
# and 2 are each other's image through the centre, so each leg's centroid is the array's. The
# single units on the axis are sb0, the 25th sb_base unit, a dummy and sa0.
set array_y [expr {$sw_line(0) + 0.8}]
set pitch 7.79
proc slot_x {k} {
    global pitch
    if {$k < 5} {return [expr {-51.54 + (2*$k - 4) * $pitch}]}
    return [expr {51.54 + (2*($k-5) - 4) * $pitch}]
}
set pattern {
    {a b a b A3 A3 b a b a B0}
    {b a B3 A2 d A1 B2 B3 a b b}
    {b a B3 B2 B1 d A2 B3 a b X}
    {a b a b A3 A3 b a b a A0}
}
set track {
    {a 0 b 1 A3 2 B0 3}
    {b 0 a 1 B3 2 A2 3 B2 3 A1 4}
    {b 0 a 1 B3 2 B2 3 A2 4 B1 5}
    {a 0 b 1 A3 2 A0 3}
}
set vin_strips {0 1 3 5 7 9 11 12}
for {set r 0} {$r < 4} {incr r} {
    set yt [expr {$array_y + 4.4 * $r}]
    set yd [expr {$yt + 0.8}]
    set pad [expr {$yd + 2.82}]
    set row_yd($r) $yd
    fet p 2.5 7.5 12 top -51.54 $yd
    fet p 2.5 7.5 12 top 51.54 $yd
    fet p 2.5 7.5 1 top 0 $yd
    tap n -98.5 98.5 $yt
    rect m1 -115.0 [expr {$yt-0.17}] 116.5 [expr {$yt+0.17}]
    hwire m1 $pad $x_vbp 98.5 0.23
    foreach half {-51.54 51.54} {
        foreach i $vin_strips {vwire m1 [sx $half 7.5 12 $i] $yt $yd 0.23}
    }
    vwire m1 -3.895 $yt $yd 0.23
    # unit drains: a via to the row's track, a strap to the gate bar (diode) or to vin (dummy)
    set codes [lindex $pattern $r]
    for {set k 0} {$k < 11} {incr k} {
        set code [lindex $codes $k]
        set x [expr {$k < 10 ? [slot_x $k] : 3.895}]
        switch $code {
            d {vwire m1 $x [expr {$yd+2.5}] $pad 0.23}
            X {vwire m1 $x $yt $yd 0.23}
            default {
                set y [expr {$yd - 0.25 + 0.5 * [dict get [lindex $track $r] $code]}]
                rect m1 [expr {$x-0.115}] [expr {$yd-0.45}] [expr {$x+0.115}] $yd
                via1 $x $y
            }
        }
    }
}
proc leg_track {r k x1 x2} {
    global row_yd
    hwire m2 [expr {$row_yd($r) - 0.25 + 0.5 * $k}] $x1 $x2 0.2
}

# tracks, by row
leg_track 0 0 [slot_x 0] [slot_x 9]
leg_track 0 1 [slot_x 1] [slot_x 8]
leg_track 0 2 [slot_x 4] [slot_x 5]
leg_track 0 3 3.895 11.395
leg_track 1 0 [slot_x 0] [slot_x 9]
leg_track 1 1 [slot_x 1] [slot_x 8]
leg_track 1 2 [slot_x 2] [slot_x 7]
leg_track 1 3 [slot_x 3] -7.395
leg_track 1 3 7.395 [slot_x 6]
leg_track 1 4 -9.395 [slot_x 5]
leg_track 2 0 [slot_x 0] [slot_x 9]
leg_track 2 1 [slot_x 1] [slot_x 8]
leg_track 2 2 [slot_x 2] [slot_x 7]
leg_track 2 3 [slot_x 3] 7.395
leg_track 2 4 -7.395 [slot_x 6]
leg_track 2 5 [slot_x 4] 9.395
leg_track 3 0 [slot_x 0] [slot_x 9]
leg_track 3 1 [slot_x 1] [slot_x 8]
leg_track 3 2 [slot_x 4] [slot_x 5]
leg_track 3 3 -11.395 3.895

# spines from the switch sources, with a via at each track of their net
proc spine {x taps} {
    global y_source row_yd
    set top $y_source
    foreach {r k} $taps {
        set y [expr {$row_yd($r) - 0.25 + 0.5 * $k}]
        via2 $x $y
        set top [expr {max($top, $y)}]
    }
    vwire m3 $x $y_source $top
}
spine -3.29 {0 0 1 1 2 1 3 0}
spine 3.29 {0 1 1 0 2 0 3 1}
spine -5.395 {0 2 3 2}
spine 5.395 {1 2 2 2}
spine -7.395 {1 3 2 4}
spine 7.395 {1 3 2 3}
spine -9.395 {1 4}
spine 9.395 {2 5}
spine -11.395 {3 3}
spine 11.395 {0 3}

# CHARGE DUMMIES
# W 0.7 units on vbp, every strip of a group on its own net. The second group of a row takes its
# bar under the diffusion, so both bars reach the spines at the left edge.
set charge_y [expr {$array_y + 4.4 * 4}]
set charge {
    {d 28 0.0 up}
    {d 27 0.0 up}
    {3 16 -32.0 up 2 8 62.68 down}
    {1 4 -40.0 up 0 2 -10.0 down}
}
for {set c 0} {$c < 4} {incr c} {
    set yt [expr {$charge_y + 4.4 * $c}]
    set yd [expr {$yt + 0.8}]
    tap n -114.5 114.5 $yt
    rect m1 -115.0 [expr {$yt-0.17}] 116.5 [expr {$yt+0.17}]
    set right -100.0
    foreach {net nf x where} [lindex $charge $c] {
        fet p 0.7 7.5 $nf top $x $yd
        set y [expr {$where eq "up" ? $yd + 0.35 : $yd - 0.25}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [sx $x 7.5 $nf $i]
            if {$where ne "up"} {rect m1 [expr {$xs-0.115}] [expr {$yd-0.45}] [expr {$xs+0.115}] $yd}
            via1 $xs $y
        }
        hwire m2 $y $x_cd($net) [sx $x 7.5 $nf $nf] 0.3
        via2 $x_cd($net) $y
        set right [expr {max($right, [sx $x 7.5 $nf $nf] + 0.2)}]
        set cd_top($net) $y
    }
    hwire m1 [expr {$yd + 1.02}] $x_vbp $right 0.23
}
foreach net {d 3 2 1 0} {vwire m3 $x_cd($net) $cd_y($net) $cd_top($net)}
set top_y [expr {$charge_y + 4.4 * 3 + 0.8 + 1.02}]

# edges: vbp on the left, vin on the right
vwire m1 $x_vbp $g3 $top_y 0.5
vwire m1 116.5 $vin_rail [expr {$charge_y + 4.4 * 3}] 0.5
rect nwell -117.0 [expr {$vin_rail - 0.7}] 117.0 [expr {$top_y + 0.9}]

# DECOUPLING CAPACITORS
# Cbp (vin over vbp) sits over the left of the array, where no metal 3 runs. Its top plate meets
# the first vin rail left of the plate, its bottom plate the first row's gate bar.
set cbp_x -84.0
set cbp_y [expr {$array_y + 15.0}]
mim 30 $cbp_x $cbp_y
set x_top [expr {$cbp_x - 17.5}]
pin123 $x_top $array_y
rect m4 [expr {$x_top-0.2}] [expr {$array_y-0.2}] [expr {$cbp_x-15.3}] [expr {$array_y+0.6}]
set x_bottom [expr {$cbp_x + 15.67}]
via1 $x_bottom [expr {$row_yd(0) + 2.82}]
via2 $x_bottom [expr {$row_yd(0) + 2.82}]

# Cblk (blk over vss) under the blanking columns
set cblk_x -78.0
set cblk_y 21.5
mim 11 $cblk_x $cblk_y
set x_blk [expr {$xk + 0.395}]
set y_blk [expr {$band - 0.1}]
vwire m2 $x_blk $y_blk [expr {$ntop-0.5}] 0.14
via2 $x_blk $y_blk
via3 $x_blk $y_blk
vwire m4 $x_blk 26.5 $y_blk
set x_cv [expr {$cblk_x + 6.17}]
vwire m4 $x_cv 27.0 $band
pin123 $x_cv $band

# VSS
tap p -23.5 23.5 29.2
hwire m1 -1.6 -23.5 23.5 0.34
foreach x {-23.5 23.5} {vwire m1 $x -5.0 $band 0.5}
ring -125.0 -5.0 125.0 [expr {$top_y + 3.0}]

# PORTS
set ports [list \
    vin [list 116.5 [expr {$array_y + 2.0}]] metal1 \
    vss [list 0 -5.0] metal1 \
    lx $lx_port metal2 \
    sns $sns_port metal2 \
    gate [list -10.0 -3.0] metal2 \
    en $en_port metal3 \
    ib $ib_port metal1 \
    trim3 $trim_port(3) metal3 \
    trim2 $trim_port(2) metal3 \
    trim1 $trim_port(1) metal3 \
    trim0 $trim_port(0) metal3 \
    trip [list [expr {$xt+0.395}] $g6] metal2 \
    armed [list -30.0 $g2] metal4]
set index 1
foreach {net place layer} $ports {
    lassign $place x y
    box values [um [expr {$x-0.05}]] [um [expr {$y-0.05}]] [um [expr {$x+0.05}]] [um [expr {$y+0.05}]]
    label $net center $layer
    port make $index
    incr index
}

save sense_amp
gds write sense_amp.gds
quit -noprompt
