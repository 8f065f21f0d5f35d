# ============================================================================
# draw.tcl   drawing procedures shared by the layout scripts
# ============================================================================
# Every shape is given in um in the coordinates of the current frame: a cell
# origin, optionally mirrored in y about the middle of a row of height FH.

set FX 0; set FY 0; set FF 0; set FH 0
proc frame {x y flip {height 0}} {
    global FX FY FF FH
    set FX $x; set FY $y; set FF $flip; set FH $height
}
proc gx {x} { global FX; expr {$FX + $x} }
proc gy {y} { global FY FF FH; expr {$FF ? $FY + $FH - $y : $FY + $y} }
proc um {v} { format %.3fum $v }

proc to_box {x1 y1 x2 y2} {
    set a [gy $y1]; set b [gy $y2]
    box values [um [gx [expr {min($x1, $x2)}]]] [um [expr {min($a, $b)}]] \
        [um [gx [expr {max($x1, $x2)}]]] [um [expr {max($a, $b)}]]
}
proc rect {layer x1 y1 x2 y2} { to_box $x1 $y1 $x2 $y2; paint $layer }
proc square {x y half} {
    to_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- wires
proc vline {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc hline {layer y x1 x2 half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vli {x y1 y2} { vline li $x $y1 $y2 0.085 }
proc hli {y x1 x2} { hline li $y $x1 $x2 0.085 }
proc vm1 {x y1 y2 {half 0.07}} { vline m1 $x $y1 $y2 $half }
proc hm1 {y x1 x2 {half 0.07}} { hline m1 $y $x1 $x2 $half }
proc vm2 {x y1 y2 {half 0.07}} { vline m2 $x $y1 $y2 $half }
proc hm2 {y x1 x2 {half 0.07}} { hline m2 $y $x1 $x2 $half }
proc vm3 {x y1 y2 {half 0.15}} { vline m3 $x $y1 $y2 $half }
proc hm3 {y x1 x2 {half 0.15}} { hline m3 $y $x1 $x2 $half }
proc vm4 {x y1 y2 {half 0.15}} { vline m4 $x $y1 $y2 $half }
proc hm4 {y x1 x2 {half 0.15}} { hline m4 $y $x1 $x2 $half }
proc gate {x y1 y2 {length 0.15}} { vline poly $x $y1 $y2 [expr {$length / 2}] }
proc hpoly {y x1 x2} { hline poly $y $x1 $x2 0.075 }

# ---------------------------------------------------------------- contacts
# mcon with its metal1 stretched along x (h) or y (v)
proc mcon {x y {dir horz}} { square $x $y 0.085; sky130::mcon_draw $dir }
proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }
# poly to metal4 on one spot: the stack of a gate line
proc stack {x y} { mcon $x $y; via1 $x $y; via2 $x $y; via3 $x $y }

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
    mcon $x $y vert
}
proc ntap {x y} {
    square $x $y 0.085; paint nsc
    rect nsd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li  [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y vert
}

# ---------------------------------------------------------------- cells
# One transistor from the kit's generator, without contacts beyond its own
# diffusion contacts; its centre is the cell origin.
proc device {name dev params} {
    load $name -silent
    set bare {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $bare $params]
    save $name
}
# a subcell with its origin at (x, y) of the current frame, mirrored with it
proc place {cell x y} {
    global FF
    box values 0 0 0 0
    getcell $cell [expr {$FF ? "v" : "0"}] child 0 0 parent [um [gx $x]] [um [gy $y]]
}
proc name_net {name layer x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    label $name c $layer
}
proc port_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
