* Review copy of sevlume_top with the monitor removed, to read the monitor's load on X and OUT (reference only)
* Sevlume bias IP, top level
.subckt review_top_nomon VDD VDD18 VSS IREF VCAL OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 HALF RSTSW CMPCLK CMPOUT OPEN SHORT

* current source core
xcore VDD VSS VREFDAC OUT SWB IBOP X sevlume_core

* trim DAC and bias legs
xdac VDD VDD18 VSS IREF B0 B1 B2 B3 B4 B5 B6 B7 BH VREFDAC IBOP IBPA IBMON sevlume_dac

* decision path: sensor node against the 1.0 V target
xpreamp VDD VSS OUT VCAL PREP PREN IBPA sevlume_preamp
xcomp VDD18 VSS PREP PREN CMPCLKB CMPRAW sevlume_comp

* sensor monitor: loop dropout on X, sensor node short on OUT
rstub_ibmon VDD IBMON 1meg
rstub_open OPENRAW VSS 1meg
rstub_short SHORTRAW VSS 1meg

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

* estimated wire loads between blocks
cw_vrefdac VREFDAC VSS 60f
cw_ibop IBOP VSS 40f
cw_ibpa IBPA VSS 60f
cw_out OUT VSS 80f
cw_prep PREP VSS 20f
cw_pren PREN VSS 20f
cw_swb SWB VSS 30f
cw_clk CMPCLKB VSS 20f
cw_raw CMPRAW VSS 10f
cw_b0 B0 VSS 30f
cw_b1 B1 VSS 30f
cw_b2 B2 VSS 30f
cw_b3 B3 VSS 30f
cw_b4 B4 VSS 30f
cw_b5 B5 VSS 30f
cw_b6 B6 VSS 30f
cw_b7 B7 VSS 30f
cw_bh BH VSS 30f
cw_rst RSTSWB VSS 10f
cw_x X VSS 40f
cw_ibmon IBMON VSS 40f
cw_openraw OPENRAW VSS 10f
cw_shortraw SHORTRAW VSS 10f
.ends review_top_nomon
