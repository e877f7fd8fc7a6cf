Output resistance of stack_n_unit: the stacks bench's AC reading against a DC slope

* Run from the project's root after make, with PDK_ROOT in the environment:
*   ngspice -b -D ngbehavior=hsa benches/studies/stack_rout_check.sp
* Tight tolerances, because the DC slope is a difference of two nearly equal currents.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/stack_n_unit.spice
.option reltol=1e-9 abstol=1e-16 vntol=1e-12

* supplies
Vdd vdd 0 1.8

* diode twin and output, biased as in the stacks bench
I1 vdd r1 10u
XR1 r1 c1 mr1 r1 0 0 stack_n_unit
B1 c1 0 V = v(r1) + 0.2
XO1 o1 c1 mo1 r1 0 0 stack_n_unit
V1 o1 0 0.9 ac 1

.control
set num_threads=1
ac lin 1 1 1
let rout_ac_mohm = 1e-6 / abs(i(v1))
print rout_ac_mohm
dc v1 0.89 0.91 0.02
let rout_dc_mohm = 0.02e-6 / abs(i(v1)[1] - i(v1)[0])
print rout_dc_mohm
.endc
.end
