* test corner with process variation on
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.param corner_factor=1
.include parameters_cap_test.spice
