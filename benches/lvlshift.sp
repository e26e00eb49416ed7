Sevlume level shifter alone: switch gate levels after each edge

* include
.include ../ip/sevlume_lvlshift.spice

* force
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}

* RSTSW as the top level drives it: a kit buffer on the 1.8 V rail, two pulses of 1 us
vrst rst 0 pulse(0 {vdd18} 1u 1n 1n 1u 2u 2)
xbuf rst 0 0 vdd18 vdd18 in sky130_fd_sc_hd__buf_2
cwin in 0 10f

* DUT, OUTB loaded as the core's switch gate
xlvlshift vdd vdd18 0 in outb sevlume_lvlshift
cgate outb 0 100f

* control
.control
set num_threads=1
save outb vdd
tran 0.1n 5u

* Levels 0.9 us after each edge: OUTB high before the first rise and after each fall, low after
* each rise. A measure that finds no point leaves nan, which fails the checks below.
let missing = log(0) - log(0)
let high0 = missing
let low1 = missing
let high1 = missing
let low2 = missing
let high2 = missing
meas tran high0 find v(outb) at=0.9u
meas tran low1 find v(outb) at=1.9u
meas tran high1 find v(outb) at=2.9u
meas tran low2 find v(outb) at=3.9u
meas tran high2 find v(outb) at=4.9u
let rail = v(vdd)[0]

* deviation from the rails, in mV
let highs = vector(3)
let highs[0] = abs(rail - high0)
let highs[1] = abs(rail - high1)
let highs[2] = abs(rail - high2)
let lows = vector(2)
let lows[0] = abs(low1)
let lows[1] = abs(low2)
let high_drop_mv = vecmax(highs) * 1000
let low_level_mv = vecmax(lows) * 1000
let found = (high_drop_mv gt -1e300) * (high_drop_mv lt 1e300) * (low_level_mv gt -1e300) * (low_level_mv lt 1e300)
if found
  if high_drop_mv gt low_level_mv
    let levels_mv = high_drop_mv
  else
    let levels_mv = low_level_mv
  end
  print high_drop_mv low_level_mv levels_mv
else
  echo "error: a level of OUTB was not found, so no levels_mv is given"
end
.endc
