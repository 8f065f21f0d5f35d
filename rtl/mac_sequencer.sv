// ============================================================================
// mac_sequencer.sv   phase timing, SAR register and sleep control
// ============================================================================

`timescale 1ns / 1ps

module mac_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       rst_ph,
    output logic       row_ph,
    output logic       drv_ph,
    output logic       short_ph,
    output logic       mul_ph,
    output logic       col_ph,
    output logic       grp_ph,
    output logic       cmp_clk,
    output logic [3:0] raise_x,
    output logic [3:0] raise_y,
    output logic       sleep,
    output logic       iso_b,
    output logic [4:0] code,
    output logic       done
);

    // ------------------------------------------------------------ frame count
    logic [3:0] cycle;
    logic       active;
    logic       en_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 4'd0;
            active    <= 1'b0;
            en_sample <= 1'b0;
            sleep     <= 1'b1;
            iso_b     <= 1'b0;
        end else begin
            cycle <= cycle + 4'd1;

            // en is looked at once a frame, entering cycle 14
            if (cycle == 4'd13) begin
                en_sample <= en;
                if (en && sleep)
                    sleep <= 1'b0;
                if (!en && !sleep)
                    iso_b <= 1'b0;
            end

            if (cycle == 4'd14) begin
                if (en_sample && !sleep)
                    iso_b <= 1'b1;
                if (!en_sample)
                    sleep <= 1'b1;
            end

            if (cycle == 4'd15)
                active <= en_sample && !sleep;
        end
    end

    // ------------------------------------------------------------ phase windows
    // A window opens when its rise register toggles on the rising edge that
    // starts its first cycle, and closes when its fall register copies the
    // rise register on the falling edge inside its last cycle. Each phase is
    // the XOR of the two, so only one input of the gate moves at any edge.
    localparam int PHASES = 8;
    localparam int RST = 0, ROW = 1, DRV = 2, SHORT = 3, MUL = 4, COL = 5, GRP = 6, CMP = 7;

    logic [3:0]        next_cycle;
    logic              act_next;
    logic [PHASES-1:0] opens, closes;
    logic [PHASES-1:0] rise_q, fall_q;

    assign next_cycle = cycle + 4'd1;
    assign act_next   = (cycle == 4'd15) ? (en_sample && !sleep) : active;

    always_comb begin
        opens         = '0;
        opens[RST]    = next_cycle == 4'd1;
        opens[ROW]    = next_cycle == 4'd0;
        opens[DRV]    = next_cycle == 4'd0;
        opens[SHORT]  = next_cycle == 4'd1;
        opens[MUL]    = next_cycle == 4'd3;
        opens[COL]    = next_cycle == 4'd4;
        opens[GRP]    = next_cycle == 4'd5;
        opens[CMP]    = next_cycle >= 4'd6 && next_cycle <= 4'd10;

        closes        = '0;
        closes[RST]   = cycle == 4'd1;
        closes[ROW]   = cycle == 4'd2;
        closes[DRV]   = cycle == 4'd0;
        closes[SHORT] = cycle == 4'd3;
        closes[MUL]   = cycle == 4'd3;
        closes[COL]   = cycle == 4'd4;
        closes[GRP]   = cycle == 4'd10;
        closes[CMP]   = cycle >= 4'd6 && cycle <= 4'd10;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rise_q <= '0;
        else if (act_next)
            rise_q <= rise_q ^ opens;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_q <= '0;
        else
            fall_q <= (rise_q & closes) | (fall_q & ~closes);
    end

    logic [PHASES-1:0] phase;
    assign phase = rise_q ^ fall_q;

    assign rst_ph   = phase[RST];
    assign row_ph   = phase[ROW];
    assign drv_ph   = phase[DRV];
    assign short_ph = phase[SHORT];
    assign mul_ph   = phase[MUL];
    assign col_ph   = phase[COL];
    assign grp_ph   = phase[GRP];
    assign cmp_clk  = phase[CMP];

    // ------------------------------------------------------------ SAR
    // Each decision is taken on the falling edge that ends its comparison, and
    // the lower side's group is raised at once by toggling its set register.
    // The clear register copies the set register on the rising edge that
    // starts cycle 0, which drops every raised group together.
    logic [4:0] bits;
    logic [3:0] set_x, set_y, clear_x, clear_y;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits  <= 5'd0;
            set_x <= 4'd0;
            set_y <= 4'd0;
        end else if (active && cycle >= 4'd6 && cycle <= 4'd10) begin
            bits[4'd10 - cycle] <= cmp;
            if (cycle <= 4'd9) begin
                if (cmp)
                    set_y[4'd9 - cycle] <= ~clear_y[4'd9 - cycle];
                else
                    set_x[4'd9 - cycle] <= ~clear_x[4'd9 - cycle];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_x <= 4'd0;
            clear_y <= 4'd0;
        end else if (next_cycle == 4'd0) begin
            clear_x <= set_x;
            clear_y <= set_y;
        end
    end

    assign raise_x = set_x ^ clear_x;
    assign raise_y = set_y ^ clear_y;

    // ------------------------------------------------------------ result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 5'd0;
            done <= 1'b0;
        end else begin
            done <= active && next_cycle == 4'd11;
            if (active && next_cycle == 4'd11)
                code <= bits;
        end
    end

endmodule
