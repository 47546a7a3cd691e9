// =============================================================================
// tb_sdm_seq_cosim.sv          reset bench of the co-simulated sequencer
// =============================================================================

`timescale 1ns / 1ps

module tb_sdm_seq_cosim;

    localparam real        CLK_PERIOD   = 200.0;     // 5 MHz
    localparam logic [4:0] RESET_VALUES = 5'b00100;  // mode_q, clk_en, rst, rstb, dvalid

    initial $timeformat(-9, 1, "", 10);

    // d_cosim sets the view's inputs at time zero before any process waits,
    // so an edge-triggered clear never runs. The initialisers give en and
    // mode their values the same way, with no event before en first rises.
    logic clk_free = 1'b0;
    logic en       = 1'b0;
    logic mode     = 1'b0;
    logic clk;
    wire  [4:0] out;
    logic mode_q, clk_en, rst, rstb, dvalid;

    int failures = 0;
    int unknown_outputs = 0;
    logic en_late;
    assign #1 en_late = en;

    always #(CLK_PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_free & en;  // the clock generator's input gate

    sdm_seq_cosim dut (
        .in ({clk, en, mode}),
        .out(out)
    );

    assign {mode_q, clk_en, rst, rstb, dvalid} = out;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t ns: %s", $time, what);
    endtask

    // Invariants, checked every 10 ns
    initial begin
        #2;
        forever begin
            foreach (out[i]) if ($isunknown(out[i])) unknown_outputs++;
            if ($isunknown(out)) $display("FAIL at %t ns: unknown output %b", $time, out);
            if (rstb !== ~rst) fail("rstb is not the complement of rst");
            if (!en && !en_late && out !== RESET_VALUES)
                fail($sformatf("outputs %b, not at their reset values, while en is low", out));
            if (dvalid && (rst || !clk_en)) fail("dvalid high with rst high or clocks off");
            #10;
        end
    end

    // mode_q may change only while rst is high
    always @(mode_q) if ($time > 0 && rst !== 1'b1)
        fail("mode_q changed while rst was low");

    `include "wake_checks.svh"

    initial begin
        // power-up with en low and no edge on it
        #500;
        if (out !== RESET_VALUES) fail($sformatf("outputs %b after 500 ns of en low", out));

        // 1: wake-up in mode 0, en asynchronous to the clock
        #37 en = 1'b1;
        #1;
        if (rst !== 1'b1 || dvalid !== 1'b0) fail("outputs at en rise");
        #450;
        if (clk_en !== 1'b1) fail("clk_en not high 450 ns after en");
        check_wake("wake mode 0", 1'b0);
        #2000;
        if (dvalid !== 1'b1) fail("dvalid did not stay high");

        // 2: sleep, with mode set to 1 while en is low
        en = 1'b0;
        #1;
        if (out !== RESET_VALUES) fail($sformatf("outputs %b just after en fell", out));
        #600 mode = 1'b1;
        repeat (14) begin
            #100;
            if (out !== RESET_VALUES) fail($sformatf("outputs %b during sleep", out));
        end

        // 3: wake-up in mode 1
        #71 en = 1'b1;
        #1;
        if (rst !== 1'b1 || dvalid !== 1'b0) fail("outputs at the second en rise");
        check_wake("wake mode 1", 1'b1);

        #1000;
        report();
    end

    // Watchdog
    initial begin
        #30000;
        fail("watchdog");
        report();
    end

endmodule
