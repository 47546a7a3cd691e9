* =============================================================================
* offset_ota1.sp          OTA1 input offset of twenty mismatch draws
* =============================================================================
* Twenty followers, each drawing its own mismatch

.include $ROOT/benches/model/ota1_follower.inc

vsup     vdd  0 {vdd}
vvcm     vcm  0 {vcm_bias}

xf1      outp1 outn1 vcm vdd ota1_follower
xf2      outp2 outn2 vcm vdd ota1_follower
xf3      outp3 outn3 vcm vdd ota1_follower
xf4      outp4 outn4 vcm vdd ota1_follower
xf5      outp5 outn5 vcm vdd ota1_follower
xf6      outp6 outn6 vcm vdd ota1_follower
xf7      outp7 outn7 vcm vdd ota1_follower
xf8      outp8 outn8 vcm vdd ota1_follower
xf9      outp9 outn9 vcm vdd ota1_follower
xf10     outp10 outn10 vcm vdd ota1_follower
xf11     outp11 outn11 vcm vdd ota1_follower
xf12     outp12 outn12 vcm vdd ota1_follower
xf13     outp13 outn13 vcm vdd ota1_follower
xf14     outp14 outn14 vcm vdd ota1_follower
xf15     outp15 outn15 vcm vdd ota1_follower
xf16     outp16 outn16 vcm vdd ota1_follower
xf17     outp17 outn17 vcm vdd ota1_follower
xf18     outp18 outn18 vcm vdd ota1_follower
xf19     outp19 outn19 vcm vdd ota1_follower
xf20     outp20 outn20 vcm vdd ota1_follower

.control
set num_threads=1
op
foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let offset = v(outp$copy) - v(outn$copy)
  echo "copy $copy $&offset"
end
.endc
.end
