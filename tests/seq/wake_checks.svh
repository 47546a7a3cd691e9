// =============================================================================
// wake_checks.svh          wake-up timing checks shared by the sequencer benches
// =============================================================================

// Included inside a bench module that declares CLK_PERIOD, en, rst, dvalid,
// mode_q, failures, unknown_outputs and the task fail.

realtime t_en_rise, t_rst_fall;

always @(posedge en) t_en_rise = $realtime;
always @(negedge rst) t_rst_fall = $realtime;
always @(posedge dvalid)
    if ($realtime - t_rst_fall < 3 * CLK_PERIOD - 1 ||
        $realtime - t_rst_fall > 3 * CLK_PERIOD + 1)
        fail($sformatf("dvalid %0.1f ns after rst fell, not 3 clocks",
                       $realtime - t_rst_fall));

// Waits for a whole sequence from the last en rise and checks its times. The
// rise of dvalid is timed here, since the wait may return before the edge
// process above has run.
task automatic check_wake(input string name, input logic expect_mode);
    realtime t0, t_valid;
    #1 t0 = t_en_rise;
    wait (dvalid === 1'b1);
    t_valid = $realtime;
    $display("%s: rst fell %0.1f ns, dvalid rose %0.1f ns after en, mode_q %b",
             name, t_rst_fall - t0, t_valid - t0, mode_q);
    if (t_rst_fall - t0 < 2380 || t_rst_fall - t0 > 2820)
        fail($sformatf("%s: rst fell %0.1f ns after en", name, t_rst_fall - t0));
    if (t_valid - t0 < 2980 || t_valid - t0 > 3420)
        fail($sformatf("%s: dvalid rose %0.1f ns after en", name, t_valid - t0));
    if (mode_q !== expect_mode) fail($sformatf("%s: mode_q is %b", name, mode_q));
endtask

task automatic report();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
endtask
