* cdac_array: differential binary MIM array with offset and gain trim capacitors, top plates first
.subckt cdac_array top_p top_n bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 dummy_p dummy_n offset_p5 offset_p4 offset_p3 offset_p2 offset_p1 offset_p0 offset_n5 offset_n4 offset_n3 offset_n2 offset_n1 offset_n0 gain_p5 gain_p4 gain_p3 gain_p2 gain_p1 gain_p0 gain_n5 gain_n4 gain_n3 gain_n2 gain_n1 gain_n0 vss

* binary array, 2 x 2 um units
* 9.25 fF a unit at tt; 512 units a side set kT/C to 45 uV rms at 85 C and mismatch under 0.1 LSB
xbit_p8 top_p bottom_p8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
xbit_p7 top_p bottom_p7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
xbit_p6 top_p bottom_p6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
xbit_p5 top_p bottom_p5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
xbit_p4 top_p bottom_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
xbit_p3 top_p bottom_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xbit_p2 top_p bottom_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xbit_p1 top_p bottom_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xbit_p0 top_p bottom_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xdummy_p top_p dummy_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xbit_n8 top_n bottom_n8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
xbit_n7 top_n bottom_n7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
xbit_n6 top_n bottom_n6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
xbit_n5 top_n bottom_n5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
xbit_n4 top_n bottom_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
xbit_n3 top_n bottom_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xbit_n2 top_n bottom_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xbit_n1 top_n bottom_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xbit_n0 top_n bottom_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xdummy_n top_n dummy_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1

* offset trim, 1 x 1 um units
* 2.65 fF a unit: 0.45 mV a step with Vref 0.87 V over 5.2 pF, 63 steps cover 28 mV
xoffset_p5 top_p offset_p5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xoffset_p4 top_p offset_p4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xoffset_p3 top_p offset_p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xoffset_p2 top_p offset_p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xoffset_p1 top_p offset_p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xoffset_p0 top_p offset_p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
xoffset_n5 top_n offset_n5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xoffset_n4 top_n offset_n4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xoffset_n3 top_n offset_n3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xoffset_n2 top_n offset_n2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xoffset_n1 top_n offset_n1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xoffset_n0 top_n offset_n0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1

* gain trim, 1.5 x 1.5 um units, bits 0 to 3 a little larger for their fixed wiring load
* 5.45 fF a unit less the 1.7 fF that its switch and track hang on C_T while it is unselected:
* 0.057 to 0.075 % of C_T a step over the corners, so the two channels together reach ±3.5 %
xgain_p5 top_p gain_p5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32 mult=32
xgain_p4 top_p gain_p4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 mult=16
xgain_p3 top_p gain_p3 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=8 mult=8
xgain_p2 top_p gain_p2 sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 m=4 mult=4
xgain_p1 top_p gain_p1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2 mult=2
xgain_p0 top_p gain_p0 sky130_fd_pr__cap_mim_m3_1 w=1.61 l=1.61 m=1 mult=1
xgain_n5 top_n gain_n5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32 mult=32
xgain_n4 top_n gain_n4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 mult=16
xgain_n3 top_n gain_n3 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 m=8 mult=8
xgain_n2 top_n gain_n2 sky130_fd_pr__cap_mim_m3_1 w=1.52 l=1.52 m=4 mult=4
xgain_n1 top_n gain_n1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2 mult=2
xgain_n0 top_n gain_n0 sky130_fd_pr__cap_mim_m3_1 w=1.61 l=1.61 m=1 mult=1

.ends cdac_array
