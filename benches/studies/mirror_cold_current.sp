Unit 1:1 mirrors at the nominal and the cold current: Monte Carlo sigma of copy over reference

* ngspice expands PDK_ROOT from the environment in the .lib path. The kit's spinit sets
* ngbehavior=hsa, which its models need for w and nf, so pass it on the command line:
*   ngspice -b -n -D ngbehavior=hsa -D ng_nomodcheck benches/studies/mirror_cold_current.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=7
.temp -40

* supplies
Vdd vdd 0 1.8
Vset iset 0 10u

* unit mirrors
* The reference is fed by G from v(iset), so one alter sets every reference current.
* H brings the copy current out as a voltage on the port.
.subckt mirror_n iset out
G1 0 ref iset 0 1
XREF ref ref 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8
XCOPY copy ref 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8
E1 hold 0 ref 0 1
Vsense hold copy 0
H1 out 0 Vsense 1
.ends mirror_n

.subckt mirror_p iset vdd out
G1 ref 0 iset 0 1
XREF ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16
XCOPY copy ref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16
E1 hold 0 ref 0 1
Vsense copy hold 0
H1 out 0 Vsense 1
.ends mirror_p

* banks of ten
.subckt bank_n iset o1 o2 o3 o4 o5 o6 o7 o8 o9 o10
X1 iset o1 mirror_n
X2 iset o2 mirror_n
X3 iset o3 mirror_n
X4 iset o4 mirror_n
X5 iset o5 mirror_n
X6 iset o6 mirror_n
X7 iset o7 mirror_n
X8 iset o8 mirror_n
X9 iset o9 mirror_n
X10 iset o10 mirror_n
.ends bank_n

.subckt bank_p iset vdd o1 o2 o3 o4 o5 o6 o7 o8 o9 o10
X1 iset vdd o1 mirror_p
X2 iset vdd o2 mirror_p
X3 iset vdd o3 mirror_p
X4 iset vdd o4 mirror_p
X5 iset vdd o5 mirror_p
X6 iset vdd o6 mirror_p
X7 iset vdd o7 mirror_p
X8 iset vdd o8 mirror_p
X9 iset vdd o9 mirror_p
X10 iset vdd o10 mirror_p
.ends bank_p

* fifty samples of each
* The kit draws one mismatch sample per device instance, so fifty mirrors side by side
* give fifty samples from a single parse, and both currents run on the same samples.
XN1 iset n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 bank_n
XN2 iset n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 bank_n
XN3 iset n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 bank_n
XN4 iset n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 bank_n
XN5 iset n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 bank_n
XP1 iset vdd p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 bank_p
XP2 iset vdd p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 bank_p
XP3 iset vdd p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 bank_p
XP4 iset vdd p31 p32 p33 p34 p35 p36 p37 p38 p39 p40 bank_p
XP5 iset vdd p41 p42 p43 p44 p45 p46 p47 p48 p49 p50 bank_p

.control
set num_threads=1
let n_sigma = vector(2)
let p_sigma = vector(2)
let run = 0

foreach current 10u 7.3u
  alter vset dc=$current
  op
  let iref = $current

  * copy over reference of every sample
  let n_ratio = vector(50)
  let p_ratio = vector(50)
  let k = 0
  while k < 50
    let sample = k + 1
    let n_ratio[k] = 100 * v(n$&sample) / iref
    let p_ratio[k] = 100 * v(p$&sample) / iref
    let k = k + 1
  end

  let n_mean = mean(n_ratio)
  let p_mean = mean(p_ratio)
  let n_sigma[run] = stddev(n_ratio)
  let p_sigma[run] = stddev(p_ratio)
  let n_now = n_sigma[run]
  let p_now = p_sigma[run]
  echo "iref = $current"
  echo "nfet_mean_pct = $&n_mean"
  echo "nfet_sigma_pct = $&n_now"
  echo "pfet_mean_pct = $&p_mean"
  echo "pfet_sigma_pct = $&p_now"
  let run = run + 1
end

* cold over nominal
let n_rise = n_sigma[1] / n_sigma[0]
let p_rise = p_sigma[1] / p_sigma[0]
echo "nfet_sigma_ratio = $&n_rise"
echo "pfet_sigma_ratio = $&p_rise"
.endc
.end
