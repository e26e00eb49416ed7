Ideal comparator of known offset behind the offset bench's input plan

* parameters
* tlag is the time constant of the comparator's input; at 1 ps it is ideal, at 2 us the
* overdrives are still there at the trial decisions, as a slow preamp's would be.
.param vos=0.7m
.param tlag=1p
.param vhigh=2.2
.param vlow=-0.95

* rail and reference
vdd18 vdd18 0 1.8
vcal inn 0 1.0

* sensor side: trial offset, then overdrive steps, as in the bench
vcm cm 0 1.0
vtrial trial cm 0
vover src trial pwl(0 {vhigh} 2u {vhigh} 2.05u 0 13u 0 13.05u {vlow} 15u {vlow} 15.05u 0)
rlag src lag 1k
clag lag 0 {tlag/1k}

* decision
bcompare cmpbuf 0 v = 1.8*u(v(lag) - v(inn) - {vos})

.control
set num_threads=1
set rndseed=1
.include ../../benches/measure/offset.sp
.endc
.end
