High-swing bias generator: change of both outputs over VDD from 1.62 V to 1.98 V

* supplies
* VDD rises from 0 V over {rise}, holds, falls to 1.62 V over 0.5 ms and rises
* slowly to 1.98 V over 1 ms. A DC sweep of VDD stalls and can land on the false
* xhigh_po solution, so the sweep is this slow transient from the started state.
.param rise=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {rise} {vdd} {rise + 19u} {vdd} {rise + 519u} 1.62 {rise + 1.519m} 1.98)

* device under test, outputs held at 0.9 V
Xdut vdd 0 isnk isrc biasgen
Vsnk isnk 0 dc 0.9 ac 0
Vsrc isrc 0 dc 0.9 ac 0

* started state
* The multiplier also has a state with no current, and the xhigh_po model gives a
* false solution at large voltages, which Newton steps from rough nodesets reach at
* some corners. Every operating point therefore starts from nodesets taken at the
* end of a power-up transient. A transient that starts VDD from 0 V needs no
* operating point and runs with uic, because on a finger-level netlist the one
* solved before the line ramp reached the xhigh_po overflow, and any ngspice
* error voids a signoff run.
.param ns_rs=0 ns_rm=0 ns_vbn=0 ns_vcn=0 ns_vbp=0 ns_vcp=0 ns_st=0
.nodeset v(xdut.rs)={ns_rs} v(xdut.rm)={ns_rm} v(xdut.vbn)={ns_vbn} v(xdut.vcn)={ns_vcn}
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.vcp)={ns_vcp} v(xdut.st)={ns_st}
.options method=gear

.control
set num_threads=1

* power-up from 0 V, then the operating point from its last point
tran 10n 20u 0 20n uic
let last = length(time) - 1
let rs = v(xdut.rs)[last]
let rm = v(xdut.rm)[last]
let vbn = v(xdut.vbn)[last]
let vcn = v(xdut.vcn)[last]
let vbp = v(xdut.vbp)[last]
let vcp = v(xdut.vcp)[last]
let st = v(xdut.st)[last]
alterparam ns_rs = $&rs
alterparam ns_rm = $&rm
alterparam ns_vbn = $&vbn
alterparam ns_vcn = $&vcn
alterparam ns_vbp = $&vbp
alterparam ns_vcp = $&vcp
alterparam ns_st = $&st
reset
op

* operating point guard
* Only a false or dead solution voids the run. A current that is merely off
* nominal is printed and left to the rows.
if vecmin(v(xdut.rs)) < 0 or vecmax(v(xdut.rs)) > 0.3
  echo "guard: RS outside 0 to 0.3 V, a false solution"
  quit 1
end
if vecmin(v(xdut.vbn)) < 0 or vecmin(v(xdut.vcn)) < 0 or vecmin(v(xdut.vbp)) < 0 or vecmin(v(xdut.vcp)) < 0
  echo "guard: a bias node below VSS, a false solution"
  quit 1
end
if vecmax(v(xdut.vbn) - v(vdd)) > 0 or vecmax(v(xdut.vcn) - v(vdd)) > 0 or vecmax(v(xdut.vbp) - v(vdd)) > 0 or vecmax(v(xdut.vcp) - v(vdd)) > 0
  echo "guard: a bias node above VDD, a false solution"
  quit 1
end
if vecmin(abs(i(vsnk))) < 0.1u or vecmin(abs(i(vsrc))) < 0.1u
  echo "guard: an output under 1 % of nominal, a dead solution"
  quit 1
end

* delivered currents
let isnk_ua = abs(i(vsnk)) * 1e6
let isrc_ua = abs(i(vsrc)) * 1e6
echo "isnk_ua = $&isnk_ua"
echo "isrc_ua = $&isrc_ua"

* the whole supply waveform again from 0 V, saved over its rising part from
* 1.62 V at 919 us to 1.98 V at 1.919 ms
* The ramp's 2 us steps cannot follow a 1 us power-up. Under them the generator
* with the quarter-diode fault stayed off for over 0.9 ms at ss_res_low, where the
* startup bench's 5 ns steps start it in 1.2 us, so this run powers up over
* 400 us, and the injectors start it as in the startup bench's slow start. The
* fall to 1.62 V keeps its 0.5 ms, because a faster fall leaves a displacement
* current in the first points of the ramp.
alterparam rise = 400u
reset
tran 1u 1.919m 919u 2u uic
if vecmin(v(xdut.rs)) < 0 or vecmax(v(xdut.rs)) > 0.3
  echo "guard: RS outside 0 to 0.3 V, a false solution"
  quit 1
end
if vecmin(v(xdut.vbn)) < 0 or vecmin(v(xdut.vcn)) < 0 or vecmin(v(xdut.vbp)) < 0 or vecmin(v(xdut.vcp)) < 0
  echo "guard: a bias node below VSS, a false solution"
  quit 1
end
if vecmax(v(xdut.vbn) - v(vdd)) > 0 or vecmax(v(xdut.vcn) - v(vdd)) > 0 or vecmax(v(xdut.vbp) - v(vdd)) > 0 or vecmax(v(xdut.vcp) - v(vdd)) > 0
  echo "guard: a bias node above VDD, a false solution"
  quit 1
end
if vecmin(abs(i(vsnk))) < 0.1u or vecmin(abs(i(vsrc))) < 0.1u
  echo "guard: an output under 1 % of nominal, a dead solution"
  quit 1
end
let sink = abs(i(vsnk))
let source = abs(i(vsrc))
meas tran sink_1v8 find sink at=1.419m
meas tran source_1v8 find source at=1.419m

* ringing check
* A step-to-step jump over 1 % of the 1.8 V current voids the run, as in the
* startup bench, because the figure would then be the integration's.
let last = length(time) - 1
let sink_jump = vecmax(abs(sink[1,last] - sink[0,last-1])) / sink_1v8
let source_jump = vecmax(abs(source[1,last] - source[0,last-1])) / source_1v8
if sink_jump > 0.01 or source_jump > 0.01
  echo "line: a jump over 1 % between two steps of the ramp, the integration rings"
  quit 1
end

let sink_pct = 100 * (vecmax(sink) - vecmin(sink)) / sink_1v8
let source_pct = 100 * (vecmax(source) - vecmin(source)) / source_1v8
echo "sink_pct = $&sink_pct"
echo "source_pct = $&source_pct"
.endc
.end
