* extracted_garbled.spice   a capacitor value that is not a number
.subckt mac_array xs ys vss
Cw0 xs vss 8e-15
Cw1 ys vss eight
.ends mac_array
