* comparator: StrongARM with a buffered NOR set-reset latch, outp high when inp > inn
.subckt comparator inp inn strobe outp outn vdd vss

* input pair
* 8 um x 0.5, because at l = 0.15 the kit's threshold shift moves the current by 0.92 to 0.94 of an
* equal gate shift at 27 C and by 0.97 to 0.99 at 85 C, and at l = 0.5 by the same amount within
* 0.3 %. 1.9 mV threshold sigma, 9 to 32 fF on each top plate
xinput_p first_p inp tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_n first_n inn tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail
* 2 um x 0.5 starves the pair to a gm/id of about 12, which halves the latch devices' share of the
* offset. 0.39 mV decides in 1.39 ns at ss, 1.7 V, 0 and 85 C
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* nmos 3 um x 0.25 for 5.4 mV of threshold sigma, pmos 2 um x 0.3 because at l = 0.15 their
* leakage doubled their share of the offset from 27 to 85 C at ff. Both stay small, because the
* latch nodes are recharged from vdd at every decision
xlatch_np latch_p latch_n first_p vss sky130_fd_pr__nfet_01v8 l=0.25 w=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_nn latch_n latch_p first_n vss sky130_fd_pr__nfet_01v8 l=0.25 w=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge to vdd while strobe is low
* 1 um each: every node is back at vdd well inside the 4.17 ns low half
xreset_fp first_p strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_fn first_n strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_lp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_ln latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch buffers
* the latch nodes see these equal inverters only, so the set-reset state never loads one side more
* (a nand latch on the latch nodes gave a memory offset of more than 2.5 mV toward the last decision)
xbuffer_p_n set_p latch_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_p_p set_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n_n set_n latch_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_n_p set_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch, nor
* set_p high means inp won, so it sets outp
* 0.5 um nmos and 1 um pmos drive one logic flop input and its wire. The outputs' swing is about a
* quarter of the comparator's power when every decision flips
xnor_p_na outp set_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_p_nb outp outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_p_pa nor_p_mid set_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_p_pb outp outn nor_p_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n_na outn set_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_n_nb outn outp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_n_pa nor_n_mid set_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_n_pb outn outp nor_n_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire_lp latch_p vss 2f
cwire_ln latch_n vss 2f
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends comparator
