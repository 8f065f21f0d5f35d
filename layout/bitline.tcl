# ============================================================================
# bitline.tcl   bit-line periphery of one bit column
# ============================================================================
# Run from the project root with `make layout`. The cell is one bit column
# wide, with bl and blb on metal2 at the x of the array's tracks, so that it
# is placed under a bit column with the tracks running straight into it.

source layout/draw.tcl
snap internal
# Start from empty cells in a folder of its own: load would read back an
# older .mag of the same name.
file delete -force build/layout/bitline_cells
file mkdir build/layout/bitline_cells
cd build/layout/bitline_cells

set L 0.15

# A strip of devices on one diffusion: contacts and gates alternate, from the
# first contact at x0, 0.22 um apart. Each entry of nets is a contact net or
# "-" for a diffusion left without a contact between two series gates.
proc fstrip {type x0 y0 w nets} {
    global L
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$type eq "n" ? "nmos" : "pmos"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set n [expr {[llength $nets] - 1}]
    rect $diff [expr {$x0 - 0.145}] $y0 [expr {$x0 + 0.44 * $n + 0.145}] [expr {$y0 + $w}]
    for {set i 0} {$i < $n} {incr i} {
        set xg [expr {$x0 + 0.44 * $i + 0.22}]
        rect $fet [expr {$xg - $L / 2}] $y0 [expr {$xg + $L / 2}] [expr {$y0 + $w}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        if {[lindex $nets $i] eq "-"} continue
        set xc [expr {$x0 + 0.44 * $i}]
        rect $cont [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y0 + $w - 0.06}]
        vli $xc [expr {$y0 - 0.02}] [expr {$y0 + $w + 0.02}]
    }
}

load bitline -silent
frame 0 0 0

# ---------------------------------------------------------------- levels
set Y_VSS1 0.3          ;# vss rail of the control band
set YN1    0.8          ;# control band n devices
set YP1    3.0          ;# control band p devices
set Y_VDD  4.6          ;# vdd rail shared by both p rows
set YP2    5.2          ;# write band p devices
set YN2    8.2          ;# write band n devices
set Y_VSS2 9.8
set Y_TOP  10.4
set X_BL  -0.845        ;# the array's bl and blb tracks
set X_BLB  2.635

# ---------------------------------------------------------------- control band
# inverters of we and wdata, the NOR of we and re, the precharge driver and
# the sense inverter, gates shared between the n and p rows
fstrip n -0.77 $YN1 0.42 {vss we_b}
fstrip p -0.77 $YP1 0.84 {vdd we_b}
fstrip n  0.23 $YN1 0.42 {vss data_b}
fstrip p  0.23 $YP1 0.84 {vdd data_b}
# The NOR's gates sit 1 um apart, so that each gate contact clears the output.
rect ndiff 1.085 $YN1 2.815 [expr {$YN1 + 0.42}]
rect pdiff 1.085 $YP1 2.815 [expr {$YP1 + 1.0}]
foreach x {1.45 2.45} {
    rect nmos [expr {$x - $L / 2}] $YN1 [expr {$x + $L / 2}] [expr {$YN1 + 0.42}]
    rect pmos [expr {$x - $L / 2}] $YP1 [expr {$x + $L / 2}] [expr {$YP1 + 1.0}]
}
foreach {x w} {1.23 0.42 1.95 0.42 2.67 0.42} {
    rect ndiffc [expr {$x - 0.085}] [expr {$YN1 + 0.06}] [expr {$x + 0.085}] [expr {$YN1 + $w - 0.06}]
    vli $x [expr {$YN1 - 0.02}] [expr {$YN1 + $w + 0.02}]
}
foreach x {1.23 2.67} {
    rect pdiffc [expr {$x - 0.085}] [expr {$YP1 + 0.06}] [expr {$x + 0.085}] [expr {$YP1 + 0.94}]
    vli $x [expr {$YP1 - 0.02}] [expr {$YP1 + 1.02}]
}
fstrip n 3.23 $YN1 0.84 {vss pre_b}
fstrip p 3.23 $YP1 0.84 {vdd pre_b}
fstrip n 4.23 $YN1 0.42 {vss rdata}
fstrip p 4.23 $YP1 0.84 {vdd rdata}
set gtop [expr {$YP1 + 1.13}]
foreach x {-0.55 0.45 1.45 2.45 3.45 4.45} { gate $x [expr {$YN1 - 0.13}] $gtop }

# sources to the rails
foreach x {-0.77 0.23 1.23 2.67 3.23 4.23} { vli $x $Y_VSS1 $YN1; mcon $x $Y_VSS1 }
foreach x {-0.77 0.23 1.23 3.23 4.23} { vli $x [expr {$YP1 + 0.5}] $Y_VDD; mcon $x $Y_VDD }
# outputs from the n to the p row
foreach x {-0.33 0.67 3.67 4.67} { vli $x [expr {$YN1 + 0.2}] [expr {$YP1 + 0.2}] }
# idle: the NOR's middle n contact and right p contact
vli 1.95 [expr {$YN1 + 0.2}] 1.585
hli 1.5 1.865 2.755
vli 2.67 1.415 [expr {$YP1 + 0.2}]
hli 2.6 2.67 3.32
# gate contacts
foreach {x y} {-0.68 2.2 0.32 2.6 1.32 2.2 2.32 2.2 4.32 2.2} {
    pcon $x $y v
    mcon $x $y [expr {$y == 2.2 ? "horz" : "vert"}]
}
pcon 3.32 2.6 v
# we to both of its gates; outputs and inputs onto metal2
hm1 2.2 -0.68 1.32 0.115
foreach {x y} {-0.33 1.75 0.67 1.75 3.67 2.2 4.67 1.6} { mcon $x $y }
foreach {x y} {-0.33 1.75 0.67 1.75 3.67 2.2 4.67 1.6 0.25 2.6 1.32 2.2 2.32 2.2 4.32 2.2} {
    via1 $x $y
}

# ---------------------------------------------------------------- write band
# tri-state write drivers of bl and blb, precharge and equalizer. In each
# driver the two gates of a stack sit 0.56 um apart, so that the split gate's
# contacts clear the shared one.
proc driver {type x0 y0 out} {
    global L
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$type eq "n" ? "nmos" : "pmos"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    rect $diff [expr {$x0 - 0.145}] $y0 [expr {$x0 + 1.145}] [expr {$y0 + 1.0}]
    foreach x [list [expr {$x0 + 0.22}] [expr {$x0 + 0.78}]] {
        rect $fet [expr {$x - $L / 2}] $y0 [expr {$x + $L / 2}] [expr {$y0 + 1.0}]
    }
    foreach x [list $x0 [expr {$x0 + 1.0}]] {
        rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + 0.94}]
        vli $x [expr {$y0 - 0.02}] [expr {$y0 + 1.02}]
    }
}
driver p -0.77 $YP2 bl
driver n -0.77 $YN2 bl
driver p  0.79 $YP2 blb
driver n  0.79 $YN2 blb
fstrip p  2.35 $YP2 1.0  {vdd bl}
fstrip p  3.35 $YP2 0.42 {bl blb}
fstrip p  4.35 $YP2 1.0  {vdd blb}
set pb [expr {$YP2 - 0.13}]
set nt [expr {$YN2 + 1.13}]
# data_b and wdata gates run from the p to the n row; we_b and we are split
foreach x {-0.55 1.01} { gate $x $pb $nt }
foreach x {0.01 1.57} {
    gate $x $pb 6.6
    gate $x 7.85 $nt
}
foreach x {2.57 3.57 4.57} { gate $x $pb 6.6 }
hpoly 6.6 2.495 4.645
foreach {x y} {-0.12 6.55 1.44 6.55 -0.72 7.0 0.88 7.45 -0.12 7.9 1.44 7.9 3.67 6.6} {
    pcon $x $y v
    mcon $x $y vert
}
# one metal1 row in the gap for each gate net
hm1 6.55 -0.33 1.44 0.145
hm1 7.0 -0.72 0.67 0.145
hm1 7.45 0.25 0.88 0.145
hm1 7.9 -0.12 1.44 0.145
foreach {x y} {-0.33 6.55 0.67 7.0 0.25 7.45 1.32 7.9 3.67 6.6} { via1 $x $y }
# bl and blb straight up between the rows of their drivers
foreach x {0.23 1.79} { vli $x [expr {$YP2 + 0.5}] [expr {$YN2 + 0.5}] }
# bl and blb buses over the p row
hm1 5.45 $X_BL 3.35
foreach x {0.23 2.79 3.35} { mcon $x 5.45 }
via1 $X_BL 5.45
hm1 5.0 1.79 4.79
foreach x {1.79 3.79 4.79} { vli $x 5.0 $YP2; mcon $x 5.0 }
via1 $X_BLB 5.0
via1 4.32 5.0
# sources to the rails
foreach x {-0.77 0.79 2.35 4.35} { vli $x $Y_VDD [expr {$YP2 + 0.5}]; mcon $x $Y_VDD }
foreach x {-0.77 0.79} { vli $x [expr {$YN2 + 0.5}] $Y_VSS2; mcon $x $Y_VSS2 }

# ---------------------------------------------------------------- metal2
# gate nets from the control band up to the write band
foreach {x y1 y2} {-0.33 1.75 6.55  0.67 1.75 7.0  0.25 -0.2 7.45  1.32 -0.2 7.9
                   3.67 2.2 6.6  4.32 2.2 5.0} {
    vm2 $x $y1 $y2
}
vm2 2.32 -0.2 2.2
vm2 4.67 -0.2 1.6
vm2 $X_BL 5.45 $Y_TOP
vm2 $X_BLB 5.0 $Y_TOP

# ---------------------------------------------------------------- rails, wells, ports
hm1 $Y_VSS1 -1.1 5.3 0.15
hm1 $Y_VDD  -1.1 5.3 0.12
hm1 $Y_VSS2 -1.1 5.3 0.15
vm2 5.2 $Y_VSS1 $Y_VSS2
via1 5.2 $Y_VSS1
via1 5.2 $Y_VSS2
rect nwell -1.2 2.7 5.6 6.5
ptap 5.0 $Y_VSS1
ptap 5.0 $Y_VSS2
ntap 5.15 $Y_VDD
foreach {net x} [list bl $X_BL blb $X_BLB] {
    port_on $net m2 [expr {$x - 0.07}] [expr {$Y_TOP - 0.4}] [expr {$x + 0.07}] $Y_TOP
}
foreach {net x} {wdata 0.25 we 1.32 re 2.32 rdata 4.67} {
    port_on $net m2 [expr {$x - 0.07}] -0.2 [expr {$x + 0.07}] 0.2
}
port_on vdd m1 -1.1 [expr {$Y_VDD - 0.12}] -0.9 [expr {$Y_VDD + 0.12}]
port_on vss m1 4.8 [expr {$Y_VSS1 - 0.15}] 5.3 [expr {$Y_VSS1 + 0.15}]

save bitline
gds write ../bitline.gds
puts "written build/layout/bitline.gds"
quit -noprompt
