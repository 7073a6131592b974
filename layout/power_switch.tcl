file mkdir build/layout
file delete -force build/layout/power_switch.mag build/layout/power_switch.gds
cellname rename (UNNAMED) power_switch
snap internal

# PLACEMENT
# One row on one poly pitch: a half of 50 fingers, the sense group, the other half. The sense
# group is the sense finger at W 2 between three dummy gates on each side, on a diffusion of its
# own, so it has 3.11 um of diffusion on each side (SA and SB), as every power finger has but
# the three at each end of a half. One pitch of the row is left out on each side of the group
# for the diffusion spacing.
# L 0.65 rather than the minimum 0.5, because at L 0.5 the off switch leaks 113 nA from LX at
# VIN 4.2 V and 85 C with the fast process, more than the whole shutdown budget.
set length 0.65
set pitch [expr {$length + 0.29}]
set dummies 3
set half_x [expr {(26.5 + $dummies) * $pitch}]
set far 1000

proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc rect {layer x0 y0 x1 y1} {
    box values {*}[um $x0 $y0 $x1 $y1]
    paint $layer
}

# The generator always draws at the origin, so each device is moved far away once drawn and
# all are brought back together.
proc place {params x} {
    global far pitch
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
    set reach [expr {25 * $pitch + 1}]
    box values {*}[um -$reach -12 $reach 12]
    select area
    move e [format %.3fum [expr {$x + $far}]]
    select clear
}

set half [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set half w 20
dict set half l $length
dict set half nf 50
dict set half guard 0
set finger [dict replace $half w 2 nf 1]

place $half [expr {-$half_x}]
place $half $half_x
for {set k -$dummies} {$k <= $dummies} {incr k} {
    place $finger [expr {$k * $pitch}]
}
box values {*}[um [expr {$far - 70}] -30 [expr {$far + 70}] 30]
select area
move w [format %.3fum $far]
select clear

# columns, even ones drains
set columns {}
foreach centre [list [expr {-$half_x}] $half_x] {
    for {set j 0} {$j <= 50} {incr j} {
        lappend columns [expr {$centre + ($j - 25) * $pitch}] [expr {$j % 2 ? "vss" : "lx"}]
    }
}
set outer [expr {$half_x + 25 * $pitch}]
set sense_x [expr {$pitch / 2}]  ;# sense drain at -sense_x, source at +sense_x

# BARS, lx above and vss below
# The via3 and via4 arrays are drawn as blocks at a 2 um pitch. Magic's resistance extraction
# joins two metals at one point per via area, and with one via area the length of each bar the
# extracted Ron was 0.06 ohm higher.
set bar_in 10.15
set bar_out 20.15
set bar_x [expr {$outer + 1.8}]
foreach sign {1 -1} {
    set y0 [expr {$sign * $bar_in}]
    set y1 [expr {$sign * $bar_out}]
    rect m3 -$bar_x $y0 $bar_x $y1
    rect m4 -$bar_x $y0 $bar_x $y1
    rect m5 -$bar_x $y0 $bar_x $y1
    for {set x [expr {0.2 - $bar_x}]} {$x + 1.6 < $bar_x} {set x [expr {$x + 2.0}]} {
        rect via3 $x [expr {$y0 + $sign * 0.2}] [expr {$x + 1.6}] [expr {$y1 - $sign * 0.2}]
        rect via4 [expr {$x + 0.2}] [expr {$y0 + $sign * 0.4}] [expr {$x + 1.4}] [expr {$y1 - $sign * 0.4}]
    }
}

# GUARD RINGS
# A p+ ring to vss and, outside it, an n-well ring to vin, both from the generator's ring
# procedure, each with a closed metal 1 loop. The p+ ring touches no source stripe. It reaches
# the vss bar through its own via stack at the sense source's Kelvin point (see SENSE GROUP).
# The ring procedure paints its substrate type over everything inside, so the n-well under the
# outer ring is painted after it. The ring contacts stop short of the corners, where they
# would collide.
set ring_x [expr {$outer + 1.5}]
set ring_y 11.2
set well_x [expr {$ring_x + 1.1}]
set well_y [expr {$ring_y + 1.1}]
set ring [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_type mvndiff \
     viagb 90 viagt 90 viagl 90 viagr 90}]
set well_ring [dict replace $ring plus_diff_type mvnsd plus_contact_type mvnsc]
tech unlock *
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}] $ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $well_x}] [expr {2 * $well_y}] $well_ring
tech revert
foreach {x y} [list $ring_x $ring_y $well_x $well_y] {
    rect m1 [expr {-$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m1 [expr {-$x - 0.17}] [expr {-$y - 0.17}] [expr {$x + 0.17}] [expr {0.17 - $y}]
    rect m1 [expr {-$x - 0.17}] [expr {-$y - 0.17}] [expr {0.17 - $x}] [expr {$y + 0.17}]
    rect m1 [expr {$x - 0.17}] [expr {-$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
set reach 0.475
rect nwell [expr {-$well_x - $reach}] [expr {$well_y - $reach}] [expr {$well_x + $reach}] [expr {$well_y + $reach}]
rect nwell [expr {-$well_x - $reach}] [expr {-$well_y - $reach}] [expr {$well_x + $reach}] [expr {$reach - $well_y}]
rect nwell [expr {-$well_x - $reach}] [expr {-$well_y - $reach}] [expr {$reach - $well_x}] [expr {$well_y + $reach}]
rect nwell [expr {$well_x - $reach}] [expr {-$well_y - $reach}] [expr {$well_x + $reach}] [expr {$well_y + $reach}]

# DRAIN AND SOURCE COMB
# Every column is stacked m1 to m3 along its whole length. Drains run up into the lx bar and
# sources down into the vss bar. The metal 3 stripes stop 0.45 um short of the other net's
# bar, which is wider than 3 um.
foreach {x net} $columns {
    rect m1 [expr {$x - 0.18}] -9.8 [expr {$x + 0.18}] 9.8
    rect via1 [expr {$x - 0.13}] -9.8 [expr {$x + 0.13}] 9.8
    if {$net eq "lx"} {
        rect m2 [expr {$x - 0.25}] -9.85 [expr {$x + 0.25}] $bar_out
        rect m3 [expr {$x - 0.24}] -9.7 [expr {$x + 0.24}] $bar_in
        rect via2 [expr {$x - 0.14}] -9.65 [expr {$x + 0.14}] [expr {$bar_out - 0.1}]
    } else {
        rect m2 [expr {$x - 0.25}] -$bar_out [expr {$x + 0.25}] 9.85
        rect m3 [expr {$x - 0.24}] -$bar_in [expr {$x + 0.24}] 9.7
        rect via2 [expr {$x - 0.14}] [expr {0.1 - $bar_out}] [expr {$x + 0.14}] 9.65
    }
}

# GATE
# Bars along both rows of poly contacts, closed by straps at the ends.
set strap [expr {$outer + 0.48}]
rect m1 [expr {-$strap - 0.5}] 10.16 [expr {$strap + 0.5}] 10.6
rect m1 [expr {-$strap - 0.5}] -10.6 [expr {$strap + 0.5}] -10.16
foreach sign {1 -1} {
    set x0 [expr {$sign * $strap}]
    set x1 [expr {$sign * ($strap + 0.5)}]
    rect m1 $x0 -10.6 $x1 10.6
}
rect via1 [expr {-$strap - 0.38}] -0.4 [expr {-$strap - 0.12}] 0.4
rect m2 [expr {-$well_x - 0.8}] -0.5 [expr {-$strap - 0.05}] 0.5
rect m1 -0.15 1.16 0.15 10.16
rect m1 -0.15 -10.16 0.15 -1.16

# SENSE GROUP
# The dummy columns alternate lx and vss as the power columns do, and the one beside the sense
# drain is vss. A dummy with vss on both sides would be a shorted device, whose source Magic
# extracts with the whole vss diffusion as its area. Every dummy gate is tied on metal 1 to a vss
# column beside it. The sense drain leaves on metal 2 under the lx bar. The sense source reaches
# the vss bar on its own metal 3 stripe, and the p+ ring's via stack meets the bar just below it,
# so neither carries switch current.
set edge [expr {$dummies * $pitch + 0.305}]
foreach sign {1 -1} {
    rect m1 [expr {$sign * ($pitch - 0.305)}] 1.16 [expr {$sign * $edge}] 1.39
    for {set k 1} {$k <= $dummies} {incr k} {
        set x [expr {$sign * ($k + 0.5) * $pitch}]
        rect m1 [expr {$x - 0.18}] -0.8 [expr {$x + 0.18}] 0.8
        rect via1 [expr {$x - 0.13}] -0.8 [expr {$x + 0.13}] 0.8
        if {($k + ($sign > 0)) % 2} {
            rect m2 [expr {$x - 0.25}] -$bar_out [expr {$x + 0.25}] 0.85
            rect via2 [expr {$x - 0.14}] [expr {0.1 - $bar_out}] [expr {$x + 0.14}] [expr {-$bar_in - 0.2}]
            if {$k < $dummies} {
                rect m1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] 1.16
            }
        } else {
            rect m2 [expr {$x - 0.25}] -0.85 [expr {$x + 0.25}] $bar_out
            rect via2 [expr {$x - 0.14}] [expr {$bar_in + 0.2}] [expr {$x + 0.14}] [expr {$bar_out - 0.1}]
        }
    }
}
# A power column's 58 contacts serve two W 20 fingers, one contact per 0.69 um of width. The sense
# drain and source get the same density, three contacts for W 2 in place of the generator's six,
# so the sense finger's contact resistance scales with the switch's and the ratio holds with
# resistance extracted.
foreach x [list -$sense_x $sense_x] {
    box values {*}[um [expr {$x - 0.085}] -0.94 [expr {$x + 0.085}] 0.94]
    erase mvndiffc
    paint mvndiff
    paint li
    foreach y {-0.69 0 0.69} {
        rect mvndiffc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect m1 [expr {$x - 0.18}] -0.8 [expr {$x + 0.18}] 0.8
    rect via1 [expr {$x - 0.13}] -0.8 [expr {$x + 0.13}] 0.8
}
rect m2 [expr {-$sense_x - 0.25}] -0.85 [expr {0.25 - $sense_x}] [expr {$bar_out + 2}]
rect m2 [expr {$sense_x - 0.25}] -0.85 [expr {$sense_x + 0.25}] 0.85
rect via2 [expr {$sense_x - 0.14}] -0.75 [expr {$sense_x + 0.14}] 0.75
rect m3 [expr {$sense_x - 0.24}] -$bar_in [expr {$sense_x + 0.24}] 0.8

# p+ ring to the Kelvin point
set tie_y [expr {-$ring_y}]
rect m2 [expr {$sense_x - 0.25}] [expr {$tie_y - 0.3}] [expr {$sense_x + 0.25}] [expr {$tie_y + 0.3}]
rect via1 [expr {$sense_x - 0.13}] [expr {$tie_y - 0.13}] [expr {$sense_x + 0.13}] [expr {$tie_y + 0.13}]
rect via2 [expr {$sense_x - 0.14}] [expr {$tie_y - 0.14}] [expr {$sense_x + 0.14}] [expr {$tie_y + 0.14}]

# N-WELL RING TO VIN
rect m2 [expr {$well_x - 0.25}] -0.5 [expr {$well_x + 0.8}] 0.5
rect via1 [expr {$well_x - 0.13}] -0.4 [expr {$well_x + 0.13}] 0.4

# PORTS
box values {*}[um [expr {-$sense_x - 0.25}] [expr {$bar_out + 1}] [expr {0.25 - $sense_x}] [expr {$bar_out + 2}]]
label sns c metal2
box values {*}[um [expr {-$well_x - 0.8}] -0.5 [expr {-$well_x - 0.3}] 0.5]
label gate c metal2
box values {*}[um -1 [expr {$bar_out - 1}] 1 $bar_out]
label lx c metal5
box values {*}[um [expr {$sense_x - 0.24}] [expr {-$bar_in - 1}] [expr {$sense_x + 0.24}] -$bar_in]
label vss c metal3
box values {*}[um [expr {$well_x + 0.3}] -0.5 [expr {$well_x + 0.8}] 0.5]
label vin c metal2

# Written from inside build/layout, because a path given to save becomes the cell's name.
select clear
cd build/layout
save power_switch
gds write power_switch
quit -noprompt
