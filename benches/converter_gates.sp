Waitwin whole converter at 3 levels a channel, logic as kit transistors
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
* each level holds 50 ns around one sample, channel b first at 60.3 ns, channel a at 110.3 ns
* levels in LSB: a 404.7 -2.40 -413.2, b -409.3 -2.61 393.1
* The codes at tt are a 916, 509 and 98, b 102, 509 and 905, so every bit of both channels
* takes both values and the fit's spare point shows any bow between the ends and the middle. A
* move of offset or gain can undo that, and the measurement then refuses the run.
vinput_p input_p 0 pwl(
+ 0n 0 5n 0.90000 33.333n 0.90000 35.333n 0.58023 83.333n 0.58023 85.333n 1.21617 133.333n 1.21617
+ 135.333n 0.89796 183.333n 0.89796 185.333n 0.89813 233.333n 0.89813 235.333n 1.20711 283.333n 1.20711 285.333n 0.57719
+ 333.333n 0.57719)
vinput_n input_n 0 pwl(
+ 0n 0 5n 0.90000 33.333n 0.90000 35.333n 1.21977 83.333n 1.21977 85.333n 0.58383 133.333n 0.58383
+ 135.333n 0.90204 183.333n 0.90204 185.333n 0.90187 233.333n 0.90187 235.333n 0.59289 283.333n 0.59289 285.333n 1.22281
+ 333.333n 1.22281)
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
.save v(xdut.xanalog.track_a) v(xdut.xanalog.track_b) v(input_p) v(input_n) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0) v(dout_valid) v(dout_channel)
.save i(vsupply) i(vvrefp_source) i(vvrefn_source) i(vvcm_source)
.tran 200p 408n uic

* power over two conversions of each channel
.meas tran supply_current avg i(vsupply) from=110.333n to=310.333n
.meas tran vrefp_current avg i(vvrefp_source) from=110.333n to=310.333n
.meas tran vrefn_current avg i(vvrefn_source) from=110.333n to=310.333n
.meas tran vcm_current avg i(vvcm_source) from=110.333n to=310.333n
.meas tran power_mw param='1e3*(abs(supply_current)*vdd + abs(vrefp_current)*(0.9+vref/2) + abs(vrefn_current)*(0.9-vref/2) + abs(vcm_current)*0.9)'

.control
run
set wr_singlescale
set wr_vecnames
let track_a = v(xdut.xanalog.track_a)
let track_b = v(xdut.xanalog.track_b)
let level = v(input_p) - v(input_n)
wrdata converter_gates.txt track_a track_b level v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0) v(dout_valid) v(dout_channel)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
