* bootstrap_switch: constant-Vgs sampling switch, vin to top while track is high
.subckt bootstrap_switch vin top track track_b vdd vss

* Devices that can see more than vdd between gate, source and drain are the kit's thick-oxide
* g5v0d10v5 (L >= 0.5 um). Every other device is a 1.8 V device and stays within 1.95 V.
* track is not used: its driver rings 80 mV above vdd at ff, and every device here that it
* could drive would hold another terminal at ground.

* sampling switch
* sized from skew, not settling: 40 um gives Ron of 23 to 25 ohm at ss 1.7 V 0 C (ron_switch.csv,
* bootstrapped column, 913 to 1008 ohm um), so (Ron + 25 ohm) C_T mismatch stays inside 0.8 ps rms
xsample top gate vin vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* bootstrap capacitor, about 1.75 pF
* The thick devices load the gate, and the gate's charge comes from this capacitor. 29 um keeps
* Vgs within 15 mV of the 1.1 pF thin-oxide switch (1.55 V at vin 1.5 V, ss, 1.7 V, 0 C), so Ron
* is unchanged.
xboot cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 w=29 l=29 mult=1

* hold phase: recharge the capacitor to vdd
* 0.42/0.5 um is weak on purpose. After turn-off cap_bottom must fall slowly enough for
* xcharge_top to refill cap_top, else cap_top drops below vdd by the gate's share of the charge
* and forward-biases xcharge_top's vdd junction. xkeep finishes the job later in the hold phase.
xcharge_bottom cap_bottom track_b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* thick: cap_top sits vin + vdd above the gate once the gate is released
* 12 um: refills cap_top from vdd while cap_bottom falls, and recharges the capacitor within the
* bench's first 20 ns from its operating point
xcharge_top cap_top gate vdd cap_top sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* gate discharge, cascoded so that the 1.8 V xoff never sees vin + vdd
* thick cascode: drain to source is up to vin + vdd at turn-off and 1.95 V while tracking at ss
* 24 um at L = 0.5: sampling edge within 20 ps of the thin 4 um cascode at ss, 1.7 V, 0 C
xoff_cascode gate vdd gate_mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
* 12 um: keeps gate_mid low enough that the cascode, not xoff, sets the edge
xoff gate_mid track_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* turn-on path
* thick: its gate sits at ground while cap_top is at vin + vdd. Driven from track_b, so it opens
* on the driver's own edge at turn-off and cap_top stays at or above vdd.
* 12 um: tracking settles to 0.25 LSB 3.7 ns after track rises for a 1.2 V step at ss. Its
* channel charge comes from the capacitor, so wider costs Vgs.
xconnect gate track_b cap_top cap_top sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* input to capacitor bottom while tracking
* 4 um: 1.75 pF follows vin with tau about 0.5 ns
xfollow cap_bottom gate vin vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cap_bottom keeper
* Holds cap_bottom at ground through the hold phase and for about 0.4 ns (ff) to 0.8 ns (ss)
* after track_b falls, so the gate draws its charge from a grounded capacitor instead of a
* floating one. Released, xfollow takes cap_bottom to vin. Turned on late after turn-off, once
* xcharge_bottom has brought cap_bottom near ground.
* thick: keep sits at vdd while the gate's charge pulls cap_bottom below ground
* 32 um: cap_bottom stays within 60 mV of ground while the gate charges at ff
xkeep cap_bottom keep vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=32 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74

* keeper timing
* track_local = not(track_b), 2 um each, 35 fF gate load to keep its edges from overshooting
xtrack_local_n track_local track_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_local_p track_local track_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_local_cap vss track_local vss vss sky130_fd_pr__nfet_01v8 l=1 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* delay = not(track_local) on about 200 fF of gate: 1.5 um pulls it down in 0.4 to 0.8 ns at track
* start, and the 0.42/1 um pmos takes 4 to 10 ns to pull it up after turn-off
xdelay_n delay track_local vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5
+ ad=0.44 as=0.44 pd=3.58 ps=3.58
xdelay_p delay track_local vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay_cap vss delay vss vss sky130_fd_pr__nfet_01v8 l=6 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* two inverters square the slow edge, the second drives xkeep's 60 fF gate in about 60 ps at ss
xkeep_b_n keep_b delay vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_b_p keep_b delay vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_n keep keep_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xkeep_p keep keep_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cwire_gate gate vss 5f
cwire_top top vss 8f
.ends bootstrap_switch
