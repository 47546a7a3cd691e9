* run at ss_cold, 1.62 V, -40 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include /kit/combined/continuous/parameters_cap_nom.spice
.include /kit/combined/corners/ss.spice
.option seed=1 
.param vdd=1.62
.param vrefp=1.2
.param vrefn=0.6
.param mode=0.0
.param vin=-0.5
.include cells.spice
.control
set xtrtol=2
.endc
vdd vdd 0 {vdd}
.param mode=0.0
.end
