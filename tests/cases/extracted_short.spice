* extracted_short.spice   a capacitor line cut after its first net
.subckt mac_array xs ys vss
Cw0 xs vss 8e-15
Cw1 ys
.ends mac_array
