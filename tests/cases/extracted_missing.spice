* extracted_missing.spice   ys carries no capacitor
.subckt mac_array xs ys vss
Cw0 xs vss 8e-15
.ends mac_array
