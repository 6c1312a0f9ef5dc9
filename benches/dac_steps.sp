Waitwin DAC steps of one channel through its bottom-plate switches
.include ../cells/channel.spice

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
xdecap vrefp vrefn vcm vdd 0 reference_decap

* input at vcm, tracked until 20 ns
vinput input 0 0.9
rinput_p input vinp 25
rinput_n input vinn 25
vtrack track 0 pwl(0 0 2n 0 2.08n {vdd} 20n {vdd} 20.08n 0)
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.08n 0 20.1n 0 20.18n {vdd})

* each bit raised for 6 ns and released, bit 8 first, one every 12 ns from 30 ns
vraise_8 raise_8 0 pwl(0 0 30n 0 30.08n {vdd} 36n {vdd} 36.08n 0)
vraise_7 raise_7 0 pwl(0 0 42n 0 42.08n {vdd} 48n {vdd} 48.08n 0)
vraise_6 raise_6 0 pwl(0 0 54n 0 54.08n {vdd} 60n {vdd} 60.08n 0)
vraise_5 raise_5 0 pwl(0 0 66n 0 66.08n {vdd} 72n {vdd} 72.08n 0)
vraise_4 raise_4 0 pwl(0 0 78n 0 78.08n {vdd} 84n {vdd} 84.08n 0)
vraise_3 raise_3 0 pwl(0 0 90n 0 90.08n {vdd} 96n {vdd} 96.08n 0)
vraise_2 raise_2 0 pwl(0 0 102n 0 102.08n {vdd} 108n {vdd} 108.08n 0)
vraise_1 raise_1 0 pwl(0 0 114n 0 114.08n {vdd} 120n {vdd} 120.08n 0)
vraise_0 raise_0 0 pwl(0 0 126n 0 126.08n {vdd} 132n {vdd} 132.08n 0)
vlow low 0 0
vgain gain_on 0 {vdd}

* gain code 32, offset-trim plates at vcm, comparator idle as the top plates' load
xsampling_dac vinp vinn vrefp vrefn vcm track hold raise_8 raise_7 raise_6 raise_5 raise_4 raise_3 raise_2 raise_1 raise_0 low low low low low low low low low
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm gain_on low low low low low top_p top_n vdd 0 sampling_dac
xcomparator top_p top_n low decision decision_b vdd 0 comparator
cload_decision decision 0 2f
cload_decision_b decision_b 0 2f

.save v(top_p) v(top_n)
.tran 100p 140n

* top-plate step of each bit, 5.9 ns after its raise against 0.1 ns before it
.meas tran before_8 find par('v(top_p)-v(top_n)') at=29.9n
.meas tran after_8 find par('v(top_p)-v(top_n)') at=35.9n
.meas tran step_8 param='after_8-before_8'
.meas tran before_7 find par('v(top_p)-v(top_n)') at=41.9n
.meas tran after_7 find par('v(top_p)-v(top_n)') at=47.9n
.meas tran step_7 param='after_7-before_7'
.meas tran before_6 find par('v(top_p)-v(top_n)') at=53.9n
.meas tran after_6 find par('v(top_p)-v(top_n)') at=59.9n
.meas tran step_6 param='after_6-before_6'
.meas tran before_5 find par('v(top_p)-v(top_n)') at=65.9n
.meas tran after_5 find par('v(top_p)-v(top_n)') at=71.9n
.meas tran step_5 param='after_5-before_5'
.meas tran before_4 find par('v(top_p)-v(top_n)') at=77.9n
.meas tran after_4 find par('v(top_p)-v(top_n)') at=83.9n
.meas tran step_4 param='after_4-before_4'
.meas tran before_3 find par('v(top_p)-v(top_n)') at=89.9n
.meas tran after_3 find par('v(top_p)-v(top_n)') at=95.9n
.meas tran step_3 param='after_3-before_3'
.meas tran before_2 find par('v(top_p)-v(top_n)') at=101.9n
.meas tran after_2 find par('v(top_p)-v(top_n)') at=107.9n
.meas tran step_2 param='after_2-before_2'
.meas tran before_1 find par('v(top_p)-v(top_n)') at=113.9n
.meas tran after_1 find par('v(top_p)-v(top_n)') at=119.9n
.meas tran step_1 param='after_1-before_1'
.meas tran before_0 find par('v(top_p)-v(top_n)') at=125.9n
.meas tran after_0 find par('v(top_p)-v(top_n)') at=131.9n
.meas tran step_0 param='after_0-before_0'

* the lsb is the sum of the nine steps over 511
.meas tran lsb_mv param='1e3*(step_0+step_1+step_2+step_3+step_4+step_5+step_6+step_7+step_8)/511'
.meas tran error_0_lsb param='1e3*step_0/lsb_mv-1'
.meas tran error_1_lsb param='1e3*step_1/lsb_mv-2'
.meas tran error_2_lsb param='1e3*step_2/lsb_mv-4'
.meas tran error_3_lsb param='1e3*step_3/lsb_mv-8'
.meas tran error_4_lsb param='1e3*step_4/lsb_mv-16'
.meas tran error_5_lsb param='1e3*step_5/lsb_mv-32'
.meas tran error_6_lsb param='1e3*step_6/lsb_mv-64'
.meas tran error_7_lsb param='1e3*step_7/lsb_mv-128'
.meas tran error_8_lsb param='1e3*step_8/lsb_mv-256'
.meas tran max_weight_error_lsb param='max(max(max(max(max(max(max(max(abs(error_0_lsb),abs(error_1_lsb)),abs(error_2_lsb)),abs(error_3_lsb)),abs(error_4_lsb)),abs(error_5_lsb)),abs(error_6_lsb)),abs(error_7_lsb)),abs(error_8_lsb))'
.end
