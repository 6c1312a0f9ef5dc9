Waitwin whole converter at 3 levels a channel from power-up, logic in Icarus through d_cosim
.include ../cells/channel.spice
.include ../cells/waitwin.spice
.include ../rtl/waitwin_control_cosim.spice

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
* The codes are a 916, 509 and 98 at tt, 915, 509 and 100 at ss and 918, 509 and 97 at ff, b 102, 509
* and 905 at tt, 104, 509 and 903 at ss and 101, 509 and 906 at ff, so every bit of both channels takes both
* values and the fit's spare point shows any bow between the ends and the middle. A move of
* offset or gain can undo that, and the measurement then refuses the run.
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
xdut vdd 0 vrefp vrefn vcm vinp vinn clk_in clk decision_a decision_b gain_trim_a_5 gain_trim_a_4 gain_trim_a_3 gain_trim_a_2 gain_trim_a_1 gain_trim_a_0 gain_trim_b_5 gain_trim_b_4 gain_trim_b_3 gain_trim_b_2 gain_trim_b_1 gain_trim_b_0 raise_a_8 raise_a_7 raise_a_6 raise_a_5 raise_a_4 raise_a_3 raise_a_2 raise_a_1 raise_a_0 lower_a_8 lower_a_7 lower_a_6 lower_a_5 lower_a_4 lower_a_3 lower_a_2 lower_a_1 lower_a_0 offset_raise_a_5 offset_raise_a_4 offset_raise_a_3 offset_raise_a_2 offset_raise_a_1 offset_raise_a_0 offset_lower_a_5 offset_lower_a_4 offset_lower_a_3 offset_lower_a_2 offset_lower_a_1 offset_lower_a_0 compare_enable_a arm_a track_start_a raise_b_8 raise_b_7 raise_b_6 raise_b_5 raise_b_4 raise_b_3 raise_b_2 raise_b_1 raise_b_0 lower_b_8 lower_b_7 lower_b_6 lower_b_5 lower_b_4 lower_b_3 lower_b_2 lower_b_1 lower_b_0 offset_raise_b_5 offset_raise_b_4 offset_raise_b_3 offset_raise_b_2 offset_raise_b_1 offset_raise_b_0 offset_lower_b_5 offset_lower_b_4 offset_lower_b_3 offset_lower_b_2 offset_lower_b_1 offset_lower_b_0 compare_enable_b arm_b track_start_b waitwin_analog
* bridge delay is the gate-level clock-to-control delay at the corner, told apart by its supply
xcontrol clk reset_n decision_a decision_b offset_trim_a_6 offset_trim_a_5 offset_trim_a_4 offset_trim_a_3 offset_trim_a_2 offset_trim_a_1 offset_trim_a_0 offset_trim_b_6 offset_trim_b_5 offset_trim_b_4 offset_trim_b_3 offset_trim_b_2 offset_trim_b_1 offset_trim_b_0 raise_a_8 raise_a_7 raise_a_6 raise_a_5 raise_a_4 raise_a_3 raise_a_2 raise_a_1 raise_a_0 lower_a_8 lower_a_7 lower_a_6 lower_a_5 lower_a_4 lower_a_3 lower_a_2 lower_a_1 lower_a_0 offset_raise_a_5 offset_raise_a_4 offset_raise_a_3 offset_raise_a_2 offset_raise_a_1 offset_raise_a_0 offset_lower_a_5 offset_lower_a_4 offset_lower_a_3 offset_lower_a_2 offset_lower_a_1 offset_lower_a_0 compare_enable_a arm_a track_start_a raise_b_8 raise_b_7 raise_b_6 raise_b_5 raise_b_4 raise_b_3 raise_b_2 raise_b_1 raise_b_0 lower_b_8 lower_b_7 lower_b_6 lower_b_5 lower_b_4 lower_b_3 lower_b_2 lower_b_1 lower_b_0 offset_raise_b_5 offset_raise_b_4 offset_raise_b_3 offset_raise_b_2 offset_raise_b_1 offset_raise_b_0 offset_lower_b_5 offset_lower_b_4 offset_lower_b_3 offset_lower_b_2 offset_lower_b_1 offset_lower_b_0 compare_enable_b arm_b track_start_b dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dout_valid dout_channel vdd 0 waitwin_control_rtl t_logic={vdd < 1.75 ? 0.89n : (vdd > 1.85 ? 0.49n : 0.61n)} v_high={vdd}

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

* saved nodes only, to keep the run small
.save v(xdut.track_a) v(xdut.track_b) v(input_p) v(input_n) v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0) v(dout_valid) v(dout_channel)
* ngspice drops trtol to 1 when XSPICE parts are present; 7, its analog default, gave the same
* codes on a four-sample run at tt and a third fewer iterations
.options xtrtol=7
.tran 200p 408n uic

.control
run
set wr_singlescale
set wr_vecnames
let track_a = v(xdut.track_a)
let track_b = v(xdut.track_b)
let level = v(input_p) - v(input_n)
wrdata converter.txt track_a track_b level v(dout_9) v(dout_8) v(dout_7) v(dout_6) v(dout_5) v(dout_4) v(dout_3) v(dout_2) v(dout_1) v(dout_0) v(dout_valid) v(dout_channel)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
