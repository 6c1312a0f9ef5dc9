Waitwin comparator offset drift between two comparators from 27 C and 1.8 V to the corner
.include ../cells/comparator.spice

* each comparator input sits on C_T of one side (562 units of 9.25 fF at tt) and reaches its
* source through about 2.7 ohm of metal, the array's bottom-plate switches and reference in parallel
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vcommon common 0 0.9

* input of each comparator, set by the bisection below
vinput_ap input_ap 0 0.9
vinput_an input_an 0 0.9
vinput_bp input_bp 0 0.9
vinput_bn input_bn 0 0.9
rinput_ap input_ap top_ap sky130_fd_pr__res_generic_m1 w=1 l=22
rinput_an input_an top_an sky130_fd_pr__res_generic_m1 w=1 l=22
rinput_bp input_bp top_bp sky130_fd_pr__res_generic_m1 w=1 l=22
rinput_bn input_bn top_bn sky130_fd_pr__res_generic_m1 w=1 l=22
xtop_ap top_ap common sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562
xtop_an top_an common sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562
xtop_bp top_bp common sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562
xtop_bn top_bn common sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=562 mult=562

* strobe through a kit buffer each, one rising edge at 0.5 ns
bstrobe strobe_source 0 v = v(vdd) * min(max((time - 0.5n) / 80p, 0), 1)
xstrobe_a strobe_source 0 0 vdd vdd strobe_a sky130_fd_sc_hd__buf_2
xstrobe_b strobe_source 0 0 vdd vdd strobe_b sky130_fd_sc_hd__buf_2

* two comparators, each with its own mismatch draw, loaded by a logic flop input
xcomparator_a top_ap top_an strobe_a outp_a outn_a vdd 0 comparator
xcomparator_b top_bp top_bn strobe_b outp_b outn_b vdd 0 comparator
xload_a outp_a 0 0 vdd vdd load_a sky130_fd_sc_hd__buf_1
xload_b outp_b 0 0 vdd vdd load_b sky130_fd_sc_hd__buf_1
cload_a outn_a 0 2f
cload_b outn_b 0 2f

.save v(xcomparator_a.latch_p) v(xcomparator_a.latch_n) v(xcomparator_b.latch_p) v(xcomparator_b.latch_n)

.control
set num_threads=1

* each offset is the differential input at which the decision turns over, found by bisection
* with one strobe a step; the corner's own temperature and supply come first, because the deck
* is handed them and cannot read them back once changed
let corner_a = 0
let corner_b = 0
let low_a = -20e-3
let high_a = 20e-3
let low_b = -20e-3
let high_b = 20e-3
let steps = 12
let missed = 0
let condition = 0

while condition < 2
  let edge_low_a = low_a
  let edge_high_a = high_a
  let edge_low_b = low_b
  let edge_high_b = high_b
  let step = 0
  while step < steps
    let middle_a = (low_a + high_a) / 2
    let middle_b = (low_b + high_b) / 2
    let level = 0.9 + middle_a / 2
    alter vinput_ap dc = $&level
    let level = 0.9 - middle_a / 2
    alter vinput_an dc = $&level
    let level = 0.9 + middle_b / 2
    alter vinput_bp dc = $&level
    let level = 0.9 - middle_b / 2
    alter vinput_bn dc = $&level
    tran 20p 2.5n
    let vote_a = v(xcomparator_a.latch_p)[length(time) - 1] - v(xcomparator_a.latch_n)[length(time) - 1]
    let vote_b = v(xcomparator_b.latch_p)[length(time) - 1] - v(xcomparator_b.latch_n)[length(time) - 1]

    * keep only the votes, so that no run's vectors pile up
    set vote_a_value = "$&vote_a"
    set vote_b_value = "$&vote_b"
    destroy all
    let vote_a = $vote_a_value
    let vote_b = $vote_b_value

    * latch_p falls when inp wins, so a negative vote puts the offset below the middle
    if vote_a < 0
      let high_a = middle_a
    else
      let low_a = middle_a
    end
    if vote_b < 0
      let high_b = middle_b
    else
      let low_b = middle_b
    end
    let step = step + 1
  end

  * an offset outside its bracket leaves one end unmoved
  if low_a eq edge_low_a
    let missed = 1
  end
  if high_a eq edge_high_a
    let missed = 1
  end
  if low_b eq edge_low_b
    let missed = 1
  end
  if high_b eq edge_high_b
    let missed = 1
  end

  * then 27 C and 1.8 V, in a bracket of 1.25 mV either side of the corner's offsets
  if condition eq 0
    let corner_a = (low_a + high_a) / 2
    let corner_b = (low_b + high_b) / 2
    let low_a = corner_a - 1.25e-3
    let high_a = corner_a + 1.25e-3
    let low_b = corner_b - 1.25e-3
    let high_b = corner_b + 1.25e-3
    let steps = 8
    option temp=27
    alter vsupply dc = 1.8
  end
  let condition = condition + 1
end

* a missed bracket prints no drift, so the row fails
let trim_a = (low_a + high_a) / 2
let trim_b = (low_b + high_b) / 2
let offset_a_mv = 1e3 * trim_a
let offset_b_mv = 1e3 * trim_b
let drift_mv = 1e3 * ((corner_a - corner_b) - (trim_a - trim_b))
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
if missed eq 0
  echo "drift_mv = $&drift_mv"
else
  echo "an offset lies outside its bisection bracket"
end
.endc
.end
