Waitwin bootstrap switch terminal and junction voltages over track and hold cycles

.param vref=0.89

* supply and references
vsupply supply_source 0 {vdd}
rsupply supply_source supply_wire 0.5
lsupply supply_wire vdd 1n
vvrefp_source vrefp_source 0 {0.9+vref/2}
rvrefp vrefp_source vrefp_wire 1
lvrefp vrefp_wire vrefp 0.5n
vvrefn_source vrefn_source 0 {0.9-vref/2}
rvrefn vrefn_source vrefn_wire 1
lvrefn vrefn_wire vrefn 0.5n
vvcm_source vcm_source 0 0.9
rvcm vcm_source vcm_wire 1
lvcm vcm_wire vcm 0.5n

* clock, 120 MHz through 50 ohm with 80 ps edges
* samples at the rising edges of 43.67, 77.00, 110.33 and 143.67 ns
vclock clock_source 0 pulse(0 {vdd} 2n 80p 80p 4.0867n 8.3333n)
rclock clock_source clk_in 50

* input levels through 25 ohm a side, each changed in the hold phase
* vinp takes 0.3, 0.9, 1.5 and 0.3 V, vinn the mirror, so the last track start is a 1.2 V step both ways
vinput_p input_p 0 pwl(0n 0.3 50n 0.3 51n 0.9 83n 0.9 84n 1.5 117n 1.5 118n 0.3)
vinput_n input_n 0 pwl(0n 1.5 50n 1.5 51n 0.9 83n 0.9 84n 0.3 117n 0.3 118n 1.5)
rinput_p input_p vinp 25
rinput_n input_n vinn 25

* sequencing from kit buffers on falling clock edges, one sample every fourth cycle
* arm is high at the first rising edge, so the driver's latch starts reset
vbench bench 0 {vdd}
vlow low 0 0
vstart start_source 0 pwl(0 0 31.17n 0 31.25n {vdd} 39.5n {vdd} 39.58n 0 64.5n 0 64.58n {vdd} 72.83n {vdd} 72.91n 0 97.83n 0 97.91n {vdd} 106.17n {vdd} 106.25n 0 131.17n 0 131.25n {vdd} 139.5n {vdd} 139.58n 0)
varm arm_source 0 pwl(0 {vdd} 2.5n {vdd} 2.58n 0 39.5n 0 39.58n {vdd} 47.83n {vdd} 47.91n 0 72.83n 0 72.91n {vdd} 81.17n {vdd} 81.25n 0 106.17n 0 106.25n {vdd} 114.5n {vdd} 114.58n 0 139.5n 0 139.58n {vdd} 147.83n {vdd} 147.91n 0)
xstart start_source 0 0 bench bench track_start sky130_fd_sc_hd__buf_2
xarm arm_source 0 0 bench bench arm sky130_fd_sc_hd__buf_2
xstrobe_low low 0 0 bench bench strobe sky130_fd_sc_hd__buf_1

* clock path and the pair of switches of one channel
xclock clk_in clk vdd 0 clock_buffer
xdriver clk arm track_start track track_b vdd 0 sample_driver
xswitch_p vinp top_p track track_b vdd 0 bootstrap_switch
xswitch_n vinn top_n track track_b vdd 0 bootstrap_switch

* top-plate load, C_T of one side in kit MIM (562 units of 9.25 fF at tt), bottom plates at vcm
xtop_p top_p vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562
xtop_n top_n vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562
xcomparator top_p top_n strobe decision decision_b vdd 0 comparator
xdecap vrefp vrefn vcm vdd 0 reference_decap

* the clock's other loads, the logic's clock pin and the decision flop
xclock_load clk 0 0 bench bench clock_load sky130_fd_sc_hd__clkbuf_16
xdecision decision 0 0 bench bench decision_load sky130_fd_sc_hd__buf_1

.save v(xswitch_p.gate) v(vinp) v(top_p) v(track_b) v(xswitch_p.cap_bottom) v(vdd) v(xswitch_p.cap_top)
+ v(xswitch_p.gate_mid) v(xswitch_p.keep) v(xswitch_p.track_local) v(xswitch_p.delay) v(xswitch_p.keep_b) v(xswitch_n.gate)
+ v(vinn) v(top_n) v(xswitch_n.cap_bottom) v(xswitch_n.cap_top) v(xswitch_n.gate_mid) v(xswitch_n.keep)
+ v(xswitch_n.track_local) v(xswitch_n.delay) v(xswitch_n.keep_b)
.tran 10p 155n 0 10p

* every pair of terminals of every 1.8 V device, after the bench's own start
.meas tran terminal_p_gate_vin max par('abs(v(xswitch_p.gate)-v(vinp))') from=20n
.meas tran terminal_p_gate_top max par('abs(v(xswitch_p.gate)-v(top_p))') from=20n
.meas tran terminal_p_top_vin max par('abs(v(top_p)-v(vinp))') from=20n
.meas tran terminal_p_track_b_vss_high max v(track_b) from=20n
.meas tran terminal_p_track_b_vss_low min v(track_b) from=20n
.meas tran terminal_p_track_b_vss param='max(terminal_p_track_b_vss_high,-terminal_p_track_b_vss_low)'
.meas tran terminal_p_cap_bottom_track_b max par('abs(v(xswitch_p.cap_bottom)-v(track_b))') from=20n
.meas tran terminal_p_cap_bottom_vss_high max v(xswitch_p.cap_bottom) from=20n
.meas tran terminal_p_cap_bottom_vss_low min v(xswitch_p.cap_bottom) from=20n
.meas tran terminal_p_cap_bottom_vss param='max(terminal_p_cap_bottom_vss_high,-terminal_p_cap_bottom_vss_low)'
.meas tran terminal_p_gate_mid_track_b max par('abs(v(xswitch_p.gate_mid)-v(track_b))') from=20n
.meas tran terminal_p_gate_mid_vss_high max v(xswitch_p.gate_mid) from=20n
.meas tran terminal_p_gate_mid_vss_low min v(xswitch_p.gate_mid) from=20n
.meas tran terminal_p_gate_mid_vss param='max(terminal_p_gate_mid_vss_high,-terminal_p_gate_mid_vss_low)'
.meas tran terminal_p_cap_bottom_gate max par('abs(v(xswitch_p.cap_bottom)-v(xswitch_p.gate))') from=20n
.meas tran terminal_p_cap_bottom_vin max par('abs(v(xswitch_p.cap_bottom)-v(vinp))') from=20n
.meas tran terminal_p_keep_vss_high max v(xswitch_p.keep) from=20n
.meas tran terminal_p_keep_vss_low min v(xswitch_p.keep) from=20n
.meas tran terminal_p_keep_vss param='max(terminal_p_keep_vss_high,-terminal_p_keep_vss_low)'
.meas tran terminal_p_track_b_track_local max par('abs(v(track_b)-v(xswitch_p.track_local))') from=20n
.meas tran terminal_p_track_local_vss_high max v(xswitch_p.track_local) from=20n
.meas tran terminal_p_track_local_vss_low min v(xswitch_p.track_local) from=20n
.meas tran terminal_p_track_local_vss param='max(terminal_p_track_local_vss_high,-terminal_p_track_local_vss_low)'
.meas tran terminal_p_track_b_vdd max par('abs(v(track_b)-v(vdd))') from=20n
.meas tran terminal_p_track_local_vdd max par('abs(v(xswitch_p.track_local)-v(vdd))') from=20n
.meas tran terminal_p_delay_track_local max par('abs(v(xswitch_p.delay)-v(xswitch_p.track_local))') from=20n
.meas tran terminal_p_delay_vss_high max v(xswitch_p.delay) from=20n
.meas tran terminal_p_delay_vss_low min v(xswitch_p.delay) from=20n
.meas tran terminal_p_delay_vss param='max(terminal_p_delay_vss_high,-terminal_p_delay_vss_low)'
.meas tran terminal_p_delay_vdd max par('abs(v(xswitch_p.delay)-v(vdd))') from=20n
.meas tran terminal_p_delay_keep_b max par('abs(v(xswitch_p.delay)-v(xswitch_p.keep_b))') from=20n
.meas tran terminal_p_keep_b_vss_high max v(xswitch_p.keep_b) from=20n
.meas tran terminal_p_keep_b_vss_low min v(xswitch_p.keep_b) from=20n
.meas tran terminal_p_keep_b_vss param='max(terminal_p_keep_b_vss_high,-terminal_p_keep_b_vss_low)'
.meas tran terminal_p_keep_b_vdd max par('abs(v(xswitch_p.keep_b)-v(vdd))') from=20n
.meas tran terminal_p_keep_keep_b max par('abs(v(xswitch_p.keep)-v(xswitch_p.keep_b))') from=20n
.meas tran terminal_p_keep_vdd max par('abs(v(xswitch_p.keep)-v(vdd))') from=20n
.meas tran terminal_n_gate_vin max par('abs(v(xswitch_n.gate)-v(vinn))') from=20n
.meas tran terminal_n_gate_top max par('abs(v(xswitch_n.gate)-v(top_n))') from=20n
.meas tran terminal_n_top_vin max par('abs(v(top_n)-v(vinn))') from=20n
.meas tran terminal_n_cap_bottom_track_b max par('abs(v(xswitch_n.cap_bottom)-v(track_b))') from=20n
.meas tran terminal_n_cap_bottom_vss_high max v(xswitch_n.cap_bottom) from=20n
.meas tran terminal_n_cap_bottom_vss_low min v(xswitch_n.cap_bottom) from=20n
.meas tran terminal_n_cap_bottom_vss param='max(terminal_n_cap_bottom_vss_high,-terminal_n_cap_bottom_vss_low)'
.meas tran terminal_n_gate_mid_track_b max par('abs(v(xswitch_n.gate_mid)-v(track_b))') from=20n
.meas tran terminal_n_gate_mid_vss_high max v(xswitch_n.gate_mid) from=20n
.meas tran terminal_n_gate_mid_vss_low min v(xswitch_n.gate_mid) from=20n
.meas tran terminal_n_gate_mid_vss param='max(terminal_n_gate_mid_vss_high,-terminal_n_gate_mid_vss_low)'
.meas tran terminal_n_cap_bottom_gate max par('abs(v(xswitch_n.cap_bottom)-v(xswitch_n.gate))') from=20n
.meas tran terminal_n_cap_bottom_vin max par('abs(v(xswitch_n.cap_bottom)-v(vinn))') from=20n
.meas tran terminal_n_keep_vss_high max v(xswitch_n.keep) from=20n
.meas tran terminal_n_keep_vss_low min v(xswitch_n.keep) from=20n
.meas tran terminal_n_keep_vss param='max(terminal_n_keep_vss_high,-terminal_n_keep_vss_low)'
.meas tran terminal_n_track_b_track_local max par('abs(v(track_b)-v(xswitch_n.track_local))') from=20n
.meas tran terminal_n_track_local_vss_high max v(xswitch_n.track_local) from=20n
.meas tran terminal_n_track_local_vss_low min v(xswitch_n.track_local) from=20n
.meas tran terminal_n_track_local_vss param='max(terminal_n_track_local_vss_high,-terminal_n_track_local_vss_low)'
.meas tran terminal_n_track_local_vdd max par('abs(v(xswitch_n.track_local)-v(vdd))') from=20n
.meas tran terminal_n_delay_track_local max par('abs(v(xswitch_n.delay)-v(xswitch_n.track_local))') from=20n
.meas tran terminal_n_delay_vss_high max v(xswitch_n.delay) from=20n
.meas tran terminal_n_delay_vss_low min v(xswitch_n.delay) from=20n
.meas tran terminal_n_delay_vss param='max(terminal_n_delay_vss_high,-terminal_n_delay_vss_low)'
.meas tran terminal_n_delay_vdd max par('abs(v(xswitch_n.delay)-v(vdd))') from=20n
.meas tran terminal_n_delay_keep_b max par('abs(v(xswitch_n.delay)-v(xswitch_n.keep_b))') from=20n
.meas tran terminal_n_keep_b_vss_high max v(xswitch_n.keep_b) from=20n
.meas tran terminal_n_keep_b_vss_low min v(xswitch_n.keep_b) from=20n
.meas tran terminal_n_keep_b_vss param='max(terminal_n_keep_b_vss_high,-terminal_n_keep_b_vss_low)'
.meas tran terminal_n_keep_b_vdd max par('abs(v(xswitch_n.keep_b)-v(vdd))') from=20n
.meas tran terminal_n_keep_keep_b max par('abs(v(xswitch_n.keep)-v(xswitch_n.keep_b))') from=20n
.meas tran terminal_n_keep_vdd max par('abs(v(xswitch_n.keep)-v(vdd))') from=20n

* every pair of terminals of every thick-oxide device, judged against 5.0 V, the kit's operating
* range for the g5v0d10v5 devices (gate and drain within 5.0 V of the source)
.meas tran thick_terminal_p_gate_vdd max par('abs(v(xswitch_p.gate)-v(vdd))') from=20n
.meas tran thick_terminal_p_cap_top_gate max par('abs(v(xswitch_p.cap_top)-v(xswitch_p.gate))') from=20n
.meas tran thick_terminal_p_cap_top_vdd max par('abs(v(xswitch_p.cap_top)-v(vdd))') from=20n
.meas tran thick_terminal_p_gate_mid_vdd max par('abs(v(xswitch_p.gate_mid)-v(vdd))') from=20n
.meas tran thick_terminal_p_gate_gate_mid max par('abs(v(xswitch_p.gate)-v(xswitch_p.gate_mid))') from=20n
.meas tran thick_terminal_p_cap_top_track_b max par('abs(v(xswitch_p.cap_top)-v(track_b))') from=20n
.meas tran thick_terminal_p_gate_track_b max par('abs(v(xswitch_p.gate)-v(track_b))') from=20n
.meas tran thick_terminal_p_cap_bottom_keep max par('abs(v(xswitch_p.cap_bottom)-v(xswitch_p.keep))') from=20n
.meas tran thick_terminal_n_gate_vdd max par('abs(v(xswitch_n.gate)-v(vdd))') from=20n
.meas tran thick_terminal_n_cap_top_gate max par('abs(v(xswitch_n.cap_top)-v(xswitch_n.gate))') from=20n
.meas tran thick_terminal_n_cap_top_vdd max par('abs(v(xswitch_n.cap_top)-v(vdd))') from=20n
.meas tran thick_terminal_n_gate_mid_vdd max par('abs(v(xswitch_n.gate_mid)-v(vdd))') from=20n
.meas tran thick_terminal_n_gate_gate_mid max par('abs(v(xswitch_n.gate)-v(xswitch_n.gate_mid))') from=20n
.meas tran thick_terminal_n_cap_top_track_b max par('abs(v(xswitch_n.cap_top)-v(track_b))') from=20n
.meas tran thick_terminal_n_gate_track_b max par('abs(v(xswitch_n.gate)-v(track_b))') from=20n
.meas tran thick_terminal_n_cap_bottom_keep max par('abs(v(xswitch_n.cap_bottom)-v(xswitch_n.keep))') from=20n

* every junction, anode first, so forward bias is positive
.meas tran junction_p_vss_top_low min v(top_p) from=20n
.meas tran junction_p_vss_top param='-junction_p_vss_top_low'
.meas tran junction_p_vss_vin_low min v(vinp) from=20n
.meas tran junction_p_vss_vin param='-junction_p_vss_vin_low'
.meas tran junction_p_vss_cap_bottom_low min v(xswitch_p.cap_bottom) from=20n
.meas tran junction_p_vss_cap_bottom param='-junction_p_vss_cap_bottom_low'
.meas tran junction_p_vdd_cap_top max par('v(vdd)-v(xswitch_p.cap_top)') from=20n
.meas tran junction_p_vss_cap_top_low min v(xswitch_p.cap_top) from=20n
.meas tran junction_p_vss_cap_top param='-junction_p_vss_cap_top_low'
.meas tran junction_p_vss_gate_low min v(xswitch_p.gate) from=20n
.meas tran junction_p_vss_gate param='-junction_p_vss_gate_low'
.meas tran junction_p_vss_gate_mid_low min v(xswitch_p.gate_mid) from=20n
.meas tran junction_p_vss_gate_mid param='-junction_p_vss_gate_mid_low'
.meas tran junction_p_gate_cap_top max par('v(xswitch_p.gate)-v(xswitch_p.cap_top)') from=20n
.meas tran junction_p_vss_track_local_low min v(xswitch_p.track_local) from=20n
.meas tran junction_p_vss_track_local param='-junction_p_vss_track_local_low'
.meas tran junction_p_track_local_vdd max par('v(xswitch_p.track_local)-v(vdd)') from=20n
.meas tran junction_p_vss_delay_low min v(xswitch_p.delay) from=20n
.meas tran junction_p_vss_delay param='-junction_p_vss_delay_low'
.meas tran junction_p_delay_vdd max par('v(xswitch_p.delay)-v(vdd)') from=20n
.meas tran junction_p_vss_keep_b_low min v(xswitch_p.keep_b) from=20n
.meas tran junction_p_vss_keep_b param='-junction_p_vss_keep_b_low'
.meas tran junction_p_keep_b_vdd max par('v(xswitch_p.keep_b)-v(vdd)') from=20n
.meas tran junction_p_vss_keep_low min v(xswitch_p.keep) from=20n
.meas tran junction_p_vss_keep param='-junction_p_vss_keep_low'
.meas tran junction_p_keep_vdd max par('v(xswitch_p.keep)-v(vdd)') from=20n
.meas tran junction_n_vss_top_low min v(top_n) from=20n
.meas tran junction_n_vss_top param='-junction_n_vss_top_low'
.meas tran junction_n_vss_vin_low min v(vinn) from=20n
.meas tran junction_n_vss_vin param='-junction_n_vss_vin_low'
.meas tran junction_n_vss_cap_bottom_low min v(xswitch_n.cap_bottom) from=20n
.meas tran junction_n_vss_cap_bottom param='-junction_n_vss_cap_bottom_low'
.meas tran junction_n_vdd_cap_top max par('v(vdd)-v(xswitch_n.cap_top)') from=20n
.meas tran junction_n_vss_cap_top_low min v(xswitch_n.cap_top) from=20n
.meas tran junction_n_vss_cap_top param='-junction_n_vss_cap_top_low'
.meas tran junction_n_vss_gate_low min v(xswitch_n.gate) from=20n
.meas tran junction_n_vss_gate param='-junction_n_vss_gate_low'
.meas tran junction_n_vss_gate_mid_low min v(xswitch_n.gate_mid) from=20n
.meas tran junction_n_vss_gate_mid param='-junction_n_vss_gate_mid_low'
.meas tran junction_n_gate_cap_top max par('v(xswitch_n.gate)-v(xswitch_n.cap_top)') from=20n
.meas tran junction_n_vss_track_local_low min v(xswitch_n.track_local) from=20n
.meas tran junction_n_vss_track_local param='-junction_n_vss_track_local_low'
.meas tran junction_n_track_local_vdd max par('v(xswitch_n.track_local)-v(vdd)') from=20n
.meas tran junction_n_vss_delay_low min v(xswitch_n.delay) from=20n
.meas tran junction_n_vss_delay param='-junction_n_vss_delay_low'
.meas tran junction_n_delay_vdd max par('v(xswitch_n.delay)-v(vdd)') from=20n
.meas tran junction_n_vss_keep_b_low min v(xswitch_n.keep_b) from=20n
.meas tran junction_n_vss_keep_b param='-junction_n_vss_keep_b_low'
.meas tran junction_n_keep_b_vdd max par('v(xswitch_n.keep_b)-v(vdd)') from=20n
.meas tran junction_n_vss_keep_low min v(xswitch_n.keep) from=20n
.meas tran junction_n_vss_keep param='-junction_n_vss_keep_low'
.meas tran junction_n_keep_vdd max par('v(xswitch_n.keep)-v(vdd)') from=20n

* worst of each
.meas tran max_terminal_v param='max(max(max(max(max(max(terminal_p_gate_vin,terminal_p_gate_top),max(terminal_p_top_vin,terminal_p_track_b_vss)),max(max(terminal_p_cap_bottom_track_b,terminal_p_cap_bottom_vss),max(terminal_p_gate_mid_track_b,terminal_p_gate_mid_vss))),max(max(max(terminal_p_cap_bottom_gate,terminal_p_cap_bottom_vin),max(terminal_p_keep_vss,terminal_p_track_b_track_local)),max(max(terminal_p_track_local_vss,terminal_p_track_b_vdd),max(terminal_p_track_local_vdd,terminal_p_delay_track_local)))),max(max(max(max(terminal_p_delay_vss,terminal_p_delay_vdd),max(terminal_p_delay_keep_b,terminal_p_keep_b_vss)),max(max(terminal_p_keep_b_vdd,terminal_p_keep_keep_b),max(terminal_p_keep_vdd,terminal_n_gate_vin))),max(max(max(terminal_n_gate_top,terminal_n_top_vin),max(terminal_n_cap_bottom_track_b,terminal_n_cap_bottom_vss)),max(max(terminal_n_gate_mid_track_b,terminal_n_gate_mid_vss),max(terminal_n_cap_bottom_gate,terminal_n_cap_bottom_vin))))),max(max(max(max(terminal_n_keep_vss,terminal_n_track_b_track_local),max(terminal_n_track_local_vss,terminal_n_track_local_vdd)),max(max(terminal_n_delay_track_local,terminal_n_delay_vss),max(terminal_n_delay_vdd,terminal_n_delay_keep_b))),max(max(terminal_n_keep_b_vss,terminal_n_keep_b_vdd),max(terminal_n_keep_keep_b,terminal_n_keep_vdd))))'
.meas tran max_thick_terminal_v param='max(max(max(max(thick_terminal_p_gate_vdd,thick_terminal_p_cap_top_gate),max(thick_terminal_p_cap_top_vdd,thick_terminal_p_gate_mid_vdd)),max(max(thick_terminal_p_gate_gate_mid,thick_terminal_p_cap_top_track_b),max(thick_terminal_p_gate_track_b,thick_terminal_p_cap_bottom_keep))),max(max(max(thick_terminal_n_gate_vdd,thick_terminal_n_cap_top_gate),max(thick_terminal_n_cap_top_vdd,thick_terminal_n_gate_mid_vdd)),max(max(thick_terminal_n_gate_gate_mid,thick_terminal_n_cap_top_track_b),max(thick_terminal_n_gate_track_b,thick_terminal_n_cap_bottom_keep))))'
.meas tran max_forward_v param='max(max(max(max(max(junction_p_vss_top,junction_p_vss_vin),max(junction_p_vss_cap_bottom,junction_p_vdd_cap_top)),max(max(junction_p_vss_cap_top,junction_p_vss_gate),max(junction_p_vss_gate_mid,junction_p_gate_cap_top))),max(max(max(junction_p_vss_track_local,junction_p_track_local_vdd),max(junction_p_vss_delay,junction_p_delay_vdd)),max(max(junction_p_vss_keep_b,junction_p_keep_b_vdd),max(junction_p_vss_keep,junction_p_keep_vdd)))),max(max(max(max(junction_n_vss_top,junction_n_vss_vin),max(junction_n_vss_cap_bottom,junction_n_vdd_cap_top)),max(max(junction_n_vss_cap_top,junction_n_vss_gate),max(junction_n_vss_gate_mid,junction_n_gate_cap_top))),max(max(max(junction_n_vss_track_local,junction_n_track_local_vdd),max(junction_n_vss_delay,junction_n_delay_vdd)),max(max(junction_n_vss_keep_b,junction_n_keep_b_vdd),max(junction_n_vss_keep,junction_n_keep_vdd)))))'

.end
