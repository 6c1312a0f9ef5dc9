* gain_trim_switch: static, bottom to vcm when selected, else held at its own top plate

* the vcm leg scales with the capacitor, one dac_switch leg set (7 um and 14 um) per 27.2 gain
* units (148 fF), so every gain bit relaxes with the DAC's own 0.13 ns and the sampling instant
* moves with the total selected capacitance only (0.24 ps a code at tt in the skew bench on the
* extracted array).
* gain_trim_switch is bit 0 (one 5.45 fF unit), gain_trim_switch_2 to gain_trim_switch_32 the others,
* each written out for the same reason as dac_switch.
.subckt gain_trim_switch select bottom top vcm vdd vss
* select decode
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vcm leg, lvt transmission gate
* 20 and 24.5 kohm um at ss, 1.7 V, 0 C (ron_switch.csv, gate on the rail), so 1.1 kohm a leg set,
* and the smallest bits stop at the 0.42 um lvt minimum, which only makes them faster
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62

* top leg, one small lvt nmos
* an unselected plate follows its top plate through its own capacitor, so the leg only holds its
* dc level. Its channel and junctions join C_T while the bit is unselected and leave it when the
* bit is selected, so they are kept near 2 % of bits 4 and 5 and at the 0.42 um minimum below (a
* transmission gate of 2 and 4 um made bits 0 to 2 step backwards). Above about 1.2 V on the top plate it opens and the plate floats on its
* capacitor, which it follows to within its wiring load over 5.45 fF a unit.
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_trim_switch

.subckt gain_trim_switch_2 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.52 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.03 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_trim_switch_2

.subckt gain_trim_switch_4 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.03 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.06 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_trim_switch_4

.subckt gain_trim_switch_8 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.06 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4.12 ad=1.1948 as=1.1948 pd=8.82 ps=8.82
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_trim_switch_8

.subckt gain_trim_switch_16 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4.12 ad=1.1948 as=1.1948 pd=8.82 ps=8.82
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8.23 ad=2.3867 as=2.3867 pd=17.04 ps=17.04
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends gain_trim_switch_16

.subckt gain_trim_switch_32 select bottom top vcm vdd vss
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8.23 ad=2.3867 as=2.3867 pd=17.04 ps=17.04
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16.47 ad=4.7763 as=4.7763 pd=33.52 ps=33.52
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.6 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends gain_trim_switch_32
