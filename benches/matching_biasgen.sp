The generator's n mirror devices without cascodes under mismatch: copy-to-reference ratio of mirror_n_biasgen

* supplies
Vdd vdd 0 {vdd}

* device under test: M1 (MN1) is the diode on 10 uA, and M4 (MNO) copies it with its
* drain held at the diode voltage, as M2, M3, M5 and M6 on R are
I1 vdd ref 10u
X1 ref d2 d3 copy d5 d6 ref 0 0 0 mirror_n_biasgen
Ecopy hold 0 ref 0 1
Vcopy hold copy 0
Vd2 hold d2 0
Vd3 hold d3 0
Vd5 hold d5 0
Vd6 hold d6 0

.control
op
let ratio = 100 * i(vcopy) / 10u
echo "ratio_pct = $&ratio"
.endc
.end
