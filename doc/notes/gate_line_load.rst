=======================================
Gate-line load of the first drawn array
=======================================

The first array that passed DRC and LVS carried 254 fF of wiring on g_row,
216 fF on g_col, 258 fF on g_grp and 255 fF on g_mul (``signoff extract`` of
the drawn array, read by ``mactools.extracted``), against the 20 fF estimate
that the schematic carried for each line.

Cause: every row had its own four gate tracks on metal1 at a 0.4 um pitch,
each next to another gate line or the vss rail, so most of each line's load
was coupling to its neighbours. The 5 V gates reached their tracks through
poly as wide as the gate, and the metal2 straps at the array's side ran
0.2 um apart over the full height.

Fix: mirrored rows share one set of gate tracks in the channel between them,
so 9 channels carry the lines instead of 16 rows, and the tracks there are
1 um apart. Below each gate end the poly narrows to 0.15 um. The straps sit
inside the ring's left column, 0.2 um wide and at least 0.8 um apart, and the
tracks end at the array's right edge. The lines then carried 108 fF (g_row),
114 fF (g_col), 116 fF (g_grp) and 107 fF (g_mul), same run. The remaining
load is mostly substrate fringe along 9 tracks of 41 um and a 128 um strap,
which a narrower cell would shorten.
