* =============================================================================
* offset_ota1.sp          OTA1 input offset, one follower a copy
* =============================================================================
* model_params.py writes the $COPY lines once for each copy k = 0, 1, ...,
* with {cell} the copy's OTA1: the nominal cell, a cell with one device's
* gate shifted by its threshold sigma (the offset's sensitivity), or, in
* the population's runs, the cell itself drawing its own mismatch.

.include $ROOT/benches/model/ota1_follower.inc

vsup     vdd  0 {vdd}
vvcm     vcm  0 {vcm_bias}

$COPY xf{k} outp{k} outn{k} cmfb{k} vbref{k} ibn{k} ibp{k} vcm vdd ota1_follower
$COPY xota{k} outn{k} outp{k} outp{k} outn{k} cmfb{k} vbref{k} ibn{k} ibp{k} vdd 0 {cell}

.control
set num_threads=1
op
foreach copy $COPIES
  let offset = v(outp$copy) - v(outn$copy)
  echo "copy $copy $&offset"
end
.endc
.end
