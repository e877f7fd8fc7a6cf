Interdigitated pairs as 1:1 mirrors: copy error with equal drain voltages

* supplies
Vdd vdd 0 {vdd}

* nfet pairs: A is the diode on 10 uA, and B's drain follows A's drain through E
I1 vdd a1 10u
X1 a1 b1 a1 a1 0 0 pair_n_f2_l0p5
E1 e1 0 a1 0 1
V1 e1 b1 0

I2 vdd a2 10u
X2 a2 b2 a2 a2 0 0 pair_n_f2_l4
E2 e2 0 a2 0 1
V2 e2 b2 0

I3 vdd a3 10u
X3 a3 b3 a3 a3 0 0 pair_n_f4_l0p5
E3 e3 0 a3 0 1
V3 e3 b3 0

I4 vdd a4 10u
X4 a4 b4 a4 a4 0 0 pair_n_f4_l4
E4 e4 0 a4 0 1
V4 e4 b4 0

I5 vdd a5 10u
X5 a5 b5 a5 a5 0 0 pair_n_f4_l0p5_abab
E5 e5 0 a5 0 1
V5 e5 b5 0

I11 vdd a11 10u
X11 a11 b11 a11 a11 0 0 pair_n_f2_l0p15_w0p42
E11 e11 0 a11 0 1
V11 e11 b11 0

* pfet pairs, the same from the supply down
I6 a6 0 10u
X6 a6 b6 a6 a6 vdd vdd pair_p_f2_l0p5
E6 e6 0 a6 0 1
V6 b6 e6 0

I7 a7 0 10u
X7 a7 b7 a7 a7 vdd vdd pair_p_f2_l4
E7 e7 0 a7 0 1
V7 b7 e7 0

I8 a8 0 10u
X8 a8 b8 a8 a8 vdd vdd pair_p_f4_l0p5
E8 e8 0 a8 0 1
V8 b8 e8 0

I9 a9 0 10u
X9 a9 b9 a9 a9 vdd vdd pair_p_f4_l4
E9 e9 0 a9 0 1
V9 b9 e9 0

I10 a10 0 10u
X10 a10 b10 a10 a10 vdd vdd pair_p_f4_l4_abab
E10 e10 0 a10 0 1
V10 b10 e10 0

I12 a12 0 10u
X12 a12 b12 a12 a12 vdd vdd pair_p_f2_l0p35_w0p42
E12 e12 0 a12 0 1
V12 b12 e12 0

.control
op
let err = 100 * abs(i(v1) / 10u - 1)
echo "pair_n_f2_l0p5"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v2) / 10u - 1)
echo "pair_n_f2_l4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v3) / 10u - 1)
echo "pair_n_f4_l0p5"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v4) / 10u - 1)
echo "pair_n_f4_l4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v5) / 10u - 1)
echo "pair_n_f4_l0p5_abab"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6) / 10u - 1)
echo "pair_p_f2_l0p5"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v7) / 10u - 1)
echo "pair_p_f2_l4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v8) / 10u - 1)
echo "pair_p_f4_l0p5"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v9) / 10u - 1)
echo "pair_p_f4_l4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10) / 10u - 1)
echo "pair_p_f4_l4_abab"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v11) / 10u - 1)
echo "pair_n_f2_l0p15_w0p42"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v12) / 10u - 1)
echo "pair_p_f2_l0p35_w0p42"
echo "copy_err_pct = $&err"
.endc
.end
