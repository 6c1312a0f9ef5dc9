Waitwin whole converter at 8 levels a channel from power-up, logic in Icarus through d_cosim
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
* each level holds 50 ns around one sample, channel b first at 77 ns, channel a at 127 ns
* levels in LSB: a 117.9 -360.5 300.5 -14.5 458.7 -254.1 173.7 232.0, b -97.5 402.3 -396.1 22.8 -173.4 289.0 -41.9 -274.9
* no spacing is a power-of-two number of LSB, and every bit of both channels takes both values
vinput_p input_p 0 pwl(
+ 0n 0 5n 0.90000 50n 0.90000 52n 0.82383 100n 0.82383 102n 0.99211 150n 0.99211 152n 1.21430
+ 200n 1.21430 202n 0.61836 250n 0.61836 252n 0.59055 300n 0.59055 302n 1.13477 350n 1.13477
+ 352n 0.91781 400n 0.91781 402n 0.88867 450n 0.88867 452n 0.76453 500n 0.76453 502n 1.25836
+ 550n 1.25836 552n 1.12578 600n 1.12578 602n 0.70148 650n 0.70148 652n 0.86727 700n 0.86727
+ 702n 1.03570 750n 1.03570 752n 0.68523 800n 0.68523 802n 1.08125 850n 1.08125)
vinput_n input_n 0 pwl(
+ 0n 0 5n 0.90000 50n 0.90000 52n 0.97617 100n 0.97617 102n 0.80789 150n 0.80789 152n 0.58570
+ 200n 0.58570 202n 1.18164 250n 1.18164 252n 1.20945 300n 1.20945 302n 0.66523 350n 0.66523
+ 352n 0.88219 400n 0.88219 402n 0.91133 450n 0.91133 452n 1.03547 500n 1.03547 502n 0.54164
+ 550n 0.54164 552n 0.67422 600n 0.67422 602n 1.09852 650n 1.09852 652n 0.93273 700n 0.93273
+ 702n 0.76430 750n 0.76430 752n 1.11477 800n 1.11477 802n 0.71875 850n 0.71875)
rinput_p input_p vinp 25
rinput_n input_n vinn 25

* clock, 120 MHz through 50 ohm with 80 ps edges
vclock clock_source 0 pulse(0 {vdd} 2n 80p 80p 4.0867n 8.3333n)
rclock clock_source clk_in 50

* digital inputs from kit buffers on a bench supply
vbench bench 0 pwl(0 0 5n {vdd})
vlow low 0 0
vreset reset_source 0 pwl(0 0 30n 0 30.1n {vdd})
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
.tran 200p 925n uic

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
