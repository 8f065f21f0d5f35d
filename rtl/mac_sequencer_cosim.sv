// ============================================================================
// mac_sequencer_cosim.sv   vector ports for the ngspice co-simulation
// ============================================================================

`timescale 1ns / 1ps

// ngspice maps the first net of a bridge list to the vector's top bit.
module mac_sequencer_cosim (
    input  logic [3:0]  din,
    output logic [23:0] dout
);

    mac_sequencer sequencer (
        .clk      (din[3]),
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
