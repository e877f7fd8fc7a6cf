High-swing bias generator: change of both outputs over VDD from 1.62 V to 1.98 V

* supplies
* VDD rises from 0 V over 1 us, holds until 20 us, falls to 1.62 V over line_fall
* and rises slowly to 1.98 V over line_ramp. A DC sweep of VDD stalls and can land
* on the false xhigh_po solution, so the sweep is this slow transient from the
* started state. The line run starts at VDD, with no rise.
.param ramp_from=0
Vdd vdd 0 dc {vdd} pwl(0 {ramp_from * vdd} 1u {vdd} 20u {vdd} {20u + line_fall} 1.62
+ {20u + line_fall + line_ramp} 1.98)

* device under test, outputs held at 0.9 V
Xdut vdd 0 isnk isrc biasgen
Vsnk isnk 0 dc 0.9 ac 0
Vsrc isrc 0 dc 0.9 ac 0

* started state
* The multiplier also has a state with no current, and the xhigh_po model gives a
* false solution at large voltages, which Newton steps from rough nodesets reach at
* some corners. Every operating point therefore starts from nodesets taken at the
* end of a power-up transient. A transient that starts VDD from 0 V needs no
* operating point and runs with uic, because on a finger-level netlist one solved
* with VDD at 0 V reached the xhigh_po overflow, and any ngspice error voids a
* signoff run.
.param ns_rs=0 ns_rm=0 ns_vbn=0 ns_vcn=0 ns_vbp=0 ns_vcp=0 ns_st=0
.nodeset v(xdut.rs)={ns_rs} v(xdut.rm)={ns_rm} v(xdut.vbn)={ns_vbn} v(xdut.vcn)={ns_vcn}
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.vcp)={ns_vcp} v(xdut.st)={ns_st}
.options method=gear

* bench form
* The entry form of [vars] in signoff/biasgen.toml picks benches/forms/short.sp or
* full.sp, which set these lengths.
.csparam powerup_stop={powerup_stop}
.csparam powerup_step={powerup_step}
.csparam line_fall={line_fall}
.csparam line_ramp={line_ramp}

.control
set num_threads=1

* power-up from 0 V, then the operating point from its last point
tran 10n $&powerup_stop 0 $&powerup_step uic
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

* the supply waveform again from the started state, saved over its rising part
* The run's operating point is the op above, solved again at VDD from the same
* nodesets. A run that powered up from 0 V again, under the ramp's 2 us steps, at
* times left the started state for the xhigh_po model's false solution on the
* finger-level netlist (ss_cold_low or ff_res_high, as the step sequence fell).
* The fall to 1.62 V is slow, because a fast fall leaves a displacement current
* in the first points of the ramp.
alterparam ramp_from = 1
reset
let ramp_start = 20u + line_fall
let ramp_stop = ramp_start + line_ramp
let ramp_middle = ramp_start + line_ramp / 2
set ramp_middle = "$&ramp_middle"
tran 1u $&ramp_stop $&ramp_start 2u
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
meas tran sink_1v8 find sink at=$ramp_middle
meas tran source_1v8 find source at=$ramp_middle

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
