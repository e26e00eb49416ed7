* Sevlume bias IP, top level
.subckt sevlume_top VDD VDD18 VSS IREF VCAL OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 HALF RSTSW CMPCLK CMPOUT OPEN SHORT

* current source core
xcore VDD VSS VREFDAC OUT SWB IBOP X sevlume_core

* trim DAC and bias legs
xdac VDD VDD18 VSS IREF B0 B1 B2 B3 B4 B5 B6 B7 BH VREFDAC IBOP IBPA IBMON sevlume_dac

* decision path: sensor node against the 1.0 V target
xpreamp VDD VSS OUT VCAL PREP PREN IBPA sevlume_preamp
xcomp VDD18 VSS PREP PREN CMPCLKB CMPRAW sevlume_comp

* sensor monitor: loop dropout on X, sensor node short on OUT
xmonitor VDD VDD18 VSS OUT X IBMON OPENRAW SHORTRAW sevlume_monitor

* reset switch gate
xlvlshift VDD VDD18 VSS RSTSWB SWB sevlume_lvlshift

* logic pin buffers
xbuf0 CODE0 VSS VSS VDD18 VDD18 B0 sky130_fd_sc_hd__buf_2
xbuf1 CODE1 VSS VSS VDD18 VDD18 B1 sky130_fd_sc_hd__buf_2
xbuf2 CODE2 VSS VSS VDD18 VDD18 B2 sky130_fd_sc_hd__buf_2
xbuf3 CODE3 VSS VSS VDD18 VDD18 B3 sky130_fd_sc_hd__buf_2
xbuf4 CODE4 VSS VSS VDD18 VDD18 B4 sky130_fd_sc_hd__buf_2
xbuf5 CODE5 VSS VSS VDD18 VDD18 B5 sky130_fd_sc_hd__buf_2
xbuf6 CODE6 VSS VSS VDD18 VDD18 B6 sky130_fd_sc_hd__buf_2
xbuf7 CODE7 VSS VSS VDD18 VDD18 B7 sky130_fd_sc_hd__buf_2
xbufh HALF VSS VSS VDD18 VDD18 BH sky130_fd_sc_hd__buf_2
xbufs RSTSW VSS VSS VDD18 VDD18 RSTSWB sky130_fd_sc_hd__buf_2
xbufc CMPCLK VSS VSS VDD18 VDD18 CMPCLKB sky130_fd_sc_hd__buf_2
xbufo CMPRAW VSS VSS VDD18 VDD18 CMPOUT sky130_fd_sc_hd__buf_4
xbufopen OPENRAW VSS VSS VDD18 VDD18 OPEN sky130_fd_sc_hd__buf_2
xbufshort SHORTRAW VSS VSS VDD18 VDD18 SHORT sky130_fd_sc_hd__buf_2
.ends sevlume_top
