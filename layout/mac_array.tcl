# ============================================================================
# mac_array.tcl   16 x 4 MAC cell array with reference column
# ============================================================================
# Run from the project root with `make layout`. Coordinates are in um on the
# 5 nm grid.

# ---------------------------------------------------------------- device sizes
set W_SW        0.6     ;# row, column and regroup switches, nfet_g5v0d10v5
set L_SW        0.5
set W_MUL       0.83    ;# mul device, nfet_g5v0d10v5 (the cell takes up to 2.0)
set W_TW5       0.83    ;# twin's copy of the mul drain, nfet_g5v0d10v5 (up to 2.0)
set L_LV        0.15
set W_AX        0.42    ;# access devices
set W_PD        0.84    ;# pull-downs
set W_PU        0.42    ;# pull-ups, pfet_01v8
set W_DIS       0.42    ;# discharge, clamp, twin and the twin's clamp copy
set W_RST       0.6     ;# column-line, X and Y resets
set MIM_W       3.5     ;# cap_mim_m3_1 unit
set BAL_W       28.0    ;# one column-line balance device
set BAL_COUNT   4       ;# balance devices on each column line
set BAL_NF      7       ;# fingers of each balance device

# ---------------------------------------------------------------- floorplan
set PX 6.72             ;# cell pitch along a row
set PY 7.83             ;# cell pitch along a column
set ROWS 16
set GROUP_ROWS {3 {1 14 2 13 5 10 6 9} 2 {3 12 4 11} 1 {0 15} 0 {7}}
# Left to right: bit columns 0 and 3, reference, bit columns 1 and 2. With
# 1, 8, 2 and 4 units in positions 0, 1, 3 and 4, the units of X centre on
# the reference column in x, as the mirrored rows centre them in y.
set COLUMNS {0 3 ref 1 2}

# column tracks on metal2, x inside the cell
set S {0 0.30 1 0.70 2 1.10 3 1.50 4 1.88 5 2.30 6 2.70 7 3.10 9 4.50 10 5.10 11 5.50 12 5.90 13 6.50}
# X and Y lie between vref and a vss shield each, so that no moving line
# couples into them while they float
set BIT_TRACKS {col 0 bl 1 vss 2 bp 3 blb 6 shield_x 9 xs 10 vref 11 ys 12 shield_y 13}
set REF_TRACKS {col 0 bl 1 vss 2 bpy0 3 rref 4 bpy1 5 bpy2 6 bpy3 7 shield_x 9 xs 10 vref 11 ys 12 shield_y 13}
# row tracks on metal1, y inside the cell
set T {row 3.4 wl 4.2 vss2 4.6}
# Mirrored rows share one set of 5 V gate lines in the channel between them,
# y from the shared edge, positive into the unmirrored row.
set CHANNEL {g_col 1.58 g_row 0.55 g_grp -0.55 g_mul -1.58}
set GATE_X {g_col 0.695 g_row 1.485 g_grp 2.875 g_mul 6.02}

foreach width [list $W_MUL $W_TW5] {
    if {$width > 2.0} { error "the cell takes a mul device of at most 2.0 um" }
}

# ---------------------------------------------------------------- drawing helpers
# Every shape is given in the coordinates of the current frame, which is a
# cell origin, optionally mirrored in y about the middle of its row.
set FX 0; set FY 0; set FF 0
proc frame {x y flip} { global FX FY FF; set FX $x; set FY $y; set FF $flip }
proc gx {x} { global FX; expr {$FX + $x} }
proc gy {y} { global FY FF PY; expr {$FF ? $FY + $PY - $y : $FY + $y} }
proc um {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    set a [gy $y1]; set b [gy $y2]
    box values [um [gx $x1]] [um [expr {min($a, $b)}]] [um [gx $x2]] [um [expr {max($a, $b)}]]
    paint $layer
}
proc square {x y half} {
    set cx [gx $x]; set cy [gy $y]
    box values [um [expr {$cx - $half}]] [um [expr {$cy - $half}]] [um [expr {$cx + $half}]] [um [expr {$cy + $half}]]
}
proc mcon {x y} { square $x $y 0.085; sky130::mcon_draw horz }
proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }
proc vli {x y1 y2} { rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc hli {y x1 x2} { rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
proc hm1 {y x1 x2 {half 0.085}} { rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vm2 {x y1 y2 {half 0.1}} { rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc hm3 {y x1 x2 {half 0.2}} { rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc hm2 {y x1 x2 {half 0.18}} { rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vm3 {x y1 y2 {half 0.2}} { rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc gate {x y1 y2 {length 0.15}} { rect poly [expr {$x - $length / 2}] $y1 [expr {$x + $length / 2}] $y2 }

# poly contact with its li pad stretched along y (v) or x (h)
proc pcon {x y {dir v}} {
    square $x $y 0.085; paint pc
    if {$dir eq "v"} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}
proc ptap {x y} {
    square $x $y 0.085; paint psc
    rect psd [expr {$x - 0.205}] [expr {$y - 0.125}] [expr {$x + 0.205}] [expr {$y + 0.125}]
    rect li  [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}
proc mvtap {x y} {
    square $x $y 0.085; paint mvpsc
    rect mvpsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect li    [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}
proc ntap {x y} {
    square $x $y 0.085; paint nsc
    rect nsd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li  [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

proc top_landing {ybus} {
    global yLand
    rect m4 3.3 5.2 3.7 [expr {$yLand + 0.16}]
    rect m3 3.2 [expr {$yLand - 0.21}] 3.8 [expr {$yLand + 0.21}]
    via3 3.5 $yLand
    via2 3.5 $yLand
    vm2 3.5 $ybus $yLand
    via1 3.5 $ybus
}

proc device {name dev params} {
    load $name -silent
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]
    save $name
}
# device centred at (x, y) of the current frame; a mirrored frame mirrors it
proc place {cell x y} {
    global FF
    box values 0 0 0 0
    getcell $cell [expr {$FF ? "v" : "0"}] child 0 0 parent [um [gx $x]] [um [gy $y]]
}
proc name_net {name layer x1 y1 x2 y2} {
    set a [gy $y1]; set b [gy $y2]
    box values [um [gx $x1]] [um [expr {min($a, $b)}]] [um [gx $x2]] [um [expr {max($a, $b)}]]
    label $name c $layer
}
proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set a [gy $y1]; set b [gy $y2]
    box values [um [gx $x1]] [um [expr {min($a, $b)}]] [um [gx $x2]] [um [expr {max($a, $b)}]]
    label $name c $layer
    port make
}

snap internal
# Start from empty cells: load would read back an older .mag of the same name.
file delete -force build/layout
file mkdir build/layout
cd build/layout

# ---------------------------------------------------------------- devices
set bare {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
device dev_sw  sky130_fd_pr__nfet_g5v0d10v5 [dict merge $bare [list w $W_SW l $L_SW]]
device dev_mul sky130_fd_pr__nfet_g5v0d10v5 [dict merge $bare [list w $W_MUL l $L_SW]]
device dev_tw5 sky130_fd_pr__nfet_g5v0d10v5 [dict merge $bare [list w $W_TW5 l $L_SW]]
device dev_ax  sky130_fd_pr__nfet_01v8 [dict merge $bare [list w $W_AX l $L_LV]]
device dev_pd  sky130_fd_pr__nfet_01v8 [dict merge $bare [list w $W_PD l $L_LV]]
device dev_dis sky130_fd_pr__nfet_01v8 [dict merge $bare [list w $W_DIS l $L_LV]]
device dev_pu  sky130_fd_pr__pfet_01v8 [dict merge $bare [list w $W_PU l $L_LV]]
device dev_rst sky130_fd_pr__nfet_g5v0d10v5 [dict merge $bare [list w $W_RST l $L_SW]]
device dev_bal sky130_fd_pr__nfet_g5v0d10v5 [dict merge $bare \
    [list w [expr {$BAL_W / $BAL_NF}] l $L_SW nf $BAL_NF]]

# The generator adds a metal4 contact to the bottom plate beside the unit.
# It is cut away, because the plate is strapped on metal3 and metal2.
load mim -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $MIM_W l $MIM_W]]
set plate [property FIXED_BBOX]
box values [lindex $plate 2] [expr {[lindex $plate 1] - 200}] [expr {[lindex $plate 2] + 1000}] [expr {[lindex $plate 3] + 200}]
erase m3
erase via3
erase m4
save mim
# unit centre relative to the mim cell origin
set MIM_DX [expr {([lindex $plate 0] + [lindex $plate 2]) * 0.0025}]

# ---------------------------------------------------------------- mac_cell
# Normal orientation: 5 V switches at the bottom, the discharge stack above
# them on the right, the weight bit on the left and its n-well at the top.
load mac_cell -silent
frame 0 0 0
set yH   2.1                ;# bottom of every 5 V diffusion
set yD   5.2                ;# bottom of every 1.8 V n diffusion
set yF   7.17               ;# bottom of the p diffusion
set y1   6.35               ;# q contacts and q bus
set y2   6.84               ;# qb contacts and qb bus
set yTB  3.0                ;# top-plate bus
set yP1  3.8                ;# pads of col, grp and rref
set yP2  5.0                ;# pads of bl and blb
set yLand 7.3               ;# top-plate landing above the unit
set yTab 1.5                ;# bottom-plate vias in the tab below the unit
set yv2 [dict get $T vss2]

# 5 V switches: col|top|row pair, grp, twin copy of mul, mul
place dev_sw  0.695 [expr {$yH + $W_SW / 2}]
place dev_sw  1.485 [expr {$yH + $W_SW / 2}]
place dev_sw  2.875 [expr {$yH + $W_SW / 2}]
place dev_tw5 4.35  [expr {$yH + $W_TW5 / 2}]
place dev_mul 6.02  [expr {$yH + $W_MUL / 2}]

# discharge stack: tw18|twin|dis|clamp sharing twin, top and mid
foreach x {4.525 4.965 5.405 5.845} { place dev_dis $x [expr {$yD + $W_DIS / 2}] }

# weight bit
place dev_ax 0.52 [expr {$yD + $W_AX / 2}]
place dev_pd 1.52 [expr {$yD + $W_PD / 2}]
place dev_pd 2.52 [expr {$yD + $W_PD / 2}]
place dev_ax 3.52 [expr {$yD + $W_AX / 2}]
place dev_pu 1.52 [expr {$yF + $W_PU / 2}]
place dev_pu 2.52 [expr {$yF + $W_PU / 2}]

# unit over the cell, plate x 0.2..4.1, y 1.8..5.7
place mim [expr {2.15 - $MIM_DX}] 3.75

# The top plate lands on metal3 above the plate, because every other
# metal3 shape must stay 1.2 um from a bottom plate. A metal2 riser takes it
# down to the top bus.
top_landing $yTB

# bottom-plate tab below the unit for its vias, since no via2 may sit under the MIM
rect m3 0.9 1.3 3.3 1.81

# 5 V gates down to the shared edge, where the mirrored row's gates meet them;
# narrow poly below the gate ends keeps the gate lines light
foreach x [concat [dict values $GATE_X] 4.35] { gate $x 0 [expr {$yH - 0.1}] }
pcon 4.35 0 v

# 5 V sources up to vss2; the mul source carries every discharge
foreach x {3.955 6.415} { vli $x [expr {$yH + 0.1}] [expr {$yv2 + 0.085}] }

# switch terminals up to the top bus and the pads
set yA [expr {$yH + $W_SW - 0.3}]
vli 0.30 $yA [expr {$yP1 + 0.085}]
vli 1.09 $yA [expr {$yTB + 0.085}]
vli 1.88 $yA [expr {$yP1 + 0.085}]
vli 2.48 $yA [expr {$yTB + 0.085}]
vli 3.27 $yA [expr {$yP1 + 0.085}]
vli 4.745 [expr {$yH + 0.1}] [expr {$yD + 0.3}]
vli 5.625 [expr {$yH + 0.1}] [expr {$yD + 0.3}]
vli 5.185 [expr {$yTB - 0.085}] [expr {$yD + 0.3}]
hm1 $yTB 1.0 5.27 0.13
foreach x {1.09 2.48 5.185} { mcon $x $yTB }
mcon 0.30 $yP1
via1 0.30 $yP1
hm1 $yP1 3.12 6.08 0.13
mcon 3.27 $yP1

# tw18 gate to vss through a contact left of the stack
gate 4.525 4.685 [expr {$yD - 0.13}]
rect poly 3.945 4.685 4.6 5.015
pcon 4.08 4.85 v
rect li 3.995 4.685 4.39 5.015
vli 4.305 4.515 [expr {$yD + 0.3}]
vli 6.065 4.515 [expr {$yD + 0.3}]
rect li 3.87 4.515 4.39 4.685
rect li 5.98 4.515 6.5 4.685
mcon 4.305 4.6
mcon 6.065 4.6

# stack gates: q on twin and clamp, qb on dis
set dTop [expr {$yD + $W_DIS + 0.13}]
foreach x {4.965 5.845} { gate $x $dTop $y1; pcon $x $y1 v; mcon $x $y1 }
gate 5.405 $dTop $y2
pcon 5.405 $y2 h
mcon 5.405 $y2

# access gates down to word-line contacts
set eBot [expr {$yD - 0.13}]
set ywl [dict get $T wl]
gate 0.52 [expr {$ywl - 0.165}] $eBot
rect poly 0.445 [expr {$ywl - 0.135}] 0.74 [expr {$ywl + 0.135}]
pcon 0.74 $ywl h
gate 3.52 [expr {$ywl - 0.165}] $eBot
rect poly 3.30 [expr {$ywl - 0.135}] 3.595 [expr {$ywl + 0.135}]
pcon 3.30 $ywl h

# bit lines down to their pads; bl has its via in every cell
vli 0.30 [expr {$yP2 - 0.085}] [expr {$yD + 0.3}]
mcon 0.30 $yP2
hm1 $yP2 0.155 0.88 0.13
via1 0.70 $yP2
vli 3.74 [expr {$yP2 - 0.085}] [expr {$yD + 0.3}]

# pull-down sources
foreach x {1.74 2.30} { vli $x [expr {$yv2 - 0.085}] [expr {$yD + 0.3}]; mcon $x $yv2 }

# q and qb between the n and p devices
rect li 0.655 5.3 1.385 5.5
rect li 2.655 5.3 3.385 5.5
vli 1.30 5.3 [expr {$yF + 0.3}]
vli 2.74 5.3 [expr {$yF + 0.3}]
gate 1.52 [expr {$yD + $W_PD}] $yF
gate 2.52 [expr {$yD + $W_PD}] $yF

# cross coupling: q to the 2.52 gate at y1, qb to the 1.52 gate at y2
rect poly 1.835 [expr {$y1 - 0.135}] 2.595 [expr {$y1 + 0.135}]
pcon 2.0 $y1 h
hli $y1 1.215 2.085
rect poly 1.445 [expr {$y2 - 0.135}] 2.165 [expr {$y2 + 0.135}]
pcon 2.0 $y2 h
hli $y2 1.915 2.825
mcon 1.30 $y1
mcon 2.74 $y2
hm1 $y1 1.15 6.0 0.115
hm1 $y2 2.59 5.55 0.115

# supplies and taps
foreach x {1.74 2.30} { vli $x [expr {$yF + 0.1}] [expr {$PY + 0.085}]; mcon $x $PY }
rect nwell 0 6.99 $PX [expr {$PY + 0.5}]
ntap 3.4 $PY
ptap 1.2 $yv2
save mac_cell

# ---------------------------------------------------------------- dummy unit
# Both plates on vss; LVS drops it as a shorted capacitor.
load mim_dummy -silent
frame 0 0 0
place mim [expr {2.15 - $MIM_DX}] 3.75
top_landing $yv2
rect m3 0.9 1.3 3.3 1.81
via2 1.10 $yTab
vm2 1.10 $yTab $yv2
via1 1.10 $yv2
save mim_dummy

# ---------------------------------------------------------------- array
load mac_array -silent
set XL [expr {-$PX}]
set XR [expr {6 * $PX}]
set YB [expr {-$PY}]
set YT [expr {($ROWS + 1) * $PY}]

proc row_group {row} {
    global GROUP_ROWS
    foreach {k rows} $GROUP_ROWS { if {$row in $rows} { return $k } }
    return -1
}
proc flipped {row} { expr {$row % 2 != 0} }

set column_index 0
foreach column $COLUMNS {
    set x0 [expr {$column_index * $PX}]
    for {set row 0} {$row < $ROWS} {incr row} {
        frame $x0 [expr {$row * $PY}] [flipped $row]
        place mac_cell 0 0
        set group [row_group $row]
        if {$column eq "ref"} {
            # row switch to rref, word line and bl to vdd, blb and g_mul to vss
            mcon 1.88 $yP1
            hm1 $yP1 1.70 2.06 0.13
            via1 [dict get $S 4] $yP1
            rect li 0.215 [expr {$ywl - 0.085}] 3.465 [expr {$ywl + 0.085}]
            vli 0.30 [expr {$ywl - 0.085}] $yP2
            vli 3.74 [expr {$yv2 - 0.085}] $yP2
            rect li 3.655 4.515 3.87 4.685
            # The reference cells of one group are alike to LVS; names on
            # their bit nodes keep them apart in the extracted netlist.
            name_net xr${row}ref_q m1 1.5 [expr {$y1 - 0.1}] 1.7 [expr {$y1 + 0.1}]
            name_net xr${row}ref_qb m1 3.0 [expr {$y2 - 0.1}] 3.2 [expr {$y2 + 0.1}]
            if {$group >= 0} {
                via1 [dict get $S 12] $yP1
                via2 [dict get $S [dict get $REF_TRACKS bpy$group]] $yTab
            } else {
                via1 [dict get $S 11] $yP1
                via2 [dict get $S 2] $yTab
            }
        } else {
            mcon 1.88 [dict get $T row]
            mcon 0.74 $ywl
            mcon 3.30 $ywl
            mcon 3.74 $yP2
            hm1 $yP2 2.52 3.885 0.13
            via1 [dict get $S 6] $yP2
            if {$group == $column} {
                via1 [dict get $S 10] $yP1
                via2 [dict get $S 3] $yTab
            } else {
                via1 [dict get $S 11] $yP1
                via2 [dict get $S 2] $yTab
            }
        }
    }
    incr column_index
}

# dummy ring
for {set row -1} {$row <= $ROWS} {incr row} {
    foreach c {-1 0 1 2 3 4 5} {
        if {$row >= 0 && $row < $ROWS && $c >= 0 && $c <= 4} continue
        frame [expr {$c * $PX}] [expr {$row * $PY}] [flipped $row]
        place mim_dummy 0 0
    }
}

# straps from the array's left edge: supplies outside the ring, gate lines
# inside its left column, clear of the dummy units' vias at 1.10 and 3.50
set STRAPS {vss -0.7 vdd -1.3 g_row 4.4 g_col 2.7 g_grp 1.9 g_mul 0.3}
set XS [expr {$XL - 1.6}]
set XE [expr {5 * $PX}]

# Gate channels on every even row edge hold the gate contacts and an li strip
# of vss for the substrate taps and the gates tied to vss, which carry no
# current. The reference column ties its mul gates to that strip.
for {set edge 0} {$edge <= $ROWS} {incr edge 2} {
    set column_index 0
    foreach column $COLUMNS {
        frame [expr {$column_index * $PX}] [expr {$edge * $PY}] 0
        foreach {line x} $GATE_X {
            gate $x -1.9 1.9
            set y [expr {$column eq "ref" && $line eq "g_mul" ? 0 : [dict get $CHANNEL $line]}]
            pcon $x $y v
            if {$y != 0} { mcon $x $y }
        }
        square 2.18 0 0.085; paint psc
        rect psd 1.975 -0.125 2.385 0.125
        incr column_index
    }
    frame 0 [expr {$edge * $PY}] 0
    set xv [expr {$XL + [dict get $STRAPS vss]}]
    hli 0 [expr {$xv - 0.2}] $XE
    mcon $xv 0
    via1 $xv 0
    foreach {line y} $CHANNEL {
        set xs [expr {$XL + [dict get $STRAPS $line] - 0.2}]
        hm1 $y $xs $XE 0.07
        via1 [expr {$XL + [dict get $STRAPS $line]}] $y
    }
}

# row tracks, metal1
for {set row -1} {$row <= $ROWS} {incr row} {
    frame 0 [expr {$row * $PY}] [flipped $row]
    hm1 $yv2 $XS $XR 0.115
    if {$row < 0 || $row >= $ROWS} continue
    hm1 $PY $XS $XR 0.12
    foreach line {row wl} {
        set y [dict get $T $line]
        hm1 $y [expr {$XL - 0.4}] $XR
        label_on $line$row m1 [expr {$XL - 0.4}] [expr {$y - 0.085}] [expr {$XL - 0.1}] [expr {$y + 0.085}]
    }
}

# left straps, metal2
frame 0 0 0
# Gate-line straps are narrow and 1 um apart, because their coupling adds to
# the boosted lines' load.
foreach {net dx} $STRAPS {
    if {[string match g_* $net]} {
        vm2 [expr {$XL + $dx}] -1.8 [expr {$ROWS * $PY + 1.8}] 0.1
    } else {
        vm2 [expr {$XL + $dx}] [expr {$YB - 0.3}] [expr {$YT + 0.3}] 0.2
    }
}
for {set row -1} {$row <= $ROWS} {incr row} {
    frame 0 [expr {$row * $PY}] [flipped $row]
    via1 [expr {$XL + [dict get $STRAPS vss]}] $yv2
    if {$row < 0 || $row >= $ROWS} continue
    via1 [expr {$XL + [dict get $STRAPS vdd]}] $PY
}
frame 0 0 0
foreach {net dx} $STRAPS {
    set x [expr {$XL + $dx}]
    if {[string match g_* $net]} {
        label_on $net m2 [expr {$x - 0.1}] -1.8 [expr {$x + 0.1}] -1.4
    } else {
        label_on $net m2 [expr {$x - 0.2}] [expr {$YB - 0.3}] [expr {$x + 0.2}] [expr {$YB + 0.1}]
    }
}

# column tracks, metal2, symmetric about the array centre except X and Y.
# The cell's top bus ends under X and not under Y; Y's stubs and shields run
# on below the array by Y_TRIM to make up the difference.
set EXT 2.6
set Y_TRIM 4.6
set column_index 0
foreach column $COLUMNS {
    set x0 [expr {$column_index * $PX}]
    frame $x0 0 0
    set tracks [expr {$column eq "ref" ? $REF_TRACKS : $BIT_TRACKS}]
    dict for {net slot} $tracks {
        set x [dict get $S $slot]
        switch $net {
            xs      { vm2 $x $YB [expr {$YT + 1.0}] }
            ys      { vm2 $x [expr {$YB - 1.0 - $Y_TRIM}] $YT }
            vref    { vm2 $x [expr {$YB - 2.0}] [expr {$YT + 2.0}] }
            shield_x {
                vm2 $x [expr {$YB - 1.0}] [expr {$YT + 1.0}]
                via1 $x [expr {$ROWS * $PY / 2 + $yv2}]
            }
            shield_y {
                vm2 $x [expr {$YB - 1.0 - $Y_TRIM}] [expr {$YT + 1.0}]
                via1 $x [expr {$ROWS * $PY / 2 + $yv2}]
            }
            default { vm2 $x [expr {$YB - $EXT}] [expr {$YT + $EXT}] }
        }
    }
    if {$column eq "ref"} {
        # bl of the reference cells is vdd: tie its track to every vdd rail
        for {set row 0} {$row < $ROWS} {incr row 2} { via1 [dict get $S 1] [expr {($row + 1) * $PY}] }
        set ports {rref rref bpy0 bpy0 bpy1 bpy1 bpy2 bpy2 bpy3 bpy3}
    } else {
        set ports [list bl bl$column blb blb$column bp bpx$column]
    }
    foreach {track net} $ports {
        set x [dict get $S [dict get $tracks $track]]
        label_on $net m2 [expr {$x - 0.1}] [expr {$YB - $EXT}] [expr {$x + 0.1}] [expr {$YB - $EXT + 0.4}]
    }
    incr column_index
}

# a vss track in the ring where a neighbouring column's shield would be,
# so that col0 sees the same neighbours as the other column lines
frame [expr {-$PX}] 0 0
vm2 [dict get $S 13] [expr {$YB - 1.0}] [expr {$YT + 1.0}]
via1 [dict get $S 13] [expr {$ROWS * $PY / 2 + $yv2}]

# ---------------------------------------------------------------- X, Y and vref trunks
# X runs above the array and Y below it as its mirror image about the array
# centre, on metal3, each with the same stubs, crossings and reset device.
set xa -0.5                ;# past col0, so every column line crosses the trunks alike
set xb [expr {4 * $PX + [dict get $S 12] + 0.3}]
set yX [expr {$YT + 0.8}]
set yV [expr {$YT + 1.8}]
set yG [expr {$YT + 3.95}]
set xG [expr {$xb + 3.0}]
set MIRROR [expr {($ROWS - 1) * $PY}]

proc trunk_side {net slot flip} {
    global xa xb yX yV yG xG MIRROR PX S W_RST L_SW
    frame 0 [expr {$flip ? $MIRROR : 0}] $flip
    hm3 $yX $xa [expr {$xb + 1.2}]
    hm3 $yV $xa [expr {$xb + 2.0}]
    for {set c 0} {$c < 5} {incr c} {
        set x0 [expr {$c * $PX}]
        via2 [expr {$x0 + [dict get $S $slot]}] $yX
        via2 [expr {$x0 + [dict get $S 11]}] $yV
    }
    # reset device: drain on the trunk, source on vref, gate to g_rst
    set xr [expr {$xb + 1.4}]
    place dev_rst $xr $yX
    foreach x [list [expr {$xr - 0.395}]] { mcon $x $yX; via1 $x $yX; via2 $x $yX }
    set xs [expr {$xr + 0.395}]
    vli $xs $yX [expr {$yV + 0.085}]
    mcon $xs $yV; via1 $xs $yV; via2 $xs $yV
    set yp [expr {$yX + $W_RST / 2 + 0.3}]
    gate $xr [expr {$yX + $W_RST / 2}] $yp $L_SW
    pcon $xr $yp v
    mcon $xr $yp
    hm1 $yp [expr {$xr - 0.2}] [expr {$xG + 0.2}] 0.115
    via1 $xG $yp
    label_on $net m3 $xa [expr {$yX - 0.2}] [expr {$xa + 0.4}] [expr {$yX + 0.2}]
}
trunk_side xs 10 0
trunk_side ys 12 1
frame 0 0 0
vm2 $xG [expr {$MIRROR + $PY - $yG - 0.2}] [expr {$yG + 0.2}] 0.2
label_on g_rst m2 [expr {$xG - 0.2}] [expr {$yG - 0.6}] [expr {$xG + 0.2}] [expr {$yG - 0.2}]
label_on vref m3 $xa [expr {$yV - 0.2}] [expr {$xa + 0.4}] [expr {$yV + 0.2}]

# ---------------------------------------------------------------- column-line devices
# Each column line ends above the X trunk in its reset device and balance load.
# Drains reach the line on a metal3 spine, sources and gates go to vss.
set yR  [expr {$YT + 3.3}]
set BAL_HALF [expr {$BAL_W / $BAL_NF / 2}]
set BAL_PITCH [expr {2 * $BAL_HALF + 1.6}]
set yB0 [expr {$yG + 1.65 + $BAL_HALF}]
set yVSS [expr {$yB0 + ($BAL_COUNT - 1) * $BAL_PITCH + $BAL_HALF + 0.6}]
frame 0 0 0
hm1 $yG [dict get $S 0] [expr {$xG + 0.2}] 0.115
via1 $xG $yG
hm1 $yVSS [expr {$XL + [dict get $STRAPS vss] - 0.2}] [expr {5 * $PX}] 0.13
vm2 [expr {$XL + [dict get $STRAPS vss]}] $YT [expr {$yVSS + 0.2}] 0.2
via1 [expr {$XL + [dict get $STRAPS vss]}] $yVSS
for {set c 0} {$c < 5} {incr c} {
    set x0 [expr {$c * $PX}]
    set xc [expr {$x0 + [dict get $S 0]}]
    # line to its spine
    vm2 $xc [expr {$YT + $EXT - 0.2}] [expr {$YT + $EXT + 0.2}] 0.14
    via2 $xc [expr {$YT + $EXT}]
    vm3 $xc [expr {$YT + $EXT - 0.2}] [expr {$yVSS - 0.6}]
    # reset
    set xr [expr {$x0 + 1.2}]
    place dev_rst $xr $yR
    set xd [expr {$xr - 0.395}]
    mcon $xd $yR; via1 $xd $yR; via2 $xd $yR
    hm3 $yR $xc $xd 0.2
    set xs [expr {$xr + 0.395}]
    mcon $xs $yR; via1 $xs $yR; via2 $xs $yR
    vm3 $xs $yV $yR 0.16
    gate $xr [expr {$yR + $W_RST / 2}] $yG $L_SW
    pcon $xr $yG v
    mcon $xr $yG
    # balance load
    set xm [expr {$x0 + $PX / 2}]
    set xv [expr {$x0 + $PX - 0.22}]
    vm2 $xv [expr {$yB0 - $BAL_HALF - 0.9}] [expr {$yVSS + 0.2}] 0.14
    via1 $xv $yVSS
    for {set k 0} {$k < $BAL_COUNT} {incr k} {
        set yc [expr {$yB0 + $k * $BAL_PITCH}]
        place dev_bal $xm $yc
        set first [expr {-($BAL_NF - 1) * 0.395 - 0.395}]
        for {set i 0} {$i <= $BAL_NF} {incr i} {
            set x [expr {$xm + $first + $i * 0.79}]
            set y [expr {$i % 2 == 0 ? $yc + $BAL_HALF - 0.5 : $yc - $BAL_HALF + 0.5}]
            mcon $x $y; via1 $x $y
        }
        set last [expr {$BAL_NF - $BAL_NF % 2}]
        hm2 [expr {$yc + $BAL_HALF - 0.5}] $xc [expr {$xm + $first + $last * 0.79 + 0.2}]
        via2 $xc [expr {$yc + $BAL_HALF - 0.5}]
        hm2 [expr {$yc - $BAL_HALF + 0.5}] [expr {$xm + $first + 0.59}] $xv
        # gates to vss along a poly bar under the fingers
        set yb [expr {$yc - $BAL_HALF - 0.4}]
        for {set i 0} {$i < $BAL_NF} {incr i} {
            gate [expr {$xm + $first + 0.395 + $i * 0.79}] $yb [expr {$yc - $BAL_HALF}] $L_SW
        }
        rect poly [expr {$xm + $first + 0.145}] [expr {$yb - 0.2}] [expr {$xm - $first - 0.145}] $yb
        set xp [expr {$xm + $first + 1.185}]
        pcon $xp [expr {$yb - 0.1}] h
        mcon $xp [expr {$yb - 0.1}]
        # substrate tap midway to the device below, clear of the n-tip implant
        set xt [expr {$x0 + 0.5}]
        set yt [expr {$yc - $BAL_HALF - 0.94}]
        hm1 [expr {$yb - 0.1}] $xt $xv 0.115
        via1 $xv [expr {$yb - 0.1}]
        mvtap $xt $yt
        rect m1 [expr {$xt - 0.115}] $yt [expr {$xt + 0.115}] [expr {$yb - 0.1}]
    }
}

save mac_array
gds write mac_array.gds
puts "written build/layout/mac_array.gds"
quit -noprompt
