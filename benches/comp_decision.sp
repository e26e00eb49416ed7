Sevlume comparator alone: wrong decisions at +1 mV and -1 mV of differential input

* include
.include ../ip/sevlume_comp.spice

* options
.option method=gear

* force
VDD18 vdd18 0 {vdd18}

* inputs at 0.9 V common mode through 18 kOhm, the preamp's load resistance
* -10 mV for the first strobe, which sets the latch low and is not counted, +1 mV for the next
* four and -1 mV for the last four, so that each sign starts from the other decision
VCM cm 0 0.9
VDIFF diff 0 pwl(0 -10m 1.6u -10m 1.65u 1m 5.6u 1m 5.65u -1m)
EP srcp cm diff 0 0.5
EN srcn cm diff 0 -0.5
RP srcp inp 18k
RN srcn inn 18k

* clock through a kit buffer, rising every 1 us from 1 us
VCLK clksrc 0 pulse(0 {vdd18} 1u 1n 1n 0.5u 1u)
RCLK clksrc clkin 100
XCLKBUF clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

* DUT, with a kit buffer as its load
XCMP vdd18 0 inp inn clk cmpout sevlume_comp
XOUTBUF cmpout 0 0 vdd18 vdd18 cmpbuf sky130_fd_sc_hd__buf_2

* control
.control
set num_threads=1
save v(cmpout) v(vdd18) v(inp) v(inn)
tran 0.1n 9.6u
let half = 0.5 * v(vdd18)[0]

* each decision read 0.45 us after its strobe; a failed measure keeps its old value, so every
* one starts below zero and must come back within the rail
let wrong = 0
let broken = 0
let strobe = 1
while strobe < 9
  let at = (strobe + 1.45) * 1e-6
  let decision = -1
  meas tran decision find v(cmpout) at=$&at
  if decision < 0
    let broken = broken + 1
  end
  if strobe < 5
    if decision < half
      let wrong = wrong + 1
    end
  else
    if decision > half
      let wrong = wrong + 1
    end
  end
  let strobe = strobe + 1
end
if broken = 0
  let decisions = 8
  print wrong decisions
else
  echo comparator decisions not read: $&broken
end
.endc
.end
