* test corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include parameters_cap_test.spice
.option seed=1
.temp 27
.param vdd=1.8
