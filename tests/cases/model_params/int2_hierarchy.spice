* second integrator as written: the sampler and the switches are subcircuits,
* Cs 10 x 10 in the sampler, Ci one 10 x 30 unit per side
.subckt switch a b on onb vdd vss
XM1 a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XM2 b onb a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends

.subckt sampler inp inn sump sumn vcm ph1 ph1b ph2 ph2b vdd vss
xcsp     tsp bsp   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1p     tsp vcm   ph1  ph1b  vdd vss switch
xs2p     tsp sumn  ph2  ph2b  vdd vss switch
xs3p     bsp inp   ph1  ph1b  vdd vss switch
xcsn     tsn bsn   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1n     tsn vcm   ph1  ph1b  vdd vss switch
xs2n     tsn sump  ph2  ph2b  vdd vss switch
xs3n     bsn inn   ph1  ph1b  vdd vss switch
.ends sampler

.subckt sdm_int2 inp inn outp outn vcm ph1 ph1b ph2 ph2b vdd vss
xsamp    inp inn sump sumn vcm ph1 ph1b ph2 ph2b vdd vss sampler
xcip     sumn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=10 MF=1
xcin     sump outn sky130_fd_pr__cap_mim_m3_1 W=30 L=10 m=1
cwsump   sump vss 4f
.ends sdm_int2
