// =============================================================================
// sdm_model_run.sv          model driven by a tone or DC, bits to file
// =============================================================================

`timescale 1ns / 1ps

module sdm_model_run;

    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst = 1'b0;
    real  u   = 0.0;
    logic dout, in_reset;
    real  x1, x2;

    sdm_model model (
        .clk     (clk),
        .rst     (rst),
        .u       (u),
        .dout    (dout),
        .in_reset(in_reset),
        .x1      (x1),
        .x2      (x2)
    );

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------
    string params_path, bits_path, trace_path;
    int    seed;
    int    samples;
    int    skip         = 0;
    int    prerun       = 0;
    int    reset_cycles = 2;
    real   dc_v         = 0.0;
    real   amplitude_v  = 0.0;
    int    tone_bin     = 0;
    int    period       = 0;

    task automatic settings();
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "sdm_model_run: +params=FILE is required");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "sdm_model_run: +bits=FILE is required");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "sdm_model_run: +seed=N is required");
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            $fatal(1, "sdm_model_run: +samples=N with N at least 1 is required");

        void'($value$plusargs("trace=%s", trace_path));
        void'($value$plusargs("skip=%d", skip));
        void'($value$plusargs("prerun=%d", prerun));
        void'($value$plusargs("reset=%d", reset_cycles));
        void'($value$plusargs("dc=%f", dc_v));
        void'($value$plusargs("amplitude=%f", amplitude_v));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("period=%d", period));

        if (skip < 0 || prerun < 0 || reset_cycles < 1)
            $fatal(1, "sdm_model_run: skip and prerun must be at least 0, reset at least 1");
        if (amplitude_v != 0.0 && (tone_bin < 1 || period < 2 * tone_bin + 1))
            $fatal(1, "sdm_model_run: a tone needs +bin=K and +period=N with 0 < K < N/2");
    endtask

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // The input of sample n is applied half a period ahead of its edge.

    int index = 0;

    task automatic sample();
        u = dc_v;
        if (amplitude_v != 0.0)
            u += amplitude_v * $sin(2.0 * PI * tone_bin * (index % period) / period);
        index++;
        #100 clk = 1'b1;
        #100 clk = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // A run may start with the loop running, so that the reset is seen to
    // clear a live state; the decisions from the release on match a run
    // without it. A trace line holds a written decision and the integrator
    // outputs that its edge left.

    int   fd, trace_fd, i;
    logic held;

    initial begin
        settings();
        model.load(params_path, seed);
        fd = $fopen(bits_path, "w");
        if (fd == 0)
            $fatal(1, "sdm_model_run: cannot write %s", bits_path);
        trace_fd = 0;
        if (trace_path != "") begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0)
                $fatal(1, "sdm_model_run: cannot write %s", trace_path);
        end

        // running before the reset
        repeat (prerun) sample();

        // reset
        held = dout;
        #50 rst = 1'b1;
        repeat (reset_cycles) begin
            sample();
            if (!in_reset || x1 != 0.0 || x2 != 0.0 || dout !== held)
                $fatal(1, "sdm_model_run: reset did not hold the loop at sample %0d", index);
        end
        #50 rst = 1'b0;

        // decisions after the release
        repeat (skip) sample();
        for (i = 0; i < samples; i++) begin
            sample();
            if (in_reset)
                $fatal(1, "sdm_model_run: still in reset at sample %0d", index);
            $fwrite(fd, "%b\n", dout);
            if (trace_fd != 0)
                $fwrite(trace_fd, "%b %.17g %.17g\n", dout, x1, x2);
        end

        $fclose(fd);
        if (trace_fd != 0)
            $fclose(trace_fd);
        $finish;
    end

endmodule
