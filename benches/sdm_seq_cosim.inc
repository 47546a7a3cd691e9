* =============================================================================
* sdm_seq_cosim.inc          sequencer logic in Icarus behind kit drivers
* =============================================================================
* Needs build/seq/sdm_seq_cosim.vvp and the kit's buf_4 subcircuit, which
* build/seq/sdm_seq.spice carries.

.subckt sdm_seq_cosim clk en mode mode_q clk_en rst rstb dvalid vdd vss

* -----------------------------------------------------------------------------
* Input pins
* -----------------------------------------------------------------------------
* The loads are the pin capacitances of the cells that the logic replaces,
* from the kit's Liberty at tt: clk reaches dlclkp_1 and four dfrtp_1, en
* the reset of eleven dfrtp_1, mode the D of one.
cpclk    clk  vss 11.3f
cpen     en   vss 39.6f
cpmode   mode vss 2.0f
abridge  [clk en mode] [dclk den dmode] seq_in
.model   seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2}
+        rise_delay=1p fall_delay=1p)

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* In d_cosim's vectors the first node is the most significant bit. The
* input bridge's default delay of 1 ns is cut to 1 ps. d_cosim delays each
* output by 0.4 ns, the clock-to-output delay of dfrtp_1 at tt, on the
* ngspice side, where a rejected step can still be undone.
alogic   [dclk den dmode] [dmode_q dclk_en drst drstb ddvalid] seq_logic
.model   seq_logic d_cosim simulation="ivlng" delay=0.4n
+        sim_args=["$ROOT/build/seq/sdm_seq_cosim.vvp"]

* -----------------------------------------------------------------------------
* Output drivers on transistors
* -----------------------------------------------------------------------------
adrive   [dmode_q dclk_en drst drstb ddvalid]
+        [mode_q_int clk_en_int rst_int rstb_int dvalid_int] seq_out
.model   seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+        t_rise=0.2n t_fall=0.2n)
xdmode   mode_q_int vss vss vdd vdd mode_q sky130_fd_sc_hd__buf_4
xdclken  clk_en_int vss vss vdd vdd clk_en sky130_fd_sc_hd__buf_4
xdrst    rst_int    vss vss vdd vdd rst    sky130_fd_sc_hd__buf_4
xdrstb   rstb_int   vss vss vdd vdd rstb   sky130_fd_sc_hd__buf_4
xddvalid dvalid_int vss vss vdd vdd dvalid sky130_fd_sc_hd__buf_4

.ends sdm_seq_cosim
