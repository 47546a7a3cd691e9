* test kit's transistor parameters
.param sw_vth0_test_nfet=0.01 sw_vth0_test_nfet_mc=0
.param sw_mm_vth0_test_nfet=0.005 ; 5 mV um
