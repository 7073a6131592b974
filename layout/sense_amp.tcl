file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain sense_amp*.mag] {file delete $old}
drc off

# GEOMETRY, all in um
# Every device is a kit generator cell with its gate contact on top only. Its source and drain
# strips drop on metal1 to the bus under its row, and a lane on its left takes the gate down. A net
# has one metal2 track in each bus it uses, and the tracks of one net meet on a metal3 spine left of
# the rows.
set track_pitch 0.7
set spine_pitch 1.0
set slot_gap 0.4
set made {}

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}

# diffusion centre and gate contact offset of the generator with botc 0
proc fet_yc {kind} {expr {$kind eq "p" ? -0.18 : -0.155}}
proc fet_g2p {kind} {expr {$kind eq "p" ? 0.32 : 0.275}}

# UNIT CELLS
proc unit_name {dev} {
    lassign $dev kind w l nf
    return [string map {. p} "sense_amp_${kind}_${w}_${l}_$nf"]
}

proc make_unit {dev} {
    global made
    set name [unit_name $dev]
    if {$name in $made} {return $name}
    lassign $dev kind w l nf
    cellname create $name
    load $name
    box values 0 0 0 0
    switch $kind {
        n - p {
            set fet [expr {$kind eq "p" ? "pfet" : "nfet"}]
            set params [sky130::sky130_fd_pr__${fet}_g5v0d10v5_defaults]
            foreach {key value} [list w $w l $l nf $nf guard 0 botc 0] {dict set params $key $value}
            sky130::sky130_fd_pr__${fet}_g5v0d10v5_draw $params
        }
        ntap - ptap {
            set diff [expr {$kind eq "ntap" ? "mvnsd" : "mvpsd"}]
            set cont [expr {$kind eq "ntap" ? "mvnsc" : "mvpsc"}]
            rect $diff -0.25 [expr {-$w/2.0-0.1}] 0.25 [expr {$w/2.0+0.1}]
            box values 0 0 0 0
            sky130::draw_contact 0 $w 0.06 0.08 0.17 $diff $cont li vert
            box values [um -0.085] [um [expr {-$w/2.0}]] [um 0.085] [um [expr {$w/2.0}]]
            sky130::mcon_draw vert
        }
        cap {
            set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            foreach {key value} [list w $w l $l] {dict set params $key $value}
            sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        }
    }
    save $name
    lappend made $name
    return $name
}

# DEVICE LISTS
# {kind w l nf drain gate source}, even strips carry the drain
proc rep {count dev} {lrepeat $count $dev}
proc pdev {w l d g s {nf 1}} {list p $w $l $nf $d $g $s}
proc ndev {w l d g s {nf 1}} {list n $w $l $nf $d $g $s}
set ntap {ntap 1.5 0 0 vin - vin}
set ptap {ptap 1.5 0 0 vss - vss}

# trip legs and reference diode
# The quadrant is mirrored in x and y around a centre column, and the four single units sit
# around the centre (x is a dummy).
set quadrant {
    {a b a b A3 B3 x}
    {b a B2 A2 b a B3}
    {a b A3 b a S d}
}
set centre {x A1 B1}
set singles {2,5 A0 2,9 b 3,5 n 3,9 B0}
set leg_net {a sa_base b sb_base A0 sa0 A1 sa1 A2 sa2 A3 sa3 B0 sb0 B1 sb1 B2 sb2 B3 sb3
    d vbp n vbn_d}
set leg_dummy [pdev 2.5 7.5 vin vin vin]
set leg_tracks 8 ;# equal buses keep the row pitch even, so the mirror in y holds
for {set r 0} {$r < 6} {incr r} {
    set qr [expr {$r < 3 ? $r : 5 - $r}]
    set row [list $ntap $leg_dummy]
    for {set c 0} {$c < 15} {incr c} {
        if {$c == 7} {
            set code [lindex $centre $qr]
        } else {
            set code [lindex $quadrant $qr [expr {$c < 7 ? $c : 14 - $c}]]
        }
        if {$code eq "S"} {set code [dict get $singles $r,$c]}
        if {$code eq "x"} {
            lappend row $leg_dummy
        } else {
            lappend row [pdev 2.5 7.5 [dict get $leg_net $code] vbp vin]
        }
    }
    lappend row $leg_dummy $ntap
    lappend leg_rows [list p $row $leg_tracks]
}

# charge dummies on vbp
set charge {}
foreach {net count} {sw3 16 sw2 8 sw1 4 sw0 2 gate_d 55} {
    lappend charge {*}[rep $count [pdev 0.7 7.5 $net vbp $net]]
}
for {set i 0} {$i < 85} {incr i 17} {
    lappend charge_rows [list p [list $ntap {*}[lrange $charge $i [expr {$i+16}]] $ntap]]
}

# bit drive and bias control
set drive_p [list $ntap [pdev 2 0.5 en_b en vin] [pdev 2 0.5 gate_b gate vin]]
set drive_n [list $ptap [ndev 1 0.5 en_b en vss] [ndev 1 0.5 gate_b gate vss]]
foreach bit {3 2 1 0} {
    lappend drive_p [pdev 1 0.5 sw${bit}_b trim$bit vin] [pdev 1 0.5 sw${bit}_b gate vin]
    lappend drive_n [ndev 2 0.5 sw${bit}_b trim$bit nb$bit] [ndev 2 0.5 nb$bit gate vss]
}
lappend drive_p [pdev 1 0.5 vbp en vin] [pdev 4 0.5 gate_d gate_b vin]
foreach bit {0 1 2 3} {
    lappend drive_p [pdev 2 0.5 sw$bit sw${bit}_b vin]
    lappend drive_n [ndev 1 0.5 sw$bit sw${bit}_b vss]
}
lappend drive_p $ntap
lappend drive_n [ndev 2 0.5 gate_d gate_b vss] [ndev 2 0.5 vbp en ib] [ndev 1 4 vbn vbn vss] \
    [ndev 1 0.5 vbn_d en vbn] [ndev 1 0.5 vbn en_b vss] $ptap

# leg switches, the nout side next to the spines
set switch_p [list $ntap \
    [pdev 4 0.5 nout gate_b sb_base 2] [pdev 1 0.5 nout sw0_b sb0] [pdev 1 0.5 nout sw1_b sb1] \
    [pdev 2 0.5 nout sw2_b sb2] [pdev 4 0.5 nout sw3_b sb3] \
    [pdev 4 0.5 ncg sw3_b sa3] [pdev 2 0.5 ncg sw2_b sa2] [pdev 1 0.5 ncg sw1_b sa1] \
    [pdev 1 0.5 ncg sw0_b sa0] [pdev 4 0.5 ncg gate_b sa_base 2] $ntap]

# detector output stage
# The six g1p units sit here beside their switch, because g1p follows g1, and g1p takes the three
# inner strips of the six fingers.
set logic_p [list $ntap \
    [pdev 2 0.5 g1 gate_b g1p] [pdev 0.42 1 x1 g1 vin] [pdev 2.5 7.5 vin vbp g1p 6] \
    [pdev 2 0.5 h1 x1 vin] [pdev 2 0.5 hs x1 h1] [pdev 1 0.5 vss hs h1] \
    [pdev 2 0.5 trip_b hs vin] [pdev 2 0.5 trip_b armed vin] [pdev 2 0.5 trip trip_b vin] \
    [pdev 2 0.5 armed blk vin] [pdev 2 0.5 blk gate vin] $ntap]

# detector MMDMM with its own dummies, then the inverters that follow g1
set det(M) [ndev 2 2 g1 nout vss]
set det(D) [ndev 2 2 nout nout vss]
set det(X) [ndev 2 2 vss vss vss]
set logic_n [list $ptap]
foreach code {X M M D M M X} {lappend logic_n $det($code)}
lappend logic_n \
    [ndev 1 0.5 g1 gate_b vss] [ndev 2 0.5 x1 g1 vss] \
    [ndev 1 0.5 hs x1 h3] [ndev 1 0.5 h3 x1 vss] [ndev 1 0.5 vin hs h3] \
    [ndev 2 0.5 trip_b hs o5] [ndev 2 0.5 o5 armed vss] [ndev 1 0.5 trip trip_b vss] \
    [ndev 1 0.5 armed blk vss] [ndev 1 0.5 blk gate k2] [ndev 4 4 k2 vbn vss] $ptap

# common-gate pair ABBA in units of two 18 um fingers, dummies at the ends
set cg(A) [ndev 18 3 ncg ncg na 2]
set cg(B) [ndev 18 3 nout ncg nb 2]
set cg(X) [ndev 18 3 vss vss vss 2]
set pair_row [list $ptap]
foreach code {X A B B A X} {lappend pair_row $cg($code)}
lappend pair_row $ptap

# isolation pair ABBA with its own dummies
set iso(A) [ndev 5 0.5 lx gate na 2]
set iso(B) [ndev 5 0.5 sns gate nb 2]
set iso(X) [ndev 5 0.5 vss vss vss 2]
set sense_row [list $ptap]
foreach code {X A B B A X} {lappend sense_row $iso($code)}
lappend sense_row $ptap

# The leg switches sit right under the array, because each leg's drain follows nout or ncg through
# its switch and carries its whole wire with it.
set rows [list [list p $drive_p] [list n $drive_n] {*}$charge_rows {*}$leg_rows [list p $switch_p] \
    [list n $pair_row] [list n $logic_n] [list p $logic_p] [list n $sense_row] \
    [list cap {{cap 30 30 0 vin - vbp} {cap 11 11 0 blk - vss}}]]

# Nets of the trip path take every other track and spine nearest the devices, so that a quiet
# net or a gap lies between two of them. Each femtofarad on g1 or g1p adds about 0.3 ns of sense
# delay at ff_hot.
set critical {g1 g1p nout ncg x1 hs h1 h3 na nb trip_b o5 trip armed blk k2 sb_base sa_base sb3 sa3}
proc slots {nets} {
    set first [lmap net $::critical {expr {$net in $nets ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $first ? [continue] : $net}}]
    set order {}
    foreach net $first {
        lappend order $net [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    return [concat $order $rest]
}

# strip offsets and nets of a device
proc strips {dev} {
    lassign $dev kind w l nf d g s
    if {$kind in {ntap ptap}} {return [list [list 0 $d]]}
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [list [expr {($i - $nf/2.0) * $pitch}] [expr {$i % 2 ? $s : $d}]]
    }
    return $result
}

# NETS AND SPINES
set row_nets {}
foreach row $rows {
    lassign $row type devices
    set nets {}
    foreach dev $devices {
        lassign $dev kind w l nf d g s
        foreach net [list $d $g $s] {
            if {$net ne "-" && $net ni $nets} {lappend nets $net}
        }
    }
    lappend row_nets [slots $nets]
}
set spines {}
foreach nets $row_nets {
    foreach net $nets {
        if {$net eq "" || $net in $spines} continue
        set uses 0
        foreach other $row_nets {if {$net in $other} {incr uses}}
        if {$uses > 1} {lappend spines $net}
    }
}
set spines [slots $spines]
proc spine_x {net} {
    global spines spine_pitch
    expr {-1.5 - [lsearch $spines $net] * $spine_pitch}
}

foreach dev [concat {*}[lmap row $rows {lindex $row 1}]] {make_unit $dev}

# The kit's SRAM macros hold a cell of the same name, so the new cell is created before it is loaded.
cellname create sense_amp
load sense_amp

# ROWS
set ytop 0.0
set bus {}
foreach row $rows nets $row_nets {
    lassign $row type devices min_tracks
    array unset span
    set index 0
    foreach net $nets {
        if {$net ne ""} {set track($net) $index}
        incr index
    }

    if {$type eq "cap"} {
        set height [expr {[tcl::mathfunc::max {*}[lmap dev $devices {lindex $dev 2}]] + 0.4}]
        set yb [expr {$ytop - 1.0 - $height}]
        set yk0 [expr {$yb - 1.6}]
        set cx 0.0
        foreach dev $devices {
            lassign $dev kind w l nf top gate bottom
            set xc [expr {$cx + $w/2.0 + 1.0}]
            set yc [expr {$yb + $l/2.0 + 0.2}]
            box values [um $xc] [um $yc] [um $xc] [um $yc]
            getcell [unit_name $dev] child 0 0
            # top plate on metal4, stepped down to the bus through metal3
            set xt [expr {$xc - $w/2.0 + 0.2}]
            set yt [expr {$yk0 - $track($top) * $track_pitch}]
            rect m4 [expr {$xt-0.5}] [expr {$yc - $l/2.0 + 0.5}] [expr {$xt+0.5}] [expr {$yt-0.8}]
            rect m3 [expr {$xt-0.2}] [expr {$yt-0.8}] [expr {$xt+0.2}] [expr {$yt+0.2}]
            square via3 $xt [expr {$yt-0.6}] 0.2
            square via2 $xt $yt 0.2
            lappend span($top) $xt
            # bottom plate on metal3
            set xb [expr {$xc + $w/2.0 + 0.3}]
            set ybt [expr {$yk0 - $track($bottom) * $track_pitch}]
            rect m3 [expr {$xb-0.3}] [expr {$yc - $l/2.0}] [expr {$xb+0.3}] [expr {$ybt-0.2}]
            square via2 $xb $ybt 0.2
            lappend span($bottom) $xb
            set cx [expr {$xc + $w/2.0 + 3.0}]
        }
    } else {
        set wmax [tcl::mathfunc::max {*}[lmap dev $devices {lindex $dev 1}]]
        set yb [expr {$ytop - 1.2 - $wmax - [fet_g2p $type] - 0.115}]
        set yk0 [expr {$yb - 1.8}]
        set cx 0.0
        set xfirst {}
        set taps {}
        foreach dev $devices {
            lassign $dev kind w l nf d g s
            set terminals [strips $dev]
            set lane [expr {$cx + 0.2}]
            set x0 [expr {$lane + 0.5 - [lindex $terminals 0 0]}]
            if {$kind in {ntap ptap}} {
                set y0 [expr {$yb + $w/2.0}]
            } else {
                set y0 [expr {$yb - [fet_yc $kind] + $w/2.0}]
            }
            box values [um $x0] [um $y0] [um $x0] [um $y0]
            getcell [unit_name $dev] child 0 0
            if {$xfirst eq ""} {set xfirst $lane}
            if {$kind in {ntap ptap}} {lappend taps $x0}

            foreach terminal $terminals {
                lassign $terminal dx net
                set x [expr {$x0 + $dx}]
                set yk [expr {$yk0 - $track($net) * $track_pitch}]
                rect m1 [expr {$x-0.115}] [expr {$yb+0.05}] [expr {$x+0.115}] $yk
                square via1 $x $yk 0.16
                lappend span($net) $x
            }

            if {$kind in {n p}} {
                set yg [expr {$yb + $w + [fet_g2p $kind]}]
                set xg [expr {$x0 + ([lindex $terminals end-1 0] + [lindex $terminals end 0]) / 2}]
                set reach [expr {max(0.1, $l/2.0 - 0.05)}]
                rect m1 [expr {$lane-0.115}] [expr {$yg-0.115}] [expr {$xg+$reach}] [expr {$yg+0.115}]
                set yk [expr {$yk0 - $track($g) * $track_pitch}]
                rect m1 [expr {$lane-0.115}] [expr {$yg+0.115}] [expr {$lane+0.115}] $yk
                square via1 $lane $yk 0.16
                lappend span($g) $lane
            }
            set cx [expr {$x0 + [lindex $terminals end 0] + 0.115 + $slot_gap}]
        }
        # body tap along the whole row under the devices, in the latch-up distance of each
        set ys [expr {$yb - 0.8}]
        set xleft [lindex $taps 0]
        set xright [lindex $taps end]
        set diff [expr {$type eq "p" ? "mvnsd" : "mvpsd"}]
        set cont [expr {$type eq "p" ? "mvnsc" : "mvpsc"}]
        set strips [list $ys]
        if {$wmax > 12} {
            # a second tap above the gates of a tall row
            lappend strips [expr {$yb + $wmax + [fet_g2p $type] + 0.7}]
        }
        foreach y $strips {
            rect $diff [expr {$xleft-0.205}] [expr {$y-0.205}] [expr {$xright+0.205}] [expr {$y+0.205}]
            rect $cont [expr {$xleft-0.085}] [expr {$y-0.085}] [expr {$xright+0.085}] [expr {$y+0.085}]
            rect li [expr {$xleft-0.165}] [expr {$y-0.085}] [expr {$xright+0.165}] [expr {$y+0.085}]
            foreach x $taps {rect li [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$yb+0.2}]}
        }
        if {$type eq "p"} {
            rect nwell [expr {$xfirst - 1.2}] [expr {$yb - 1.4}] [expr {$cx + 0.3}] \
                [expr {$yb + $wmax + [fet_g2p p] + 1.1}]
        }
    }

    # bus tracks, joined to the spines
    foreach net $nets {
        if {$net eq ""} continue
        set yk [expr {$yk0 - $track($net) * $track_pitch}]
        set xs [lsort -real $span($net)]
        set left [expr {[lindex $xs 0] - 0.2}]
        if {$net in $spines} {
            set left [expr {[spine_x $net] - 0.2}]
            square via2 [spine_x $net] $yk 0.2
            dict lappend bus $net $yk
        }
        rect m2 $left [expr {$yk-0.1}] [expr {[lindex $xs end] + 0.2}] [expr {$yk+0.1}]
        set track_end($net) [list [expr {$left + 0.2}] $yk]
    }
    set tracks [expr {max([llength $nets], $min_tracks eq "" ? 0 : $min_tracks)}]
    set ytop [expr {$yk0 - ($tracks - 1) * $track_pitch - 0.16 - 1.5}]
}

foreach net $spines {
    if {$net eq ""} continue
    set ys [lsort -real [dict get $bus $net]]
    set x [spine_x $net]
    rect m3 [expr {$x-0.15}] [expr {[lindex $ys 0]-0.2}] [expr {$x+0.15}] [expr {[lindex $ys end]+0.2}]
    set track_end($net) [list $x [lindex $ys end]]
}

# PORTS
set index 1
foreach net {vin vss lx sns gate en ib trim3 trim2 trim1 trim0 trip armed} {
    lassign $track_end($net) x y
    set layer [expr {$net in $spines ? "metal3" : "metal2"}]
    box values [um [expr {$x-0.15}]] [um [expr {$y-0.15}]] [um [expr {$x+0.15}]] [um [expr {$y+0.15}]]
    label $net center $layer
    port make $index
    incr index
}

save sense_amp
gds write sense_amp.gds
quit -noprompt
