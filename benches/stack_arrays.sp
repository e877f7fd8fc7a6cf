Arrays of cascode stacks as current sinks and sources: copy error and output resistance

* supplies
Vdd vdd 0 {vdd}

* Each array runs at 10 uA a part of its ratio. Stack 1 is the reference: its drain
* takes the current and its mirror gate G follows that drain, and the cascode gate GC
* is held 0.2 V inside it, which leaves the mirror devices about 0.2 V of V_DS. Every
* other drain is held at 0.9 V, and every source net sits on the rail.

* stacks_n_1_1: stack 2 copies stack 1, whose drain D1 is joined to G here
I1 vdd g1 10u
X1 g1 o1 g1 c1 x11 x12 0 0 0 stacks_n_1_1
B1 c1 0 V = v(g1) + 0.2
V1 o1 0 0.9 ac 1

* stacks_n_biasgen: G is the drain of stack 1 inside the cell, D2 takes the four
* stacks on R and D3 the one stack beside the reference on S
I2 vdd g2 10u
X2 g2 o2a o2b c2 x21 x22 x23 x24 x25 x26 0 0 0 stacks_n_biasgen
B2 c2 0 V = v(g2) + 0.2
V2a o2a 0 0.9 ac 0
V2b o2b 0 0.9 ac 1

* stacks_p_biasgen: the same from the supply down, D2 and D3 one stack each
I3 g3 0 10u
X3 g3 o3a o3b c3 x31 x32 x33 vdd vdd stacks_p_biasgen
B3 c3 0 V = v(g3) - 0.2
V3a o3a 0 0.9 ac 0
V3b o3b 0 0.9 ac 1

.control
op
let cur1 = abs(i(v1))
let copy1 = 100 * abs(cur1 / 10u - 1)
let cur2a = abs(i(v2a))
let copy2a = 100 * abs(cur2a / 40u - 1)
let cur2b = abs(i(v2b))
let copy2b = 100 * abs(cur2b / 10u - 1)
let cur3a = abs(i(v3a))
let copy3a = 100 * abs(cur3a / 10u - 1)
let cur3b = abs(i(v3b))
let copy3b = 100 * abs(cur3b / 10u - 1)
ac lin 1 1 1
let rout = 1e-6 / abs(i(v1))
let copy = op1.copy1
let early = rout * 1e6 * op1.cur1
echo "stacks_n_1_1 D2"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v2b))
let copy = op1.copy2b
let early = rout * 1e6 * op1.cur2b
echo "stacks_n_biasgen D3"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v3b))
let copy = op1.copy3b
let early = rout * 1e6 * op1.cur3b
echo "stacks_p_biasgen D3"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
* the other output of each generator set
alter v2a ac = 1
alter v2b ac = 0
alter v3a ac = 1
alter v3b ac = 0
ac lin 1 1 1
let rout = 1e-6 / abs(i(v2a))
let copy = op1.copy2a
let early = rout * 1e6 * op1.cur2a
echo "stacks_n_biasgen D2"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
let rout = 1e-6 / abs(i(v3a))
let copy = op1.copy3a
let early = rout * 1e6 * op1.cur3a
echo "stacks_p_biasgen D2"
echo "copy_err_pct = $&copy"
echo "rout_mohm = $&rout"
echo "early_v = $&early"
.endc
.end
