=====================================
Clock edges seen twice by the logic
=====================================

With the clock bridged from an analog source into the co-simulated
sequencer, the column deck started its first frame at 160 ns where the
stimulus expected 170 ns, so weight writes overlapped the discharge phase.

Cause: when ngspice rejects a time step that crosses a clock edge, it passes
the edge to the co-simulation again. The Verilog side cannot step back, so
it counted the edge at 130 ns twice (seen in a run of the column deck with a
``$display`` on every rising edge).

First fix, rejected: a clock made inside the co-simulation runs ahead of the
analog solution, and when ngspice then rejects a step the Icarus interface
reports "time reversal" as an error (standby deck at ff_hot, 325 ns).

Fix: the bench's wrapper (``rtl/mac_sequencer_cosim.sv``) takes a clock
level only once it has held for 1 ns, so a replayed edge, which arrives at
the same logic time, is dropped. The other analog inputs of the logic
(reset, en and the comparator decision) are sampled as levels, so a replay
does no harm there. Every column deck measures the first frame's start
(``frame_start_ns``), and the code report fails a run whose first frame is
not 0.5 ns to 2 ns after the clock edge at 170 ns.
