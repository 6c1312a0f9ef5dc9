* reference_decap

.subckt reference_decap vrefp vrefn vcm vdd vss

* every unit is nfet_01v8 at w = 10 l = 2 (20 um2 of gate, 167 fF at Cox = 8.33 fF/um2 for toxe = 4.148 nm)
* l = 2 keeps a unit's channel near 4 kohm end to end, about 320 ohm and 50 ps as a distributed
* capacitor, so 0.12 ohm for the vrefp-vrefn bank. The kit model is quasi-static and shows none of
* this series resistance, so it is added below as rchannel.
* total gate area 93,000 um2 (54,800 vrefp-vrefn, 13,200 vcm, 25,000 vdd)

* vrefp to vrefn, 0.4 nF
* at 0.87 V with the source 0.47 V above the substrate a unit gives 146 fF (0.88 Cox), so m = 2740
* stays under 1 nF so that the reference loop (1 ohm, 0.5 nH) is underdamped
xreference bank_channel vrefp bank_channel vss sky130_fd_pr__nfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2740
* the bank's own channel resistance, 0.12 ohm at ss, 0 C, which the quasi-static model leaves out
* and the DAC steps' settling depends on
rchannel vrefn bank_channel 0.12

* vcm to vss, 100 pF
* 152 fF a unit at 0.9 V, so m = 660
xcommon_mode vss vcm vss vss sky130_fd_pr__nfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=660

* vdd to vss, 200 pF
* 160 fF a unit at 1.8 V, so m = 1250, and 1.9 V at ff is inside the 1.95 V rule
xsupply vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1250

.ends reference_decap
