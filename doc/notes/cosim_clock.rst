=====================================
Clock edges seen twice by the logic
=====================================

With the clock bridged from an analog source into the co-simulated
sequencer, the column deck started its first frame at 160 ns where the
stimulus expected 170 ns, so weight writes overlapped the discharge phase.

Cause: when ngspice rejects a time step that crosses a clock edge, it calls
the co-simulation again with the clock low and then high. The Verilog side
cannot step back, so it counted the edge at 130 ns twice (seen in a run of
the column deck with a ``$display`` on every rising edge).

Fix: the clock is generated inside the co-simulation wrapper
(``rtl/mac_sequencer_cosim.sv``) and reaches the analog side only as a
bridged copy for measurements. The remaining analog inputs of the logic
(reset, en and the comparator output) are sampled as levels, so a repeated
edge on them does no harm. Every column deck now measures the first frame's
start (``frame_start_ns``), and the code report fails a run whose first
frame is not within 0.5 to 2 ns of the clock edge at 170 ns.
