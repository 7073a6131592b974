file mkdir build/layout
file delete -force build/layout/power_switch.mag build/layout/power_switch.gds
cellname rename (UNNAMED) power_switch
snap internal

# PLACEMENT
# One row: a half of 50 fingers, the sense finger, the other half. The offsets are the
# generator's own at W 20 (L/2 + 0.29 um from the sense gate's centre to its diffusion edge,
# 0.145 um from an outer column to the diffusion edge).
# L 0.65 rather than the minimum 0.5, because at L 0.5 the off switch leaks 113 nA from LX at
# VIN 4.2 V and 85 C with the fast process, more than the whole shutdown budget.
set length 0.65
set pitch [expr {$length + 0.29}]  ;# finger pitch
set sense_x [expr {$pitch / 2}]    ;# sense finger's drain and source columns
set gap 1.5                     ;# diffusion gap on each side of the sense finger
set half_x [expr {$length / 2 + 0.29 + $gap + 25 * $pitch + 0.145}]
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
# the three are brought back together.
proc place {params x} {
    global far
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
    global pitch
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
set sense [dict replace $half w 2 nf 1]

place $half [expr {-$half_x}]
place $half $half_x
place $sense 0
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

# BARS, lx above and vss below
set bar_in 10.15
set bar_out 20.15
set bar_x [expr {$outer + 1.8}]
foreach sign {1 -1} {
    set y0 [expr {$sign * $bar_in}]
    set y1 [expr {$sign * $bar_out}]
    rect m3 -$bar_x $y0 $bar_x $y1
    rect m4 -$bar_x $y0 $bar_x $y1
    rect m5 -$bar_x $y0 $bar_x $y1
    rect via3 [expr {0.2 - $bar_x}] [expr {$y0 + $sign * 0.2}] [expr {$bar_x - 0.2}] [expr {$y1 - $sign * 0.2}]
    rect via4 [expr {0.4 - $bar_x}] [expr {$y0 + $sign * 0.4}] [expr {$bar_x - 0.4}] [expr {$y1 - $sign * 0.4}]
}

# GUARD RING
# Drawn by the generator's own ring procedure, around all three devices. Only its bottom side
# gets metal 1, where the source stripes cross it on their way into the vss bar.
set ring_x [expr {$outer + 1.5}]
set ring_y 11.2
set ring [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_type mvndiff viagb 100}]
tech unlock *
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}] $ring
tech revert

# DRAIN AND SOURCE COMB
# Every column is stacked m1 to m3 along its whole length. Drains run up into the lx bar and
# sources down into the vss bar, where the source stripes also pick up the guard ring. The
# metal 3 stripes stop 0.45 um short of the other net's bar, which is wider than 3 um.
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
        rect m1 [expr {$x - 0.18}] [expr {-$ring_y - 0.13}] [expr {$x + 0.18}] [expr {-$ring_y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {-$ring_y - 0.13}] [expr {$x + 0.13}] [expr {-$ring_y + 0.13}]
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
    rect via1 [expr {$sign * ($strap + 0.12)}] -0.4 [expr {$sign * ($strap + 0.38)}] 0.4
    rect m2 [expr {$sign * ($strap + 0.05)}] -0.5 [expr {$sign * ($ring_x + 2)}] 0.5
}
rect m1 -0.15 1.16 0.15 10.16
rect m1 -0.15 -10.16 0.15 -1.16

# SENSE FINGER
# The drain leaves on metal 2 under the lx bar. The source reaches the vss bar on its own
# metal 3 stripe, which meets the bar at the vss pin, so no switch current flows in it.
foreach x [list -$sense_x $sense_x] {
    rect m1 [expr {$x - 0.18}] -0.8 [expr {$x + 0.18}] 0.8
    rect via1 [expr {$x - 0.13}] -0.8 [expr {$x + 0.13}] 0.8
}
rect m2 [expr {-$sense_x - 0.25}] -0.85 [expr {0.25 - $sense_x}] [expr {$bar_out + 2}]
rect m2 [expr {$sense_x - 0.25}] -0.85 [expr {$sense_x + 0.25}] 0.85
rect via2 [expr {$sense_x - 0.14}] -0.75 [expr {$sense_x + 0.14}] 0.75
rect m3 [expr {$sense_x - 0.24}] -$bar_in [expr {$sense_x + 0.24}] 0.8

# PORTS
box values {*}[um [expr {-$sense_x - 0.25}] [expr {$bar_out + 1}] [expr {0.25 - $sense_x}] [expr {$bar_out + 2}]]
label sns c metal2
box values {*}[um [expr {-$ring_x - 2}] -0.5 [expr {-$ring_x - 1}] 0.5]
label gate c metal2
box values {*}[um -1 [expr {$bar_out - 1}] 1 $bar_out]
label lx c metal5
box values {*}[um [expr {$sense_x - 0.24}] [expr {-$bar_in - 1}] [expr {$sense_x + 0.24}] -$bar_in]
label vss c metal3

# Written from inside build/layout, because a path given to save becomes the cell's name.
select clear
cd build/layout
save power_switch
gds write power_switch
quit -noprompt
