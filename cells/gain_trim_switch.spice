* gain_trim_switch: static, bottom to vcm when selected, else held at its own top plate

* Every gain bit is 2^k copies of bit 0's unit, a capacitor of about 5.5 fF with its own switch, so a
* bit's switch is 2^k unit switches side by side: each leg 2^k times the unit's width, with junction
* area and perimeter 2^k times the unit's. An unselected bit's switch hangs on C_T (the top leg's
* channel and both legs' junctions on the bottom node, about 1.2 fF a unit), and that load leaves
* C_T when the bit is selected. Scaled with the bit it takes the same share of every bit's step,
* so the code steps stay binary at every corner, where the kit's MIM spreads by about 22 % and the
* junctions do not (legs of one fixed size left bit 0's step at 49 % of its capacitor and bits 4
* and 5's at 88 %, design-failure note Uneven gain-trim steps).
* gain_trim_switch is bit 0, gain_trim_switch_2 to gain_trim_switch_32 the others, each written out
* for the same reason as dac_switch.

.subckt gain_trim_switch select bottom top vcm vdd vss
* select decode; the select pins are static, so the minimum inverter drives every bit's gates
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vcm leg, lvt transmission gate at the 0.42 um lvt minimum and a 0.52 um pmos: 20 and 24.5 kohm um
* at ss, 1.7 V, 0 C (ron_switch.csv, gate on the rail), so about 24 kohm on 5.45 fF, 0.13 ns, as fast
* as the DAC's own bits. A bit of 2^k units has 2^k times the width on 2^k times the capacitor.
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62

* top leg, one lvt nmos at the 0.42 um minimum
* an unselected plate follows its top plate through its own capacitor, so the leg only holds its
* dc level. Above about 1.2 V on the top plate it opens and the plate floats on its capacitor,
* which it follows to within its wiring load over 5.45 fF a unit.
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_trim_switch

.subckt gain_trim_switch_2 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.04 ad=0.3016 as=0.3016 pd=3.24 ps=3.24
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends gain_trim_switch_2

.subckt gain_trim_switch_4 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.08 ad=0.6032 as=0.6032 pd=6.48 ps=6.48
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
.ends gain_trim_switch_4

.subckt gain_trim_switch_8 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4.16 ad=1.206 as=1.206 pd=12.96 ps=12.96
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
.ends gain_trim_switch_8

.subckt gain_trim_switch_16 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6.72 ad=1.949 as=1.949 pd=22.72 ps=22.72
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8.32 ad=2.413 as=2.413 pd=25.92 ps=25.92
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6.72 ad=1.949 as=1.949 pd=22.72 ps=22.72
.ends gain_trim_switch_16

.subckt gain_trim_switch_32 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=13.44 ad=3.898 as=3.898 pd=45.44 ps=45.44
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16.64 ad=4.826 as=4.826 pd=51.84 ps=51.84
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=13.44 ad=3.898 as=3.898 pd=45.44 ps=45.44
.ends gain_trim_switch_32
