// =============================================================================
// tb_sdm_seq.sv          self-checking bench of the wake-up sequencer
// =============================================================================

`timescale 1ns / 1ps

module tb_sdm_seq;

    localparam real CLK_PERIOD = 200.0;  // 5 MHz

    initial $timeformat(-9, 1, "", 10);

    logic clk_free = 1'b0;
    logic en;  // X until the first statement, so its fall clears the sequencer
    logic mode = 1'b0;
    logic clk;
    logic mode_q, clk_en, rst, rstb, dvalid;

    int failures = 0;
    int unknown_outputs = 0;
    bit started = 1'b0;  // outputs are judged once en has been low
    logic en_late;
    assign #1 en_late = en;

    always #(CLK_PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_free & en;  // the clock generator's input gate

    sdm_seq dut (
        .clk(clk), .en(en), .mode(mode), .mode_q(mode_q), .clk_en(clk_en),
        .rst(rst), .rstb(rstb), .dvalid(dvalid)
    );

    // -------------------------------------------------------------------------
    // Modulator model behind a stand-in for the clock generator
    // -------------------------------------------------------------------------
    // ph1 rises 20 ns after each gated clock edge in mode 0 and after every
    // second one in mode 1, while clk_en is high.
    logic sample_clk = 1'b0;
    int   clock_count = 0;
    logic model_dout, model_in_reset;
    real  model_x1, model_x2;
    real  model_input = 0.15;  // +0.25 FS
    int   samples_released = 0;
    int   valid_samples = 0, valid_toggles = 0;
    logic last_dout;

    always @(posedge clk) begin
        if (clk_en === 1'b1 && (mode_q === 1'b0 || clock_count % 2 == 0)) begin
            sample_clk <= #20 1'b1;
            sample_clk <= #60 1'b0;
        end
        clock_count <= clk_en === 1'b1 ? clock_count + 1 : 0;
    end

    sdm_model model (
        .clk(sample_clk), .rst(rst), .u(model_input), .dout(model_dout),
        .in_reset(model_in_reset), .x1(model_x1), .x2(model_x2)
    );

    initial begin
        string params;
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "tb_sdm_seq: +params=FILE is required");
        model.load(params, 1);
    end

    always @(posedge sample_clk) begin
        #1;
        samples_released = rst === 1'b0 ? samples_released + 1 : 0;
        if (dvalid === 1'b1) begin
            valid_samples++;
            if (model_dout !== last_dout) valid_toggles++;
        end
        last_dout = model_dout;
    end

    always @(posedge rst) samples_released = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t ns: %s", $time, what);
    endtask

    // Invariants, checked every 10 ns
    always #10 if (started) begin
        if ((^{mode_q, clk_en, rst, rstb, dvalid, model_dout}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %t ns: unknown output %b", $time,
                     {mode_q, clk_en, rst, rstb, dvalid, model_dout});
        end
        if (dvalid === 1'b1 && model_in_reset !== 1'b0)
            fail("dvalid high while the model's integrators are in reset");
        if (rstb !== ~rst) fail("rstb is not the complement of rst");
        if (!en && !en_late && (clk_en !== 1'b0 || rst !== 1'b1 || dvalid !== 1'b0))
            fail("outputs not forced while en is low");
        if (dvalid && (rst || !clk_en)) fail("dvalid high with rst high or clocks off");
    end

    // mode_q may change only while rst is high
    always @(mode_q) if (started && $time > 0 && rst !== 1'b1)
        fail("mode_q changed while rst was low");

    // The sequence state must not be clocked once dvalid is high
    always @(posedge dut.logic_core.gclk) if (started && dvalid && dut.logic_core.mode_change === 1'b0)
        fail("gated clock ran after dvalid");

    // The loop must have left reset, and sampled, before dvalid rises
    always @(posedge dvalid) begin
        if (model_in_reset !== 1'b0)
            fail("dvalid rose before the model's integrators left reset");
        if (samples_released < 1)
            fail($sformatf("dvalid rose after %0d samples out of reset", samples_released));
    end

    `include "wake_checks.svh"

    initial begin
        // power-up with en low; the fall from unknown clears the sequencer
        #1 en = 1'b0;
        #1 started = 1'b1;
        #500;

        // 1: normal wake-up in mode 0, en asynchronous to the clock
        #37 en = 1'b1;
        #1;
        if (rst !== 1'b1 || dvalid !== 1'b0) fail("outputs at en rise");
        #450;
        if (clk_en !== 1'b1) fail("clk_en not high 450 ns after en");
        check_wake("wake mode 0", 1'b0);
        #2000;
        if (dvalid !== 1'b1) fail("dvalid did not stay high");

        // 2: a 50 ns low pulse on en while running
        en = 1'b0;
        #1;
        if (dvalid !== 1'b0 || rst !== 1'b1 || clk_en !== 1'b0) fail("en pulse not seen at once");
        #49 en = 1'b1;
        #1;
        if (dvalid !== 1'b0) fail("dvalid high right after the en pulse");
        check_wake("rerun after 50 ns en pulse", 1'b0);
        #1000;

        // 3: mode change while running
        #63 mode = 1'b1;
        begin
            realtime tm;
            tm = $realtime;
            wait (dvalid === 1'b0);
            if ($realtime - tm > 2 * CLK_PERIOD + 1)
                fail($sformatf("dvalid dropped %0.1f ns after mode", $realtime - tm));
            $display("mode change: dvalid dropped %0.1f ns after mode", $realtime - tm);
            wait (rst === 1'b1);
            wait (dvalid === 1'b1);
            $display("mode change: dvalid back %0.1f ns after mode, mode_q %b",
                     $realtime - tm, mode_q);
            if (mode_q !== 1'b1) fail("mode_q did not take the new mode");
            if ($realtime - tm > 4000) fail("dvalid late after the mode change");
        end
        #1000;

        // 4: sleep, then a second wake-up, in mode 1
        en = 1'b0;
        repeat (20) begin
            #100;
            if (dvalid !== 1'b0) fail("dvalid high during sleep");
        end
        #71 en = 1'b1;
        fork
            check_wake("second wake mode 1", 1'b1);
            begin
                #3000;
                if (dvalid !== 1'b0) fail("dvalid high 3.0 us into the second wake");
            end
        join

        // 5: mode change back under rst, at the start of a wake-up
        #500 en = 1'b0;
        #300 mode = 1'b0;
        #11 en = 1'b1;
        check_wake("wake mode 0 after mode 1", 1'b0);

        // 6: en low for less than a clock period, near a clock edge
        #1000;
        @(posedge clk_free);
        #195 en = 1'b0;
        #10 en = 1'b1;
        #1;
        if (dvalid !== 1'b0) fail("dvalid high after a 10 ns en pulse");
        check_wake("rerun after 10 ns en pulse", 1'b0);

        #1000;
        $display("model: %0d samples with dvalid high, dout toggled %0d times",
                 valid_samples, valid_toggles);
        if (valid_samples < 20 || valid_toggles < valid_samples / 4)
            fail("the model's loop did not run while dvalid was high");
        report();
    end

    // Watchdog
    initial begin
        #60000;
        fail("watchdog");
        report();
    end

endmodule
