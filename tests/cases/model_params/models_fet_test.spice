* test kit's transistor: its threshold drawn once, scaled by its area
.subckt test_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_test_nfet+sw_mm_vth0_test_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_test_nfet_mc}
Mtest_nfet d g s b test_nfet_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*(0.01*4/l+0.99)}
.model test_nfet_model.1 nmos level = 54
.ends test_nfet
