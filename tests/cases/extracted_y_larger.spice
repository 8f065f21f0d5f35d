* extracted_y_larger.spice   Y above X, coupling written in the other order
.subckt mac_array xs ys vss
Cw0 ys xs 1e-15
Cw1 xs vss 8e-15
Cw2 ys vss 11e-15
.ends mac_array
