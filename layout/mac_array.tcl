# ============================================================================
# mac_array.tcl   16 x 4 MAC cell array with reference column
# ============================================================================
# Run from the project root with `make layout`. Coordinates are in um on the
# 5 nm grid.

source layout/draw.tcl

# ---------------------------------------------------------------- device sizes
set W_SW     0.6     ;# row, column and regroup switches, nfet_g5v0d10v5
set L_SW     0.5
set W_MUL    0.83    ;# mul device and the twin's copy of it, nfet_g5v0d10v5
set L_LV     0.15
set W_N      0.42    ;# access devices, clamp, discharge and twin
set W_PD     0.84    ;# pull-downs
set W_P      0.42    ;# pull-ups and the PMOS of mid and twin
set W_RST    0.6     ;# column-line, X and Y resets
set MIM_W    3.5     ;# cap_mim_m3_1 unit

# Top-plate copies on each column line; must equal BALANCE_COPIES in
# mactools/array_netlist.py, which the unit tests check.
set BALANCE_COPIES 29

# ---------------------------------------------------------------- floorplan
set PX 6.72             ;# cell pitch along a row
set PY 7.9              ;# cell pitch along a column
set ROWS 16
set GROUP_ROWS {3 {1 14 2 13 5 10 6 9} 2 {3 12 4 11} 1 {0 15} 0 {7}}
# Left to right: bit columns 0 and 3, reference, bit columns 1 and 2. With
# 1, 8, 2 and 4 units in positions 0, 1, 3 and 4, the units of X centre on
# the reference column in x, as the mirrored rows centre them in y.
set COLUMNS {0 3 ref 1 2}

# Cell x positions. The X and Y bundle runs at the cell's left, clear of the
# unit: a vss shield, X, vref, Y and a vss shield.
set BUNDLE {sx 0.1 xs 0.6 vref 1.0 ys 1.4 sy 1.9}
set X_GRP 2.28          ;# regroup gate, the stack of g_grp below it
set X_TW5 3.66
set X_MUL 4.45
set X_COL 5.83
set X_ROW 6.62
set X_TOP 6.225         ;# shared drain of the column and row switches: stack and riser
# 6T, centred under the bundle, where only static nodes pass under X and Y
set X_AXQ  -0.73
set X_PDQ   0.27
set X_PDQB  1.27
set X_AXQB  2.27
# discharge chain tw18|twin|dis|clamp; a low-Vt gate keeps 0.415 um from the others
set X_TW18  3.27
set X_TWIN  3.835
set X_DIS   4.275
set X_CLAMP 4.84
# metal2 tracks other than the bundle; bl sits in the left neighbour's last slot
# 0.36 um apart, so that a via2 on one clears the next. The column line keeps
# a vss or rref track and an empty slot between itself and the neighbour's bl,
# which moves during weight writes while the line floats. rref, which floats
# from the end of the row drive, keeps the same distance.
set SLOT {blb 2.635 vss_ref 2.635 bpy0 2.995 bpy1 3.355 bpy2 3.715 bpy3 4.075
          bp 4.435 rref 4.435 col 4.795 vss 5.155 bl -0.845}
set COL_TOP 5.515       ;# column line above the array, at its reset and balance

# Cell y positions from the gate channel (0) to the shared n-well edge (PY).
set Y5    0.6           ;# bottom of the 5 V diffusions
set YN    4.43          ;# bottom of the 1.8 V n diffusions
set YP    6.73          ;# bottom of the p diffusions
set Z {top 2.5 row 2.89 g_mul 3.26 wl 3.64 vss 4.02}
set YQ    5.58          ;# q bus
set Y_JOG 5.98          ;# top plate to the riser
set YQB   6.38          ;# qb bus
set YCAP  2.55          ;# bottom of the unit's top plate
set YTAB  6.3           ;# bottom-plate vias above the unit
set YLAND 7.555         ;# top-plate landing, 1.34 um above the unit
# Gate lines on metal4, one set in the channel of each mirrored pair of rows:
# g_grp on the channel, g_row over the 5 V band of the row above and g_col
# over the row below, 1.8 um apart because thick metal4 couples far.
set CHANNEL {g_grp 0 g_row 1.8 g_col -1.8}

snap internal
# Start from empty cells in a folder of its own: load would read back an
# older .mag of the same name.
file delete -force build/layout/array_cells
file mkdir build/layout/array_cells
cd build/layout/array_cells

# ---------------------------------------------------------------- devices
device dev_sw  sky130_fd_pr__nfet_g5v0d10v5 [list w $W_SW l $L_SW]
device dev_mul sky130_fd_pr__nfet_g5v0d10v5 [list w $W_MUL l $L_SW]
device dev_n   sky130_fd_pr__nfet_01v8 [list w $W_N l $L_LV]
device dev_pd  sky130_fd_pr__nfet_01v8 [list w $W_PD l $L_LV]
device dev_p   sky130_fd_pr__pfet_01v8 [list w $W_P l $L_LV]
device dev_rst sky130_fd_pr__nfet_g5v0d10v5 [list w $W_RST l $L_SW]

# The generator's top-plate contact covers the whole plate and its metal4
# would couple to the gate lines, so one small contact near the plate's
# upper edge replaces it. Its metal4 contact to the bottom plate, right of
# the unit, is cut away too: the plate is strapped on metal3 and metal2.
load mim -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $MIM_W l $MIM_W]]
set plate [property FIXED_BBOX]
box values [lindex $plate 2] [expr {[lindex $plate 1] - 200}] [expr {[lindex $plate 2] + 1000}] [expr {[lindex $plate 3] + 200}]
erase m3
erase via3
erase m4
box values [lindex $plate 0] [lindex $plate 1] [lindex $plate 2] [lindex $plate 3]
erase mimcc
erase m4
box values [um -2.48] [um -1.75] [um 1.02] [um 1.75]
paint mimcap
# offset of the unit's centre from the mim cell origin
set MIM_DX [expr {([lindex $plate 0] + [lindex $plate 2]) * 0.0025}]
box values [um 0.415] [um 0.95] [um 0.825] [um 1.55]
paint mimcc
box values [um 0.41] [um 0.945] [um 0.83] [um 1.555]
paint m4
save mim
set X_CAP 3.75
set Y_CAP [expr {$YCAP + $MIM_W / 2}]

# ---------------------------------------------------------------- mac_cell
# Normal orientation: gate channel at the bottom, 5 V switches above it, the
# 1.8 V devices above those and the shared n-well at the top.
load mac_cell -silent
frame 0 0 0
foreach {net y} $Z { set Y_[string toupper $net] $y }

# 5 V band
set c5 [expr {$Y5 + $W_SW / 2}]
set cm [expr {$Y5 + $W_MUL / 2}]
foreach x [list $X_GRP $X_COL $X_ROW] { place dev_sw $x $c5 }
foreach x [list $X_TW5 $X_MUL] { place dev_mul $x $cm }
set g5top [expr {$Y5 + $W_MUL + 0.13}]
set yc5 $c5             ;# contact row on the 5 V diffusions

# gates of the three switches down to the channel, where the mirrored row's
# gates meet them
foreach x [list $X_GRP $X_COL $X_ROW] { gate $x 0 [expr {$Y5 - 0.05}] }

# 1.8 V n band: the 6T and the chain
set cn [expr {$YN + $W_N / 2}]
set cd [expr {$YN + $W_PD / 2}]
place dev_n  $X_AXQ  $cn
place dev_pd $X_PDQ  $cd
place dev_pd $X_PDQB $cd
place dev_n  $X_AXQB $cn
set nTop [expr {$YN + $W_N}]
set nTopPD [expr {$YN + $W_PD}]
# The chain is drawn here rather than from the generator, because its shared
# diffusions are wider than a generator pair's.
rect ndiff [expr {$X_TW18 - 0.365}] $YN [expr {$X_CLAMP + 0.365}] $nTop
foreach {x type} [list $X_TW18 nmos $X_TWIN nmoslvt $X_DIS nmoslvt $X_CLAMP nmos] {
    rect $type [expr {$x - 0.075}] $YN [expr {$x + 0.075}] $nTop
    gate $x [expr {$YN - 0.13}] $YN
    gate $x $nTop [expr {$nTop + 0.13}]
}
foreach x {3.05 3.5525 4.055 4.5575 5.06} {
    rect ndiffc [expr {$x - 0.085}] [expr {$YN + 0.06}] [expr {$x + 0.085}] [expr {$nTop - 0.06}]
    vli $x [expr {$YN - 0.02}] [expr {$nTop + 0.02}]
}

# p band: pull-ups over the pull-downs, twinp|disp over the chain's twin|dis
set cp [expr {$YP + $W_P / 2}]
set pTop [expr {$YP + $W_P}]
foreach x [list $X_PDQ $X_PDQB $X_TWIN $X_DIS] { place dev_p $x $cp }
rect nwell -1.2 [expr {$YP - 0.6}] [expr {$PX - 1.2}] [expr {$PY + 0.5}]

place mim [expr {$X_CAP - $MIM_DX}] $Y_CAP

# ---------------------------------------------------------------- 5 V terminals
# regroup source up to the X, vref and Y jog; the jog is drawn the same in
# every cell, whichever track it reaches
vli 1.885 $yc5 [expr {$Y_TOP + 0.085}]
mcon 1.885 $Y_TOP
hm1 $Y_TOP 0.47 2.03
# regroup drain and the shared drain of the pair to the top bus
foreach x [list 2.675 $X_TOP] {
    vli $x $yc5 [expr {$Y_TOP + 0.085}]
    mcon $x $Y_TOP
}
hm1 $Y_TOP 2.53 6.4
# twin: 5 V copy to the chain
set y_twin [expr {$Y_G_MUL + 0.02}]
vli 3.265 $yc5 [expr {$y_twin + 0.085}]
hli $y_twin 3.18 3.6375
vli 3.5525 [expr {$y_twin - 0.085}] [expr {$YN + 0.1}]
# mul and twin copy source to vss
vli 4.055 $yc5 [expr {$Y_VSS + 0.085}]
mcon 4.055 $Y_VSS
# mid: mul drain to the chain, round the vss contact
set y_mid [expr {$Y_VSS - 0.19}]
vli 4.845 $yc5 [expr {$y_mid + 0.085}]
hli $y_mid 4.4725 4.93
vli 4.5575 [expr {$y_mid - 0.085}] [expr {$YN + 0.1}]
# column source to its track
mcon 5.435 $yc5
hm1 $yc5 [expr {[dict get $SLOT col] - 0.16}] 5.645 0.115
via1 [dict get $SLOT col] $yc5

# mul gate up to the g_mul line; the array adds the contact to the line
gate $X_MUL $g5top [expr {$Y_G_MUL - 0.1}]
pcon $X_MUL $Y_G_MUL v
# twin copy and tw18 gates to vss
set y_tie [expr {$Y_WL + 0.14}]
gate $X_TW5 $g5top [expr {$y_tie + 0.075}]
gate $X_TW18 [expr {$y_tie - 0.075}] [expr {$YN - 0.05}]
hpoly $y_tie [expr {$X_TW18 - 0.075}] [expr {$X_TW5 + 0.075}]
pcon 3.06 $Y_VSS h
mcon 3.06 $Y_VSS

# ---------------------------------------------------------------- 6T
# access gates down to the word line; the array adds the contact
foreach x [list $X_AXQ $X_AXQB] {
    gate $x $Y_WL [expr {$YN - 0.05}]
    pcon $x $Y_WL v
}
# pull-down sources to vss, pull-up sources to vdd
foreach x {0.49 1.05} {
    vli $x $Y_VSS [expr {$YN + 0.2}]
    mcon $x $Y_VSS
    vli $x [expr {$pTop - 0.2}] $PY
    mcon $x $PY
}
ptap 1.6 $Y_VSS
# q and qb from the n to the p devices
set yb [expr {$YN + 0.21}]
hli $yb -0.51 0.05
vli 0.05 [expr {$YN + 0.1}] [expr {$pTop - 0.1}]
hli $yb 1.49 2.05
vli 1.49 [expr {$YN + 0.1}] [expr {$pTop - 0.1}]
gate $X_PDQ  $nTopPD $YP
gate $X_PDQB $nTopPD $YP
# cross coupling: q to the qb-side gate on the q bus, qb to the q-side gate
# on the qb bus
rect poly 0.605 [expr {$YQ - 0.135}] [expr {$X_PDQB + 0.075}] [expr {$YQ + 0.135}]
pcon 0.77 $YQ h
hli $YQ 0.05 0.855
rect poly [expr {$X_PDQ - 0.075}] [expr {$YQB - 0.135}] 0.935 [expr {$YQB + 0.135}]
pcon 0.77 $YQB h
hli $YQB 0.685 1.49
mcon 0.05 $YQ
mcon 1.49 $YQB
# bit lines: bl to the left neighbour's last slot, blb to its slot
mcon -0.95 $yb
hm1 $yb -1.095 -0.7 0.115
via1 [dict get $SLOT bl] $yb
mcon 2.49 $yb
hm1 $yb 2.345 2.78 0.115
via1 [dict get $SLOT blb] $yb

# ---------------------------------------------------------------- chain and its PMOS
# chain vss at both ends; the right end reaches vss round the mid node
vli 3.05 $Y_VSS [expr {$YN + 0.1}]
hli $yb 5.06 5.4
vli 5.4 $Y_VSS [expr {$yb + 0.085}]
mcon 5.4 $Y_VSS
# twin, top and mid straight up to the PMOS
foreach x {3.58 4.055 4.53} { vli $x [expr {$YN + 0.1}] [expr {$YP + 0.3}] }
# XMtwin (q) and XMtwinp (qb) gates jog left to the buses
gate $X_TWIN $nTop [expr {$YQ + 0.075}]
hpoly $YQ 3.1 [expr {$X_TWIN + 0.075}]
pcon 3.1 $YQ h
mcon 3.1 $YQ
gate $X_TWIN [expr {$YQB - 0.075}] $YP
hpoly $YQB 3.1 [expr {$X_TWIN + 0.075}]
pcon 3.1 $YQB h
mcon 3.1 $YQB
# XMdis (qb) and XMdisp (q) gates jog right, clear of the mid node
set y_dis [expr {$YQ + 0.2}]
gate $X_DIS $nTop [expr {$y_dis + 0.075}]
hpoly $y_dis [expr {$X_DIS - 0.075}] 5.7
pcon 5.7 $y_dis v
vli 5.7 $y_dis [expr {$YQB + 0.085}]
mcon 5.7 $YQB
set y_disp [expr {$YQB - 0.1}]
gate $X_DIS [expr {$y_disp - 0.075}] $YP
hpoly $y_disp [expr {$X_DIS - 0.075}] 6.15
pcon 6.15 $y_disp h
vli 6.15 [expr {$YQ - 0.085}] $y_disp
mcon 6.15 $YQ
# clamp (q) gate
set y_clamp [expr {$nTop + 0.35}]
gate $X_CLAMP $nTop $y_clamp
hpoly $y_clamp [expr {$X_CLAMP - 0.075}] 5.35
pcon 5.35 $y_clamp v
vli 5.35 $y_clamp [expr {$YQ + 0.085}]
mcon 5.35 $YQ
# q and qb buses
hm1 $YQ -0.1 6.3
hm1 $YQB 0.62 5.85
# top plate: chain and PMOS top to the riser, which runs up from the top bus
mcon 4.055 $Y_JOG
hm1 $Y_JOG 3.91 6.3
via1 $X_TOP $Y_JOG
via1 $X_TOP $Y_TOP
vm2 $X_TOP [expr {$Y_TOP - 0.18}] $YLAND

# ---------------------------------------------------------------- unit
# The top plate lands on metal3 1.34 um above the unit, as the kit asks of
# any other metal3, and reaches the riser there.
rect m4 4.895 [expr {$Y_CAP + 0.9}] 5.305 [expr {$YLAND + 0.165}]
rect m4 4.895 [expr {$YLAND - 0.165}] [expr {$X_TOP + 0.165}] [expr {$YLAND + 0.165}]
via3 $X_TOP $YLAND
via2 $X_TOP $YLAND
hm3 $YLAND [expr {$X_TOP - 0.4}] [expr {$X_TOP + 0.4}] 0.165
# bottom-plate tab above the unit for its vias; no via2 may sit under the MIM
rect m3 2.4 [expr {$YTAB - 0.1}] 5.6 [expr {$YTAB + 0.2}]

# lines along the row
foreach net {row g_mul wl} { hm1 [dict get $Z $net] 0 $PX }
hm1 $Y_VSS 0 $PX 0.115
hm1 $PY 0 $PX 0.12
ntap 2.0 $PY
save mac_cell

# ---------------------------------------------------------------- dummy unit
# Both plates on vss; LVS drops it as a shorted capacitor. Its vss line is
# drawn by the array.
load mim_dummy -silent
frame 0 0 0
place mim [expr {$X_CAP - $MIM_DX}] $Y_CAP
# Its vias sit where the cells' column tracks leave room.
rect m4 4.895 [expr {$Y_CAP + 0.9}] 5.305 [expr {$YLAND + 0.165}]
rect m4 4.895 [expr {$YLAND - 0.165}] [expr {$X_TOP + 0.165}] [expr {$YLAND + 0.165}]
via3 $X_TOP $YLAND
via2 $X_TOP $YLAND
hm3 $YLAND [expr {$X_TOP - 0.4}] [expr {$X_TOP + 0.4}] 0.165
vm2 $X_TOP $Y_VSS $YLAND
via1 $X_TOP $Y_VSS
rect m3 2.08 [expr {$YTAB - 0.1}] 2.75 [expr {$YTAB + 0.2}]
via2 $X_GRP $YTAB
vm2 $X_GRP $Y_VSS $YTAB
via1 $X_GRP $Y_VSS
save mim_dummy

# ---------------------------------------------------------------- array
load mac_array -silent
set XL [expr {-$PX}]
set XR [expr {6 * $PX}]
set YB [expr {-$PY}]
set YT [expr {($ROWS + 1) * $PY}]
set RING_SHIFT {-2.5 2.8}  ;# side dummies moved out to make room for the straps
set XE [expr {5 * $PX}]
# Straps: g_row on metal3 and g_col on metal4 left of the array, g_mul, vss
# and vdd on metal2 and g_grp on metal4 right of it.
set X_STRAP_ROW -1.45
set X_STRAP_COL -2.2
set STRAP {g_mul 34.3 vss 34.9 vdd 35.6}
set X_STRAP_GRP 36.4

proc row_group {row} {
    global GROUP_ROWS
    foreach {k rows} $GROUP_ROWS { if {$row in $rows} { return $k } }
    return -1
}
# Even rows are mirrored, so rows 2k and 2k+1 share the gate channel on
# their common edge and rows 2k+1 and 2k+2 share an n-well.
proc flipped {row} { expr {$row % 2 == 0} }
proc cell_frame {x0 row} {
    global PY
    frame $x0 [expr {$row * $PY}] [flipped $row] $PY
}

set column_index 0
foreach column $COLUMNS {
    set x0 [expr {$column_index * $PX}]
    for {set row 0} {$row < $ROWS} {incr row} {
        cell_frame $x0 $row
        place mac_cell 0 0
        set group [row_group $row]
        if {$column eq "ref"} {
            # row switch to rref, word line and bl to vdd, blb and the mul gate to vss
            vli 7.015 $yc5 1.8
            mcon 7.015 1.8
            hm1 1.8 [dict get $SLOT rref] 7.16
            via1 [dict get $SLOT rref] 1.8
            rect li -1.035 [expr {$Y_WL - 0.165}] -0.645 [expr {$Y_WL + 0.165}]
            vli -0.95 $Y_WL [expr {$YN + 0.1}]
            hli $Y_WL -0.95 $X_AXQB
            hli $Y_G_MUL 4.055 $X_MUL
            # The reference cells of one group are alike to LVS; names on
            # their bit nodes keep them apart in the extracted netlist.
            name_net xr${row}ref_q m1 1.5 [expr {$YQ - 0.05}] 1.6 [expr {$YQ + 0.05}]
            name_net xr${row}ref_qb m1 2.2 [expr {$YQB - 0.05}] 2.3 [expr {$YQB + 0.05}]
            if {$group >= 0} {
                via1 [dict get $BUNDLE ys] $Y_TOP
                via2 [dict get $SLOT bpy$group] $YTAB
            } else {
                via1 [dict get $BUNDLE vref] $Y_TOP
                via2 [dict get $SLOT vss_ref] $YTAB
            }
        } else {
            vli 7.015 $yc5 [expr {$Y_ROW + 0.085}]
            mcon 7.015 $Y_ROW
            mcon $X_AXQ $Y_WL
            mcon $X_AXQB $Y_WL
            mcon $X_MUL $Y_G_MUL
            if {$group == $column} {
                via1 [dict get $BUNDLE xs] $Y_TOP
                via2 [dict get $SLOT bp] $YTAB
            } else {
                via1 [dict get $BUNDLE vref] $Y_TOP
                via2 [dict get $SLOT vss] $YTAB
            }
        }
    }
    incr column_index
}

# dummy ring; the side columns sit further out, clear of the straps
for {set row -1} {$row <= $ROWS} {incr row} {
    foreach c {-1 0 1 2 3 4 5} {
        if {$row >= 0 && $row < $ROWS && $c >= 0 && $c <= 4} continue
        set shift [expr {$c < 0 ? [lindex $RING_SHIFT 0] : ($c > 4 ? [lindex $RING_SHIFT 1] : 0)}]
        cell_frame [expr {$c * $PX + $shift}] $row
        place mim_dummy 0 0
    }
}

# ---------------------------------------------------------------- gate channels
# Each channel carries the stacks from the shared gates to the metal4 lines:
# g_grp straight up at its own gate, g_row and g_col through one metal2
# window at the pair's shared drain. Their metal3 stays 1.34 um from the
# units, so the outer lines climb the last stretch on metal4.
set Y_OUT 0.9
for {set edge 1} {$edge < $ROWS} {incr edge 2} {
    for {set c 0} {$c < 5} {incr c} {
        frame [expr {$c * $PX}] [expr {$edge * $PY}] 0
        pcon $X_GRP 0 h
        mcon $X_GRP 0
        via1 $X_GRP 0
        via2 $X_GRP 0
        via3 $X_GRP 0
        hm3 0 [expr {$X_GRP - 0.21}] [expr {$X_GRP + 0.21}] 0.29

        foreach {net x side} [list g_row $X_ROW 1 g_col $X_COL -1] {
            set yp [expr {0.12 * $side}]
            set yc [expr {0.32 * $side}]
            set yv [expr {$Y_OUT * $side}]
            pcon $x $yp h
            mcon $x $yp
            rect m1 [expr {min($x, $X_TOP) - 0.18}] $yp [expr {max($x, $X_TOP) + 0.18}] [expr {$yp + 0.14 * $side}]
            via1 $X_TOP $yc
            via2 $X_TOP $yc
            vm3 $X_TOP $yc $yv 0.21
            via3 $X_TOP $yv
            vm4 $X_TOP $yv [dict get $CHANNEL $net] 0.165
        }
    }
    frame 0 [expr {$edge * $PY}] 0
    hm4 [dict get $CHANNEL g_grp] 0 [expr {$X_STRAP_GRP + 0.15}]
    hm4 [dict get $CHANNEL g_row] [expr {$X_STRAP_ROW - 0.15}] $XE
    hm4 [dict get $CHANNEL g_col] [expr {$X_STRAP_COL - 0.15}] $XE
    via3 $X_STRAP_ROW [dict get $CHANNEL g_row]
}

# ---------------------------------------------------------------- lines along the rows
# The cells carry their own lines; these reach the ports and straps.
set x_port -1.15
for {set row -1} {$row <= $ROWS} {incr row} {
    cell_frame 0 $row
    hm1 $Y_VSS [expr {$XL + [lindex $RING_SHIFT 0]}] [expr {$XR + [lindex $RING_SHIFT 1]}] 0.115
    via1 [dict get $STRAP vss] $Y_VSS
    if {$row < 0 || $row >= $ROWS} continue
    hm1 $PY 0 [expr {[dict get $STRAP vdd] + 0.15}] 0.12
    via1 [dict get $STRAP vdd] $PY
    hm1 $Y_G_MUL $XE [expr {[dict get $STRAP g_mul] + 0.15}]
    via1 [dict get $STRAP g_mul] $Y_G_MUL
    hm1 $Y_ROW $x_port [expr {$XE + 0.45}]
    hm1 $Y_WL $x_port 0
    port_on row$row m1 $x_port [expr {$Y_ROW - 0.07}] [expr {$x_port + 0.3}] [expr {$Y_ROW + 0.07}]
    port_on wl$row m1 $x_port [expr {$Y_WL - 0.07}] [expr {$x_port + 0.3}] [expr {$Y_WL + 0.07}]
}

# ---------------------------------------------------------------- tracks along the columns
set EXT 2.6
set Y_MID [expr {7 * $PY + $Y_VSS}]   ;# vss line of row 7, where the vss tracks tie
set Y_TRIM 1.8          ;# Y's stubs stop short of the top of the ring to match C_X
set column_index 0
foreach column $COLUMNS {
    set x0 [expr {$column_index * $PX}]
    frame $x0 0 0
    dict for {net x} $BUNDLE {
        switch $net {
            xs   { vm2 $x $YB [expr {$YT + 1.0}] 0.1 }
            ys   { vm2 $x [expr {$YB - 1.0}] [expr {$YT - $Y_TRIM}] 0.1 }
            vref { vm2 $x [expr {$YB - 2.0}] [expr {$YT + 2.0}] 0.1 }
            sx   { vm2 $x [expr {$YB - 1.0}] [expr {$YT + 1.0}] 0.1 }
            sy   { vm2 $x [expr {$YB - 1.0}] [expr {$YT + 1.0}] 0.1 }
        }
    }
    # shields to vss at the array centre
    foreach net {sx sy} { via1 [dict get $BUNDLE $net] $Y_MID }
    if {$column eq "ref"} {
        set tracks {vss_ref "" bpy0 bpy0 bpy1 bpy1 bpy2 bpy2 bpy3 bpy3 rref rref vss "" bl ""}
        set X_REF_BL [expr {$x0 + [dict get $SLOT bl]}]
    } else {
        set tracks [list blb blb$column bp bpx$column vss "" bl bl$column]
    }
    foreach {slot port} $tracks {
        set x [dict get $SLOT $slot]
        # vss and rref stop short of the column line's jog
        set top [expr {$slot in {vss rref} ? $YT + $EXT - 0.4 : $YT + $EXT}]
        vm2 $x [expr {$YB - $EXT}] $top
        if {$port ne ""} {
            port_on $port m2 [expr {$x - 0.07}] [expr {$YB - $EXT}] [expr {$x + 0.07}] [expr {$YB - $EXT + 0.4}]
        }
    }
    # vss tracks to the vss line at the array centre
    foreach slot {vss vss_ref} {
        if {[dict exists $tracks $slot]} { via1 [dict get $SLOT $slot] $Y_MID }
    }
    vm2 [dict get $SLOT col] [expr {$YB - $EXT}] [expr {$YT + $EXT}]
    hm2 [expr {$YT + $EXT}] [expr {[dict get $SLOT col] - 0.07}] [expr {$COL_TOP + 0.07}]
    incr column_index
}
# the column line at the right edge gets the left neighbour's bl track of the others
frame $XE 0 0
vm2 [dict get $SLOT bl] [expr {$YB - $EXT}] [expr {$YT + $EXT}]
via1 [dict get $SLOT bl] $Y_MID

# ---------------------------------------------------------------- straps
frame 0 0 0
foreach {net half} {g_mul 0.1 vss 0.2 vdd 0.2} {
    set x [dict get $STRAP $net]
    set y0 [expr {$YB - ($net eq "vdd" ? $EXT : 0.4)}]
    vm2 $x $y0 $YT $half
    port_on $net m2 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y0 + 0.4}]
}
foreach {net x layer} [list g_row $X_STRAP_ROW m3 g_col $X_STRAP_COL m4 g_grp $X_STRAP_GRP m4] {
    set y1 [expr {$PY + [dict get $CHANNEL $net] - 0.8}]
    set y2 [expr {15 * $PY + [dict get $CHANNEL $net] + 0.15}]
    vline $layer $x $y1 $y2 0.15
    port_on $net $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y1 + 0.4}]
}


# ---------------------------------------------------------------- X, Y and vref trunks
# X runs above the array and Y below it as its mirror image about the array
# centre, on metal3, each with the same stubs, crossings and reset device.
# The resets sit left of the array, past bl0, so every column track crosses
# the trunks alike.
set xr -2.0
set xa [expr {$xr - 0.6}]
set xb [expr {4 * $PX + [dict get $BUNDLE sy] + 0.4}]
set yX [expr {$YT + 0.8}]
set yV [expr {$YT + 1.8}]
set xG -3.65               ;# g_rst strap
set MIRROR [expr {$ROWS * $PY}]

proc trunk_side {net slot flip} {
    global xa xb xr yX yV xG MIRROR PX BUNDLE W_RST L_SW
    frame 0 0 $flip $MIRROR
    hm3 $yX $xa $xb 0.2
    hm3 $yV $xa [expr {4 * $PX + 6.5}] 0.2
    for {set c 0} {$c < 5} {incr c} {
        set x0 [expr {$c * $PX}]
        via2 [expr {$x0 + [dict get $BUNDLE $slot]}] $yX
        via2 [expr {$x0 + [dict get $BUNDLE vref]}] $yV
    }
    # reset: drain on the trunk, source on vref, gate to g_rst
    place dev_rst $xr $yX
    set xd [expr {$xr - 0.395}]
    mcon $xd $yX; via1 $xd $yX; via2 $xd $yX
    set xs [expr {$xr + 0.395}]
    vli $xs $yX [expr {$yV + 0.085}]
    mcon $xs $yV; via1 $xs $yV; via2 $xs $yV
    set yp [expr {$yX + $W_RST / 2 + 0.3}]
    gate $xr [expr {$yX + $W_RST / 2}] $yp $L_SW
    pcon $xr $yp v
    mcon $xr $yp
    hm1 $yp [expr {$xG - 0.2}] [expr {$xr + 0.2}] 0.115
    via1 $xG $yp
    port_on $net m3 $xa [expr {$yX - 0.2}] [expr {$xa + 0.4}] [expr {$yX + 0.2}]
}
trunk_side xs xs 0
trunk_side ys ys 1
frame 0 0 0
port_on vref m3 $xa [expr {$yV - 0.2}] [expr {$xa + 0.4}] [expr {$yV + 0.2}]

# ---------------------------------------------------------------- column-line devices
# Each column line ends above the X trunk in its reset and its balance: the
# top plate of a weight-1 cell without its unit, BALANCE_COPIES times over,
# each device a finger of a strip, gates on vss or vdd and twin shared.
set yR [expr {$YT + 3.3}]
set yG [expr {$yR + $W_RST / 2 + 0.45}]
frame 0 0 0
hm1 $yG [expr {$xG - 0.2}] [expr {4 * $PX + $COL_TOP + 0.6}] 0.115
vm2 $xG [expr {$MIRROR - $yG}] [expr {$yG + 0.2}] 0.2
via1 $xG $yG
port_on g_rst m2 [expr {$xG - 0.2}] [expr {$MIRROR - $yG - 0.2}] [expr {$xG + 0.2}] [expr {$MIRROR - $yG + 0.2}]
set X_BAL [list vss 0.3 vdd 0.7 twin 4.795 line $COL_TOP]
for {set c 0} {$c < 5} {incr c} {
    set x0 [expr {$c * $PX}]
    frame $x0 0 0
    set xc $COL_TOP
    vm2 $xc [expr {$YT + $EXT - 0.07}] $yR
    # reset
    set xr [expr {$xc + 0.395}]
    place dev_rst $xr $yR
    mcon $xc $yR; via1 $xc $yR
    set xs [expr {$xr + 0.395}]
    mcon $xs $yR; via1 $xs $yR; via2 $xs $yR
    vm3 $xs $yV $yR 0.2
    gate $xr [expr {$yR + $W_RST / 2}] $yG $L_SW
    pcon $xr $yG v
    mcon $xr $yG
}

# A strip of n fingers on one diffusion, from x0, its contacts joined on
# metal1: even contacts to net s, odd ones to net d. Going up, s lies below
# the strip and d above; going down, the reverse. The gates are tied by a poly
# bar on the d side that runs left to the rail of their net, and each strap
# reaches the column's metal2 of its net. ys0 is the strap on the lower side;
# the proc returns the strap on the upper side, which the next strip shares
# when their nets agree.
proc strip {x0 ys0 spec n up} {
    global X_BAL
    lassign $spec w L pitch diff gatetype cont s d g
    set lower [expr {$up ? 0.4 : 0.62}]
    set y0 [expr {$ys0 + $lower}]
    set y1 [expr {$y0 + $w}]
    set ys1 [expr {$y1 + ($up ? 0.62 : 0.4)}]
    set yd [expr {$up ? $ys1 : $ys0}]
    set yss [expr {$up ? $ys0 : $ys1}]
    set ybar [expr {$up ? $y1 + 0.3 : $y0 - 0.3}]
    set xe [expr {$x0 + 0.29 + $n * $pitch}]
    rect $diff $x0 $y0 $xe $y1
    for {set i 0} {$i < $n} {incr i} {
        set xg [expr {$x0 + 0.145 + ($i + 0.5) * $pitch}]
        rect $gatetype [expr {$xg - $L / 2}] $y0 [expr {$xg + $L / 2}] $y1
        if {$up} {
            rect poly [expr {$xg - $L / 2}] [expr {$y0 - 0.13}] [expr {$xg + $L / 2}] $y0
            rect poly [expr {$xg - $L / 2}] $y1 [expr {$xg + $L / 2}] [expr {$ybar + 0.1}]
        } else {
            rect poly [expr {$xg - $L / 2}] [expr {$ybar - 0.1}] [expr {$xg + $L / 2}] $y0
            rect poly [expr {$xg - $L / 2}] $y1 [expr {$xg + $L / 2}] [expr {$y1 + 0.13}]
        }
    }
    set xr [dict get $X_BAL $g]
    rect poly $xr [expr {$ybar - 0.1}] [expr {$x0 + 0.145 + ($n - 0.5) * $pitch + $L / 2}] [expr {$ybar + 0.1}]
    pcon $xr $ybar h
    mcon $xr $ybar
    via1 $xr $ybar
    for {set i 0} {$i <= $n} {incr i} {
        set xc [expr {$x0 + 0.145 + $i * $pitch}]
        rect $cont [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        set ye [expr {$i % 2 == 0 ? $yss : $yd}]
        vli $xc [expr {min($ye, $y0 - 0.02)}] [expr {max($ye, $y1 + 0.02)}]
        mcon $xc $ye
    }
    # substrate tap on the vss strap of an n strip, left of the strip
    if {$s eq "vss" && $diff eq "mvndiff"} { mvtap [expr {$x0 - 0.65}] $yss }
    if {$s eq "vss" && $diff eq "ndiff"} { ptap [expr {$x0 - 0.5}] $yss }
    foreach {net y first} [list $s $yss 0 $d $yd 1] {
        set xn [dict get $X_BAL $net]
        set last [expr {$n - ($n - $first) % 2}]
        set xa [expr {min($xn, $x0 + 0.145 + $first * $pitch) - 0.145}]
        set xb [expr {max($xn, $x0 + 0.145 + $last * $pitch) + 0.145}]
        hm1 $y $xa $xb 0.115
        via1 $xn $y
    }
    return $ys1
}

# strips of each device of the copies: w, L, finger pitch, layers, s, d, gate;
# then the number of fingers and the most on one strip
set BAL_STRIPS [list \
    "$W_SW $L_SW 0.79 mvndiff mvnmos mvndiffc vss line vss"  [expr {3 * $BALANCE_COPIES}] 6 \
    "$W_MUL $L_SW 0.79 mvndiff mvnmos mvndiffc vss twin vss" $BALANCE_COPIES 6 \
    "$W_N $L_LV 0.44 ndiff nmos ndiffc vss twin vss"         $BALANCE_COPIES 12 \
    "$W_N $L_LV 0.44 ndiff nmoslvt ndiffc vss line vss"      $BALANCE_COPIES 12 \
    "$W_N $L_LV 0.44 ndiff nmoslvt ndiffc twin line vdd"     $BALANCE_COPIES 12 \
    "$W_P $L_LV 0.44 pdiff pmos pdiffc vss line vdd"         $BALANCE_COPIES 12 \
    "$W_P $L_LV 0.44 pdiff pmos pdiffc twin line vss"        $BALANCE_COPIES 12]
set X_STRIP 0.95
for {set c 0} {$c < 5} {incr c} {
    frame [expr {$c * $PX}] 0 0
    set ys [expr {$yG + 0.6}]
    set upper ""
    set ywell ""
    set last_pitch ""
    foreach {spec total per} $BAL_STRIPS {
        lassign $spec w L pitch diff gatetype cont s d g
        if {$diff eq "pdiff" && $ywell eq ""} {
            set ys [expr {$ys + 1.2}]
            set ywell [expr {$ys + 0.2}]
            set upper ""
        } elseif {$pitch != $last_pitch && $upper ne ""} {
            # contacts of another pitch would crowd one strap, and a 1.8 V
            # diffusion keeps its distance from a 5 V one
            set upper none
            set ys [expr {$ys + 0.3}]
        }
        set last_pitch $pitch
        for {set done 0} {$done < $total} {incr done $n} {
            set n [expr {min($per, $total - $done)}]
            # share the strap of the strip below when it carries the same net
            if {$upper eq $s || $upper eq ""} {
                set up 1
            } elseif {$upper eq $d} {
                set up 0
            } else {
                set up 1
                set ys [expr {$ys + 0.55}]
            }
            set ys [strip $X_STRIP $ys $spec $n $up]
            set upper [expr {$up ? $d : $s}]
        }
    }
    rect nwell -0.1 $ywell [expr {$PX + 0.1}] [expr {$ys + 0.9}]
    ntap 3.0 [expr {$ys + 0.5}]
    hm1 [expr {$ys + 0.5}] [dict get $X_BAL vdd] 3.2 0.115
    via1 [dict get $X_BAL vdd] [expr {$ys + 0.5}]
    dict for {net x} $X_BAL { vm2 $x [expr {$net eq "line" ? $yR : $yG + 0.5}] [expr {$ys + 0.7}] }
    set Y_BAL_TOP [expr {$ys + 0.4}]
}
# the balance rails to the supply straps
frame 0 0 0
foreach net {vss vdd} {
    set yr [expr {$Y_BAL_TOP + ($net eq "vss" ? 0.7 : 1.2)}]
    set xs [dict get $STRAP $net]
    hm1 $yr [dict get $X_BAL $net] [expr {$xs + 0.2}] 0.115
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$c * $PX + [dict get $X_BAL $net]}]
        vm2 $x [expr {$Y_BAL_TOP + 0.2}] [expr {$yr + 0.18}]
        via1 $x $yr
    }
    vm2 $xs $YT [expr {$yr + 0.18}] 0.2
    via1 $xs $yr
}
# bl of the reference cells is vdd, tied below the array, where the other
# column tracks only end
set yr [expr {$YB - $EXT + 0.6}]
hm1 $yr [expr {$X_REF_BL - 0.2}] [expr {[dict get $STRAP vdd] + 0.2}] 0.115
via1 $X_REF_BL $yr
via1 [dict get $STRAP vdd] $yr

save mac_array
gds write ../mac_array.gds
puts "written build/layout/mac_array.gds"
quit -noprompt
