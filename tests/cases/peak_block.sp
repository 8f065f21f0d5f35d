peak check: two levels of subcircuit around one device of each kind
* ============================================================================
* peak_block.sp   small netlist for the peak script's tests
* ============================================================================
* The top-level instance xtop holds xinner, whose devices see the nodes below,
* and a poly resistor from rend to ground.

.subckt inner d g s b top bottom
XMn d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp s g d b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends inner

.subckt block d g b top rend vdd vss
Xinner d g local b top vss inner
XR rend vss vss sky130_fd_pr__res_high_po w=0.35 l=2
Rlocal local vss 1k
.ends block

Vvdd vdd 0 {vdd}
Vd d 0 {vd}
Vg g 0 {vg}
Vb b 0 {vb}
Vtop top 0 {vtop}
Vrend rend 0 {vrend}
.param vd=0 vg=0 vb=0 vtop=0
.param vrend=0
Xtop d g b top rend vdd 0 block
.tran 0.1n 1n
.control
set filetype=binary
run
write peak.raw
.endc
.end
