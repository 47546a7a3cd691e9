* =============================================================================
* sdm_int2.spice          second Boser-Wooley integrator
* =============================================================================

.subckt sdm_int2 inp inn outp outn vcm vrefp vrefn
+ ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb
+ rst rstb ibn ibp vdd vss

* input and DAC
xsamp    inp inn sump sumn vcm vrefp vrefn ph1 ph1b ph1d ph1db ph2 ph2b
+        dacp dacpb dacn dacnb vdd vss sdm_sampler

* integrating capacitors, two 1 pF units per side, and reset
xci1p    sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci2p    sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci1n    sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xci2n    sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrp      sumn outp rst rstb vdd vss sdm_tg
xrn      sump outn rst rstb vdd vss sdm_tg

* amplifier and common-mode loop
xota     sump sumn outp outn cmfb vbref ibn ibp vdd vss sdm_ota2
xcmfb    outp outn cmfb vcm vbref ph1 ph1b ph2 ph2b rst rstb vdd vss sdm_cmfb

* estimated wire loads, met1/met2 at 0.1 fF/um: summing nodes 40 um,
* outputs 100 um, cmfb 30 um; the sampler's plates carry none, since the
* sampler is drawn inside the first integrator and shares its netlist
cwsump   sump vss 4f
cwsumn   sumn vss 4f
cwoutp   outp vss 10f
cwoutn   outn vss 10f
cwcmfb   cmfb vss 3f

.ends sdm_int2
