Three bias styles side by side: stacked cascode, source-follower level shift and the high-swing generator

* stacked cascode
* The cascode gate comes from a cascode-size diode on the unit diode, so the mirror
* device runs at V_T + V_ov. NREF takes the n side's reference current, PREF gives
* the p side's.
.subckt stacked VDD VSS NREF PREF ISNK ISRC
XN6 NREF NREF BN VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XN5 BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XNO NO BN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XNOC ISNK NREF NO VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XP6 PREF PREF BP VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XP5 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XPO PO BP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XPOC ISRC PREF PO VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends stacked

* source-follower level shift
* A quarter diode on the unit diode, shifted down by a unit follower with a unit
* current sink, so the mirror device runs near V_ov while the reference diode stays
* at V_T + V_ov.
.subckt follower VDD VSS NREF PREF ISNK ISRC
XN6 NREF NREF BN VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XN5 BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XN7 VDD NREF CN VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XN8 CN BN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XNO NO BN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XNOC ISNK CN NO VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XP6 PREF PREF BP VDD sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XP5 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XP7 VSS PREF CP VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XP8 CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XPO PO BP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XPOC ISRC CP PO VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends follower

* copies of the generator's outputs, which feed the two styles' bias branches
.subckt source_copy VDD OUT GB GC
XM PM GB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMC OUT GC PM VDD sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends source_copy

.subckt sink_copy VSS OUT GB GC
XM NM GB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMC OUT GC NM VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends sink_copy

* supplies
* The ramp powers the generator up to its started state.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* output sweeps
* Each style's sink hangs on snk and its source on src through its own ammeter, so
* one sweep moves the three outputs of a kind together.
Vsnk snk 0 dc 0.9
Vsrc src 0 dc 0.9

* high-swing generator
Xdut vdd 0 hs_snk hs_src biasgen
Vsnk_highswing snk hs_snk dc 0
Vsrc_highswing hs_src src dc 0

* the generator's reference
* MNO copies MN1, which carries the current of R through the p mirror. Extraction
* renames the devices, so that current is read from a replica of R driven by a copy
* of RS.
Ers rs_copy 0 xdut.rs 0 1
Vref_highswing rs_copy rr 0
XRR1 rr rrm 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.0
XRR2 rrm 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.0

* feeds of the other two styles
* Each bias branch takes a copy of one of the generator's outputs, so both styles run
* at the current the generator delivers, and a branch that needs more than the
* supply starves, as it would on silicon, instead of pulling a node past a rail.
Ebn gbn 0 xdut.vbn 0 1
Ecn gcn 0 xdut.vcn 0 1
Ebp gbp 0 xdut.vbp 0 1
Ecp gcp 0 xdut.vcp 0 1
XFSN vdd st_nf gbp gcp source_copy
XFSP 0 st_pf gbn gcn sink_copy
XFFN vdd fo_nf gbp gcp source_copy
XFFP 0 fo_pf gbn gcn sink_copy
Vref_stacked st_nf st_nref dc 0
Vpref_stacked st_pref st_pf dc 0
Vref_follower fo_nf fo_nref dc 0
Vpref_follower fo_pref fo_pf dc 0

* stacked cascode and source-follower level shift
Xstacked vdd 0 st_nref st_pref st_snk st_src stacked
Vsnk_stacked snk st_snk dc 0
Vsrc_stacked st_src src dc 0
Xfollower vdd 0 fo_nref fo_pref fo_snk fo_src follower
Vsnk_follower snk fo_snk dc 0
Vsrc_follower fo_src src dc 0

* what each bias branch needs
* A starved branch cannot show a need beyond the supply, so each diode stack is
* copied once more and fed the generator's current by an ideal source, whose node
* may pass the rail.
Fneed_stacked_n 0 need_st_n Vsnk_highswing 1
XNSN6 need_st_n need_st_n need_st_nb 0 sky130_fd_pr__nfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XNSN5 need_st_nb need_st_nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Fneed_stacked_p need_st_p 0 Vsrc_highswing 1
XNSP6 need_st_p need_st_p need_st_pb vdd sky130_fd_pr__pfet_01v8 w=160 l=5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XNSP5 need_st_pb need_st_pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
Fneed_follower_n 0 need_fo_n Vsnk_highswing 1
XNFN6 need_fo_n need_fo_n need_fo_nb 0 sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNFN5 need_fo_nb need_fo_nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Fneed_follower_p need_fo_p 0 Vsrc_highswing 1
XNFP6 need_fo_p need_fo_p need_fo_pb vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XNFP5 need_fo_pb need_fo_pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* started state
* As in every bench of the generator: nodesets from the end of a power-up
* transient, which runs with uic.
.param ns_rs=0 ns_rm=0 ns_vbn=0 ns_vcn=0 ns_vbp=0 ns_vcp=0 ns_st=0
.nodeset v(xdut.rs)={ns_rs} v(xdut.rm)={ns_rm} v(xdut.vbn)={ns_vbn} v(xdut.vcn)={ns_vcn}
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.vcp)={ns_vcp} v(xdut.st)={ns_st}
.options method=gear

* bench form
* The entry form of [vars] in signoff/biasgen.toml picks benches/forms/short.sp or
* full.sp, which set these lengths.
.csparam powerup_stop={powerup_stop}
.csparam powerup_step={powerup_step}
.csparam variants_step={variants_step}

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
* The generator is guarded as in every bench. The two styles have no loop and so no
* false state of their own, but every node of theirs must lie within the rails; the
* stacks that measure the need are left out, because they may pass a rail.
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
if vecmin(abs(i(vsnk_highswing))) < 0.1u or vecmin(abs(i(vsrc_highswing))) < 0.1u
  echo "guard: an output under 1 % of nominal, a dead solution"
  quit 1
end
let style_low = vecmin(v(st_nref)) ge 0 and vecmin(v(xstacked.bn)) ge 0 and vecmin(v(xstacked.no)) ge 0 and vecmin(v(st_pref)) ge 0 and vecmin(v(xstacked.bp)) ge 0 and vecmin(v(xstacked.po)) ge 0
let style_high = vecmax(v(st_nref) - v(vdd)) le 0 and vecmax(v(xstacked.bn) - v(vdd)) le 0 and vecmax(v(xstacked.no) - v(vdd)) le 0 and vecmax(v(st_pref) - v(vdd)) le 0 and vecmax(v(xstacked.bp) - v(vdd)) le 0 and vecmax(v(xstacked.po) - v(vdd)) le 0
if style_low = 0 or style_high = 0
  echo "guard: a node of the stacked cascode outside the rails, a false solution"
  quit 1
end
let style_low = vecmin(v(fo_nref)) ge 0 and vecmin(v(xfollower.bn)) ge 0 and vecmin(v(xfollower.cn)) ge 0 and vecmin(v(xfollower.no)) ge 0 and vecmin(v(fo_pref)) ge 0 and vecmin(v(xfollower.bp)) ge 0 and vecmin(v(xfollower.cp)) ge 0 and vecmin(v(xfollower.po)) ge 0
let style_high = vecmax(v(fo_nref) - v(vdd)) le 0 and vecmax(v(xfollower.bn) - v(vdd)) le 0 and vecmax(v(xfollower.cn) - v(vdd)) le 0 and vecmax(v(xfollower.no) - v(vdd)) le 0 and vecmax(v(fo_pref) - v(vdd)) le 0 and vecmax(v(xfollower.bp) - v(vdd)) le 0 and vecmax(v(xfollower.cp) - v(vdd)) le 0 and vecmax(v(xfollower.po) - v(vdd)) le 0
if style_low = 0 or style_high = 0
  echo "guard: a node of the source-follower style outside the rails, a false solution"
  quit 1
end

* delivered currents
let isnk_ua = abs(i(vsnk_highswing)) * 1e6
let isrc_ua = abs(i(vsrc_highswing)) * 1e6
echo "isnk_ua = $&isnk_ua"
echo "isrc_ua = $&isrc_ua"
foreach style stacked follower
  let sink_ua = abs(i(vsnk_$style)) * 1e6
  let source_ua = abs(i(vsrc_$style)) * 1e6
  echo {$style}_sink_ua = $&sink_ua
  echo {$style}_source_ua = $&source_ua
end

* copy error of each sink at 0.9 V against its own reference diode
foreach style stacked follower highswing
  let copy_pct = 100 * (abs(i(vsnk_$style)) / abs(i(vref_$style)) - 1)
  echo {$style}_copy_pct = $&copy_pct
end

* headroom of the two styles' bias branches
let stacked_sink_headroom_v = v(vdd) - v(need_st_n)
let stacked_source_headroom_v = v(need_st_p)
let follower_sink_headroom_v = v(vdd) - v(need_fo_n)
let follower_source_headroom_v = v(need_fo_p)
let follower_headroom_v = min(follower_sink_headroom_v, follower_source_headroom_v)
echo "stacked_sink_headroom_v = $&stacked_sink_headroom_v"
echo "stacked_source_headroom_v = $&stacked_source_headroom_v"
echo "follower_sink_headroom_v = $&follower_sink_headroom_v"
echo "follower_source_headroom_v = $&follower_source_headroom_v"
echo "follower_headroom_v = $&follower_headroom_v"

* output sweeps, from the operating point to each rail
* The windows, swings and plots are taken from these files by the post script
* (benches/variants_window.tcl). Each sweep is guarded as the operating point was,
* but for the outputs, which reach the rails.
let supply = v(vdd)
set supply = "$&supply"
save v(vdd) v(xdut.rs) v(xdut.vbn) v(xdut.vcn) v(xdut.vbp) v(xdut.vcp)
save i(vsnk_stacked) i(vsnk_follower) i(vsnk_highswing) i(vsrc_stacked) i(vsrc_follower) i(vsrc_highswing)
foreach sweep sink_low sink_high source_high source_low
  strcmp sink_low $sweep sink_low
  strcmp sink_high $sweep sink_high
  strcmp source_high $sweep source_high
  if $sink_low = 0
    dc vsnk 0.9 0 -$&variants_step
  end
  if $sink_high = 0
    dc vsnk 0.9 $supply $&variants_step
  end
  if $source_high = 0
    dc vsrc 0.9 $supply $&variants_step
  end
  if $sink_low ne 0 and $sink_high ne 0 and $source_high ne 0
    dc vsrc 0.9 0 -$&variants_step
  end
  if vecmin(v(xdut.rs)) < 0 or vecmax(v(xdut.rs)) > 0.3
    echo "guard: RS outside 0 to 0.3 V in the $sweep sweep, a false solution"
    quit 1
  end
  if vecmin(v(xdut.vbn)) < 0 or vecmin(v(xdut.vcn)) < 0 or vecmin(v(xdut.vbp)) < 0 or vecmin(v(xdut.vcp)) < 0
    echo "guard: a bias node below VSS in the $sweep sweep, a false solution"
    quit 1
  end
  if vecmax(v(xdut.vbn) - v(vdd)) > 0 or vecmax(v(xdut.vcn) - v(vdd)) > 0 or vecmax(v(xdut.vbp) - v(vdd)) > 0 or vecmax(v(xdut.vcp) - v(vdd)) > 0
    echo "guard: a bias node above VDD in the $sweep sweep, a false solution"
    quit 1
  end
  if $sink_low = 0 or $sink_high = 0
    wrdata {$sweep}.dat abs(i(vsnk_stacked)) abs(i(vsnk_follower)) abs(i(vsnk_highswing))
  else
    wrdata {$sweep}.dat abs(i(vsrc_stacked)) abs(i(vsrc_follower)) abs(i(vsrc_highswing))
  end
end
.endc
.end
