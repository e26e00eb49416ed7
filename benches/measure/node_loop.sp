* Loop gain through two nodes A and B from a current injected into each in turn
* needs, in the current ac plot, the four responses a_from_a, b_from_a (injection into A) and
* a_from_b, b_from_b (injection into B), in volts per ampere
* With Z the 2 x 2 transimpedance matrix of the two nodes, T = -Z_AB Z_BA / (Z_AA Z_BB). This is
* the loop gain of every loop that runs through both nodes, each side of the break loaded as in the
* closed circuit; it needs no series source, so no wire of the block has to be broken.

* A failed let or measure keeps the value it had, so each figure starts as NaN.
let missing = log(0) - log(0)
let dc_gain_db = missing
let f_unity = missing
let phase_unity = missing
let pm_deg = missing
let t_db = missing
let t_phase = missing

* loop gain
let t = -(a_from_b * b_from_a) / (a_from_a * b_from_b)
let t_db = db(t)
let t_phase = 180 / pi * cph(t)

* Every point must be a number (db() already refuses a NaN and leaves t_db as it was), and the
* sweep must start where the gain is flat: below the dominant pole the phase is within 5 deg of zero.
let response_ok = 0
let response_ok = vecmin((t_db gt -1e300) * (t_db lt 1e300) * (t_phase gt -1e300) * (t_phase lt 1e300))
let flat_ok = 0
let flat_ok = abs(t_phase[0]) lt 5

* unity crossing, the first fall
meas ac f_unity when t_db=0 fall=1
meas ac phase_unity find t_phase when t_db=0 fall=1
let dc_gain_db = t_db[0]
let pm_deg = 180 + phase_unity
let margin_ok = 0
let margin_ok = (pm_deg gt -1e300) * (pm_deg lt 1e300) * (f_unity gt 0) * (f_unity lt 1e300)

if response_ok * flat_ok * margin_ok
  print dc_gain_db f_unity pm_deg
else
  if response_ok * flat_ok
    echo "error: the loop gain has no falling 0 dB crossing, so no pm_deg is given"
  else
    echo "error: the loop gain is missing, not a number, or not flat at the sweep's start, so no figure is given"
  end
end
