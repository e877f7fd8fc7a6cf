High-swing bias generator: start-up after a 1 us supply ramp, and the injector current once settled

* supplies
* 1 us ramp from 0 V, and 1 ms for the slow start
.param ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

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

* injector replicas
* Extraction renumbers the devices, so the current of MS3 and MS4 is read from
* replicas of the schematic's size, driven by copies of ST, VBP and VCP.
Est st_copy 0 xdut.st 0 1
Ebp vbp_copy 0 xdut.vbp 0 1
Ecp vcp_copy 0 xdut.vcp 0 1
Vkick3 vbp_copy kick3 0
Vkick4 vcp_copy kick4 0
XMS3R kick3 st_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4R kick4 st_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bench form
* The entry form of [vars] in signoff/biasgen.toml picks benches/forms/short.sp or
* full.sp, which set these lengths.
.csparam startup_window={startup_window}
.csparam startup_step={startup_step}

.control
set num_threads=1

* power-up from 0 V over the form's window, then the final operating point from its
* last point
tran 5n $&startup_window 0 $&startup_step uic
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
let kick_na = (abs(i(vkick3)) + abs(i(vkick4))) * 1e9
echo "kick_na = $&kick_na"
set sink_final = "$&isnk_ua"
set source_final = "$&isrc_ua"

* settling of the power-up
* The window's end, 1 us less than startup_window after the ramp, lies past the
* row's 10 us in both forms. An output that is still outside 10 % there reads that
* time, which fails the row, and a note says so.
setplot tran1
let sink = abs(i(vsnk)) * 1e6
let source = abs(i(vsrc)) * 1e6
let sink_off = abs(sink - $sink_final) / $sink_final
let source_off = abs(source - $source_final) / $source_final
let last = length(time) - 1
let window_us = (startup_window - 1u) * 1e6
if sink_off[last] < 0.1
  meas tran sink_enter when sink_off=0.1 cross=last
  let sink_t90_us = max(sink_enter - 1u, 0) * 1e6
else
  echo "startup: the sink is outside 10 % of its final value at the end of the window"
  let sink_t90_us = window_us
end
if source_off[last] < 0.1
  meas tran source_enter when source_off=0.1 cross=last
  let source_t90_us = max(source_enter - 1u, 0) * 1e6
else
  echo "startup: the source is outside 10 % of its final value at the end of the window"
  let source_t90_us = window_us
end
echo "sink_t90_us = $&sink_t90_us"
echo "source_t90_us = $&source_t90_us"

* ringing check over the last microsecond
* Trapezoidal integration rang here in the review, so a step-to-step jump over 1 %
* of the final value voids the run.
let late = time gt (startup_window - 1u)
let sink_jump = vecmax(abs(sink[1,last] - sink[0,last-1]) * late[1,last]) / $sink_final
let source_jump = vecmax(abs(source[1,last] - source[0,last-1]) * late[1,last]) / $source_final
if sink_jump > 0.01 or source_jump > 0.01
  echo "startup: a jump over 1 % in the last microsecond, the integration rings"
  quit 1
end

* slow start
* During a 1 us ramp the junctions on the gate nodes start the multiplier without
* help, so a 1 ms ramp shows that the injectors start it. Its currents 0.2 ms after
* the ramp are printed, and no row judges them.
alterparam ramp = 1m
alterparam ns_rs = 0
alterparam ns_rm = 0
alterparam ns_vbn = 0
alterparam ns_vcn = 0
alterparam ns_vbp = 0
alterparam ns_vcp = 0
alterparam ns_st = 0
reset
tran 1u 1.2m 0 2u uic
let last = length(time) - 1
let slow_isnk_ua = abs(i(vsnk)[last]) * 1e6
let slow_isrc_ua = abs(i(vsrc)[last]) * 1e6
echo "slow_isnk_ua = $&slow_isnk_ua"
echo "slow_isrc_ua = $&slow_isrc_ua"
.endc
.end
