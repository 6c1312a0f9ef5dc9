Waitwin model block: DAC bit steps, offset- and gain-trim steps and top-plate capacitance of one channel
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

* input at vcm, tracked at gain code 32 until 20 ns, then from 105 ns in 11 ns slots at gain codes
* 0, 1, 2, 4, 8, 16, 3, 6, 12, 24, 48 and 63, each code set at the start of its slot and tracked for 3 ns
vinput input 0 0.9
rinput_p input vinp 25
rinput_n input vinn 25
vtrack track 0 pwl(0 0 2n 0 2.08n {vdd} 20n {vdd} 20.08n 0 105.5n 0 105.58n {vdd} 108.5n {vdd} 108.58n 0 116.5n 0 116.58n {vdd} 119.5n {vdd} 119.58n 0 127.5n 0 127.58n {vdd} 130.5n {vdd} 130.58n 0 138.5n 0 138.58n {vdd} 141.5n {vdd} 141.58n 0 149.5n 0 149.58n {vdd} 152.5n {vdd} 152.58n 0 160.5n 0 160.58n {vdd} 163.5n {vdd} 163.58n 0 171.5n 0 171.58n {vdd} 174.5n {vdd} 174.58n 0 182.5n 0 182.58n {vdd} 185.5n {vdd} 185.58n 0 193.5n 0 193.58n {vdd} 196.5n {vdd} 196.58n 0 204.5n 0 204.58n {vdd} 207.5n {vdd} 207.58n 0 215.5n 0 215.58n {vdd} 218.5n {vdd} 218.58n 0 226.5n 0 226.58n {vdd} 229.5n {vdd} 229.58n 0)
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.08n 0 20.1n 0 20.18n {vdd} 105.5n {vdd} 105.58n 0 108.6n 0 108.68n {vdd} 116.5n {vdd} 116.58n 0 119.6n 0 119.68n {vdd} 127.5n {vdd} 127.58n 0 130.6n 0 130.68n {vdd} 138.5n {vdd} 138.58n 0 141.6n 0 141.68n {vdd} 149.5n {vdd} 149.58n 0 152.6n 0 152.68n {vdd} 160.5n {vdd} 160.58n 0 163.6n 0 163.68n {vdd} 171.5n {vdd} 171.58n 0 174.6n 0 174.68n {vdd} 182.5n {vdd} 182.58n 0 185.6n 0 185.68n {vdd} 193.5n {vdd} 193.58n 0 196.6n 0 196.68n {vdd} 204.5n {vdd} 204.58n 0 207.6n 0 207.68n {vdd} 215.5n {vdd} 215.58n 0 218.6n 0 218.68n {vdd} 226.5n {vdd} 226.58n 0 229.6n 0 229.68n {vdd})
vgain_5 gain_5 0 pwl(0 {vdd} 105n {vdd} 105.08n 0 215n 0 215.08n {vdd})
vgain_4 gain_4 0 pwl(0 0 160n 0 160.08n {vdd} 171n {vdd} 171.08n 0 204n 0 204.08n {vdd})
vgain_3 gain_3 0 pwl(0 0 149n 0 149.08n {vdd} 160n {vdd} 160.08n 0 193n 0 193.08n {vdd} 215n {vdd} 215.08n 0 226n 0 226.08n {vdd})
vgain_2 gain_2 0 pwl(0 0 138n 0 138.08n {vdd} 149n {vdd} 149.08n 0 182n 0 182.08n {vdd} 204n {vdd} 204.08n 0 226n 0 226.08n {vdd})
vgain_1 gain_1 0 pwl(0 0 127n 0 127.08n {vdd} 138n {vdd} 138.08n 0 171n 0 171.08n {vdd} 193n {vdd} 193.08n 0 226n 0 226.08n {vdd})
vgain_0 gain_0 0 pwl(0 0 116n 0 116.08n {vdd} 127n {vdd} 127.08n 0 171n 0 171.08n {vdd} 182n {vdd} 182.08n 0 226n 0 226.08n {vdd})

* each bit raised for 5 ns and released, bit 8 first, one every 7 ns from 24 ns; bit 8 again 5 ns
* into each gain code's slot
vraise_8 raise_8 0 pwl(0 0 24n 0 24.08n {vdd} 29n {vdd} 29.08n 0 110n 0 110.08n {vdd} 115n {vdd} 115.08n 0 121n 0 121.08n {vdd} 126n {vdd} 126.08n 0 132n 0 132.08n {vdd} 137n {vdd} 137.08n 0 143n 0 143.08n {vdd} 148n {vdd} 148.08n 0 154n 0 154.08n {vdd} 159n {vdd} 159.08n 0 165n 0 165.08n {vdd} 170n {vdd} 170.08n 0 176n 0 176.08n {vdd} 181n {vdd} 181.08n 0 187n 0 187.08n {vdd} 192n {vdd} 192.08n 0 198n 0 198.08n {vdd} 203n {vdd} 203.08n 0 209n 0 209.08n {vdd} 214n {vdd} 214.08n 0 220n 0 220.08n {vdd} 225n {vdd} 225.08n 0 231n 0 231.08n {vdd} 236n {vdd} 236.08n 0)
vraise_7 raise_7 0 pwl(0 0 31n 0 31.08n {vdd} 36n {vdd} 36.08n 0)
vraise_6 raise_6 0 pwl(0 0 38n 0 38.08n {vdd} 43n {vdd} 43.08n 0)
vraise_5 raise_5 0 pwl(0 0 45n 0 45.08n {vdd} 50n {vdd} 50.08n 0)
vraise_4 raise_4 0 pwl(0 0 52n 0 52.08n {vdd} 57n {vdd} 57.08n 0)
vraise_3 raise_3 0 pwl(0 0 59n 0 59.08n {vdd} 64n {vdd} 64.08n 0)
vraise_2 raise_2 0 pwl(0 0 66n 0 66.08n {vdd} 71n {vdd} 71.08n 0)
vraise_1 raise_1 0 pwl(0 0 73n 0 73.08n {vdd} 78n {vdd} 78.08n 0)
vraise_0 raise_0 0 pwl(0 0 80n 0 80.08n {vdd} 85n {vdd} 85.08n 0)
* offset trim +63 from 90 to 95 ns
voffset offset_on 0 pwl(0 0 90n 0 90.08n {vdd} 95n {vdd} 95.08n 0)
* 10 fC into the positive top plate from 97 to 102 ns
icharge 0 xchannel.top_p pwl(0 0 97n 0 97.1n 2u 102n 2u 102.1n 0)
vlow low 0 0
vstrobe strobe 0 0

xchannel vinp vinn vrefp vrefn vcm track hold strobe raise_8 raise_7 raise_6 raise_5 raise_4 raise_3 raise_2 raise_1 raise_0 low low low low low low low low low offset_on offset_on offset_on offset_on offset_on offset_on low low low low low low gain_5 gain_4 gain_3 gain_2 gain_1 gain_0 decision vdd 0 channel
cload_decision decision 0 2f

.save v(xchannel.top_p) v(xchannel.top_n)
* steps of 250 ps at most move no gain ratio by more than 0.005 % from those at 100 ps, and the run
* stops at 105 ns when the gain codes' slots are not wanted
.param stop=237n
.tran 250p {stop}
.end
