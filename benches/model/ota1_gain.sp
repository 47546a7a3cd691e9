* =============================================================================
* ota1_gain.sp          OTA1 incremental DC gain across its output swing
* =============================================================================
* A differential drive holds the summing nodes about vcm, so the OTA runs open
* loop and each point of the sweep gives an output level and the gain there.
* The drive is a sinh of the swept source, about 25 uV between points at rest
* and 1.9 mV at the 30 mV ends, so the points spread evenly along the output.
* The bench servo sets the sink gate as the switched-capacitor CMFB does in
* the integration phase. Bias currents and vcm are the bias cell's at this
* corner and mode, from the bias deck.
* Only the OTA and its DC drive are simulated. With the bias cell, the CMFB
* cell or the loop closed around it, ngspice fell back to gmin stepping at
* every point of the sweep.

vsup     vdd  0 {vdd}
vvcm     vcm  0 {vcm_bias}
iibn     vdd  ibn {ibn_bias}
iibp     ibp  0   {ibp_bias}

xota     sump sumn outp outn cmfb vbref ibn ibp vdd 0 sdm_ota1
eservo   cmfb 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'

.param span = 30m
vsweep   sweep 0 dc 0
edrivep  sump vcm vol='0.5*span*sinh(5*v(sweep))/sinh(5)'
edriven  sumn vcm vol='-0.5*span*sinh(5*v(sweep))/sinh(5)'

.control
set num_threads=1
dc vsweep -1 1 0.0125
let vout = v(outp) - v(outn)
let gain_db = db(deriv(vout)/deriv(v(sump) - v(sumn)))
let npoints = length(vout)
let k = 0
while k < npoints
  let point_out = vout[k]
  let point_gain = gain_db[k]
  echo "point $&point_out $&point_gain"
  let k = k + 1
end

* small-signal gain at the rest point, as a check on the sweep
meas dc rest when vout=0
alter vsweep dc = $&rest
alter vsweep ac = 1
ac lin 1 100 100
let gain_ac = db(mag((v(outp) - v(outn))/(v(sump) - v(sumn))))
echo "rest_gain_db = $&gain_ac"
.endc
.end
