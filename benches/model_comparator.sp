Waitwin model block: comparator integration time and first-stage gain
* the first-stage nodes fall after a full strobe, and their fall sets the noise bandwidth

* 1 mV across the inputs about vcm, the plates' common mode, gives the first stage's gain
vinput_p inp 0 0.9005
vinput_n inn 0 0.8995

* strobe low to reset, high at 2.1 ns
vstrobe strobe_source 0 pwl(0 0 2.1n 0 2.15n {vdd})
rstrobe strobe_source strobe 50
xcomparator inp inn strobe outp outn vdd 0 comparator
cload_outp outp 0 2f
cload_outn outn 0 2f
vsupply vdd 0 {vdd}

.save v(xcomparator.first_p) v(xcomparator.first_n) v(strobe) v(inp) v(inn)
.tran 5p 4n
.end
