Design review
=============

The generator is a wide-swing constant-gm beta multiplier (K = 4) whose mirrors
copy 10 uA into one n-sink and one p-source output. Its cascode gates sit at
V_T + 2V_ov, set by diodes at a quarter of the unit W/L, as in the "High-Swing
Current Mirrors" lecture notes (textbook section 4.2.5.2). A design review of the
plan found R1 to R9 below, later reviews L1 to L5, P1 to P3 and V7, and every
finding must end up covered by a test or a run in the project.

Built so far are the primitive library (the swing package, the grid in
cells/primitives.txt and signoff/primitives.toml), the hand analysis of the
generator (doc/analysis.rst, written by ``make analysis``), and the generator's
schematic with every bench of the specification (blocks/biasgen/biasgen.spice,
benches/, signoff/biasgen.toml, described in doc/generator.rst), and a finger-level
netlist of the schematic that stands in for its extraction. The layout is not
drawn yet, so every finding whose test needs extraction, LVS or the structure check
on the generator stays open in part until it lands. The figures below come from
``signoff run signoff/biasgen.toml`` on the schematic, as doc/generator.rst names.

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
       unchanged. The schematic's cascodes are nfet W 80 L 5 nf 16 and pfet
       W 160 L 5 nf 32 over units of W 40 and W 80.
     - The rout bench at all ten corners: sink R_out 25.9 MOhm at worst
       (ff_cold_high), 29 % over the row. The hand analysis prints V_DS against
       V_dsat for every mirror device at every corner (least margin 11.9 mV, MN1
       at ff_hot_low).
     - covered on the schematic; extracted run waits for the layout
   * - R2
     - At sf_cold_low the supply transconductance at 1 MHz is 2.16 uS (sink) and
       2.10 uS (source) with 1 pF decaps, and 3.37 uS once R1 is fixed, against
       2 uS. Drains of the opposite polarity on the gate nodes inject current
       that the mirrors copy at unity.
     - serious
     - MOS decaps on the mirror gates, sized from the psr bench at sf_cold_low:
       5,000 um2 of gate on each of VBN and VBP (doc/generator.rst gives the
       sweep). The opposite-polarity drains stay at their matched sizes.
     - The psr bench at all ten corners: 1.32 uS (source) and 0.90 uS (sink) at
       sf_cold_low, the worst corner, which leaves 0.68 uS for the routes.
     - covered on the schematic; the RC extraction waits for the layout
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
     - The four quarter_diode entries of signoff/biasgen.toml. On the final sizes
       the fault moves the current to 7.8 to 20.2 uA instead of collapsing it,
       spec:sink_rout catches it (2.37 to 4.49 MOhm), and the two compliance
       entries (1.67 % and 0.16 % at worst) and the sink_line entry (2.94 % at
       sf_cold_low) stay uncaught.
     - three entries listed as misses in signoff/pending
   * - R4
     - A DC sweep with the xhigh_po model can converge to a false solution. The
       line sweep at tt with 5 mV steps read 91.9 % at VDD = 1.73 V with RS at
       4.65e9 V, and the ss_cold_low compliance sweep read 91.4 %.
     - serious
     - Every bench checks its operating point and its sweeps, and voids the run
       only on a false or dead solution. Operating points start from nodesets
       taken at the end of a power-up transient, and the line sweep is a slow
       transient ramp of VDD.
     - tests/benches.test: each guard fires on a planted case (guard-1 to 3,
       guard-open on every bench, guard-sweep-1, guard-ramp-1), and guard-false-1
       shows the fixed nodesets of the review reaching the false solution at
       ff_hot_high, where the guard stops the run.
     - covered
   * - R5
     - Trapezoidal integration rings on the output current at ff_cold_high (jumps
       over 1 %, final value off by 8 to 18 %), so t90 reads 9.6 us or never
       settles while every bias node is steady.
     - serious
     - Gear integration, the final current taken from the DC solution, and a
       voided run when the last microsecond holds a step-to-step jump over 1 %.
     - The startup bench at all ten corners (t90 at most 3.72 us, ss_cold_low);
       jump-1 in tests/benches.test fires its jump check and jump-2 the line
       bench's check of every step of its ramp, and settle-1 shows an output
       that never settles reading the whole window.
     - covered
   * - R6
     - MS1 at W 0.42 L 20 stops ngspice at every ss corner ("Pclm is not
       positive"), which voids every row there.
     - serious
     - MS1 at W 0.5 L 20.
     - Every bench runs at ss_hot_low, ss_cold_low and ss_res_low in each
       ``signoff run`` without an error.
     - covered
   * - R7
     - R for 10 uA at tt is about 6.2 kOhm, not 8 to 15 kOhm. The output current
       follows mobility (7.3, 10.3 and 15.9 uA at -40, 27 and 125 C).
     - minor
     - R as two xhigh_po segments of w 1.41 l 2.0 (6005.5 Ohm at tt), and every
       headroom budget taken at the corner's own current.
     - The hand analysis, and the compliance and line benches, which print the
       delivered current at every corner (6.89 uA at ss_cold_low to 16.33 uA at
       ff_hot_high, compliance 0.17 % and line 0.04 % there).
     - covered
   * - R8
     - A unit written as w=4 m=8 gives a Monte Carlo sigma of 2.55 %, because the
       kit draws one mismatch sample per instance. Written as w=32 nf=8 the whole
       mirrors give 0.82 % (mirror_n) and 0.56 % (mirror_p). MN2 as a single
       w=128 device was reported to find no model.
     - minor
     - A unit is one instance with nf, MN2 and MN2C are four unit instances
       each, and no instance carries m=.
     - tests/schematic.test holds the schematic to one instance a device with
       the characterized sizes and no m=. The mismatch bench on the schematic
       gives 0.489 % (sink) and 0.491 % (source) over 50 samples at tt. The
       comparison with the extracted netlist waits for the layout.
     - covered on the schematic
   * - R9
     - The digital-noise bench (sixteen inv_2 beside a generator of about 500
       fingers) costs 25 to 181 s per microsecond of toggling at each corner,
       which a 2-core CI cannot afford at ten corners.
     - minor
     - Start from the operating point with one thread, and run the clock for
       at least 3 us (case 2 below).
     - The noise bench at all ten corners: one corner alone takes 20 to 25 s on
       the schematic (tt and sf_cold_low at commit 7e983ee). The whole
       ``signoff run signoff/biasgen.toml`` took 173 s under ``taskset -c 0,1``
       at commit 7e983ee, faults included.
     - covered on the schematic; the extracted netlist's time waits for the
       layout

Findings of the review of the layout plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 32 8 25 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - L1
     - The start-up fault drives the sink to 50 to 100 uA while RS stays in
       range, and the guard of the plan voided any run outside a third to three
       times nominal, so the fault entry could never be caught.
     - serious
     - The guard voids a run only on RS outside 0 to 0.3 V, a bias node outside
       the rails or an output under 1 % of nominal, and every bench prints the
       delivered currents as figures of their own.
     - The startup_conducting entry is caught on spec:sink_line (44.8 to 77.2 %
       over the corners, the generator at 45 to 115 uA), and five-1 in
       tests/benches.test runs the line bench at five times the nominal current
       and reads its figure.
     - covered
   * - L2
     - capm.10 forbids a MiM edge across nwell, diffusion, tap, poly, li or
       metal 1, so a MiM stacked over the decap rows breaks it, and neither
       sign-off deck checks it.
     - serious
     - The decaps are MOS gate alone, with no MiM in the generator.
     - The schematic has no MiM. The structure check on the laid-out generator,
       with a planted MiM over a device row, comes with the layout.
     - covered on the schematic; structure check waits for the layout
   * - L3
     - mirror_n puts MNB (gate and drain VCN) among VBN-gated devices, and a
       single gate bus would fail LVS and leave MNOC in triode.
     - wrong
     - The array gives every device its own gate and drain port.
     - The schematic gives MNB its own gate VCN; LVS of mirror_n comes with the
       layout.
     - waits for the layout
   * - L4
     - The kit's device wrappers take junction areas as 0 unless given, and the
       route budget left out the VBN to VCP and VBP to VCN couplings.
     - minor
     - Schematics write ad, as, pd and ps from the finger geometry; the channel
       orders the gate nets VBN, VCN, VCP, VBP.
     - schematic-2 in tests/schematic.test holds every MOS instance to the
       junctions of its fingers; the psr figures above include them. The
       channel order comes with the layout.
     - covered on the schematic; routes wait for the layout
   * - L5
     - The matched units were sized for 0.7 % at 10 uA rather than at the cold
       current, the area paragraphs disagreed, and no proc drew the MOS decap or
       the start-up rows.
     - minor
     - nfet units at 1.5 times the starting area, MOS decaps DBN and DBP in the
       device table, new procs for a plain device row and a MOS decap.
     - The nfet unit is W 40 L 5 (200 um2, 0.684 % by Pelgrom at ss_cold_low),
       and the mismatch bench fed the delivered current gives 0.638 % there over
       50 samples. The two procs come with the layout.
     - covered in part, procs wait for the layout

Findings while building the schematic
-------------------------------------

Building the schematic and its benches turned up four more cases. Each is fixed
or written down, and each has its test.

.. list-table::
   :header-rows: 1
   :widths: 7 35 33 25

   * - Case
     - What was seen
     - What we did
     - Covered by
   * - S1
     - Nodesets at the tt values of the started state, the review's method, still
       reach the xhigh_po model's false solution. With nodesets on RS, VBN, VCN,
       VBP, VCP and ST, an operating point followed by a sink sweep gave an
       ngspice error or a false solution in 12 of 30 runs (ten corners, without
       a fault and with each of the two faults), in the sweep's first point as
       well as in the operating point. Adding the mirror drains to the nodesets
       moved the failures to other corners (RS at -0.99 V at ff_hot_high). Any
       ngspice error voids a signoff run, so a run that gmin stepping rescues is
       lost too.
     - Every bench first powers the generator up in a 20 us transient from 0 V,
       then sets the nodesets of RS, VBN, VCN, VBP, VCP and ST to the values at
       its last point (alterparam and reset) and solves the operating point from
       there. The same 30 runs were then clean.
     - guard-false-1 in tests/benches.test, and every ``signoff run``
   * - S2
     - A 1 us supply ramp starts the multiplier without the injectors, through
       the junction currents of the opposite-polarity drains on the gate nodes,
       so the startup row alone never shows that the start-up circuit works.
       With a 1 ms ramp and the injectors' gates on VSS the generator stays off
       at all ten corners (under 1 nA), and with them it starts at all ten.
     - The startup bench also ramps VDD over 1 ms and prints the currents
       0.2 ms later (slow_isnk_ua, slow_isrc_ua), which no row judges.
     - slow-1 and slow-2 in tests/benches.test
   * - S3
     - The quarter-diode fault no longer collapses the current on the final
       sizes. With unit diodes the generator runs at 7.8 to 20.2 uA, a little
       above nominal, and its line change stays at 1.21 to 2.94 %, under the
       3 % row, where the review's sizes gave 2 to 4 uA and 46 to 162 %.
     - The sink_line entry stays in as a listed miss with these figures, next
       to the compliance entries (R3). spec:sink_rout catches the fault.
     - signoff/pending
   * - S4
     - With 3,000 um2 of MOS gate a node the source psr at sf_cold_low is
       1.76 uS, 12 % under the row, where the plan's schematic read 1.35 uS.
       Our units and cascodes are 25 % wider than the plan's, with that much
       more drain junction on the gate nodes, which we take to be the cause
       (not run apart). That leaves about 50 fF for the routes.
     - The decaps grew to 5,000 um2 a node (1.32 uS, 34 % under the row,
       about 135 fF for the routes at 0.5 uS per 100 fF). The larger decaps
       slow the loop, and start-up takes up to 3.7 us (ss_cold_low).
     - the psr and startup benches at all ten corners

Findings of the review of the layout plan against the built schematic
---------------------------------------------------------------------

Once the schematic had landed, the layout plan was read against it, and every
bench was run on a stand-in for the extracted netlist: the schematic with every
nf=N device written as N one-finger instances and the dummy devices of the
planned arrays added on the rails. Three findings came back.

.. list-table::
   :header-rows: 1
   :widths: 7 32 8 25 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - P1
     - On the finger-level netlist the line bench voids at ss_cold_low with
       ``Error: ... out of range for ^`` in the xhigh_po body of R2. The ramp's
       transient first solved an operating point with VDD at 0 V from the
       nodesets of the started state, and its Newton steps reached the model's
       overflow. gmin stepping recovers, but any ngspice error voids a signoff
       run, and whether it happened turned on details as small as one nodeset.
     - serious
     - Every transient that starts VDD from 0 V runs with uic and solves no
       operating point. The line run starts at VDD from the operating point of
       the started state, solved as every bench solves its own. Operating points
       and sweeps keep the nodesets of the started state, on RS, RM, VBN, VCN,
       VBP, VCP and ST, the nets that the top cell will label.
     - tests/fingers_benches.test, fingers_mismatch.test and
       fingers_noise_a.test and _b.test run every row bench on the finger-level
       netlist (blocks/biasgen/fingers.tcl, 530 MOS instances, 188 of them
       dummies) at the ten corners, mismatch with three samples a corner, and
       fail on a voided run or a missing figure. finger-uic-1 takes the uic
       away from the line bench and sees it void at ss_cold_low, as here.
     - covered on the finger-level netlist; the tests stay until the RC
       extraction runs the same benches in CI
   * - P2
     - signoff flattens the layout for LVS and names nets only from the top
       cell's labels, so mirror_n's and mirror_p's labels name nothing inside
       biasgen, and RM vanishes when the two segments of R merge.
     - minor
     - LVS is flat. The top cell will label every net that a bench probes or
       sets, RM included. mirror_n and mirror_p are still signed off as cells of
       their own for the mismatch rows.
     - The benches probe and set only those nets (RM among the nodesets now).
       LVS of biasgen comes with the layout.
     - waits for the layout
   * - P3
     - No row bounds the delivered current. With R written as three segments
       (about 9.0 kOhm) the generator delivers 6.1 uA at tt. The compliance,
       rout, psr and startup rows still pass at every corner and line fails only
       at ss_cold_low, and a layout drawn to such a schematic passes LVS.
     - minor
     - Project rows sink_current and source_current in signoff/biasgen.toml hold
       both outputs at tt to 10 uA within 3 %. doc/generator.rst gives the
       delivered current at every corner.
     - The three_segment_r fault entry, caught by spec:sink_current (6.15 uA at
       tt). Its layout half comes with the layout.
     - covered on the schematic

While fixing P1 we found that the line ramp's 2 us steps cannot follow a 1 us
power-up: with the quarter-diode fault planted, the generator stayed off for most
of the ramp at ss_res_low and the dead-output guard voided the run, while the
startup bench's 5 ns steps start the same circuit in 1.2 us. The ramp then
powered up over 400 us, where the injectors start the generator as in the startup
bench's slow start. When the benches got their short form, that power-up left the
started state for the false solution at ss_cold_low or ff_res_high on the
finger-level netlist, as the step sequence fell, so the line run now starts at VDD
from the operating point of the started state and powers nothing up.
line-fault-1 in tests/benches.test holds the line figure at ss_res_low with the
fault planted.

Findings of the review of the views plan
----------------------------------------

The "Design review of the generator plan" (Review of the views and the tree
repair) numbers V1 to V9 the faults it found in the plan of the generator's views
(LEF, behavioural model, datasheet, schematic symbol). Only V7 concerns what is
built today, the primitives' LEF, so it was taken at once. The rest wait for the
views step and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 7 32 8 25 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - V7
     - Every LEF's SIZE was the .mag box, while the GDS that Magic writes grows
       psdm 0.125 um past it on p-tap edges: mirror_n_1_4's GDS box is (-2.045,
       -2.095, 53.695, 29.885) um and its LEF box was (-1.92, -1.97, 53.57,
       29.76), and res_xp_4s showed the same. A cell placed by its LEF puts its
       implant over its neighbour's, and signoff's lef check, which looks for gates
       and wires outside SIZE, passed.
     - serious
     - ``swing::draw`` sets each cell's FIXED_BBOX to the footprint of its plan,
       the drawn box grown by the implants that Magic adds, and Magic's
       ``lef write`` gives that box as SIZE and ORIGIN. The committed LEF was
       renewed: 22 cells grew, mirror_n_1_4's LEF box is now its GDS box, and
       every grid cell's LEF box equals its GDS box (doc/primitives.rst,
       Abstracts).
     - tests/lef_box.test and ``make check-lef-box``: every grid cell's LEF
       against the box of its GDS, a LEF 5 nm short on any side must fail, and
       a missing or garbled LEF or GDS fails.
     - covered on the primitives; biasgen's LEF comes with its layout

Findings of the review of cell placement
----------------------------------------

The "Design review of the generator plan" (Review of cell placement) placed built
grid cells edge to edge at their LEF boxes and found that most pairs fail DRC. It
numbers the finding K1.

.. list-table::
   :header-rows: 1
   :widths: 7 32 8 25 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - K1
     - 317 of 512 ordered pairs of 16 grid cells, placed at their LEF boxes to
       the right and above, failed Magic's full DRC (mirror_p_1_1 left of
       mirror_n_1_1: 180 x diff/tap.11; mirror_n_1_1 beside itself: 179 x
       diff/tap.3), and 12 pairs needed 0.635 to 6.3 um (nwell.2a, capm.2a,
       nwell.7, dnwell.3). Beside the kit's sc_hd tap cell 46 of 72 placements
       failed. Block scripts and a chip's placer abut cells at their boxes.
     - serious
     - ``swing::keepout`` gives the least clean distance between two cells' LEF
       boxes from the layers near their facing edges and the kit's spacing
       rules (swing/rules.tcl), ``swing::place_beside`` places a cell at it, and
       ``swing::keepout_row`` gives the keep-out against a row of sc_hd cells,
       which a block's LEF box must reach past its GDS (doc/primitives.rst,
       Placing cells).
     - Nine placed-pair grid cells (keep_*), one for each binding rule, signed
       off in drc, lvs and the placed bench, each with a [[fault]] that moves
       its second cell one grid step closer and must fail drc;
       tests/keepout.test; the 512 placements of the probe rebuilt at the
       keep-out in a scratch copy (doc/primitives.rst, Placing cells).
     - covered on the primitives; the block scripts place with it from the
       mirror halves on

The check of the keep-outs turned up one gap in the drc check itself. With a p-tap
ring moved one grid step inside its difftap.11 keep-out of an n-well, so 0.125 um
off it, Magic's full rules on the saved .mag flag diff/tap.11, but signoff's drc,
which reads the GDS that Magic writes back into Magic, passed 32 such placements,
and the kit's KLayout deck has no difftap.11. keep_difftap11's fault is caught, on
nwell.1 instead (doc/primitives.rst, Checks of the keep-outs).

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
     - built: the mismatch bench feeds each mirror the current that biasgen
       delivers at the corner, and the nfet unit grew to W 40 L 5 (0.638 % at
       ss_cold_low, 0.489 % at tt)
   * - 2. Digital-noise bench stops after ten periods, before the bias loop
       responds
     - hand calculation of the slow mode (below), no bench
     - The case holds. The slow mode is about 0.6 us, so ten 20 ns periods show
       only about 28 % of a lasting shift.
     - built: the noise bench's full form runs the clock for at least 3 us and
       voids a run that has not settled by 6 us. Its short form starts at 0.6 us
       and runs to 1.8 and 3 us while the period averages still drift (below).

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
1 % limit kept. The mismatch bench (benches/mismatch.sp) now does so: it runs a
biasgen beside mirror_n and mirror_p, copies the sink and source currents of that
biasgen into each mirror's reference and bias diode, and holds the mirrors' other
ports at the biasgen's own node voltages. With the nfet unit at W 40 L 5 it gives a
sigma of 0.638 % (sink) and 0.638 % (source) at ss_cold_low, where the mirrors run
at 6.9 uA, 0.612 % and 0.610 % at sf_cold_low, and 0.489 % and 0.491 % at tt
(``signoff sim signoff/biasgen.toml mismatch --corner C``, 50 samples, at commit
3d4930e).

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

The noise bench (benches/noise.sp) follows this rule. It runs the clock for 3 us,
reruns it at 4.5 us and 6 us while the period averages of the last 0.5 us still
spread over more than 0.01 %, reports the largest change of the period average
over the whole run, and voids the run when it has not settled by 6 us. The
schematic's decaps grew to 5,000 um2 a node, about 42 pF of gate, which slows the
loop beyond the figures above, yet every corner settled within the first 3 us, and
the largest change read 0.0011 % (source, sf_cold_low). A corner takes 20 to 25 s,
far less than R9 feared (doc/generator.rst).

The bench's short form, which CI runs, starts with 0.6 us and relies on the same
drift check. With a lasting shift S and the 0.6 us mode, the period averages
spread over the last 0.5 us of a 0.6 us run by S (exp(-0.1/0.6) - exp(-1)), about
0.48 S. A run that passes the 0.01 % check there therefore has S under about
0.021 %, of which at most exp(-1), about 37 %, has not yet appeared: under 0.008 %
of the current, less than a hundredth of the 1 % row. A larger shift keeps
drifting, and the run goes on to 1.8 and 3 us.
