Waitwin conversion time, both channels, logic as kit transistors, worst-case codes
.include ../cells/channel.spice
.include ../cells/waitwin.spice

* reference, 0.9 V +- vref/2
* vref sets 1.6 Vpp full scale at gain code 32 with C_dac/C_T of 0.90
.param vref=0.89

* supply, 0.5 ohm and 1 nH, ramped from 0 V over 5 ns
vsupply supply_source 0 pwl(0 0 5n {vdd})
rsupply supply_source supply_wire 0.5
lsupply supply_wire vdd 1n

* references, 1 ohm and 0.5 nH each, ramped with the supply
* every node starts at 0 V with no operating point, so the first code of each channel shows start-up
vvrefp_source vrefp_source 0 pwl(0 0 5n {0.9+vref/2})
rvrefp vrefp_source vrefp_wire 1
lvrefp vrefp_wire vrefp 0.5n
vvrefn_source vrefn_source 0 pwl(0 0 5n {0.9-vref/2})
rvrefn vrefn_source vrefn_wire 1
lvrefn vrefn_wire vrefn 0.5n
vvcm_source vcm_source 0 pwl(0 0 5n 0.9)
rvcm vcm_source vcm_wire 1
lvcm vcm_wire vcm 0.5n

* differential input through 25 ohm a side
* b samples a quarter LSB above zero at 60.3 ns, so that its comparator sees its least overdrive.
* a samples near full scale at 110.3 ns, so that every bit of a steps one way, and a's first three
* DAC steps load the references just before b's last three strobes.
vinput_p input_p 0 pwl(0n 0 5n 0.90000 33.333n 0.90000 35.333n 0.90019 83.333n 0.90019 85.333n 1.28955)
vinput_n input_n 0 pwl(0n 0 5n 0.90000 33.333n 0.90000 35.333n 0.89981 83.333n 0.89981 85.333n 0.51045)
rinput_p input_p vinp 25
rinput_n input_n vinn 25

* clock, 120 MHz through 50 ohm with 80 ps edges
vclock clock_source 0 pulse(0 {vdd} 2n 80p 80p 4.0867n 8.3333n)
rclock clock_source clk_in 50

* digital inputs from kit buffers on a bench supply
vbench bench 0 pwl(0 0 5n {vdd})
vlow low 0 0
vreset reset_source 0 pwl(0 0 13.43n 0 13.53n {vdd})
xreset reset_source 0 0 bench bench reset_n sky130_fd_sc_hd__buf_2
* offset codes 0, gain codes 32
xoffset_trim_a_6 low 0 0 bench bench offset_trim_a_6 sky130_fd_sc_hd__buf_1
xoffset_trim_a_5 low 0 0 bench bench offset_trim_a_5 sky130_fd_sc_hd__buf_1
xoffset_trim_a_4 low 0 0 bench bench offset_trim_a_4 sky130_fd_sc_hd__buf_1
xoffset_trim_a_3 low 0 0 bench bench offset_trim_a_3 sky130_fd_sc_hd__buf_1
xoffset_trim_a_2 low 0 0 bench bench offset_trim_a_2 sky130_fd_sc_hd__buf_1
xoffset_trim_a_1 low 0 0 bench bench offset_trim_a_1 sky130_fd_sc_hd__buf_1
xoffset_trim_a_0 low 0 0 bench bench offset_trim_a_0 sky130_fd_sc_hd__buf_1
xoffset_trim_b_6 low 0 0 bench bench offset_trim_b_6 sky130_fd_sc_hd__buf_1
xoffset_trim_b_5 low 0 0 bench bench offset_trim_b_5 sky130_fd_sc_hd__buf_1
xoffset_trim_b_4 low 0 0 bench bench offset_trim_b_4 sky130_fd_sc_hd__buf_1
xoffset_trim_b_3 low 0 0 bench bench offset_trim_b_3 sky130_fd_sc_hd__buf_1
xoffset_trim_b_2 low 0 0 bench bench offset_trim_b_2 sky130_fd_sc_hd__buf_1
xoffset_trim_b_1 low 0 0 bench bench offset_trim_b_1 sky130_fd_sc_hd__buf_1
xoffset_trim_b_0 low 0 0 bench bench offset_trim_b_0 sky130_fd_sc_hd__buf_1
xgain_trim_a_5 bench 0 0 bench bench gain_trim_a_5 sky130_fd_sc_hd__buf_1
xgain_trim_a_4 low 0 0 bench bench gain_trim_a_4 sky130_fd_sc_hd__buf_1
xgain_trim_a_3 low 0 0 bench bench gain_trim_a_3 sky130_fd_sc_hd__buf_1
xgain_trim_a_2 low 0 0 bench bench gain_trim_a_2 sky130_fd_sc_hd__buf_1
xgain_trim_a_1 low 0 0 bench bench gain_trim_a_1 sky130_fd_sc_hd__buf_1
xgain_trim_a_0 low 0 0 bench bench gain_trim_a_0 sky130_fd_sc_hd__buf_1
xgain_trim_b_5 bench 0 0 bench bench gain_trim_b_5 sky130_fd_sc_hd__buf_1
xgain_trim_b_4 low 0 0 bench bench gain_trim_b_4 sky130_fd_sc_hd__buf_1
xgain_trim_b_3 low 0 0 bench bench gain_trim_b_3 sky130_fd_sc_hd__buf_1
xgain_trim_b_2 low 0 0 bench bench gain_trim_b_2 sky130_fd_sc_hd__buf_1
xgain_trim_b_1 low 0 0 bench bench gain_trim_b_1 sky130_fd_sc_hd__buf_1
xgain_trim_b_0 low 0 0 bench bench gain_trim_b_0 sky130_fd_sc_hd__buf_1

* converter
xdut vdd 0 vrefp vrefn vcm vinp vinn clk_in reset_n offset_trim_a_6 offset_trim_a_5 offset_trim_a_4 offset_trim_a_3 offset_trim_a_2 offset_trim_a_1 offset_trim_a_0 offset_trim_b_6 offset_trim_b_5 offset_trim_b_4 offset_trim_b_3 offset_trim_b_2 offset_trim_b_1 offset_trim_b_0 gain_trim_a_5 gain_trim_a_4 gain_trim_a_3 gain_trim_a_2 gain_trim_a_1 gain_trim_a_0 gain_trim_b_5 gain_trim_b_4 gain_trim_b_3 gain_trim_b_2 gain_trim_b_1 gain_trim_b_0 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dout_valid dout_channel waitwin

* output loads, one kit buffer a pin
xload_dout_9 dout_9 0 0 bench bench load_dout_9 sky130_fd_sc_hd__buf_1
xload_dout_8 dout_8 0 0 bench bench load_dout_8 sky130_fd_sc_hd__buf_1
xload_dout_7 dout_7 0 0 bench bench load_dout_7 sky130_fd_sc_hd__buf_1
xload_dout_6 dout_6 0 0 bench bench load_dout_6 sky130_fd_sc_hd__buf_1
xload_dout_5 dout_5 0 0 bench bench load_dout_5 sky130_fd_sc_hd__buf_1
xload_dout_4 dout_4 0 0 bench bench load_dout_4 sky130_fd_sc_hd__buf_1
xload_dout_3 dout_3 0 0 bench bench load_dout_3 sky130_fd_sc_hd__buf_1
xload_dout_2 dout_2 0 0 bench bench load_dout_2 sky130_fd_sc_hd__buf_1
xload_dout_1 dout_1 0 0 bench bench load_dout_1 sky130_fd_sc_hd__buf_1
xload_dout_0 dout_0 0 0 bench bench load_dout_0 sky130_fd_sc_hd__buf_1
xload_dout_valid dout_valid 0 0 bench bench load_dout_valid sky130_fd_sc_hd__buf_1
xload_dout_channel dout_channel 0 0 bench bench load_dout_channel sky130_fd_sc_hd__buf_1

* saved nodes only, since the whole converter has about 6,000 devices
.save v(xdut.clk) v(xdut.xanalog.track_a) v(xdut.xanalog.strobe_a) v(xdut.xanalog.xchannel_a.xcomparator.latch_p) v(xdut.xanalog.xchannel_a.xcomparator.latch_n) v(xdut.xanalog.xchannel_a.top_p) v(xdut.xanalog.xchannel_a.top_n) v(xdut.xanalog.track_b) v(xdut.xanalog.strobe_b) v(xdut.xanalog.xchannel_b.xcomparator.latch_p) v(xdut.xanalog.xchannel_b.xcomparator.latch_n) v(xdut.xanalog.xchannel_b.top_p) v(xdut.xanalog.xchannel_b.top_n)
.tran 100p 200n uic

.control
run
set wr_singlescale
set wr_vecnames
let clk = v(xdut.clk)
let track_a = v(xdut.xanalog.track_a)
let strobe_a = v(xdut.xanalog.strobe_a)
let latch_p_a = v(xdut.xanalog.xchannel_a.xcomparator.latch_p)
let latch_n_a = v(xdut.xanalog.xchannel_a.xcomparator.latch_n)
let top_a = v(xdut.xanalog.xchannel_a.top_p) - v(xdut.xanalog.xchannel_a.top_n)
let track_b = v(xdut.xanalog.track_b)
let strobe_b = v(xdut.xanalog.strobe_b)
let latch_p_b = v(xdut.xanalog.xchannel_b.xcomparator.latch_p)
let latch_n_b = v(xdut.xanalog.xchannel_b.xcomparator.latch_n)
let top_b = v(xdut.xanalog.xchannel_b.top_p) - v(xdut.xanalog.xchannel_b.top_n)
wrdata conversion_time.txt clk track_a strobe_a latch_p_a latch_n_a top_a track_b strobe_b latch_p_b latch_n_b top_b
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
