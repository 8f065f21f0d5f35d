// ============================================================================
// mac_sequencer_cosim.sv   sequencer with vector ports for ngspice benches
// ============================================================================

`timescale 1ns / 1ps

// ngspice maps the first net of a bridge list to the vector's top bit.
//
// When ngspice rejects a time step across an edge it can pass the edge again,
// and the logic cannot step back, so it would count a clock edge twice. The
// clock is therefore taken only when it has held its level for 1 ns. A clock
// made inside the logic instead runs ahead of a rejected step, which the
// Icarus interface reports as a time reversal.
module mac_sequencer_cosim (
    input  logic [3:0]  din,
    output logic [23:0] dout
);

    logic    clk = 1'b0;
    realtime last_edge = -1.0e3;

    always @(din[3]) begin
        if (din[3] !== clk && $realtime - last_edge > 1.0) begin
            clk       = din[3];
            last_edge = $realtime;
        end
    end

    mac_sequencer sequencer (
        .clk      (clk),
        .rst_n    (din[2]),
        .en       (din[1]),
        .cmp      (din[0]),
        .rst_ph   (dout[23]),
        .row_ph   (dout[22]),
        .drv_ph   (dout[21]),
        .short_ph (dout[20]),
        .mul_ph   (dout[19]),
        .col_ph   (dout[18]),
        .grp_ph   (dout[17]),
        .cmp_clk  (dout[16]),
        .raise_x  (dout[15:12]),
        .raise_y  (dout[11:8]),
        .sleep    (dout[7]),
        .iso_b    (dout[6]),
        .code     (dout[5:1]),
        .done     (dout[0])
    );

endmodule
