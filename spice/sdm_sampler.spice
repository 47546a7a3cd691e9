* =============================================================================
* sdm_sampler.spice          bottom-plate input and DAC sampling branches
* =============================================================================
* One 1 pF unit per side (22.2 x 22.2 um cap_mim_m3_1), top plate on the
* summing-node side. The input and the DAC share the capacitor, so its
* mismatch gives no gain error between them.

.subckt sdm_sampler inp inn sump sumn vcm vrefp vrefn
+ ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb vdd vss

* positive side
xcsp     tsp bsp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xs1p     tsp vcm   ph1  ph1b  vdd vss sdm_tg
xs2p     tsp sumn  ph2  ph2b  vdd vss sdm_tg
xs3p     bsp inp   ph1d ph1db vdd vss sdm_tg
xs4p     bsp vrefp dacp dacpb vdd vss sdm_tg
xs5p     bsp vrefn dacn dacnb vdd vss sdm_tg

* negative side
xcsn     tsn bsn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xs1n     tsn vcm   ph1  ph1b  vdd vss sdm_tg
xs2n     tsn sump  ph2  ph2b  vdd vss sdm_tg
xs3n     bsn inn   ph1d ph1db vdd vss sdm_tg
xs4n     bsn vrefn dacp dacpb vdd vss sdm_tg
xs5n     bsn vrefp dacn dacnb vdd vss sdm_tg

.ends sdm_sampler
