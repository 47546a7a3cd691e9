* =============================================================================
* ota1_noise.sp          OTA1 noise in its integration-phase network
* =============================================================================
* The network of the ota1 bench: 1 GH inductors beside each Ci close the loop
* at DC only, and the sink gate gets its DC from the bench servo through
* another. From the band's lowest frequency up every inductor is open. The
* noise input moves the sampling capacitors' bottom plates differentially, so
* the input-referred noise is referred to the integrator's input, with the
* noise gain (Ci + Cs + Cp)/Cs of this network.

vsup     vdd      0 {vdd}
vref_p   vrefp    0 {vrefp}
vref_n   vrefn    0 {vrefn}

* bias cell fed 5 uA by a bench PMOS mirror
iref     pref     0 5u
xpref    pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout    ibias pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven      en_src   0 {vdd}
ren      en_src   en 1k
vmode    mode_src 0 {mode*vdd}
rmode    mode_src mode_q 1k
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias
xdn2     ibn2 ibn2 0 0     sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2     ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Amplifier and common-mode loop in the integration phase
* -----------------------------------------------------------------------------
xota     sump sumn outp outn cmfb vbref ibn1 ibp1 vdd 0 sdm_ota1

vph1     ph1_s  0 0
vph1b    ph1b_s 0 {vdd}
vph2     ph2_s  0 {vdd}
vph2b    ph2b_s 0 0
vrst     rst_s  0 0
vrstb    rstb_s 0 {vdd}
rph1     ph1_s  ph1  1k
rph1b    ph1b_s ph1b 1k
rph2     ph2_s  ph2  1k
rph2b    ph2b_s ph2b 1k
rrst     rst_s  rst  1k
rrstb    rstb_s rstb 1k
xcmfb    outp outn cmfb vcm vbref ph1 ph1b ph2 ph2b rst rstb vdd 0 sdm_cmfb

eservo   servo 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
lservo   servo cmfb 1e9

* -----------------------------------------------------------------------------
* Capacitors, input and load
* -----------------------------------------------------------------------------
vnoise   nin 0 dc 0 ac 1
ebotp    botp vrefp nin 0 0.5
ebotn    botn vrefn nin 0 -0.5
xcsp     sump botp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcsn     sumn botn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci1p    outp sumn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci2p    outp sumn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci1n    outn sump sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci2n    outn sump sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
ldcp     outp sumn 1e9
ldcn     outn sump 1e9

* int2's sampling switch, open in this phase, its 1 pF, and 20 fF of wire
xswp     outp loadp ph1 ph1b vdd 0 sdm_tg
xswn     outn loadn ph1 ph1b vdd 0 sdm_tg
xclp     loadp vcm sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcln     loadn vcm sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cwirep   outp 0 20f
cwiren   outn 0 20f

* KLU breaks .noise, so the Sparse solver is chosen.
.options sparse
.csparam fsample = {5e6/(1+mode)}

.control
set num_threads=1
let fband = fsample/50
let fstart = fsample/65536

* OTA gain at its own pins at 100 Hz, a check against the gain deck
ac lin 1 100 100
let gain_ac = db(mag((v(outp) - v(outn))/(v(sump) - v(sumn))))
echo "network_gain_db = $&gain_ac"

noise v(outp,outn) vnoise dec 20 $&fstart $&fband
setplot noise2
echo "noise_v = $&inoise_total"
echo "output_noise_v = $&onoise_total"
.endc
.end
