* test corner without the capacitor parameters
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include parameters_fet_tt.spice
