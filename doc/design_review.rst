Design review
=============

The generator is a wide-swing constant-gm beta multiplier (K = 4) whose mirrors
copy 10 uA into one n-sink and one p-source output. Its cascode gates sit at
V_T + 2V_ov, set by diodes at a quarter of the unit W/L, as in the "High-Swing
Current Mirrors" lecture notes (textbook section 4.2.5.2). A design review of the
plan found R1 to R9 below, and every finding must end up covered by a test or a
run in the project.

So far the primitive library and the hand analysis are built: the swing package
with its rows, pairs, stacks, mirror arrays, rings and passives, the grid in
cells/primitives.txt with signoff/primitives.toml, and the hand analysis of the
generator (doc/analysis.rst, written by ``make analysis`` from the device
characterization bench). Most findings therefore name the part that will carry
their test, and they stay open until that part lands.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 32 8 25 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - R1
     - Sink R_out is 11.7 MOhm at tt and 9.0 to 14.2 MOhm over the corners,
       against 20 MOhm. The quarter diode lifts VCN only about 0.11 V above VBN,
       so MNO runs at V_DS = 92 mV against V_dsat = 110 mV, in triode.
     - serious
     - Every cascode at twice the W/L of its mirror device, quarter diodes
       unchanged (31.6 MOhm at tt in the review's rerun). ``swing::cascode_stack``
       takes the multiple as a parameter, and the grid builds the unit and
       quarter stacks at 2.
     - rout bench at all ten corners, and the hand analysis printing V_DS
       against V_dsat for every mirror device. The hand analysis does so at
       every locked corner (least margin 11.9 mV, MN1 at ff_hot_low) and puts
       the sink R_out at 24 to 30 MOhm by hand; the rout bench comes with the
       generator schematic.
     - covered in part, rout bench open
   * - R2
     - At sf_cold_low the supply transconductance at 1 MHz is 2.16 uS (sink) and
       2.10 uS (source) with 1 pF decaps, and 3.37 uS once R1 is fixed, against
       2 uS. Drains of the opposite polarity on the gate nodes inject current
       that the mirrors copy at unity.
     - serious
     - About 10 pF of decap on each of VBN, VCN, VBP and VCP (1.54 uS sink and
       1.63 uS source in the rerun), MiM over the arrays topped up with nfet
       gate, and those drains kept small with short routes.
     - psr bench at all ten corners on the RC extraction
     - open
   * - R3
     - With the quarter diode drawn at unit size, the sink compliance error is
       only 1.1 to 1.3 % at most corners and the source error at most 0.72 %,
       because a unit diode lowers VCN. The fault does break the current (2 to
       4 uA), line (46 to 162 %) and R_out (5.9 to 9.6 MOhm).
     - serious
     - Keep the compliance fault entries, list each that stays uncaught on the
       final sizes as a miss with this reason, and add entries on
       spec:sink_line and spec:sink_rout. The design is not weakened to make a
       catch.
     - the fault entries of signoff/biasgen.toml
     - open
   * - R4
     - A DC sweep with the xhigh_po model can converge to a false solution. The
       line sweep at tt with 5 mV steps read 91.9 % at VDD = 1.73 V with RS at
       4.65e9 V, and the ss_cold_low compliance sweep read 91.4 %.
     - serious
     - Every DC bench checks its operating point and fails the run when it does
       not hold. Sweeps start from the started state.
     - line and compliance benches, with a case at the step that triggers the
       false solution
     - open
   * - R5
     - Trapezoidal integration rings on the output current at ff_cold_high (jumps
       over 1 %, final value off by 8 to 18 %), so t90 reads 9.6 us or never
       settles while every bias node is steady.
     - serious
     - Gear integration, the final current taken from the DC solution, and a
       failed run when the last microsecond holds a point-to-point jump over
       1 %.
     - startup bench at all ten corners, with a case that fires the jump check
     - open
   * - R6
     - MS1 at W 0.42 L 20 stops ngspice at every ss corner ("Pclm is not
       positive"), which voids every row there.
     - serious
     - MS1 at W 0.5 L 20. Start-up then settles 0.7 us after the ramp at
       ss_cold_low with 11 pA of injector leakage.
     - every generator bench at ss_hot_low, ss_cold_low and ss_res_low
     - open
   * - R7
     - R for 10 uA at tt is about 6.2 kOhm, not 8 to 15 kOhm. The output current
       follows mobility (7.3, 10.3 and 15.9 uA at -40, 27 and 125 C).
     - minor
     - R about 6.2 kOhm as a series res_xhigh_po array (w 1.41), and every
       headroom budget taken at 16 uA.
     - the hand analysis, and the compliance and line benches at the hot corners.
       The hand analysis gives R for 10 uA at tt as 6003 Ohm, draws it as two
       segments of l 2.0 (6005.5 Ohm at tt), and takes every headroom at 1.62 V
       with each corner's own current, 6.9 uA (ss_cold_low) to 16.2 uA
       (ff_hot_high); the benches come with the generator schematic.
     - covered in part, benches open
   * - R8
     - A unit written as w=4 m=8 gives a Monte Carlo sigma of 2.55 %, because the
       kit draws one mismatch sample per instance. Written as w=32 nf=8 the whole
       mirrors give 0.82 % (mirror_n) and 0.56 % (mirror_p). MN2 as a single
       w=128 device was reported to find no model.
     - minor
     - A unit is one instance with nf, MN2 and MN2C are four unit instances
       each, and no device of a mismatch-critical array carries m=.
     - The SPICE writer emits one instance a device with nf and never m=, and
       tests/spice.test compares its output with hand-written netlists in
       tests/cases/. The pfet cascode of stack_p_unit (w=128 l=4 nf=32)
       simulates in ngspice with the kit's models, because binning goes by the
       finger width. This was checked while planning the stack. The mismatch
       bench (schematic against extracted) is still to come.
     - covered in part, mismatch bench open
   * - R9
     - The digital-noise bench (sixteen inv_2 beside a generator of about 500
       fingers) costs 25 to 181 s per microsecond of toggling at each corner,
       which a 2-core CI cannot afford at ten corners.
     - minor
     - Start from the operating point with a 100 ps step limit and one thread.
       The window is now at least 3 us (case 2 below).
     - CI time under a 2-core affinity, measured for the primitive core's
       closing note and again once the digital-noise bench exists
     - open for the digital-noise bench

Cases of the second review
--------------------------

Two further cases came from reading the plan and the specification, without
simulation. We ran the shortest check we could for each.

.. list-table::
   :header-rows: 1
   :widths: 18 30 37 15

   * - Case
     - What was run
     - Result
     - Status
   * - 1. Mismatch bench feeds 10 uA, but the generator gives about 7.3 uA when
       cold
     - benches/studies/mirror_cold_current.sp, unit 1:1 nfet and pfet mirrors at
       tt with mismatch, -40 C, 50 samples, 10 uA and then 7.3 uA
     - The mechanism holds. Sigma rises by a factor of 1.086 (nfet) and 1.103
       (pfet) at the cold current, less than the square-law bound of 1.17. The
       unit mirrors stay under 1 % (0.76 % and 0.77 %), but scaled to the whole
       mirror_n the margin may be gone.
     - not built yet
   * - 2. Digital-noise bench stops after ten periods, before the bias loop
       responds
     - hand calculation of the slow mode (below), no bench
     - The case holds. The slow mode is about 0.6 us, so ten 20 ns periods show
       only about 28 % of a lasting shift.
     - not built yet

Mismatch at the cold current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study deck places fifty unit mirrors side by side (nfet W 32 L 4 nf=8, pfet
W 64 L 4 nf=16, reference diode-connected, copy drain held at the reference drain
voltage). The kit draws one mismatch sample per instance, so one parse gives all
fifty samples, and both currents run on the same samples. The deck prints the
sample sigma (n - 1) of 100 x copy / reference. It was run from the repository
root on top of commit 7450c02 with ngspice-45 and PDK_ROOT set in the
environment, and takes about 5 s::

   ngspice -b -n -D ngbehavior=hsa -D ng_nomodcheck benches/studies/mirror_cold_current.sp

.. list-table:: tt_mm, -40 C, 50 samples, seed 7
   :header-rows: 1

   * - Mirror
     - Sigma at 10 uA
     - Sigma at 7.3 uA
     - 7.3 uA over 10 uA
   * - nfet unit
     - 0.704 %
     - 0.764 %
     - 1.086
   * - pfet unit
     - 0.701 %
     - 0.774 %
     - 1.103

A 50-sample sigma carries about 10 % of statistical error. To see its size we ran
the same deck with the seed line changed to 8, 9 and 10, and once more with
``.temp 27`` at each of the four seeds, as copies in build/. The warm run at
seed 9, for example, was made with::

   sed -e 's/seed=7/seed=9/' -e 's/^.temp -40/.temp 27/' \
       benches/studies/mirror_cold_current.sp > build/mirror_warm_seed9.sp
   ngspice -b -n -D ngbehavior=hsa -D ng_nomodcheck build/mirror_warm_seed9.sp

At -40 C and 10 uA the nfet sigma read 0.70 to 0.90 % over the four seeds, and at
7.3 uA it read 0.76 to 0.98 % (pfet 0.70 to 0.87 %). The ratio of the two
currents moved only in the fourth digit (1.086 nfet, 1.102 to 1.103 pfet). At
27 C and 10 uA the same samples give 0.60 % for both, so cooling alone raises
sigma by 1.17 (nfet) and 1.18 (pfet), and cooling together with the cold current
by 1.27 and 1.30. The case expected about 1.15 from the temperature and up to
1.17 from the current. The devices run in moderate inversion at -40 C, where gm/I
grows more slowly than the square law predicts as the current falls.

Note that these are bare unit mirrors. The 0.82 % of the architecture is for the
whole mirror_n, which also holds the cascodes, the bias diode and the other
copies, so the two figures cannot be compared directly (our unit reads 0.60 % at
27 C). Only the scaling carries over. The architecture does not say at which
temperature the 0.82 % was taken. Taken at 27 C and scaled by 1.27 it becomes
about 1.04 %, over the 1 % row. Taken at -40 C and scaled by 1.086 it becomes
about 0.89 %. mirror_p scales to 0.62 to 0.73 % either way.

The mismatch bench must therefore feed the reference and the bias diode with the
current that biasgen delivers at each corner (7.3 uA at -40 C on tt, and less at
ss_cold_low), and the matched units must be sized for that current with the
1 % limit kept. The bench is part of the generator, which is not built yet.

Digital-noise window
~~~~~~~~~~~~~~~~~~~~

The generator schematic does not exist yet, so we worked the case by hand from
the figures of the architecture.

Each main gate node carries 7 to 9 pF of device gate and about 10 pF of decap,
so C is about 17 to 19 pF. At K = 4 the constant-gm loop sets g_m of MN1 to 1/R
(the "ECE 5411 Lecture 8" lecture notes, constant-gm biasing), and with R =
6.2 kOhm that is 161 uS. Each gate node alone then settles with C/g_m = 0.105 to
0.118 us.

Around the loop, MN2 has g_m2 = 2 g_m1 (four times the W/L at the same current),
so with its source resistor it gives g_m2 / (1 + g_m2 R) = 2/(3R). The PMOS
mirror returns that current into the MN1 diode, whose impedance is R, so the loop
gain is 2/3. With two similar poles in the loop, the slower closed-loop pole sits
at (1 - sqrt(2/3)) times the open-loop one, which stretches the time constant by
5.4 to about 0.58 to 0.64 us.

After ten 20 ns periods only 1 - exp(-0.2 / 0.6), about 28 %, of a lasting shift
has appeared. A disturbance that settles at a 2 % change in output current then
reads about 0.6 %, and one of up to 3.5 % still passes the 1 % row. After 3 us,
about 99 % has appeared. This treats the slow mode as a single exponential, which
flatters the short window, because the two-pole response starts more slowly still.

The noise bench is not built yet. It must follow this rule: run the clock for at
least 3 us and until successive period averages stop drifting, report the largest
change of the period average over the whole run, and fail the run when it has not
settled. At the cost measured in R9 (25 to 181 s per microsecond of toggling) a
3 us window takes 75 to 543 s a corner, so the CI time of R9 must be measured
with this window.
