* channel: one sampling channel, switches, array, bottom-plate switches and comparator

* sampling_dac holds everything that is in series with the top plates while tracking, so the skew
* bench can take it without the offset-trim switches and the comparator's clocking
.subckt sampling_dac vinp vinn vrefp vrefn vcm track track_b raise_8 raise_7 raise_6 raise_5 raise_4 raise_3 raise_2 raise_1 raise_0 lower_8 lower_7 lower_6 lower_5 lower_4 lower_3 lower_2 lower_1 lower_0 offset_p5 offset_p4 offset_p3 offset_p2 offset_p1 offset_p0 offset_n5 offset_n4 offset_n3 offset_n2 offset_n1 offset_n0 gain_trim_5 gain_trim_4 gain_trim_3 gain_trim_2 gain_trim_1 gain_trim_0 top_p top_n vdd vss
* sampling switches
xsample_p vinp top_p track track_b vdd vss bootstrap_switch
xsample_n vinn top_n track track_b vdd vss bootstrap_switch

* capacitor array
* dummy units sit at vcm for good, so they only add to C_T
xarray top_p top_n bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 vcm vcm offset_p5 offset_p4 offset_p3 offset_p2 offset_p1 offset_p0 offset_n5 offset_n4 offset_n3 offset_n2 offset_n1 offset_n0 gain_p5 gain_p4 gain_p3 gain_p2 gain_p1 gain_p0 gain_n5 gain_n4 gain_n3 gain_n2 gain_n1 gain_n0 vss cdac_array

* bottom-plate switches
* each switch is sized for the units of its bit, dac_switch up to 16
xswitch_p8 raise_8 lower_8 bottom_p8 vrefp vrefn vcm vdd vss dac_switch_256
xswitch_n8 lower_8 raise_8 bottom_n8 vrefp vrefn vcm vdd vss dac_switch_256
xswitch_p7 raise_7 lower_7 bottom_p7 vrefp vrefn vcm vdd vss dac_switch_128
xswitch_n7 lower_7 raise_7 bottom_n7 vrefp vrefn vcm vdd vss dac_switch_128
xswitch_p6 raise_6 lower_6 bottom_p6 vrefp vrefn vcm vdd vss dac_switch_64
xswitch_n6 lower_6 raise_6 bottom_n6 vrefp vrefn vcm vdd vss dac_switch_64
xswitch_p5 raise_5 lower_5 bottom_p5 vrefp vrefn vcm vdd vss dac_switch_32
xswitch_n5 lower_5 raise_5 bottom_n5 vrefp vrefn vcm vdd vss dac_switch_32
xswitch_p4 raise_4 lower_4 bottom_p4 vrefp vrefn vcm vdd vss dac_switch
xswitch_n4 lower_4 raise_4 bottom_n4 vrefp vrefn vcm vdd vss dac_switch
xswitch_p3 raise_3 lower_3 bottom_p3 vrefp vrefn vcm vdd vss dac_switch
xswitch_n3 lower_3 raise_3 bottom_n3 vrefp vrefn vcm vdd vss dac_switch
xswitch_p2 raise_2 lower_2 bottom_p2 vrefp vrefn vcm vdd vss dac_switch
xswitch_n2 lower_2 raise_2 bottom_n2 vrefp vrefn vcm vdd vss dac_switch
xswitch_p1 raise_1 lower_1 bottom_p1 vrefp vrefn vcm vdd vss dac_switch
xswitch_n1 lower_1 raise_1 bottom_n1 vrefp vrefn vcm vdd vss dac_switch
xswitch_p0 raise_0 lower_0 bottom_p0 vrefp vrefn vcm vdd vss dac_switch
xswitch_n0 lower_0 raise_0 bottom_n0 vrefp vrefn vcm vdd vss dac_switch

* gain trim switches
xgain_p5 gain_trim_5 gain_p5 top_p vcm vdd vss gain_trim_switch_32
xgain_n5 gain_trim_5 gain_n5 top_n vcm vdd vss gain_trim_switch_32
xgain_p4 gain_trim_4 gain_p4 top_p vcm vdd vss gain_trim_switch_16
xgain_n4 gain_trim_4 gain_n4 top_n vcm vdd vss gain_trim_switch_16
xgain_p3 gain_trim_3 gain_p3 top_p vcm vdd vss gain_trim_switch_8
xgain_n3 gain_trim_3 gain_n3 top_n vcm vdd vss gain_trim_switch_8
xgain_p2 gain_trim_2 gain_p2 top_p vcm vdd vss gain_trim_switch_4
xgain_n2 gain_trim_2 gain_n2 top_n vcm vdd vss gain_trim_switch_4
xgain_p1 gain_trim_1 gain_p1 top_p vcm vdd vss gain_trim_switch_2
xgain_n1 gain_trim_1 gain_n1 top_n vcm vdd vss gain_trim_switch_2
xgain_p0 gain_trim_0 gain_p0 top_p vcm vdd vss gain_trim_switch
xgain_n0 gain_trim_0 gain_n0 top_n vcm vdd vss gain_trim_switch
.ends sampling_dac

.subckt channel vinp vinn vrefp vrefn vcm track track_b strobe raise_8 raise_7 raise_6 raise_5 raise_4 raise_3 raise_2 raise_1 raise_0 lower_8 lower_7 lower_6 lower_5 lower_4 lower_3 lower_2 lower_1 lower_0 offset_raise_5 offset_raise_4 offset_raise_3 offset_raise_2 offset_raise_1 offset_raise_0 offset_lower_5 offset_lower_4 offset_lower_3 offset_lower_2 offset_lower_1 offset_lower_0 gain_trim_5 gain_trim_4 gain_trim_3 gain_trim_2 gain_trim_1 gain_trim_0 decision vdd vss
xsampling_dac vinp vinn vrefp vrefn vcm track track_b raise_8 raise_7 raise_6 raise_5 raise_4 raise_3 raise_2 raise_1 raise_0 lower_8 lower_7 lower_6 lower_5 lower_4 lower_3 lower_2 lower_1 lower_0 offset_p5 offset_p4 offset_p3 offset_p2 offset_p1 offset_p0 offset_n5 offset_n4 offset_n3 offset_n2 offset_n1 offset_n0 gain_trim_5 gain_trim_4 gain_trim_3 gain_trim_2 gain_trim_1 gain_trim_0 top_p top_n vdd vss sampling_dac

* offset trim switches
xoffset_p5 offset_raise_5 offset_lower_5 offset_p5 vrefp vrefn vcm vdd vss dac_switch
xoffset_n5 offset_lower_5 offset_raise_5 offset_n5 vrefp vrefn vcm vdd vss dac_switch
xoffset_p4 offset_raise_4 offset_lower_4 offset_p4 vrefp vrefn vcm vdd vss dac_switch
xoffset_n4 offset_lower_4 offset_raise_4 offset_n4 vrefp vrefn vcm vdd vss dac_switch
xoffset_p3 offset_raise_3 offset_lower_3 offset_p3 vrefp vrefn vcm vdd vss dac_switch
xoffset_n3 offset_lower_3 offset_raise_3 offset_n3 vrefp vrefn vcm vdd vss dac_switch
xoffset_p2 offset_raise_2 offset_lower_2 offset_p2 vrefp vrefn vcm vdd vss dac_switch
xoffset_n2 offset_lower_2 offset_raise_2 offset_n2 vrefp vrefn vcm vdd vss dac_switch
xoffset_p1 offset_raise_1 offset_lower_1 offset_p1 vrefp vrefn vcm vdd vss dac_switch
xoffset_n1 offset_lower_1 offset_raise_1 offset_n1 vrefp vrefn vcm vdd vss dac_switch
xoffset_p0 offset_raise_0 offset_lower_0 offset_p0 vrefp vrefn vcm vdd vss dac_switch
xoffset_n0 offset_lower_0 offset_raise_0 offset_n0 vrefp vrefn vcm vdd vss dac_switch

* comparator
xcomparator top_p top_n strobe decision decision_b vdd vss comparator
* outn drives nothing, so it gets the logic flop's input load to match outp
cload_decision_b decision_b vss 2f
.ends channel

