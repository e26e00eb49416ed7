Kit-named MOS on terminal waves of known peak, for the device voltage measurement

* parameters
* gate5 is the 5 V pfet's peak gate to source, gate18 the 1.8 V nfet's, bulk18 the bulk of a
* second 1.8 V nfet whose drain sits at 0.1 V, ds5 a second 5 V pfet's drain to source with its
* gate midway. Each peak lasts 2 ns inside a 10 us run.
.param gate5=5.45
.param gate18=1.90
.param bulk18=-1.6
.param ds5=10.0

* kit-like devices: the kit wraps each MOS in a subcircuit of its kind
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b plow w=1u l=1u
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nlow w=1u l=1u
.ends
.model nlow nmos level=1
.model plow pmos level=1

* a block, so that names are hierarchical
.subckt block g d b
x18a d g 0 b sky130_fd_pr__nfet_01v8
.ends

* waves
vs5 s5 0 5
vg5 g5 0 pwl(0 5 3u 5 3.001u {5 - gate5} 3.003u {5 - gate5} 3.004u 5)
vd5 d5 0 2.5
vsd s5d 0 5
vgd g5d 0 pwl(0 5 6u 5 6.001u {5 - ds5 / 2} 6.003u {5 - ds5 / 2} 6.004u 5)
vdd d5d 0 pwl(0 5 6u 5 6.001u {5 - ds5} 6.003u {5 - ds5} 6.004u 5)
vg18 g18 0 pwl(0 0 4u 0 4.001u {gate18} 4.003u {gate18} 4.004u 0)
vd18 d18 0 0.5
vb18 b18 0 0
vdb db 0 0.1
vbb bb 0 pwl(0 0 5u 0 5.001u {bulk18} 5.003u {bulk18} 5.004u 0)

* devices
x5 d5 g5 s5 s5 sky130_fd_pr__pfet_g5v0d10v5
xblock g18 d18 b18 block
x18b db 0 0 bb sky130_fd_pr__nfet_01v8
x5ds d5d g5d s5d s5d sky130_fd_pr__pfet_g5v0d10v5

.control
set num_threads=1
setcs ROOT = $ROOT
.include ../../benches/measure/device_save.sp
tran 1n 10u 0 100n
.include ../../benches/measure/device_excess.sp
.endc
.end
