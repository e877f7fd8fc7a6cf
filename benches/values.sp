Resistor arrays and MiM decaps: resistance at 10 uA and capacitance at 1 MHz

* supplies
Vdd vdd 0 {vdd}

* nominal values at tt, the hand figures of swing::resistor_array and
* swing::mim_decap, in Ohm and F
.csparam r2s = 6094.5 r4s = 12189.0 r4p = 761.81
.csparam c1u = 1.8228p c4u = 7.2912p

* resistor arrays, each carrying the generator's 10 uA from R0 to R1 at ground, the
* body and the dummies at ground
I1 0 r1 10u
X1 r1 0 0 res_xp_2s
I2 0 r2 10u
X2 r2 0 0 res_xp_4s
I3 0 r3 10u
X3 r3 0 0 0 res_xp_4p

* decaps driven at one plate with the other at ground, and at both plates together,
* which leaves only the plates' capacitance to the substrate
V4 t4 0 dc 0 ac 1
X4 t4 0 decap_1u
V5 t5 0 dc 0 ac 1
X5 t5 0 decap_4u
V6 b6 0 dc 0 ac 1
X6 0 b6 decap_4u
V7 p7 0 dc 0 ac 1
X7 p7 p7 decap_4u

.control
op
let r = v(r1) / 10u
let show = r / 1k
let dev = 100 * abs(r / r2s - 1)
echo "res_xp_2s"
echo "res_2s_kohm = $&show"
echo "res_dev_pct = $&dev"
let r = v(r2) / 10u
let show = r / 1k
let dev = 100 * abs(r / r4s - 1)
echo "res_xp_4s"
echo "res_4s_kohm = $&show"
echo "res_dev_pct = $&dev"
let r = v(r3) / 10u
let show = r / 1k
let dev = 100 * abs(r / r4p - 1)
echo "res_xp_4p"
echo "res_4p_kohm = $&show"
echo "res_dev_pct = $&dev"

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c = -imag(i(v4)) / w
let show = c / 1p
let dev = 100 * abs(c / c1u - 1)
echo "decap_1u"
echo "cap_1u_pf = $&show"
echo "cap_dev_pct = $&dev"
let c = -imag(i(v5)) / w
let show = c / 1p
let dev = 100 * abs(c / c4u - 1)
echo "decap_4u"
echo "cap_4u_pf = $&show"
echo "cap_dev_pct = $&dev"

* each plate's capacitance to the substrate, from the three drives of decap_4u
let both = -imag(i(v7)) / w
let top = -imag(i(v5)) / w
let bottom = -imag(i(v6)) / w
let c = (both + top - bottom) / 2 / 1f
echo "cap_4u_top_sub_ff = $&c"
let c = (both + bottom - top) / 2 / 1f
echo "cap_4u_bottom_sub_ff = $&c"
.endc
.end
