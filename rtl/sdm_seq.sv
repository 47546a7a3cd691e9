// =============================================================================
// sdm_seq.sv          wake-up sequencer of the modulator
// =============================================================================

// Every register is cleared by en low, asynchronously: the clock stops as
// soon as en falls, so no clock edge would come to apply a synchronous reset.
// At the release of the clear each register's D equals its cleared value,
// except in the two synchronisers, so a release near a clock edge is harmless.

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Sequence logic
// -----------------------------------------------------------------------------
// The 256-cycle decks run this module's synthesised netlist in Icarus, behind
// the kit output drivers of sdm_seq, so its ports are exactly the drivers'
// inputs.

module sdm_seq_logic #(
    parameter int RST_CYCLES   = 12,  // rst released 2.4 to 2.8 us after en
    parameter int VALID_CYCLES = 3    // dvalid 0.6 us after rst falls
) (
    input  logic clk,
    input  logic en,
    input  logic mode,
    output logic mode_q_int,
    output logic clk_en_int,
    output logic rst_int,
    output logic rstb_int,
    output logic dvalid_int
);

    localparam int COUNT_BITS = $clog2(RST_CYCLES + 1);

    // en synchroniser, first D tied high
    logic en_meta, en_sync;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // mode synchroniser
    logic mode_meta, mode_sync;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
        end
    end

    // Sequence state, clocked only while a sequence runs
    logic                  released;   // rst released
    logic                  valid;      // count after release done
    logic                  mode_reg;
    logic [COUNT_BITS-1:0] count;
    logic                  mode_change;
    logic                  gate_open;
    logic                  gclk;

    assign mode_change = mode_sync ^ mode_reg;
    assign gate_open   = en_sync & (~valid | mode_change);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(gate_open),
        .GCLK(gclk)
    );

    // mode_reg follows the synchronised mode only while rst is high. A mode
    // change under rst restarts the count; one at the count's first edge
    // (the wake-up itself) does not.
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            released <= 1'b0;
            valid    <= 1'b0;
            mode_reg <= 1'b0;
            count    <= '0;
        end else if (!released) begin
            mode_reg <= mode_sync;
            if (mode_change && count != '0) begin
                count <= '0;
            end else if (count == COUNT_BITS'(RST_CYCLES - 1)) begin
                released <= 1'b1;
                count    <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (mode_change) begin
            released <= 1'b0;
            valid    <= 1'b0;
            count    <= '0;
        end else if (!valid) begin
            if (count == COUNT_BITS'(VALID_CYCLES - 1)) begin
                valid <= 1'b1;
                count <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    assign rst_int    = ~released;
    assign rstb_int   = released;
    assign clk_en_int = en_sync;
    assign mode_q_int = mode_reg;
    assign dvalid_int = valid & ~mode_change;  // drops on the synchroniser's edge

endmodule

// -----------------------------------------------------------------------------
// Sequencer with its output drivers
// -----------------------------------------------------------------------------

module sdm_seq (
    input  logic clk,
    input  logic en,
    input  logic mode,
    output logic mode_q,
    output logic clk_en,
    output logic rst,
    output logic rstb,
    output logic dvalid
);

    logic mode_q_int, clk_en_int, rst_int, rstb_int, dvalid_int;

    sdm_seq_logic logic_core (
        .clk       (clk),
        .en        (en),
        .mode      (mode),
        .mode_q_int(mode_q_int),
        .clk_en_int(clk_en_int),
        .rst_int   (rst_int),
        .rstb_int  (rstb_int),
        .dvalid_int(dvalid_int)
    );

    // rst and rstb each drive about 200 fF of switch gates
    sky130_fd_sc_hd__buf_4 rst_driver    (.A(rst_int),    .X(rst));
    sky130_fd_sc_hd__buf_4 rstb_driver   (.A(rstb_int),   .X(rstb));
    sky130_fd_sc_hd__buf_4 clk_en_driver (.A(clk_en_int), .X(clk_en));
    sky130_fd_sc_hd__buf_4 mode_q_driver (.A(mode_q_int), .X(mode_q));
    sky130_fd_sc_hd__buf_4 dvalid_driver (.A(dvalid_int), .X(dvalid));

endmodule

`ifndef SYNTHESIS
// Simulation models of the kit cells instantiated above

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
    logic gate_latched;
    always_latch begin
        if (!CLK) gate_latched = GATE;
    end
    assign GCLK = CLK & gate_latched;
endmodule

module sky130_fd_sc_hd__buf_4 (
    input  logic A,
    output logic X
);
    assign X = A;
endmodule
`endif
