* test corner with a test kit's transistor
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include parameters_fet_test.spice
.include models_fet_test.spice
.temp 27
