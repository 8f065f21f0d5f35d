==============================
Peak deck that simulated twice
==============================

The first peak deck had ``run`` and ``write`` in a control block, with the
column's ``.tran`` line in the stimulus. In batch mode ngspice ran the
transient, wrote the raw file, then ran it again. The second run found the
co-simulated sequencer already finished ("This VVP simulation has already
run and can not be reused"), and its measure of the first frame failed
(peak bench, ff_hot).

Fix: ``quit`` after ``write``, so the control block ends the run once the
raw file holds the first transient.
