* gain_trim_switch: static, bottom to vcm when selected, else bottom to its own top plate
.subckt gain_trim_switch select bottom top vcm vdd vss units=1

* the vcm leg scales with the capacitor, one dac_switch leg set (7 um and 14 um) per 27.2 gain
* units (148 fF), so every gain bit relaxes with the DAC's own 0.13 ns and the sampling instant
* moves with the total selected capacitance only, about 0.13 ps a code at tt
.param legs={units/27.2}

* select decode
xinv_n select_b select vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* vcm leg, lvt transmission gate
* 20 and 24.5 kohm um at ss, 1.7 V, 0 C (ron_switch.csv, gate on the rail), so 1.1 kohm a leg set,
* and the smallest bits stop at the 0.42 um lvt minimum, which only makes them faster
xcm_n bottom select vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={max(0.42, 7.0*legs)}
+ ad={0.29*max(0.42, 7.0*legs)} as={0.29*max(0.42, 7.0*legs)}
+ pd={2*(max(0.42, 7.0*legs)+0.29)} ps={2*(max(0.42, 7.0*legs)+0.29)}
xcm_p bottom select_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={max(0.42, 14.0*legs)}
+ ad={0.29*max(0.42, 14.0*legs)} as={0.29*max(0.42, 14.0*legs)}
+ pd={2*(max(0.42, 14.0*legs)+0.29)} ps={2*(max(0.42, 14.0*legs)+0.29)}

* top leg, lvt transmission gate
* small on purpose: it carries no charge, and its junctions load the top plate
xtop_n bottom select_b top vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtop_p bottom select top vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gain_trim_switch
