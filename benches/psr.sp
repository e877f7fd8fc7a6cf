High-swing bias generator: supply transconductance into both outputs from 1 Hz to 1 MHz

* supplies
* The ramp powers the generator up to its started state.
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})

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

* 1 V on VDD, output currents in uS
ac dec 20 1 1meg
let sink_us = vecmax(abs(i(vsnk))) * 1e6
let source_us = vecmax(abs(i(vsrc))) * 1e6
echo "sink_us = $&sink_us"
echo "source_us = $&source_us"
.endc
.end
