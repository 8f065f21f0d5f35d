* parallel_garbled.spice   a MOSFET with an area that is not a number
.subckt mac_array col0 xs g_row vdd vss
* three copies of one balance switch, the third with drain and source exchanged
X1 col0 vss xs vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.5
X2 col0 vss xs vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0x87 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.5
X3 xs vss col0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.5
* exchanged nets without exchanged areas: not the same device
X4 xs vss col0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.5
* another width, another gate, another model: each its own device
X5 col0 vss xs vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.8 l=0.5
X6 col0 g_row xs vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.5
X7 col0 vss xs vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.5
* a pair already carrying m: counts add
X8 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 m=2
X9 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
* two MIM units in parallel keep their own mismatch draws
X10 xs vss sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X11 xs vss sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C1 xs vss 10f
.ends mac_array
