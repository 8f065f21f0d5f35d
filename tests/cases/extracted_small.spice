* extracted_small.spice   three nets with known capacitor sums
.subckt mac_array xs ys col0 vss
X1 xs g_grp ys vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.5
C1 xs vss 10f
C2 xs ys 2.0e-15
C3 ys 0 7.5f
C4 col0 vss 1f
C5
+ col0 xs 0.5f
C6 vss vss 4f
.ends mac_array
