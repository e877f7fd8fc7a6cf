High-swing bias generator: copy-to-reference ratio of mirror_n and mirror_p alone

* supplies
* The ramp powers the generator up to its started state.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* generator that sets the current
* Each mirror is fed the current that biasgen delivers at this corner, and its
* other ports are held at the generator's own node voltages.
Xgen vdd 0 gsnk gsrc biasgen
Vgsnk gsnk 0 0.9
Vgsrc gsrc 0 0.9

* mirror_n: delivered current into the reference and the bias diode
Xn vbn vcn vbp_n vcp_n rs_n isnk 0 mirror_n
Fref_n vbn vdd Vgsnk 1
Fbias_n vcn vdd Vgsnk 1
Evbp_n vbp_n 0 xgen.vbp 0 1
Evcp_n vcp_n 0 xgen.vcp 0 1
Ers_n rs_n 0 xgen.rs 0 1
Vsnk isnk 0 0.9

* mirror_p: delivered current out of the reference and the bias diode
Xp vbp vcp vbn_p vcn_p isrc vdd mirror_p
Fref_p vbp 0 Vgsrc 1
Fbias_p vcp 0 Vgsrc 1
Evbn_p vbn_p 0 xgen.vbn 0 1
Evcn_p vcn_p 0 xgen.vcn 0 1
Vsrc isrc 0 0.9

* started state of the generator
* The multiplier also has a state with no current, and the xhigh_po model gives a
* false solution at large voltages, which Newton steps from rough nodesets reach at
* some corners. The operating point therefore starts from nodesets taken at the
* end of a power-up transient. A transient that starts VDD from 0 V needs no
* operating point and runs with uic, because on a finger-level netlist one solved
* with VDD at 0 V reached the xhigh_po overflow, and any ngspice error voids a
* signoff run.
.param ns_rs=0 ns_rm=0 ns_vbn=0 ns_vcn=0 ns_vbp=0 ns_vcp=0 ns_st=0
.nodeset v(xgen.rs)={ns_rs} v(xgen.rm)={ns_rm} v(xgen.vbn)={ns_vbn} v(xgen.vcn)={ns_vcn}
.nodeset v(xgen.vbp)={ns_vbp} v(xgen.vcp)={ns_vcp} v(xgen.st)={ns_st}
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
let rs = v(xgen.rs)[last]
let rm = v(xgen.rm)[last]
let vbn = v(xgen.vbn)[last]
let vcn = v(xgen.vcn)[last]
let vbp = v(xgen.vbp)[last]
let vcp = v(xgen.vcp)[last]
let st = v(xgen.st)[last]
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
* Only a false or dead solution of the generator voids the run.
if v(xgen.rs) < 0 or v(xgen.rs) > 0.3
  echo "guard: RS outside 0 to 0.3 V, a false solution"
  quit 1
end
if v(xgen.vbn) < 0 or v(xgen.vcn) < 0 or v(xgen.vbp) < 0 or v(xgen.vcp) < 0
  echo "guard: a bias node below VSS, a false solution"
  quit 1
end
if v(xgen.vbn) > v(vdd) or v(xgen.vcn) > v(vdd) or v(xgen.vbp) > v(vdd) or v(xgen.vcp) > v(vdd)
  echo "guard: a bias node above VDD, a false solution"
  quit 1
end
if abs(i(vgsnk)) < 0.1u or abs(i(vgsrc)) < 0.1u
  echo "guard: an output under 1 % of nominal, a dead solution"
  quit 1
end

* delivered currents
let isnk_ua = abs(i(vgsnk)) * 1e6
let isrc_ua = abs(i(vgsrc)) * 1e6
echo "isnk_ua = $&isnk_ua"
echo "isrc_ua = $&isrc_ua"

* copy over reference
let sink_ratio_pct = 100 * abs(i(vsnk)) / abs(i(vgsnk))
let source_ratio_pct = 100 * abs(i(vsrc)) / abs(i(vgsrc))
echo "sink_ratio_pct = $&sink_ratio_pct"
echo "source_ratio_pct = $&source_ratio_pct"
.endc
.end
