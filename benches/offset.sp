Sevlume decision offset, preamp and comparator

* include
.include ../ip/sevlume_preamp.spice
.include ../ip/sevlume_comp.spice

* options
.option method=gear

* parameters
.param vcm=1.0
.param vhigh=2.2
.param vlow=-0.95

* force
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vdd18}
IBPA ibpa 0 10u

* reference side
VCAL cal 0 {vcm}
RCAL cal inn 1k

* sensor side: trial offset, then overdrive steps that the preamp must recover from
VCM cm 0 {vcm}
VTRIAL trial cm 0
VOVER src trial pwl(0 {vhigh} 2u {vhigh} 2.05u 0 13u 0 13.05u {vlow} 15u {vlow} 15.05u 0)
RSRC src inp 1k
CSENS inp 0 20p

* clock, rising at 1, 12, 14 and 25 us
VCLK clksrc 0 pwl(0 0 1u 0 1.001u {vdd18} 1.5u {vdd18} 1.501u 0
+ 12u 0 12.001u {vdd18} 12.5u {vdd18} 12.501u 0
+ 14u 0 14.001u {vdd18} 14.5u {vdd18} 14.501u 0
+ 25u 0 25.001u {vdd18} 25.5u {vdd18} 25.501u 0)
RCLK clksrc clkin 100
XCLKBUF clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

* DUT
XPRE vdd 0 inp inn outp outn ibpa sevlume_preamp
XCMP vdd18 0 outp outn clk cmpout sevlume_comp
XOUTBUF cmpout 0 0 vdd18 vdd18 cmpbuf sky130_fd_sc_hd__buf_2
CWIRE cmpbuf 0 10f

* control
* Each trial sees two settled decisions, one after a 3.2 V overdrive and one after a 0.05 V one.
* The search follows the first, and a trial whose two decisions differ is counted as a recovery miss.
.control
setplot const
let lo = -0.032
let hi = 0.032
let trials = 0
let decisions = 0
let misses = 0
let broken = 0
let bracket = 0
let step = 0

while step < 13
  if step = 0
    let vin = lo
  else
    if step = 1
      let vin = hi
    else
      let vin = (lo + hi) / 2
    end
  end
  alter vtrial dc = $&vin
  tran 2n 26u
  let logic_half = 0.5 * v(vdd18)[0]
  meas tran dech find v(cmpbuf) at=1.9u
  meas tran deca find v(cmpbuf) at=12.9u
  meas tran decl find v(cmpbuf) at=14.9u
  meas tran decb find v(cmpbuf) at=25.9u
  let const.trials = trials + 1
  let const.decisions = decisions + 4
  if dech < logic_half
    let const.broken = broken + 1
  end
  if decl > logic_half
    let const.broken = broken + 1
  end
  if (deca > logic_half) ne (decb > logic_half)
    let const.misses = misses + 1
  end
  if step = 0
    if deca < logic_half
      let const.bracket = bracket + 1
    end
  else
    if step = 1
      if deca > logic_half
        let const.bracket = bracket + 1
      end
    else
      if deca > logic_half
        let const.hi = vin
      else
        let const.lo = vin
      end
    end
  end
  destroy all
  let const.step = step + 1
end

if broken = 0 and bracket = 2
  let vos_mv = 1000 * (lo + hi) / 2
  let resolution_mv = 1000 * (hi - lo)
  print vos_mv resolution_mv decisions misses
else
  echo offset search failed: broken $&broken, bracket $&bracket
end
.endc
.end
