dac_loop: loop gain of the DAC's reference loop (IREF, follower XF, reference mirror), code 128

* include
.include ../ip/sevlume_dac.spice

* parameters
.param code = 128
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
Vbh bhs 0 0
Rbh bhs bh 1k

* loads, as in the dac bench: RREF on IDAC, PMOS diodes on the three bias legs
Rload vdd idac 25k
XPop ibop ibop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPmon ibmon ibmon vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force: AC current into IREF and into the mirror gate line, one at a time
* The block has no pin on its gate line and no wire to break between IREF and XF's gate, so the
* loop is measured from two shunt injections (measure/node_loop.sp). The gate line is reached by
* its name inside the instance, which the extraction keeps.
Iinject_iref 0 iref dc 0 ac 1
Iinject_gate 0 xdac.gate dc 0 ac 0

* device under test
Xdac vdd vdd18 0 iref b0 b1 b2 b3 b4 b5 b6 b7 bh idac ibop ibpa ibmon sevlume_dac

* control
.control
set num_threads=1
op
let v_iref = v(iref)
let v_gate = v(xdac.gate)
print v_iref v_gate

* injection into IREF
ac dec 20 1m 1g
let a_from_a = v(iref)
let b_from_a = v(xdac.gate)
set injection_plot = $curplot

* injection into the gate line
alter @iinject_iref[acmag] = 0
alter @iinject_gate[acmag] = 1
ac dec 20 1m 1g
let a_from_b = v(iref)
let b_from_b = v(xdac.gate)
let a_from_a = {$injection_plot}.a_from_a
let b_from_a = {$injection_plot}.b_from_a
.include measure/node_loop.sp
.endc

.end
