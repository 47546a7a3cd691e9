* =============================================================================
* sdm_int1.spice          first Boser-Wooley integrator with resonator input
* =============================================================================

.subckt sdm_int1 inp inn x2p x2n outp outn vcm vrefp vrefn
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb
+ rst rstb ibn ibp vdd vss

* input and DAC
xsamp    inp inn sump sumn vcm vrefp vrefn ph1 ph1b ph1d ph1db ph2 ph2b
+        dacp dacpb dacn dacnb vdd vss sdm_sampler

* -----------------------------------------------------------------------------
* Resonator
* -----------------------------------------------------------------------------
* Crossed, so that it subtracts g * x2. 3.02 x 3.02 um gives 20 fF, and
* g = Cg / Ci = 0.01.
xcgp     tgp bgp  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xg1p     tgp vcm  ph1  ph1b  vdd vss sdm_tg
xg2p     tgp sumn ph2  ph2b  vdd vss sdm_tg
xg3p     bgp x2n  ph1d ph1db vdd vss sdm_tg
xg4p     bgp vcm  ph2d ph2db vdd vss sdm_tg
xcgn     tgn bgn  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xg1n     tgn vcm  ph1  ph1b  vdd vss sdm_tg
xg2n     tgn sump ph2  ph2b  vdd vss sdm_tg
xg3n     bgn x2p  ph1d ph1db vdd vss sdm_tg
xg4n     bgn vcm  ph2d ph2db vdd vss sdm_tg

* -----------------------------------------------------------------------------
* Integrating capacitors, two 1 pF units per side, and reset
* -----------------------------------------------------------------------------
xci1p    sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci2p    sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci1n    sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci2n    sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrp      sumn outp rst rstb vdd vss sdm_tg
xrn      sump outn rst rstb vdd vss sdm_tg

* -----------------------------------------------------------------------------
* Amplifier and common-mode loop
* -----------------------------------------------------------------------------
xota     sump sumn outp outn cmfb vbref ibn ibp vdd vss sdm_ota1
xcmfb    outp outn cmfb vcm vbref ph1 ph1b ph2 ph2b rst rstb vdd vss sdm_cmfb

.ends sdm_int1
