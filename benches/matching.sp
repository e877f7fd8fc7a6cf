1:1 nfet mirror array under mismatch: copy-to-reference ratio of mirror_n_1_1

* supplies
Vdd vdd 0 {vdd}

* device under test
I1 vdd ref 10u
X1 ref copy ref ref 0 0 mirror_n_1_1

* copy drain held at the diode voltage
Ecopy hold 0 ref 0 1
Vcopy hold copy 0

.control
op
let ratio = 100 * i(vcopy) / 10u
echo "ratio_pct = $&ratio"
.endc
.end
