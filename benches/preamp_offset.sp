Sevlume preamp alone: input offset that balances the outputs

* include
.include ../ip/sevlume_preamp.spice

* force
VDD vdd 0 {vdd}
IBPA ibpa 0 10u

* reference side at 1.0 V through 1 kOhm
VCAL cal 0 1.0
RCAL cal inn 1k

* sensor side, swept
VIN src 0 1.0
RSRC src inp 1k

* DUT
XPRE vdd 0 inp inn outp outn ibpa sevlume_preamp

* control
* The sweep spans 40 mV either side of VCAL, about fifteen sigma of the pair's offset.
* Steps of 0.2 mV: the crossing is interpolated on a difference that is linear there, and gave the
* same offset to the last digit as 0.05 mV steps in a quarter of the time.
.control
set num_threads=1
save v(outp) v(outn)
dc vin 0.96 1.04 200u
let diff = v(outp) - v(outn)
let points = length(diff)
let first = diff[0]
let last = diff[points - 1]

* A failed measure keeps its old value, so the sweep must bracket the crossing and the
* measure must land inside the sweep.
let vbal = -1
if first < 0 and last > 0
  meas dc vbal when diff=0 cross=1
end
if vbal > 0.96 and vbal < 1.04
  let vos_mv = 1000 * (vbal - 1.0)
  let vcm_out = (v(outp)[points / 2] + v(outn)[points / 2]) / 2
  print vos_mv vcm_out
else
  echo preamp offset search failed: difference $&first to $&last over the sweep
end
.endc
.end
