Waitwin top-plate capacitance of both channels at their gain codes, holding
* Every charge step on a top plate, bit 8's included, scales as 1 / C, so the channel's gain
* follows C. Each positive top plate takes 1 A of ac current and its capacitance is Im(1 / v) / omega.
.include tracking_dac.spice

.param vref=0.89
.param gain_code_a=32 gain_code_b=32

* supply and references
vsupply vdd 0 {vdd}
vvrefp vrefp 0 {0.9+vref/2}
vvrefn vrefn 0 {0.9-vref/2}
vvcm vcm 0 0.9
vinput input 0 0.9

* both switches open, the comparators reset
vtrack track 0 0
vhold hold 0 {vdd}
vlow low 0 0
vgain_a_5 gain_a_5 0 {vdd*(floor(gain_code_a/32)-2*floor(gain_code_a/64))}
vgain_a_4 gain_a_4 0 {vdd*(floor(gain_code_a/16)-2*floor(gain_code_a/32))}
vgain_a_3 gain_a_3 0 {vdd*(floor(gain_code_a/8)-2*floor(gain_code_a/16))}
vgain_a_2 gain_a_2 0 {vdd*(floor(gain_code_a/4)-2*floor(gain_code_a/8))}
vgain_a_1 gain_a_1 0 {vdd*(floor(gain_code_a/2)-2*floor(gain_code_a/4))}
vgain_a_0 gain_a_0 0 {vdd*(floor(gain_code_a/1)-2*floor(gain_code_a/2))}
vgain_b_5 gain_b_5 0 {vdd*(floor(gain_code_b/32)-2*floor(gain_code_b/64))}
vgain_b_4 gain_b_4 0 {vdd*(floor(gain_code_b/16)-2*floor(gain_code_b/32))}
vgain_b_3 gain_b_3 0 {vdd*(floor(gain_code_b/8)-2*floor(gain_code_b/16))}
vgain_b_2 gain_b_2 0 {vdd*(floor(gain_code_b/4)-2*floor(gain_code_b/8))}
vgain_b_1 gain_b_1 0 {vdd*(floor(gain_code_b/2)-2*floor(gain_code_b/4))}
vgain_b_0 gain_b_0 0 {vdd*(floor(gain_code_b/1)-2*floor(gain_code_b/2))}

* channels, each plate held at vcm for dc through 1 Gohm, a conductance that leaves Im(1 / v) alone
xtracking_a input input vrefp vrefn vcm track hold low gain_a_5 gain_a_4 gain_a_3 gain_a_2 gain_a_1 gain_a_0
+ top_p_a top_n_a vdd 0 tracking_dac
xcomparator_a top_p_a top_n_a low decision_a decision_b_a vdd 0 comparator
rbias_p_a top_p_a vcm 1g
rbias_n_a top_n_a vcm 1g
iprobe_a 0 top_p_a dc 0 ac 1
xtracking_b input input vrefp vrefn vcm track hold low gain_b_5 gain_b_4 gain_b_3 gain_b_2 gain_b_1 gain_b_0
+ top_p_b top_n_b vdd 0 tracking_dac
xcomparator_b top_p_b top_n_b low decision_b decision_b_b vdd 0 comparator
rbias_p_b top_p_b vcm 1g
rbias_n_b top_n_b vcm 1g
iprobe_b 0 top_p_b dc 0 ac 1

.ac lin 1 10meg 10meg
.end
