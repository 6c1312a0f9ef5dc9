Waitwin model block: comparator node capacitances while reset
* Each reset node's capacitance sets its kT/C, which the strobe's rising edge freezes. Two
* comparators at reset, strobe low and inputs at vcm, each take 1 A of ac current into one node,
* so the node's admittance is 1 / v and its capacitance Im(1 / v) / omega.

vinput input 0 0.9
vstrobe strobe 0 0
vsupply vdd 0 {vdd}

xfirst input input strobe first_outp first_outn vdd 0 comparator
cload_first_outp first_outp 0 2f
cload_first_outn first_outn 0 2f
iprobe_first 0 xfirst.first_p dc 0 ac 1

xlatch input input strobe latch_outp latch_outn vdd 0 comparator
cload_latch_outp latch_outp 0 2f
cload_latch_outn latch_outn 0 2f
iprobe_latch 0 xlatch.latch_p dc 0 ac 1

.ac lin 1 1g 1g
.end
