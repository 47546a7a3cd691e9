* =============================================================================
* bias.sp          OTA bias currents and vcm for the gain decks
* =============================================================================
* Each leg of the bias cell feeds a diode of its OTA's own input size through
* a 0 V sense source.

vsup     vdd      0 {vdd}
vref_p   vrefp    0 {vrefp}
vref_n   vrefn    0 {vrefn}

* 5 uA into ibias from a bench PMOS mirror
iref     pref     0 5u
xpref    pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout    ibias pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven      en_src   0 {vdd}
ren      en_src   en 1k
vmode    mode_src 0 {mode*vdd}
rmode    mode_src mode_q 1k
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias

* -----------------------------------------------------------------------------
* OTA input diodes
* -----------------------------------------------------------------------------
vsn1     ibn1 dn1 0
vsp1     dp1 ibp1 0
vsn2     ibn2 dn2 0
vsp2     dp2 ibp2 0
xdn1     dn1 dn1 0 0     sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1     dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2     dn2 dn2 0 0     sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2     dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let ibn1_a = i(vsn1)
let ibp1_a = i(vsp1)
let ibn2_a = i(vsn2)
let ibp2_a = i(vsp2)
let vcm_v = v(vcm)
echo "ibn1_a = $&ibn1_a"
echo "ibp1_a = $&ibp1_a"
echo "ibn2_a = $&ibn2_a"
echo "ibp2_a = $&ibp2_a"
echo "vcm_v = $&vcm_v"
.endc
.end
