dac: static transfer, bias legs and mirror drain spread of sevlume_dac

* include
.include ../ip/sevlume_dac.spice

* parameters
.param code = 0
.param half = 0
.param rload = 25k
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param bit7 = {floor(code/128) - 2*floor(code/256)}

* supplies
Vdd vdd 0 {vdd}
V18 vdd18 0 {vdd18}

* reference current
Iref vdd iref 10u

* code lines, DC levels through a buffer-like 1 k source resistance
Vb0 b0s 0 {vdd18*bit0}
Rb0 b0s b0 1k
Vb1 b1s 0 {vdd18*bit1}
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd18*bit2}
Rb2 b2s b2 1k
Vb3 b3s 0 {vdd18*bit3}
Rb3 b3s b3 1k
Vb4 b4s 0 {vdd18*bit4}
Rb4 b4s b4 1k
Vb5 b5s 0 {vdd18*bit5}
Rb5 b5s b5 1k
Vb6 b6s 0 {vdd18*bit6}
Rb6 b6s b6 1k
Vb7 b7s 0 {vdd18*bit7}
Rb7 b7s b7 1k
Vbh bhs 0 {vdd18*half}
Rbh bhs bh 1k

* loads
* IDAC sees RREF to the rail, here a plain resistor; rload steps to 1.14 x
* 25 k for the compliance run at full scale.
Vload vdd vload 0
Rload vload idac {rload}
Vop vdd vop 0
XPop ibop ibop vop vop sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpa vdd vpa 0
XPpa ibpa ibpa vpa vpa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the monitor's bias diode
Vmon vdd vmon 0
XPmon ibmon ibmon vmon vmon sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* device under test
Xdac vdd vdd18 0 iref b0 b1 b2 b3 b4 b5 b6 b7 bh idac ibop ibpa ibmon sevlume_dac

.control
set num_threads=1
* Runs 0 to 15 hold the full scale and the lower halves of every major
* transition; runs 16 and 17 are half on at code 0 and full scale into 1.14 x
* load; runs 18 to 20 are codes 11 + half, 68 + half and 238 for the
* absolute error.
setplot const
let codes = vector(21)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 64
let codes[13] = 127
let codes[14] = 128
let codes[15] = 255
let codes[16] = 0
let codes[17] = 255
let codes[18] = 11
let codes[19] = 68
let codes[20] = 238
let halves = vector(21)*0
let halves[16] = 1
let halves[17] = 1
let halves[18] = 1
let halves[19] = 1
let idac = vector(21)
let vidac = vector(21)
let ibop = 0
let ibpa = 0
let ibmon = 0
let vds = vector(13)
let run = 0

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setplot const
  let value = codes[run]
  alterparam code = $&value
  let value = halves[run]
  alterparam half = $&value
  if run = 17
    alterparam rload = 28.5k
  else
    alterparam rload = 25k
  end
  reset
  op
  let const.idac[const.run] = i(vload)
  let const.vidac[const.run] = v(idac)
  if const.run = 15
    let const.ibop = i(vop)
    let const.ibpa = i(vpa)
    let const.ibmon = i(vmon)
  end
  if const.run = 17
    let const.vds[0] = v(xdac.dref)
    let const.vds[1] = v(xdac.dfix)
    let const.vds[2] = v(xdac.d0)
    let const.vds[3] = v(xdac.d1)
    let const.vds[4] = v(xdac.d2)
    let const.vds[5] = v(xdac.d3)
    let const.vds[6] = v(xdac.d4)
    let const.vds[7] = v(xdac.d5)
    let const.vds[8] = v(xdac.d6)
    let const.vds[9] = v(xdac.d7)
    let const.vds[10] = v(xdac.dh)
    let const.vds[11] = v(xdac.dop)
    let const.vds[12] = v(xdac.dpa)
  end
  destroy
  setplot const
  let run = run + 1
end

* figures
.include measure/dac.sp
let ibmon_ua = ibmon * 1e6
print ibmon_ua
.endc

.end
