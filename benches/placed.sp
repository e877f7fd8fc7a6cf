Placed pairs: each cell of a pair fed apart, copy error of every mirror and the match of two decaps

* supplies
Vdd vdd 0 {vdd}

* The first cell of each pair runs on 10 uA and the second on 20 uA, so a short
* between the two cells shows as a copy error. A copy's drain follows its diode's
* drain through an E source, as in the arrays bench.

* keep_difftap11: mirror_p_1_1, then mirror_n_1_1
I1a r1a 0 10u
I1b vdd r1b 20u
X1 r1a b1a r1a r1a vdd vdd r1b b1b r1b r1b 0 0 keep_difftap11
E1a e1a 0 r1a 0 1
V1a b1a e1a 0
E1b e1b 0 r1b 0 1
V1b e1b b1b 0

* keep_difftap3: mirror_n_1_1_bare, then mirror_n_1_1, bodies joined
I2a vdd r2a 10u
I2b vdd r2b 20u
X2 r2a b2a r2a r2a 0 0 r2b b2b r2b r2b 0 keep_difftap3
E2a e2a 0 r2a 0 1
V2a e2a b2a 0
E2b e2b 0 r2b 0 1
V2b e2b b2b 0

* keep_difftap9: mirror_n_1_1_dnw, then row_n_f2_l0p5 as a diode
I3a vdd r3a 10u
I3b vdd r3b 20u
X3 r3a b3a r3a r3a 0 0 vdd r3b r3b 0 0 keep_difftap9
E3a e3a 0 r3a 0 1
V3a e3a b3a 0

* keep_psd: two mirror_n_1_1, bodies joined
I4a vdd r4a 10u
I4b vdd r4b 20u
X4 r4a b4a r4a r4a 0 0 r4b b4b r4b r4b 0 keep_psd
E4a e4a 0 r4a 0 1
V4a e4a b4a 0
E4b e4b 0 r4b 0 1
V4b e4b b4b 0

* keep_m1: row_n_f2_l0p5 as a diode, then mirror_n_1_1, bodies joined
I5a vdd r5a 10u
I5b vdd r5b 20u
X5 r5a r5a 0 0 r5b b5b r5b r5b 0 keep_m1
E5b e5b 0 r5b 0 1
V5b e5b b5b 0

* keep_nwell: two mirror_p_1_1
I6a r6a 0 10u
I6b r6b 0 20u
X6 r6a b6a r6a r6a vdd vdd r6b b6b r6b r6b vdd vdd keep_nwell
E6a e6a 0 r6a 0 1
V6a b6a e6a 0
E6b e6b 0 r6b 0 1
V6b b6b e6b 0

* keep_nwell7: stack_p_unit with both gates on its drain, then mirror_n_1_1_dnw
I7a r7a 0 10u
I7b vdd r7b 20u
X7 r7a r7a m7a r7a vdd vdd r7b b7b r7b r7b 0 0 vdd keep_nwell7
E7b e7b 0 r7b 0 1
V7b e7b b7b 0

* keep_dnwell: two mirror_n_1_1_dnw
I8a vdd r8a 10u
I8b vdd r8b 20u
X8 r8a b8a r8a r8a 0 0 vdd r8b b8b r8b r8b 0 0 vdd keep_dnwell
E8a e8a 0 r8a 0 1
V8a e8a b8a 0
E8b e8b 0 r8b 0 1
V8b e8b b8b 0

* keep_mim: two decap_1u, each driven at its top plate with the bottom at ground
V9a t9a 0 dc 0 ac 1
V9b t9b 0 dc 0 ac 1
X9 t9a 0 t9b 0 keep_mim

.control
op
let err = 100 * abs(i(v1a) / 10u - 1)
echo "keep_difftap11 mirror_p_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v1b) / 20u - 1)
echo "keep_difftap11 mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v2a) / 10u - 1)
echo "keep_difftap3 mirror_n_1_1_bare M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v2b) / 20u - 1)
echo "keep_difftap3 mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v3a) / 10u - 1)
echo "keep_difftap9 mirror_n_1_1_dnw M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v4a) / 10u - 1)
echo "keep_psd first mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v4b) / 20u - 1)
echo "keep_psd second mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v5b) / 20u - 1)
echo "keep_m1 mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6a) / 10u - 1)
echo "keep_nwell first mirror_p_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6b) / 20u - 1)
echo "keep_nwell second mirror_p_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v7b) / 20u - 1)
echo "keep_nwell7 mirror_n_1_1_dnw M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v8a) / 10u - 1)
echo "keep_dnwell first mirror_n_1_1_dnw M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v8b) / 20u - 1)
echo "keep_dnwell second mirror_n_1_1_dnw M2"
echo "copy_err_pct = $&err"

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let first = -imag(i(v9a)) / w
let second = -imag(i(v9b)) / w
let dev = 100 * abs(first / second - 1)
echo "keep_mim"
echo "cap_match_pct = $&dev"
.endc
.end
