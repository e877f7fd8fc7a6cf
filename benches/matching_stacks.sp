The generator's n set of cascode stacks under mismatch: copy-to-reference ratio of stacks_n_biasgen

* supplies
Vdd vdd 0 {vdd}

* device under test: stack 1 (MN1 under MN1C) takes 10 uA into G, the cascode gate
* sits 0.2 V inside it, and the MNO stack's drain D3 is held at 0.9 V
I1 vdd g 10u
X1 g crossing copy gc x1 x2 x3 x4 x5 x6 0 0 0 stacks_n_biasgen
Bgc gc 0 V = v(g) + 0.2
Vcrossing crossing 0 0.9
Vcopy copy 0 0.9

.control
op
let ratio = 100 * abs(i(vcopy)) / 10u
echo "ratio_pct = $&ratio"
.endc
.end
