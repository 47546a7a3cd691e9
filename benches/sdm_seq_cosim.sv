// =============================================================================
// sdm_seq_cosim.sv          sequencer logic as one d_cosim vector pair
// =============================================================================

// Runs the synthesised sdm_seq_logic on the kit's Verilog cell models, for
// the 256-cycle decks. The kit's flip-flop primitives clear on the level of
// RESET_B, so a deck that holds en low from time zero starts them cleared.

`timescale 1ns / 1ps

module sdm_seq_cosim (
    input  wire [2:0] in,   // clk, en, mode
    output wire [4:0] out   // mode_q, clk_en, rst, rstb, dvalid
);

    sdm_seq_logic logic_core (
        .clk       (in[2]),
        .en        (in[1]),
        .mode      (in[0]),
        .mode_q_int(out[4]),
        .clk_en_int(out[3]),
        .rst_int   (out[2]),
        .rstb_int  (out[1]),
        .dvalid_int(out[0])
    );

endmodule
