Waitwin capacitor array bit weights and plate parasitics
* the lsb is the mean top-plate step of one binary unit, the sum of the nine binary
* steps over 511, so a weight error is a bit's step over that mean minus 2^k

.param vcm={vdd/2}
.param step={vdd/4}

* array, top plates on 1 Gohm to vcm for the weights, then on 1 ohm for the charges
xdut top_p top_n bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 bottom_p0 bottom_n8
+ bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 bottom_n0 dummy_p dummy_n offset_p5 offset_p4
+ offset_p3 offset_p2 offset_p1 offset_p0 offset_n5 offset_n4 offset_n3 offset_n2 offset_n1 offset_n0 gain_p5 gain_p4
+ gain_p3 gain_p2 gain_p1 gain_p0 gain_n5 gain_n4 gain_n3 gain_n2 gain_n1 gain_n0 0
+ cdac_array
vtop_p top_source_p 0 pwl(0 {vcm} 110n {vcm} 110.1n {vcm+step})
rtop_p top_source_p top_p 1e9
vtop_n top_source_n 0 pwl(0 {vcm} 110n {vcm} 110.1n {vcm+step})
rtop_n top_source_n top_n 1e9

* bottom plates through 50 ohm, bit k stepping at 10 ns + k 10 ns
vbottom_p0 bottom_source_p0 0 pwl(0 {vcm} 10n {vcm} 10.1n {vcm+step})
rbottom_p0 bottom_source_p0 bottom_p0 50
vbottom_p1 bottom_source_p1 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm+step})
rbottom_p1 bottom_source_p1 bottom_p1 50
vbottom_p2 bottom_source_p2 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm+step})
rbottom_p2 bottom_source_p2 bottom_p2 50
vbottom_p3 bottom_source_p3 0 pwl(0 {vcm} 40n {vcm} 40.1n {vcm+step})
rbottom_p3 bottom_source_p3 bottom_p3 50
vbottom_p4 bottom_source_p4 0 pwl(0 {vcm} 50n {vcm} 50.1n {vcm+step})
rbottom_p4 bottom_source_p4 bottom_p4 50
vbottom_p5 bottom_source_p5 0 pwl(0 {vcm} 60n {vcm} 60.1n {vcm+step})
rbottom_p5 bottom_source_p5 bottom_p5 50
vbottom_p6 bottom_source_p6 0 pwl(0 {vcm} 70n {vcm} 70.1n {vcm+step})
rbottom_p6 bottom_source_p6 bottom_p6 50
vbottom_p7 bottom_source_p7 0 pwl(0 {vcm} 80n {vcm} 80.1n {vcm+step})
rbottom_p7 bottom_source_p7 bottom_p7 50
vbottom_p8 bottom_source_p8 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm+step})
rbottom_p8 bottom_source_p8 bottom_p8 50
vbottom_n0 bottom_source_n0 0 pwl(0 {vcm} 10n {vcm} 10.1n {vcm+step})
rbottom_n0 bottom_source_n0 bottom_n0 50
vbottom_n1 bottom_source_n1 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm+step})
rbottom_n1 bottom_source_n1 bottom_n1 50
vbottom_n2 bottom_source_n2 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm+step})
rbottom_n2 bottom_source_n2 bottom_n2 50
vbottom_n3 bottom_source_n3 0 pwl(0 {vcm} 40n {vcm} 40.1n {vcm+step})
rbottom_n3 bottom_source_n3 bottom_n3 50
vbottom_n4 bottom_source_n4 0 pwl(0 {vcm} 50n {vcm} 50.1n {vcm+step})
rbottom_n4 bottom_source_n4 bottom_n4 50
vbottom_n5 bottom_source_n5 0 pwl(0 {vcm} 60n {vcm} 60.1n {vcm+step})
rbottom_n5 bottom_source_n5 bottom_n5 50
vbottom_n6 bottom_source_n6 0 pwl(0 {vcm} 70n {vcm} 70.1n {vcm+step})
rbottom_n6 bottom_source_n6 bottom_n6 50
vbottom_n7 bottom_source_n7 0 pwl(0 {vcm} 80n {vcm} 80.1n {vcm+step})
rbottom_n7 bottom_source_n7 bottom_n7 50
vbottom_n8 bottom_source_n8 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm+step})
rbottom_n8 bottom_source_n8 bottom_n8 50

* trim and dummy plates held at vcm
vhold hold_source 0 {vcm}
rhold_dummy_p hold_source dummy_p 50
rhold_dummy_n hold_source dummy_n 50
rhold_offset_p0 hold_source offset_p0 50
rhold_offset_p1 hold_source offset_p1 50
rhold_offset_p2 hold_source offset_p2 50
rhold_offset_p3 hold_source offset_p3 50
rhold_offset_p4 hold_source offset_p4 50
rhold_offset_p5 hold_source offset_p5 50
rhold_offset_n0 hold_source offset_n0 50
rhold_offset_n1 hold_source offset_n1 50
rhold_offset_n2 hold_source offset_n2 50
rhold_offset_n3 hold_source offset_n3 50
rhold_offset_n4 hold_source offset_n4 50
rhold_offset_n5 hold_source offset_n5 50
rhold_gain_p0 hold_source gain_p0 50
rhold_gain_p1 hold_source gain_p1 50
rhold_gain_p2 hold_source gain_p2 50
rhold_gain_p3 hold_source gain_p3 50
rhold_gain_p4 hold_source gain_p4 50
rhold_gain_p5 hold_source gain_p5 50
rhold_gain_n0 hold_source gain_n0 50
rhold_gain_n1 hold_source gain_n1 50
rhold_gain_n2 hold_source gain_n2 50
rhold_gain_n3 hold_source gain_n3 50
rhold_gain_n4 hold_source gain_n4 50
rhold_gain_n5 hold_source gain_n5 50

* one kit unit of each size, for the unit values at the corner
vreference_unit2 reference_source_unit2 0 pwl(0 0 110n 0 110.1n {step})
rreference_unit2 reference_source_unit2 reference_unit2 1
xreference_unit2 reference_unit2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
vreference_unit15 reference_source_unit15 0 pwl(0 0 110n 0 110.1n {step})
rreference_unit15 reference_source_unit15 reference_unit15 1
xreference_unit15 reference_unit15 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1
vreference_unit1 reference_source_unit1 0 pwl(0 0 110n 0 110.1n {step})
rreference_unit1 reference_source_unit1 reference_unit1 1
xreference_unit1 reference_unit1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1

.control
save v(top_p) v(top_n) v(reference_source_unit2) i(vtop_p) i(vtop_n)
+ i(vreference_unit2) i(vreference_unit15) i(vreference_unit1)
+ i(vbottom_p8) i(vbottom_p7) i(vbottom_p6) i(vbottom_p5) i(vbottom_p4)
+ i(vbottom_p3) i(vbottom_p2) i(vbottom_p1) i(vbottom_p0)
+ i(vbottom_n8) i(vbottom_n7) i(vbottom_n6) i(vbottom_n5) i(vbottom_n4)
+ i(vbottom_n3) i(vbottom_n2) i(vbottom_n1) i(vbottom_n0)

* weights, top plates floating
tran 5p 120n 0 20p
let steps_p = vector(9)
let steps_n = vector(9)
let k = 0
while k < 9
  let before = 9.5n + 10n * k
  let after = 18n + 10n * k
  meas tran top_p_before find v(top_p) at=$&before
  meas tran top_p_after find v(top_p) at=$&after
  meas tran top_n_before find v(top_n) at=$&before
  meas tran top_n_after find v(top_n) at=$&after
  let steps_p[k] = top_p_after - top_p_before
  let steps_n[k] = top_n_after - top_n_before
  let k = k + 1
end
let lsb_p = 9 * mean(steps_p) / 511
let lsb_n = 9 * mean(steps_n) / 511
let ideal = vector(9)
let k = 0
while k < 9
  let ideal[k] = 2 ^ k
  let k = k + 1
end
let error_p = steps_p / lsb_p - ideal
let error_n = steps_n / lsb_n - ideal
let largest = vecmax(abs(error_p))
if vecmax(abs(error_n)) > largest
  let largest = vecmax(abs(error_n))
end
let lsb_p_uv = 1e6 * lsb_p
let lsb_n_uv = 1e6 * lsb_n
echo "lsb_p_uv = $&lsb_p_uv"
echo "lsb_n_uv = $&lsb_n_uv"
let k = 8
while k >= 0
  let value = error_p[k]
  echo "weight_error_p$&k = $&value"
  let value = error_n[k]
  echo "weight_error_n$&k = $&value"
  let k = k - 1
end
echo "max_weight_error_lsb = $&largest"

* charges, top plates held
alter rtop_p = 1
alter rtop_n = 1
tran 5p 120n 0 20p
meas tran amplitude find v(reference_source_unit2) at=115n
meas tran charge_unit2 integ i(vreference_unit2) from=109.5n to=118n
meas tran charge_unit15 integ i(vreference_unit15) from=109.5n to=118n
meas tran charge_unit1 integ i(vreference_unit1) from=109.5n to=118n
meas tran charge_top_p integ i(vtop_p) from=109.5n to=118n
meas tran charge_top_n integ i(vtop_n) from=109.5n to=118n
let unit2 = -charge_unit2 / amplitude
let unit15 = -charge_unit15 / amplitude
let unit1 = -charge_unit1 / amplitude
let unit_ff = 1e15 * unit2
echo "unit_ff = $&unit_ff"

* top plates, total and beyond the drawn units
let drawn = 1e15 * (512 * unit2 + 63 * unit15 + 63 * unit1)
let value = -1e15 * charge_top_p / amplitude
echo "top_plate_ff_p = $&value"
let value = value - drawn
echo "top_parasitic_ff_p = $&value"
let value = -1e15 * charge_top_n / amplitude
echo "top_plate_ff_n = $&value"
let value = value - drawn
echo "top_parasitic_ff_n = $&value"
let k = 8
while k >= 0
  let before = 9.5n + 10n * k
  let after = 18n + 10n * k
  meas tran charge_p integ i(vbottom_p$&k) from=$&before to=$&after
  meas tran charge_n integ i(vbottom_n$&k) from=$&before to=$&after
  let value = -1e15 * charge_p / amplitude - 1e15 * 2 ^ k * unit2
  echo "bottom_parasitic_ff_p$&k = $&value"
  let value = -1e15 * charge_n / amplitude - 1e15 * 2 ^ k * unit2
  echo "bottom_parasitic_ff_n$&k = $&value"
  let k = k - 1
end
.endc

.end
