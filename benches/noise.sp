High-swing bias generator: output currents with sixteen inverters toggling on a shared VDD

* supplies
* The generator and the inverters share the node vdd, fed through 2 Ohm. The ramp
* powers them up to the started state and is flattened for the clock run.
.param ramp_from=0
Vdd supply 0 dc {vdd} pwl(0 {ramp_from * vdd} 1u {vdd})
Rshared supply vdd 2

* device under test, outputs held at 0.9 V
Xdut vdd 0 isnk isrc biasgen
Vsnk isnk 0 dc 0.9
Vsrc isrc 0 dc 0.9

* 50 MHz clock
* The edges fall 5 ns into each half period, away from the period boundaries
* where the charge meters are read. The clock stays low during the power-up.
.param clock_delay=1
Vclk clk 0 pulse(0 {vdd} {clock_delay} 100p 100p 9.9n 20n)

* sixteen inverters
Xinv1 clk 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
Xinv2 clk 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
Xinv3 clk 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_2
Xinv4 clk 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_2
Xinv5 clk 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_2
Xinv6 clk 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_2
Xinv7 clk 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_2
Xinv8 clk 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_2
Xinv9 clk 0 0 vdd vdd y9 sky130_fd_sc_hd__inv_2
Xinv10 clk 0 0 vdd vdd y10 sky130_fd_sc_hd__inv_2
Xinv11 clk 0 0 vdd vdd y11 sky130_fd_sc_hd__inv_2
Xinv12 clk 0 0 vdd vdd y12 sky130_fd_sc_hd__inv_2
Xinv13 clk 0 0 vdd vdd y13 sky130_fd_sc_hd__inv_2
Xinv14 clk 0 0 vdd vdd y14 sky130_fd_sc_hd__inv_2
Xinv15 clk 0 0 vdd vdd y15 sky130_fd_sc_hd__inv_2
Xinv16 clk 0 0 vdd vdd y16 sky130_fd_sc_hd__inv_2

* inverter loads
* A fan-out of four inv_2 (4.5 fF each in the kit's Liberty) and about 7 fF of wire.
Cy1 y1 0 25f
Cy2 y2 0 25f
Cy3 y3 0 25f
Cy4 y4 0 25f
Cy5 y5 0 25f
Cy6 y6 0 25f
Cy7 y7 0 25f
Cy8 y8 0 25f
Cy9 y9 0 25f
Cy10 y10 0 25f
Cy11 y11 0 25f
Cy12 y12 0 25f
Cy13 y13 0 25f
Cy14 y14 0 25f
Cy15 y15 0 25f
Cy16 y16 0 25f

* charge meters
* Each output current is integrated on 100 pF from t > 0, and the period averages are
* taken from that charge. Summing the sampled Gear currents afterwards leaves part of
* every edge's displacement spike, more than the figure itself, while the meter
* integrates with the simulator's own method, so the spikes cancel. The 1 TOhm only
* gives the node a DC path.
Bsnk 0 qsnk i = time > 0 ? i(vsnk) : 0
Csnk qsnk 0 100p
Rsnk qsnk 0 1e12
Bsrc 0 qsrc i = time > 0 ? i(vsrc) : 0
Csrc qsrc 0 100p
Rsrc qsrc 0 1e12

* started state
* The multiplier also has a state with no current, and the xhigh_po model gives a
* false solution at large voltages, which Newton steps from rough nodesets reach at
* some corners. The operating point therefore starts from nodesets taken at the
* end of a power-up transient. A transient that starts VDD from 0 V needs no
* operating point and runs with uic, because on a finger-level netlist one solved
* with VDD at 0 V reached the xhigh_po overflow, and any ngspice error voids a
* signoff run.
.param ns_rs=0 ns_rm=0 ns_vbn=0 ns_vcn=0 ns_vbp=0 ns_vcp=0 ns_st=0
.nodeset v(xdut.rs)={ns_rs} v(xdut.rm)={ns_rm} v(xdut.vbn)={ns_vbn} v(xdut.vcn)={ns_vcn}
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.vcp)={ns_vcp} v(xdut.st)={ns_st}

* integration
* At the default reltol the outputs start about 0.002 % off the transient's own
* equilibrium, and that relaxation alone is larger than the figure.
.option method=gear reltol=1e-4

* bench form
* The entry form of [vars] in signoff/biasgen.toml picks benches/forms/short.sp or
* full.sp, which set these lengths.
.csparam powerup_stop={powerup_stop}
.csparam powerup_step={powerup_step}
.csparam noise_step={noise_step}
.csparam noise_first={noise_first}
.csparam noise_more={noise_more}

.control
set num_threads=1
save v(vdd) v(xdut.rs) v(xdut.rm) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp) v(xdut.st) i(vsnk) i(vsrc) v(qsnk) v(qsrc)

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
alterparam ramp_from = 1
alterparam clock_delay = 5n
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
let sink_dc = i(vsnk)
let source_dc = i(vsrc)

* clock run
* A run is settled when the period averages of its last 0.5 us (25 periods) lie
* within 0.01 % of the DC current of each other, a hundredth of the limit. ngspice
* cannot continue a transient, so an unsettled run is repeated, noise_more longer
* each time, at most twice.
foreach retry 0 1 2
  let run_end = noise_first + $retry * noise_more
  tran $&noise_step $&run_end 0 $&noise_step

  * the same guard over the transient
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

  * period averages, 20 ns / noise_step points a period
  linearize v(qsnk) v(qsrc)
  let points = floor(20n / noise_step + 0.5)
  let periods = floor((length(time) - 1) / points)
  let sink_average = vector(periods)
  let source_average = vector(periods)
  let k = 0
  while k < periods
    let sink_average[k] = (v(qsnk)[(k + 1) * points] - v(qsnk)[k * points]) * 100p / 20n
    let source_average[k] = (v(qsrc)[(k + 1) * points] - v(qsrc)[k * points]) * 100p / 20n
    let k = k + 1
  end

  * dead outputs
  * The instantaneous currents cross zero at the edges, so this check reads the
  * period averages.
  if vecmin(abs(sink_average)) < 0.1u or vecmin(abs(source_average)) < 0.1u
    echo "guard: an output under 1 % of nominal, a dead solution"
    quit 1
  end

  * settling
  let sink_change = (sink_average - op1.sink_dc) / op1.sink_dc * 100
  let source_change = (source_average - op1.source_dc) / op1.source_dc * 100
  let sink_drift = vecmax(sink_change[periods - 25, periods - 1]) - vecmin(sink_change[periods - 25, periods - 1])
  let source_drift = vecmax(source_change[periods - 25, periods - 1]) - vecmin(source_change[periods - 25, periods - 1])
  let run_us = (noise_first + $retry * noise_more) * 1e6
  if sink_drift < 0.01 and source_drift < 0.01
    break
  end
end
if sink_drift >= 0.01 or source_drift >= 0.01
  echo "noise: the period averages still drift after $&run_us us, sink $&sink_drift %, source $&source_drift %"
  quit 1
end

* disturbance
let sink_disturb_pct = vecmax(abs(sink_change))
let source_disturb_pct = vecmax(abs(source_change))
echo "clock_periods = $&periods"
echo "sink_disturb_pct = $&sink_disturb_pct"
echo "source_disturb_pct = $&source_disturb_pct"
.endc
.end
