* dac_switch: bottom plate to vrefp, vrefn or vcm, vcm while both controls are low

* dac_switch carries up to 16 units. The larger bits take dac_switch_32 to dac_switch_256, in which
* the legs and their last driver stages scale with the units and the first stages with the square
* root. Every size is written out, because a kit device sized by a subcircuit parameter costs
* ngspice a copy of its model cards in every instance and the whole converter minutes to load.
.subckt dac_switch to_vrefp to_vrefn bottom vrefp vrefn vcm vdd vss
* reference legs
* one leg set carries 16 units (150 fF)
* leg resistances below are at ss, 1.7 V, 0 C with 10 mV across, as ron_switch.csv (gate on the rail)
* predicts within 10 %
* vrefn nmos 2 um: 830 ohm at vgs 1.24 V, tau 0.12 ns on 150 fF
xrefn bottom gate_refn vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vrefp pmos 8 um: 900 ohm at vsg 1.35 V
xrefp bottom gate_refp vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm leg, lvt transmission gate
* a 01v8 nmos has about 50 mV overdrive at 0.9 V at ss cold, so lvt devices are used
* lvt nmos 7 um with lvt pmos 14 um: 860 ohm, no slower than either reference leg
xcm_n bottom gate_cm vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcm_p bottom gate_cm_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* vrefp leg driver
* one stage, as wide as the leg needs, so bit 8 loads its logic flop with about 50 fF
xinv_p_n gate_refp to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv_p_p gate_refp to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18

* vrefn leg driver, tapered
xinv_n1_n refn_b to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n1_p refn_b to_vrefn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n2_n gate_refn refn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv_n2_p gate_refn refn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18

* vcm enable, nor of the two controls, then two stages as wide as the lvt legs need
* the lvt pmos gate is the largest load (14 um x 0.35 a leg set), so it is driven first
xnor_pa nor_mid to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnor_pb nor_out to_vrefn nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnor_na nor_out to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_nb nor_out to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_cmb_n gate_cm_b nor_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_cmb_p gate_cm_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_cm_n gate_cm gate_cm_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv_cm_p gate_cm gate_cm_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wire estimates
cwire_bottom bottom vss 2f
.ends dac_switch

.subckt dac_switch_32 to_vrefp to_vrefn bottom vrefp vrefn vcm vdd vss
xrefn bottom gate_refn vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefp bottom gate_refp vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcm_n bottom gate_cm vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcm_p bottom gate_cm_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=28 ad=8.12 as=8.12 pd=56.58 ps=56.58
xinv_p_n gate_refp to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xinv_p_p gate_refp to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xinv_n1_n refn_b to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xinv_n1_p refn_b to_vrefn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.19 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
xinv_n2_n gate_refn refn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xinv_n2_p gate_refn refn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnor_pa nor_mid to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.84 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xnor_pb nor_out to_vrefn nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.84 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xnor_na nor_out to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xnor_nb nor_out to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
xinv_cmb_n gate_cm_b nor_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_cmb_p gate_cm_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_cm_n gate_cm gate_cm_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
xinv_cm_p gate_cm gate_cm_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
cwire_bottom bottom vss 4f
.ends dac_switch_32

.subckt dac_switch_64 to_vrefp to_vrefn bottom vrefp vrefn vcm vdd vss
xrefn bottom gate_refn vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefp bottom gate_refp vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcm_n bottom gate_cm vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=28 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcm_p bottom gate_cm_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=56 ad=16.24 as=16.24 pd=112.58 ps=112.58
xinv_p_n gate_refp to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xinv_p_p gate_refp to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xinv_n1_n refn_b to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n1_p refn_b to_vrefn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv_n2_n gate_refn refn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xinv_n2_p gate_refn refn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnor_pa nor_mid to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnor_pb nor_out to_vrefn nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnor_na nor_out to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor_nb nor_out to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_cmb_n gate_cm_b nor_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_cmb_p gate_cm_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv_cm_n gate_cm gate_cm_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=5.78 ps=5.78
xinv_cm_p gate_cm gate_cm_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
cwire_bottom bottom vss 8f
.ends dac_switch_64

.subckt dac_switch_128 to_vrefp to_vrefn bottom vrefp vrefn vcm vdd vss
xrefn bottom gate_refn vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrefp bottom gate_refp vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=64 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcm_n bottom gate_cm vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=56 ad=16.24 as=16.24 pd=112.58 ps=112.58
xcm_p bottom gate_cm_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=112 ad=32.48 as=32.48 pd=224.58 ps=224.58
xinv_p_n gate_refp to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xinv_p_p gate_refp to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xinv_n1_n refn_b to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.19 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
xinv_n1_p refn_b to_vrefn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.38 ad=0.6902 as=0.6902 pd=5.34 ps=5.34
xinv_n2_n gate_refn refn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xinv_n2_p gate_refn refn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xnor_pa nor_mid to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.68 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xnor_pb nor_out to_vrefn nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.68 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xnor_na nor_out to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.19 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
xnor_nb nor_out to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.19 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
xinv_cmb_n gate_cm_b nor_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv_cmb_p gate_cm_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinv_cm_n gate_cm gate_cm_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xinv_cm_p gate_cm gate_cm_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
cwire_bottom bottom vss 16f
.ends dac_switch_128

.subckt dac_switch_256 to_vrefp to_vrefn bottom vrefp vrefn vcm vdd vss
xrefn bottom gate_refn vrefn vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrefp bottom gate_refp vrefp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=128 ad=37.12 as=37.12 pd=256.58 ps=256.58
xcm_n bottom gate_cm vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=112 ad=32.48 as=32.48 pd=224.58 ps=224.58
xcm_p bottom gate_cm_b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=224 ad=64.96 as=64.96 pd=448.58 ps=448.58
xinv_p_n gate_refp to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xinv_p_p gate_refp to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20.8 ad=6.032 as=6.032 pd=42.18 ps=42.18
xinv_n1_n refn_b to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv_n1_p refn_b to_vrefn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xinv_n2_n gate_refn refn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xinv_n2_p gate_refn refn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20.8 ad=6.032 as=6.032 pd=42.18 ps=42.18
xnor_pa nor_mid to_vrefp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnor_pb nor_out to_vrefn nor_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnor_na nor_out to_vrefp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_nb nor_out to_vrefn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv_cmb_n gate_cm_b nor_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinv_cmb_p gate_cm_b nor_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinv_cm_n gate_cm gate_cm_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10.4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xinv_cm_p gate_cm gate_cm_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20.8 ad=6.032 as=6.032 pd=42.18 ps=42.18
cwire_bottom bottom vss 32f
.ends dac_switch_256
