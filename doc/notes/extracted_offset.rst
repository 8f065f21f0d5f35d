=======================================
Offset of the column on the drawn array
=======================================

The column bench on the extracted array read an offset of -0.43 LSB at tt,
-0.51 LSB at ss_cold and -0.48 LSB at ff_hot against 0.1 LSB (``signoff sim
signoff/mac_column.toml column --samples 0``, 35 balance copies), where the
schematic read +0.18 LSB at tt. The same -0.43 to -0.44 LSB came with 17,
29, 34 and 35 copies, so the balance does not set it, and it is the same at
S = 0 and at full scale.

Cause: not found. C_X and C_Y agree within 0.03 %. Of the couplings that
differ between X and Y, X carries 0.22 fF more to g_row and 0.15 fF more to
g_col, and 0.16 fF less to g_grp, and 0.7 fF more to the row lines, which on
their swings move X against Y by an estimated few millivolts, not the 15 mV
of the offset.

Fix: none yet. The row stays in signoff/pending with these figures.
