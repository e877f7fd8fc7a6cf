Cascode stacks as current sinks and sources: copy error and output resistance

* supplies
Vdd vdd 0 {vdd}

* Each stack runs at the unit's current density (10 uA a unit). A second instance
* is the wide-swing diode: its mirror gate on its cascode drain, the cascode gate
* 0.2 V inside it, which leaves the mirror device about 0.2 V of V_DS.
* stack_n_unit
I1 vdd r1 10u
XR1 r1 c1 mr1 r1 0 0 stack_n_unit
B1 c1 0 V = v(r1) + 0.2
XO1 o1 c1 mo1 r1 0 0 stack_n_unit
V1 o1 0 0.9 ac 1

* stack_n_quarter
I2 vdd r2 2.5u
XR2 r2 c2 mr2 r2 0 0 stack_n_quarter
B2 c2 0 V = v(r2) + 0.2
XO2 o2 c2 mo2 r2 0 0 stack_n_quarter
V2 o2 0 0.9 ac 1

* stack_p_unit
I3 r3 0 10u
XR3 r3 c3 mr3 r3 vdd vdd stack_p_unit
B3 c3 0 V = v(r3) - 0.2
XO3 o3 c3 mo3 r3 vdd vdd stack_p_unit
V3 o3 0 0.9 ac 1

* stack_p_quarter
I4 r4 0 2.5u
XR4 r4 c4 mr4 r4 vdd vdd stack_p_quarter
B4 c4 0 V = v(r4) - 0.2
XO4 o4 c4 mo4 r4 vdd vdd stack_p_quarter
V4 o4 0 0.9 ac 1

.control
op
let iout1 = abs(i(v1))
let copy1 = 100 * abs(iout1 / 10u - 1)
let iout2 = abs(i(v2))
let copy2 = 100 * abs(iout2 / 2.5u - 1)
let iout3 = abs(i(v3))
let copy3 = 100 * abs(iout3 / 10u - 1)
let iout4 = abs(i(v4))
let copy4 = 100 * abs(iout4 / 2.5u - 1)
ac lin 1 1 1
let rout = 1e-6 / abs(i(v1))
let early = rout * 1e6 * op1.iout1
let copy = op1.copy1
echo "stack_n_unit"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v2))
let early = rout * 1e6 * op1.iout2
let copy = op1.copy2
echo "stack_n_quarter"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v3))
let early = rout * 1e6 * op1.iout3
let copy = op1.copy3
echo "stack_p_unit"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v4))
let early = rout * 1e6 * op1.iout4
let copy = op1.copy4
echo "stack_p_quarter"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
.endc
.end
