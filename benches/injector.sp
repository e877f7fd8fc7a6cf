High-swing bias generator: injector replicas of the startup bench against the schematic's injectors

* supplies
* The ramp powers the generator up to its started state.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* device under test, outputs held at 0.9 V
Xdut vdd 0 isnk isrc biasgen
Vsnk isnk 0 dc 0.9
Vsrc isrc 0 dc 0.9

* injector replicas, as in the startup bench
Est st_copy 0 xdut.st 0 1
Ebp vbp_copy 0 xdut.vbp 0 1
Ecp vcp_copy 0 xdut.vcp 0 1
Vkick3 vbp_copy kick3 0
Vkick4 vcp_copy kick4 0
XMS3R kick3 st_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4R kick4 st_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* started state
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

* channel currents of replica and device, in pA
* The startup bench reads the replicas' drain terminals, which also carry the
* drain junction's leakage and ngspice's gmin, so those are printed beside.
let replica_ms3_pa = abs(@m.xms3r.msky130_fd_pr__nfet_01v8[id]) * 1e12
let replica_ms4_pa = abs(@m.xms4r.msky130_fd_pr__nfet_01v8[id]) * 1e12
let device_ms3_pa = abs(@m.xdut.xms3.msky130_fd_pr__nfet_01v8[id]) * 1e12
let device_ms4_pa = abs(@m.xdut.xms4.msky130_fd_pr__nfet_01v8[id]) * 1e12
let terminal_ms3_pa = abs(i(vkick3)) * 1e12
let terminal_ms4_pa = abs(i(vkick4)) * 1e12
let st_mv = v(xdut.st) * 1e3
echo "st_mv = $&st_mv"
echo "replica_ms3_pa = $&replica_ms3_pa"
echo "device_ms3_pa = $&device_ms3_pa"
echo "replica_ms4_pa = $&replica_ms4_pa"
echo "device_ms4_pa = $&device_ms4_pa"
echo "terminal_ms3_pa = $&terminal_ms3_pa"
echo "terminal_ms4_pa = $&terminal_ms4_pa"
.endc
.end
