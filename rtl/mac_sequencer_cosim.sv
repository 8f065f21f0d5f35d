// ============================================================================
// mac_sequencer_cosim.sv   sequencer with its clock for ngspice benches
// ============================================================================

`timescale 1ns / 1ps

// ngspice maps the first net of a bridge list to the vector's top bit. The
// clock is made here rather than bridged in: an analog clock edge is seen
// again whenever ngspice rejects a time step across it, and the logic cannot
// step back, so it would count that edge twice.
module mac_sequencer_cosim #(
    parameter real HALF_PERIOD = 5.0,
    parameter real FIRST_EDGE  = 10.0
) (
    input  logic [2:0]  din,
    output logic [24:0] dout
);

    logic clk;

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    assign dout[24] = clk;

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
