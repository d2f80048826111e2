* crfa14_1 truth table from the schematic, 5 fF on SUM and COUT

.param vdd = 1.2
.temp 25
.lib cornerMOSlv.lib mos_tt

* study/adder/truth.py turns the M lines of this CDL into X lines, because the kit's MOS models
* are subcircuits
.include cells/crfa14_1/crfa14_1.cdl

* The vectors (4A + 2B + CIN) last 2 ns each with 50 ps ramps. The walk enters every vector from
* every other one, because the levels of the pass nodes depend on the vector before.
* 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6
* 4 7 5 6 5 7 6 7 0

vdd vdd 0 {vdd}
va a 0 pwl(0 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0
+ 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0
+ 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0 42n 0 42.05n {vdd} 44n {vdd} 44.05n 0
+ 46n 0 46.05n {vdd} 48n {vdd} 48.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0
+ 58n 0 58.05n {vdd} 60n {vdd} 60.05n 0 62n 0 62.05n {vdd} 64n {vdd} 64.05n 0
+ 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0
+ 74n 0 74.05n {vdd} 76n {vdd} 76.05n 0 78n 0 78.05n {vdd} 80n {vdd} 80.05n 0
+ 82n 0 82.05n {vdd} 84n {vdd} 84.05n 0 86n 0 86.05n {vdd} 112n {vdd} 112.05n 0)
vb b 0 pwl(0 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0
+ 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0
+ 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd} 36n {vdd} 36.05n 0
+ 46n 0 46.05n {vdd} 48n {vdd} 48.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0
+ 60n 0 60.05n {vdd} 62n {vdd} 62.05n 0 64n 0 64.05n {vdd} 74n {vdd} 74.05n 0
+ 76n 0 76.05n {vdd} 78n {vdd} 78.05n 0 80n 0 80.05n {vdd} 88n {vdd} 88.05n 0
+ 94n 0 94.05n {vdd} 96n {vdd} 96.05n 0 98n 0 98.05n {vdd} 100n {vdd} 100.05n 0
+ 102n 0 102.05n {vdd} 104n {vdd} 104.05n 0 106n 0 106.05n {vdd} 112n {vdd} 112.05n 0)
vcin cin 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0
+ 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0 26n 0 26.05n {vdd} 30n {vdd} 30.05n 0
+ 32n 0 32.05n {vdd} 38n {vdd} 38.05n 0 40n 0 40.05n {vdd} 46n {vdd} 46.05n 0
+ 48n 0 48.05n {vdd} 52n {vdd} 52.05n 0 54n 0 54.05n {vdd} 56n {vdd} 56.05n 0
+ 62n 0 62.05n {vdd} 64n {vdd} 64.05n 0 70n 0 70.05n {vdd} 74n {vdd} 74.05n 0
+ 76n 0 76.05n {vdd} 82n {vdd} 82.05n 0 84n 0 84.05n {vdd} 88n {vdd} 88.05n 0
+ 90n 0 90.05n {vdd} 92n {vdd} 92.05n 0 98n 0 98.05n {vdd} 102n {vdd} 102.05n 0
+ 104n 0 104.05n {vdd} 108n {vdd} 108.05n 0 110n 0 110.05n {vdd} 112n {vdd} 112.05n 0)

xdut a b cin sum cout vdd 0 crfa14_1
csum sum 0 5f
ccout cout 0 5f

* levels at the end of each vector
.control
set num_threads = 1
tran 10p 114n
let rail = v(vdd)[0]
let steps = 57
echo "steps = $&steps"
let step = 0
while step lt steps
  let at = 2n * step + 1.98n
  meas tran in_a find v(a) at=$&at
  meas tran in_b find v(b) at=$&at
  meas tran in_cin find v(cin) at=$&at
  meas tran out_sum find v(sum) at=$&at
  meas tran out_cout find v(cout) at=$&at
  meas tran node_h find v(xdut.h) at=$&at
  let bit_a = in_a gt rail / 2
  let bit_b = in_b gt rail / 2
  let bit_cin = in_cin gt rail / 2
  let ok_sum = abs(out_sum - rail * ((bit_a ne bit_b) ne bit_cin)) le 0.1 * rail
  let ok_cout = abs(out_cout - rail * ((bit_a & bit_b) | (bit_cin & (bit_a ne bit_b)))) le 0.1 * rail
  echo "a_$&step = $&in_a"
  echo "b_$&step = $&in_b"
  echo "cin_$&step = $&in_cin"
  echo "sum_$&step = $&out_sum"
  echo "ok_sum_$&step = $&ok_sum"
  echo "cout_$&step = $&out_cout"
  echo "ok_cout_$&step = $&ok_cout"
  echo "h_$&step = $&node_h"
  let step = step + 1
end
.endc
.end
