===============================
Column deck twice as slow as needed
===============================

Two frames of the column deck took 435 s of analysis at tt (4,746 time
points for 490 ns).

Cause: ngspice lowers the transient tolerance factor trtol from 7 to 1
whenever XSPICE devices are present, and the co-simulated sequencer and its
bridges are such devices.

Fix: ``set xtrtol=7`` in the run's start-up file restores the usual factor
(sign-off configuration ``[spice] init`` and ``mactools/ngrun.py``). Two
frames of the mac deck at tt (full scale and S = 916), run both ways on the
same netlist, read the same codes (28 and 7) in 176 s of analysis against
286 s. The solver is KLU (``.options klu``), which halved the matrix time
against the default sparse solver on this deck.
