MOS decaps: gate capacitance at 1 MHz at the generator's bias

* supplies
Vdd vdd 0 {vdd}

* nominal values at tt, Cox W L of swing::mos_decap, in F
.csparam cn500 = 41.6232p cp500 = 40.8163p cn20 = 332.986f cp20 = 326.530f
.csparam cn10 = 166.493f cp10 = 163.265f

* gates at the tt bias of the generator's nodes (signoff sim signoff/biasgen.toml core
* --corner tt at 0de6d70): VBN 0.632 V above VSS, VBP 1.151 V below VDD. The same
* offsets from the rail hold at every corner.
V1 g1 0 dc 0.632 ac 1
X1 g1 0 mosdecap_n_w500_l10
V2 g2 vdd dc -1.151 ac 1
X2 g2 vdd mosdecap_p_w500_l10
V3 g3 0 dc 0.632 ac 1
X3 g3 0 mosdecap_n_w20_l2
V4 g4 vdd dc -1.151 ac 1
X4 g4 vdd mosdecap_p_w20_l2
V11 g11 0 dc 0.632 ac 1
X11 g11 0 mosdecap_n_w10_l2
V12 g12 vdd dc -1.151 ac 1
X12 g12 vdd mosdecap_p_w10_l2

* the kit's devices of the same sizes, as the schematic of each cell holds them
V5 g5 0 dc 0.632 ac 1
X5 0 g5 0 0 sky130_fd_pr__nfet_01v8 w=500 l=10 nf=20
V6 g6 vdd dc -1.151 ac 1
X6 vdd g6 vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=10 nf=20
V7 g7 0 dc 0.632 ac 1
X7 0 g7 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4
V8 g8 vdd dc -1.151 ac 1
X8 vdd g8 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4
V13 g13 0 dc 0.632 ac 1
X13 0 g13 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2
V14 g14 vdd dc -1.151 ac 1
X14 vdd g14 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2

* DBN and DBP as the generator's schematic holds them, in ten fingers of 50 um
V9 g9 0 dc 0.632 ac 1
X9 0 g9 0 0 sky130_fd_pr__nfet_01v8 w=500 l=10 nf=10
V10 g10 vdd dc -1.151 ac 1
X10 vdd g10 vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=10 nf=10

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6

let c = -imag(i(v1)) / w
let model = -imag(i(v5)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cn500 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_n_w500_l10"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"
let generator = -imag(i(v9)) / w / 1p
echo "generator_cap_pf = $&generator"

let c = -imag(i(v2)) / w
let model = -imag(i(v6)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cp500 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_p_w500_l10"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"
let generator = -imag(i(v10)) / w / 1p
echo "generator_cap_pf = $&generator"

let c = -imag(i(v3)) / w
let model = -imag(i(v7)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cn20 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_n_w20_l2"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"

let c = -imag(i(v4)) / w
let model = -imag(i(v8)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cp20 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_p_w20_l2"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"

let c = -imag(i(v11)) / w
let model = -imag(i(v13)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cn10 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_n_w10_l2"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"

let c = -imag(i(v12)) / w
let model = -imag(i(v14)) / w
let show = c / 1p
let showmodel = model / 1p
let dev = 100 * abs(c / cp10 - 1)
let frommodel = 100 * (c / model - 1)
echo "mosdecap_p_w10_l2"
echo "mos_cap_pf = $&show"
echo "model_cap_pf = $&showmodel"
echo "mos_cap_dev_pct = $&dev"
echo "over_model_pct = $&frommodel"
.endc
.end
