Common-centroid mirror arrays: copy error of every device against the reference M1

* supplies
Vdd vdd 0 {vdd}

* nfet arrays: M1 is the diode on 10 uA a ratio part, and every copy's drain follows
* the diode's drain through an E source
I1 vdd r1 10u
X1 r1 b1 r1 r1 0 0 mirror_n_1_1
E1b e1b 0 r1 0 1
V1b e1b b1 0

I2 vdd r2 10u
X2 r2 b2 r2 r2 0 0 mirror_n_1_4
E2b e2b 0 r2 0 1
V2b e2b b2 0

I3 vdd r3 10u
X3 r3 b3 c3 d3 r3 r3 r3 r3 0 0 mirror_n_1_1_4_1
E3b e3b 0 r3 0 1
V3b e3b b3 0
E3c e3c 0 r3 0 1
V3c e3c c3 0
E3d e3d 0 r3 0 1
V3d e3d d3 0

I7 vdd r7 10u
X7 r7 b7 r7 r7 0 0 vdd mirror_n_1_1_dnw
E7b e7b 0 r7 0 1
V7b e7b b7 0

I8 vdd r8 10u
X8 r8 b8 r8 r8 0 0 mirror_n_1_1_bare
E8b e8b 0 r8 0 1
V8b e8b b8 0

* pfet arrays, the same from the supply down
I4 r4 0 10u
X4 r4 b4 r4 r4 vdd vdd mirror_p_1_1
E4b e4b 0 r4 0 1
V4b b4 e4b 0

I5 r5 0 10u
X5 r5 b5 r5 r5 vdd vdd mirror_p_1_4
E5b e5b 0 r5 0 1
V5b b5 e5b 0

I6 r6 0 10u
X6 r6 b6 c6 d6 r6 r6 r6 r6 vdd vdd mirror_p_1_1_4_1
E6b e6b 0 r6 0 1
V6b b6 e6b 0
E6c e6c 0 r6 0 1
V6c c6 e6c 0
E6d e6d 0 r6 0 1
V6d d6 e6d 0

* two source nets: the p array with one gate bus, M2 on R
I9 r9 0 10u
X9 r9 b9 r9 vdd vdd vdd mirror_p_1_1_split
E9b e9b 0 r9 0 1
V9b b9 e9b 0

* the generator's n mirror devices without cascodes, M2, M3, M5 and M6 on R
I10 vdd r10 10u
X10 r10 b10 c10 d10 e10 f10 r10 0 0 0 mirror_n_biasgen
E10b e10b 0 r10 0 1
V10b e10b b10 0
E10c e10c 0 r10 0 1
V10c e10c c10 0
E10d e10d 0 r10 0 1
V10d e10d d10 0
E10e e10e 0 r10 0 1
V10e e10e e10 0
E10f e10f 0 r10 0 1
V10f e10f f10 0

.control
op
let err = 100 * abs(i(v1b) / 10u - 1)
echo "mirror_n_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v2b) / 40u - 1)
echo "mirror_n_1_4 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v3b) / 10u - 1)
echo "mirror_n_1_1_4_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v3c) / 40u - 1)
echo "mirror_n_1_1_4_1 M3"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v3d) / 10u - 1)
echo "mirror_n_1_1_4_1 M4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v7b) / 10u - 1)
echo "mirror_n_1_1_dnw M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v8b) / 10u - 1)
echo "mirror_n_1_1_bare M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v4b) / 10u - 1)
echo "mirror_p_1_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v5b) / 40u - 1)
echo "mirror_p_1_4 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6b) / 10u - 1)
echo "mirror_p_1_1_4_1 M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6c) / 40u - 1)
echo "mirror_p_1_1_4_1 M3"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v6d) / 10u - 1)
echo "mirror_p_1_1_4_1 M4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v9b) / 10u - 1)
echo "mirror_p_1_1_split M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10b) / 10u - 1)
echo "mirror_n_biasgen M2"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10c) / 10u - 1)
echo "mirror_n_biasgen M3"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10d) / 10u - 1)
echo "mirror_n_biasgen M4"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10e) / 10u - 1)
echo "mirror_n_biasgen M5"
echo "copy_err_pct = $&err"
let err = 100 * abs(i(v10f) / 10u - 1)
echo "mirror_n_biasgen M6"
echo "copy_err_pct = $&err"
.endc
.end
