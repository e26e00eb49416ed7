* Sevlume estimated wire loads between the blocks, for the benches
* Included beside ip/sevlume_top.spice by every bench that instantiates the top level as xtop on
* ground 0. They stay out of the top level because LVS of the macro refuses ideal capacitors; the
* macro's own extraction replaces them.

cw_vrefdac xtop.vrefdac 0 60f
cw_ibop xtop.ibop 0 40f
cw_ibpa xtop.ibpa 0 60f
cw_out out 0 80f
cw_prep xtop.prep 0 20f
cw_pren xtop.pren 0 20f
cw_swb xtop.swb 0 30f
cw_clk xtop.cmpclkb 0 20f
cw_raw xtop.cmpraw 0 10f
cw_b0 xtop.b0 0 30f
cw_b1 xtop.b1 0 30f
cw_b2 xtop.b2 0 30f
cw_b3 xtop.b3 0 30f
cw_b4 xtop.b4 0 30f
cw_b5 xtop.b5 0 30f
cw_b6 xtop.b6 0 30f
cw_b7 xtop.b7 0 30f
cw_bh xtop.bh 0 30f
cw_rst xtop.rstswb 0 10f
cw_x xtop.x 0 40f
cw_ibmon xtop.ibmon 0 40f
cw_openraw xtop.openraw 0 10f
cw_shortraw xtop.shortraw 0 10f
