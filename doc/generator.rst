High-swing bias generator
=========================

The generator is a constant-gm beta multiplier (K = 4) whose two halves carry
wide-swing cascodes, so every matched pair sees equal drain voltages. Its mirrors
copy the multiplier's current into one n-sink and one p-source output of about
10 uA. The cascode gates VCN and VCP come from diodes at a quarter of the unit W/L,
so each mirror device runs near V_DS = V_ov, as in the "High-Swing Current Mirrors"
lecture notes (the cascode current source bias generator). This page describes the
schematic (blocks/biasgen/biasgen.spice), its benches and what they give. The layout
is not drawn yet.

.. list-table:: Ports of biasgen
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     - the only substrate tie
   * - ISNK
     - output
     - sinks about 10 uA, compliant from 0.4 V up
   * - ISRC
     - output
     - sources about 10 uA, compliant up to VDD - 0.4 V

The inner nets VBN, VCN, VBP, VCP, RS, RM and ST carry those names in biasgen, so
the benches probe them as ``xdut.vbn`` and so on.

Schematic
---------

biasgen holds mirror_n, mirror_p, R, the start-up devices and the decaps. mirror_n
and mirror_p are cells of their own because the mismatch rows are measured on them.

.. list-table:: Devices (L in um, W and gate area in um and um2)
   :header-rows: 1

   * - Device
     - Cell
     - W, L, fingers
     - Gate area
     - Role
   * - MN1, MNO, MN5
     - mirror_n
     - 40, 5, 8
     - 200 each
     - reference diode, sink, feeder of MPB
   * - MN2
     - mirror_n
     - four instances of 40, 5, 8
     - 800
     - K = 4 device over R
   * - MN1C, MNOC
     - mirror_n
     - 80, 5, 16
     - 400 each
     - cascodes of MN1 and MNO
   * - MN2C
     - mirror_n
     - four instances of 80, 5, 16
     - 1,600
     - cascode of each MN2 unit
   * - MNB
     - mirror_n
     - 10, 5, 2
     - 50
     - quarter diode, sets VCN
   * - MP3, MP4, MP5, MPO
     - mirror_p
     - 80, 5, 16
     - 400 each
     - reference diode, mirror, feeder of MNB, source
   * - MP3C, MP4C, MPOC
     - mirror_p
     - 160, 5, 32
     - 800 each
     - cascodes of MP3, MP4 and MPO
   * - MPB
     - mirror_p
     - 20, 5, 4
     - 100
     - quarter diode, sets VCP
   * - R
     - biasgen
     - two res_xhigh_po segments, w 1.41, l 2.0
     -
     - 6005.5 Ohm at tt
   * - MS1
     - biasgen
     - pfet 0.5, 20, 1
     - 10
     - weak pull-up of ST
   * - MS2
     - biasgen
     - nfet 4, 0.5, 1
     - 2
     - pulls ST low once VBN is up
   * - MS3, MS4
     - biasgen
     - nfet 2, 4, 1
     - 8 each
     - injectors on VBP and VCP, gated by ST
   * - DBN
     - biasgen
     - nfet 500, 10, 10
     - 5,000
     - decap of VBN to VSS
   * - DBP
     - biasgen
     - pfet 500, 10, 10
     - 5,000
     - decap of VBP to VDD

The sizes are those of the hand analysis (doc/analysis.rst): units of W/L 8 (nfet)
and 16 (pfet) at L 5 um, sized for a mismatch sigma under 0.7 % at the coldest
delivered current, cascodes at twice the unit W/L, and R for 10 uA at tt. mirror_n
holds 3,850 um2 of gate and mirror_p 4,100 um2; with its decap each half comes to
8,850 um2 (NMOS) and 9,100 um2 (PMOS), and the start-up devices add 28 um2.

Every MOS instance carries ad, as, pd and ps from its fingers, because the kit's
device wrappers take them as zero otherwise. Drains sit on the int((nf + 1) / 2)
inner strips and sources on the int((nf + 2) / 2) others, each strip 0.29 um long,
so the unit nfet (W 40, nf 8, 5 um fingers) has ad = 4 x 5 x 0.29 = 5.8 um2 and
pd = 2 x 4 x (5 + 0.29) = 42.32 um.

Every device is at the unit's L of 5 um, cascodes and feeders included. Only the
feeders MP5 and MN5 could take a shorter L without a cost, because MN1C and MNOC
set the V_DS of MN1 and MNO and must share their V_GS (and MN2C and MP4C likewise
with MN1C and MP3C), and MNOC and MPOC set R_out. The feeders hold 600 um2 of gate
between them, so we left them at L 5 and left the area to the layout, where the
stretch row of 20,000 um2 is far off already with 10,000 um2 of decap.

The decaps are MOS gate, an nfet with its gate on VBN and the rest on VSS and a pfet
with its gate on VBP and the rest on VDD, so each mirror gate follows the rail that
its mirror's sources sit on. We sized them with the psr bench at sf_cold_low, the
worst corner, on copies of the schematic with only the decap width changed (L 10,
nf 10), and ran the startup bench at ss_cold_low on the same copies
(``signoff sim`` at commit e1d2340):

.. list-table:: Decap against supply transconductance at 1 MHz (sf_cold_low) and start-up (ss_cold_low)
   :header-rows: 1

   * - Gate area a node
     - Sink
     - Source
     - Margin to 2 uS
     - Sink t90
   * - 3,000 um2
     - 1.33 uS
     - 1.76 uS
     - 12 %
     - 2.58 us
   * - 4,000 um2
     - 1.07 uS
     - 1.51 uS
     - 25 %
     - 3.15 us
   * - 5,000 um2
     - 0.90 uS
     - 1.32 uS
     - 34 %
     - 3.71 us
   * - 6,000 um2
     - 0.77 uS
     - 1.18 uS
     - 41 %
     - 4.27 us

We took 5,000 um2. The margin is what the routes may spend once the layout is
extracted, about 0.5 uS for every 100 fF between VBN or VBP and the opposite rail,
so 5,000 um2 leaves about 135 fF where 3,000 um2 would leave about 50 fF. The decap
also slows the loop, by about 0.57 us of start-up for every 1,000 um2, and the
startup row keeps more than 6 us of margin.

The layout draws DBN and DBP with swing::mos_decap as mosdecap_n_w500_l10 and
mosdecap_p_w500_l10, two rows of ten fingers of W 25 L 10 each, because a finger of
50 um would lie up to 27 um from a tap against the 15 um of LU.2. At the tt bias of
VBN and VBP the kit's model gives 33.61 pF for the cell's twenty fingers and 33.62 pF
for the schematic's ten (30.18 and 30.14 pF for the pfet decap), and the extracted
cells give 0.35 to 0.44 % more at the three corners of the primitives
(doc/primitives.rst, decaps bench). The margins above were taken on the schematic's
devices, and the generator's extracted psr will judge them once it is laid out.

Start-up
~~~~~~~~

MS1 holds ST high while the multiplier is off, and MS3 and MS4 then pull VBP and
VCP down, which starts both halves, because each cascode bias is fed by the other
polarity. Once VBN rises, MS2 pulls ST to a few millivolts and the injectors turn
off. During a 1 us supply ramp the junctions of the opposite-polarity drains on the
gate nodes start the multiplier without help, so the startup bench also ramps VDD
over 1 ms, where only the injectors can start it (slow_isnk_ua and slow_isrc_ua).
With the injectors' gates on VSS the generator stays off after that ramp at every
corner.

Benches
-------

Each bench is a plain ngspice deck that signoff runs at every locked corner. It
feeds the generator from ``{vdd}``, holds the outputs at 0.9 V through voltage
sources, and prints its figures as ``name = number``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - Method
   * - compliance
     - sink_err_pct, source_err_pct
     - DC sweep of each output in 10 mV steps from 0.9 V (down to 0.4 V, up to
       VDD - 0.4 V), largest deviation from the 0.9 V current
   * - rout
     - sink_mohm, source_mohm
     - AC at 1 Hz with 1 V on the output
   * - line
     - sink_pct, source_pct
     - transient ramp of VDD from 1.62 V to 1.98 V, (largest - least) over the
       current at 1.8 V
   * - psr
     - sink_us, source_us
     - AC on VDD, 20 points a decade from 1 Hz to 1 MHz, largest output current
   * - ripple
     - sink_us, source_us
     - AC on VDD at 100 MHz
   * - startup
     - sink_t90_us, source_t90_us, kick_na
     - 1 us ramp of VDD, gear integration, time after the ramp from which each
       output stays within 10 % of its DC value; injector current at the DC
       operating point
   * - mismatch
     - sink_ratio_pct, source_ratio_pct
     - mirror_n and mirror_p alone, fed the currents of a biasgen beside them,
       100 x copy / reference
   * - noise
     - sink_disturb_pct, source_disturb_pct
     - sixteen sky130_fd_sc_hd__inv_2 at 50 MHz, each driving 25 fF, on a VDD
       fed through 2 Ohm; largest change of the 20 ns period average
   * - injector
     - replica and device currents of MS3 and MS4
     - the startup bench's replicas against the schematic's own devices; no row
       uses it

The multiplier also has a state with no current, and the xhigh_po model has a
false solution at large voltages, which Newton steps from rough nodesets reach at
some corners and with either fault planted (doc/design_review.rst, case S1).
Every bench therefore powers the generator up in a transient from 0 V, sets the
nodesets of RS, RM, VBN, VCN, VBP, VCP and ST to the values at its last point, and
solves the operating point from there. These are the nets that the top cell of the
layout labels, so the nodesets still reach them after extraction. The line sweep is
a slow transient from the started state, because a DC sweep of VDD stalls and can
fall onto the false solution.

Every transient that starts VDD from 0 V runs with ``uic``, so ngspice solves no
operating point before it. Without it, the line bench's ramp once solved an
operating point with VDD at 0 V from the nodesets of the started state, and on the
finger-level netlist below its Newton steps reached the xhigh_po overflow at
ss_cold_low (``Error: ... out of range for ^``). gmin stepping recovers, but any
ngspice error voids a signoff run (doc/design_review.rst, P1).

The line run therefore starts at the corner's VDD, from an operating point solved
with the same nodesets as the bench's own, holds for 20 us, lets VDD fall to
1.62 V and ramps it to 1.98 V. An earlier version powered the generator up again
from 0 V over 400 us under the ramp's 2 us steps. With the shorter fall and ramp
of the short form (below), that power-up left the started state for the false
solution at ss_cold_low in one trial and at ff_res_high in another, as the step
sequence fell, while the full form's passed at every corner. In the full form the
new start gives that version's line figures on the finger-level netlist to the
six printed digits at ss_cold_low, ff_cold_high, ff_res_high and sf_cold_low
(0.126149 % sink at ss_cold_low), and to one part in a million at tt, in
``signoff sim`` runs of the line bench before and after the change. The fall to
1.62 V is slow, because a fast fall leaves a displacement current in the first
points of the ramp.

Every bench then checks its operating point and every point of its sweeps, and
voids the run only on the signs of a false or dead solution: RS outside 0 to
0.3 V, a bias node outside the rails, or an output under 1 % of nominal (0.1 uA).
A current that is merely off nominal is printed as ``isnk_ua`` and ``isrc_ua`` and
left to the rows, so a fault that drives the generator to 100 uA fails a row and
is caught. tests/benches.test plants a case for each guard and shows it firing,
and runs the line bench at five times the nominal current.

The startup bench takes the final currents from the DC solution and voids a run
whose last microsecond holds a step-to-step jump over 1 % of the final value,
because trapezoidal integration rang there in the design review. The line bench
voids a run with such a jump anywhere on its ramp. An output that is still outside
10 % at the end of the window reads the window less the 1 us ramp (14 us in the
short form, 29 us in the full form), which fails the row, and the log says so. Extraction renumbers the devices, so the injector current is read from
replicas of MS3 and MS4, of the schematic's size, driven by copies of ST, VBP and
VCP. The injector bench checked the replicas once against the schematic's own
devices (``signoff sim signoff/biasgen.toml injector`` at commit e1d2340): their
channel currents agree in every printed digit at all ten corners (23.2 pA for MS3 at
ff_hot_high). kick_na reads the replicas' drain terminals, which also carry the
drain junction's leakage and ngspice's gmin (47.9 pA for MS3 at ff_hot_high), so it
is the larger of the two.

The noise bench integrates each output current on 100 pF and takes the period
averages from that charge, because summing the sampled currents leaves part of
every edge's displacement spike, about 0.02 % in trial runs, which is more than the
figure. It runs the clock for 3 us in the full form (0.6 us in the short form),
runs it again 1.5 us (1.2 us) longer, at most twice, while the period averages of
the last 0.5 us still spread over more than 0.01 %, and voids the run after that.
In trial
runs of an earlier version of the bench, which started from fixed nodesets, a
coarser step limit (1 ns against 100 ps) and trapezoidal integration each moved the
figures by under 3 %. Those runs were not repeated on the committed bench.

Finger-level netlist
--------------------

Until the layout exists, a finger-level netlist stands in for its extraction.
blocks/biasgen/fingers.tcl reads the schematic and writes
tests/cases/biasgen/biasgen_fingers.spice (``make fingers``) in the form that
Magic's extraction takes. Every MOS instance becomes nf instances of one finger
each, and its ad, as, pd and ps are split by the strips each finger touches: an
end finger takes the whole of its outer strip, and two neighbours take half of
the strip they share, so the unit nfet's first finger gets as = 1.45 um2 and
ad = 0.725 um2. The dummies that the planned arrays carry are added on their
rails, with gate, drain and source on the rail and the body on the array's.

We counted the dummies from the layout plan of the architecture, with the mirror
array's rule: an end dummy at each end of every row, and a dummy row below and
above, each as long as a device row with its end dummies. The row counts are
those that the architecture's area study gives for the n core (four), the n
cascodes (eight) and the p units (eight). For MN2 and the p cascodes we took four
and eight rows, eight and twelve fingers a row. Each plain device row has its two
end dummies, and R a dummy segment at each end. The decaps carry none, because all
their fingers sit on the same two nets.

.. list-table:: Dummies of the planned arrays
   :header-rows: 1

   * - Array
     - Devices
     - Fingers, rows
     - Dummies
     - Rail
   * - n core
     - MN1, MNO, MN5
     - 24, 4
     - 8 + 2 x 8 = 24
     - VSS
   * - MN2
     - the four units of MN2
     - 32, 4
     - 8 + 2 x 10 = 28
     - RS
   * - n cascodes
     - MN1C, MNOC, the four MN2C
     - 96, 8
     - 16 + 2 x 14 = 44
     - VSS
   * - MNB
     - plain row
     - 2
     - 2
     - VSS
   * - p core
     - MP3, MP4, MP5, MPO
     - 64, 8
     - 16 + 2 x 10 = 36
     - VDD
   * - p cascodes
     - MP3C, MP4C, MPOC
     - 96, 8
     - 16 + 2 x 14 = 44
     - VDD
   * - MPB
     - plain row
     - 4
     - 2
     - VDD
   * - start-up
     - MS1 to MS4, a plain row each
     - 1 each
     - 8
     - VDD (MS1), VSS
   * - R
     - two xhigh_po segments
     - 2
     - 2 segments
     - VSS

That makes 188 dummy fingers beside the 342 fingers of the devices, 530 MOS
instances in all, where the design review's stand-in counted 124 dummies. The
plan in the script follows the arrays once they are drawn. tests/fingers.test
holds the committed netlist to what the script writes, every device's fingers to
the schematic's width and junctions, and every dummy to its rail, and shows the
script stopping on a garbled or missing instance line.

tests/fingers_benches.test, tests/fingers_mismatch.test, tests/fingers_noise_a.test
and tests/fingers_noise_b.test run every row bench on this netlist at the ten locked
corners (mismatch with three samples a corner, noise at five corners a file) through
``signoff sim`` with ``-D netlist=tests/cases/biasgen/biasgen_fingers.spice``, and
fail on any voided run or missing figure. The benches are split so that each file
ends inside the test runner's limit of 900 s a file on two cores, where in one file
(commit 22f9b05, run under ``taskset -c 0,1``) they took 1,073 s in what is now
their full form. The files run the short form. tests/fingers_benches.test also
runs the line bench's ramp from 0 V without uic, in the full form, which must void
at ss_cold_low (doc/design_review.rst, P1). tests/fingers_variants.test
runs the three-variant bench (doc/variants.rst) there too. The five files stay in CI
until the RC extraction of the layout runs the same benches there.

Every row holds on the finger-level netlist with nearly the schematic's margin.
The table gives the worst corner of each row, from ``signoff sim
signoff/biasgen.toml BENCH -D netlist=tests/cases/biasgen/biasgen_fingers.spice``
with the decks and netlist of commit 20c7737, which ran what is now the full form
(mismatch over 50 samples at tt, the other benches without mismatch at the ten
corners), beside the schematic's from the run named under Results.

.. list-table:: Worst figure of each row, finger-level netlist and schematic
   :header-rows: 1

   * - Row
     - Limit
     - Finger-level
     - Schematic
   * - sink_compliance
     - at most 2 %
     - 0.249 % (ss_cold_low)
     - 0.246 % (ss_cold_low)
   * - source_compliance
     - at most 2 %
     - 0.084 % (ff_hot_high)
     - 0.084 % (ff_hot_high)
   * - sink_rout
     - at least 20 MOhm
     - 26.1 MOhm (ff_cold_high)
     - 25.9 MOhm (ff_cold_high)
   * - source_rout
     - at least 20 MOhm
     - 310 MOhm (ff_hot_low)
     - 313 MOhm (ff_hot_low)
   * - sink_line
     - at most 3 %
     - 0.126 % (ss_cold_low)
     - 0.124 % (ss_cold_low)
   * - source_line
     - at most 3 %
     - 0.127 % (ss_cold_low)
     - 0.125 % (ss_cold_low)
   * - sink_psr
     - at most 2 uS
     - 0.91 uS (sf_cold_low)
     - 0.90 uS (sf_cold_low)
   * - source_psr
     - at most 2 uS
     - 1.34 uS (sf_cold_low)
     - 1.32 uS (sf_cold_low)
   * - startup_sink
     - at most 10 us
     - 3.70 us (ss_cold_low)
     - 3.72 us (ss_cold_low)
   * - startup_source
     - at most 10 us
     - 3.40 us (ss_cold_low)
     - 3.41 us (ss_cold_low)
   * - startup_off
     - at most 1 nA
     - 0.095 nA (ff_hot_high)
     - 0.095 nA (ff_hot_high)
   * - sink_mismatch
     - sigma at most 1 %
     - 0.482 % (tt)
     - 0.489 % (tt)
   * - source_mismatch
     - sigma at most 1 %
     - 0.580 % (tt)
     - 0.491 % (tt)
   * - sink_current
     - 9.7 to 10.3 uA at tt
     - 10.04 uA
     - 10.04 uA
   * - source_current
     - 9.7 to 10.3 uA at tt
     - 10.03 uA
     - 10.03 uA
   * - sink_digital_noise (stretch)
     - at most 1 %
     - 0.0010 % (sf_cold_low)
     - 0.0010 % (sf_cold_low)
   * - source_digital_noise (stretch)
     - at most 1 %
     - 0.0011 % (sf_cold_low)
     - 0.0011 % (sf_cold_low)
   * - sink_ripple_100mhz (stretch)
     - none
     - 3.18 uS (sf_cold_low)
     - 3.15 uS (sf_cold_low)
   * - source_ripple_100mhz (stretch)
     - none
     - 37.6 uS (ss_hot_low)
     - 37.6 uS (ss_hot_low)

The source mismatch reads 18 % higher on the finger-level netlist with the default
seed. A 50-sample sigma carries about 10 % of statistical error, so we ran both
netlists with seeds 2 and 3 as well (``--seed N``): the finger-level netlist gave
0.540 and 0.517 % (sink) and 0.484 and 0.412 % (source), the schematic 0.514 and
0.444 % (sink) and 0.472 and 0.436 % (source). Over the three seeds the finger-level
netlist reads about 6 % higher on both outputs, which is within the sampling error,
and every seed holds the 1 % row with a margin of at least 42 %.

Short and full forms
--------------------

Every bench of signoff/biasgen.toml comes in two forms from one deck. The deck
reads the lengths that differ from benches/forms/short.sp or full.sp, which the
configuration includes through the entry ``form`` of its [vars]: ``short`` by
default, which CI runs, and ``full`` (``-D form=full``) for characterization, the
model check and ``make variants``.

.. list-table:: Lengths of the two forms
   :header-rows: 1

   * - Bench
     - Length
     - Short form
     - Full form
   * - every bench that powers the generator up
     - power-up from 0 V, its largest step
     - 8 us, 100 ns
     - 20 us, 20 ns
   * - startup
     - window from 0 V, its largest step
     - 15 us, 20 ns
     - 30 us, 10 ns
   * - line
     - fall to 1.62 V, ramp to 1.98 V
     - 0.1 ms, 0.2 ms
     - 0.5 ms, 1 ms
   * - noise
     - step, first clock run, each longer run
     - 400 ps, 0.6 us, 1.2 us
     - 100 ps, 3 us, 1.5 us
   * - variants
     - output sweep step
     - 20 mV
     - 5 mV

The power-up only gives the nodesets, and every operating point is solved again
from them, so compliance, rout, psr, ripple and mismatch differ in nothing else.
The devices, core and core_mismatch benches hold only operating points and sweeps,
and no row uses them, so they have one form. Every guard of the operating points,
sweeps and transients is the same in both forms.

We ran both forms on the finger-level netlist with ``taskset -c 0,1 make
shortform`` at commit b9ce990 (signoff 1.6c, ngspice-45): a whole ``signoff run
signoff/biasgen.toml -D netlist=tests/cases/biasgen/biasgen_fingers.spice`` in the
short form and then in the full form, on two cores that ran nothing else, and
blocks/biasgen/shortform.tcl set the figures of the two runs side by side.

.. list-table:: Seconds of the two runs on two cores
   :header-rows: 1

   * - Form
     - spec
     - faults
   * - short
     - 348 s
     - 96 s
   * - full
     - 1,180 s
     - 168 s

The short form's spec takes 29.5 % of the full form's in the same sitting, and
25.9 % of the 1,347 s measured in the same way for the benches' one form before
they had two. Both runs end in SIGNOFF FAIL on their faults check, because the fault
patches change the schematic and not this netlist, so every entry reads as one
that can catch nothing; the seconds are still those of simulating each entry's
row at its corners. On the schematic, where CI plants the faults, the short form
catches the same three entries as the full form (startup_conducting,
quarter_diode_sink_rout and three_segment_r) and leaves the same three listed in
signoff/pending, in ``signoff run signoff/biasgen.toml --only faults,spec`` in each
form with the fault rows' benches of b9ce990. Under the short form's faster line
ramp the quarter-diode sink line change reads 1.20 to 2.92 %, against 1.21 to
2.94 % in the full form, still under the 3 % row.

.. list-table:: Binding rows, short form against full form
   :header-rows: 1

   * - Bench
     - Row
     - Worst difference
     - Where
     - Full form there
     - Margin there
     - Share of margin
   * - compliance
     - sink_compliance
     - 0 %
     - tt
     - 0.1889 %
     - 1.811 %
     - 0 %
   * - compliance
     - source_compliance
     - 1.1e-06 %
     - ff_res_high
     - 0.02466 %
     - 1.975 %
     - 5.569e-05 %
   * - rout
     - sink_rout
     - 0.0004 MOhm
     - ss_cold_low
     - 31.76 MOhm
     - 11.76 MOhm
     - 0.003402 %
   * - rout
     - source_rout
     - 0 MOhm
     - tt
     - 494.2 MOhm
     - 474.2 MOhm
     - 0 %
   * - line
     - sink_line
     - 0.02613 %
     - ff_cold_high
     - 0.1112 %
     - 2.889 %
     - 0.9044 %
   * - line
     - source_line
     - 0.02091 %
     - ff_cold_high
     - 0.1131 %
     - 2.887 %
     - 0.7243 %
   * - psr
     - sink_psr
     - 6e-06 uS
     - ss_cold_low
     - 0.6916 uS
     - 1.308 uS
     - 0.0004586 %
   * - psr
     - source_psr
     - 1e-05 uS
     - ss_cold_low
     - 1.066 uS
     - 0.934 uS
     - 0.001071 %
   * - startup
     - startup_sink
     - 0.01089 us
     - ff_hot_high
     - 2.089 us
     - 7.911 us
     - 0.1377 %
   * - startup
     - startup_source
     - 0.01083 us
     - ff_hot_high
     - 1.867 us
     - 8.133 us
     - 0.1332 %
   * - startup
     - startup_off
     - 2e-09 nA
     - ss_cold_low
     - 0.0006634 nA
     - 0.9993 nA
     - 2.001e-07 %
   * - mismatch
     - sink_mismatch
     - 0 %
     - tt, sigma of 50 samples
     - 0.4819 %
     - 0.5181 %
     - 0 %
   * - mismatch
     - source_mismatch
     - 0 %
     - tt, sigma of 50 samples
     - 0.5802 %
     - 0.4198 %
     - 0 %
   * - compliance
     - sink_current
     - 0 uA
     - tt
     - 10.04 uA
     - 0.2627 uA
     - 0 %
   * - compliance
     - source_current
     - 0 uA
     - tt
     - 10.03 uA
     - 0.2725 uA
     - 0 %

.. list-table:: Stretch rows, short form against full form
   :header-rows: 1

   * - Bench
     - Row
     - Worst difference
     - Where
     - Full form there
     - Margin there
     - Share of margin
   * - noise
     - sink_digital_noise
     - 0.0005044 %
     - ss_cold_low
     - 0.00087 %
     - 0.9991 %
     - 0.05048 % (stretch)
   * - noise
     - source_digital_noise
     - 0.0002446 %
     - ss_cold_low
     - 0.0009732 %
     - 0.999 %
     - 0.02449 % (stretch)
   * - ripple
     - sink_ripple_100mhz
     - 2e-05 uS
     - ss_cold_low
     - 2.489 uS
     - no limit
     - stretch
   * - ripple
     - source_ripple_100mhz
     - 0 uS
     - tt
     - 31.86 uS
     - no limit
     - stretch
   * - variants
     - stacked_sink_vmin
     - 0.000562 V
     - ss_hot_low
     - 0.2699 V
     - no limit
     - stretch
   * - variants
     - stacked_source_vmax
     - 0 V
     - tt
     - 0 V
     - no limit
     - stretch
   * - variants
     - stacked_swing
     - 0.000562 V
     - ss_hot_low
     - -0.2699 V
     - no limit
     - stretch
   * - variants
     - stacked_copy
     - 1e-08 %
     - tt
     - -0.007279 %
     - no limit
     - stretch
   * - variants
     - follower_sink_vmin
     - 0.002057 V
     - sf_cold_low
     - 0.1302 V
     - no limit
     - stretch
   * - variants
     - follower_source_vmax
     - 0 V
     - tt
     - 0 V
     - no limit
     - stretch
   * - variants
     - follower_swing
     - 0.002057 V
     - sf_cold_low
     - -0.1302 V
     - no limit
     - stretch
   * - variants
     - follower_copy
     - 0 %
     - tt
     - -8.543 %
     - no limit
     - stretch
   * - variants
     - highswing_sink_vmin
     - 0.001857 V
     - ss_cold_low
     - 0.1281 V
     - no limit
     - stretch
   * - variants
     - highswing_source_vmax
     - 0.00116 V
     - ff_cold_high
     - 1.807 V
     - no limit
     - stretch
   * - variants
     - highswing_swing
     - 0.00294 V
     - ss_cold_low
     - 1.337 V
     - no limit
     - stretch
   * - variants
     - highswing_copy
     - 1e-06 %
     - ff_cold_high
     - 0.1001 %
     - no limit
     - stretch
   * - variants
     - follower_headroom
     - 1e-06 V
     - ff_res_high
     - -0.8198 V
     - no limit
     - stretch

.. list-table:: Short form against full form, mismatch bench, each figure's worst difference over the samples
   :header-rows: 1

   * - Figure
     - Worst difference
     - Sample
     - Full form there
   * - isnk_ua
     - 0.0001
     - tt_sample_44
     - 10.27
   * - isrc_ua
     - 0.0001
     - tt_sample_11
     - 10
   * - sink_ratio_pct
     - 0
     - tt_sample_1
     - 99.57
   * - source_ratio_pct
     - 0
     - tt_sample_1
     - 100.1

Every binding row's difference lies under 1 % of its margin at the corner where
it is largest, a tenth of what the short form may spend. The largest is the line
figure, because the short form lets VDD fall and ramp five times faster, which
leaves a little more displacement current in the ramp. The startup figures move by
about 11 ns with the coarser step. The rows read from operating points and their
sweeps agree to a few parts in 100,000, and the mismatch samples to the last
printed digit.

The noise figures are stretch rows, and both forms read them under 0.0011 %, three
decades under the 1 % row and under the transient's own tolerance (reltol 1e-4,
about 0.01 % of the current). The largest change comes in the first few periods of
the clock run, and it moves with the operating point that the run starts from: in
trial runs at ss_cold_low with a 1 us clock run in 400 ps steps, the full form's
power-up gave 0.00087 % on the sink and the short form's 0.00041 %. So the two
forms differ by up to a factor of 2.4 there. The variants swings move by under
3 mV with the coarser sweep step.

Results
-------

All figures below are from ``signoff run signoff/biasgen.toml`` at commit 20c7737
(signoff 1.6c, ngspice-45), on the schematic at the ten locked corners, the
mismatch rows over 50 samples at tt. The benches had one form then, which is
their full form today.

.. list-table:: Binding rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
   * - sink_compliance
     - at most 2 %
     - 0.246 %
     - ss_cold_low
     - 1.75 points
   * - source_compliance
     - at most 2 %
     - 0.084 %
     - ff_hot_high
     - 1.92 points
   * - sink_rout
     - at least 20 MOhm
     - 25.9 MOhm
     - ff_cold_high
     - 29 %
   * - source_rout
     - at least 20 MOhm
     - 313 MOhm
     - ff_hot_low
     - 15.6 times
   * - sink_line
     - at most 3 %
     - 0.124 %
     - ss_cold_low
     - 2.88 points
   * - source_line
     - at most 3 %
     - 0.125 %
     - ss_cold_low
     - 2.88 points
   * - sink_psr
     - at most 2 uS
     - 0.90 uS
     - sf_cold_low
     - 55 %
   * - source_psr
     - at most 2 uS
     - 1.32 uS
     - sf_cold_low
     - 34 %
   * - startup_sink
     - at most 10 us
     - 3.72 us
     - ss_cold_low
     - 6.3 us
   * - startup_source
     - at most 10 us
     - 3.41 us
     - ss_cold_low
     - 6.6 us
   * - startup_off
     - at most 1 nA
     - 0.095 nA
     - ff_hot_high
     - 0.905 nA
   * - sink_mismatch
     - sigma at most 1 %
     - 0.489 %
     - tt
     - 51 %
   * - source_mismatch
     - sigma at most 1 %
     - 0.491 %
     - tt
     - 51 %

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - sink_digital_noise
     - at most 1 %
     - 0.0010 %
     - sf_cold_low
   * - source_digital_noise
     - at most 1 %
     - 0.0011 %
     - sf_cold_low
   * - sink_ripple_100mhz
     - none
     - 3.15 uS
     - sf_cold_low
   * - source_ripple_100mhz
     - none
     - 37.6 uS
     - ss_hot_low
   * - area
     - at most 20,000 um2
     - not measured
     - no layout

The 100 MHz source figure is the output cascode's drain junction to its n-well,
which couples VDD straight into ISRC.

No row of the specification bounds the delivered current, and with R drawn wrong
the layout would still pass LVS and most rows (doc/design_review.rst, P3). Two
project rows therefore hold both outputs at tt to 10 uA within 3 %. They are
judged at tt alone, because the constant-gm loop makes the current follow mobility
over the corners by design, and the table below gives its range.

.. list-table:: Project rows
   :header-rows: 1

   * - Row
     - Limit
     - Figure at tt
   * - sink_current
     - 9.7 to 10.3 uA
     - 10.04 uA
   * - source_current
     - 9.7 to 10.3 uA
     - 10.03 uA

.. list-table:: Delivered current at 0.9 V, from the compliance bench's operating point
   :header-rows: 1

   * - Corner
     - Sink
     - Source
   * - tt
     - 10.04 uA
     - 10.03 uA
   * - ss_hot_low
     - 11.23 uA
     - 11.22 uA
   * - ss_cold_low
     - 6.89 uA
     - 6.88 uA
   * - ff_cold_high
     - 9.94 uA
     - 9.93 uA
   * - ff_hot_high
     - 16.33 uA
     - 16.32 uA
   * - ff_hot_low
     - 11.16 uA
     - 11.15 uA
   * - sf_cold_low
     - 8.14 uA
     - 8.13 uA
   * - fs_hot_high
     - 13.32 uA
     - 13.31 uA
   * - ss_res_low
     - 12.36 uA
     - 12.35 uA
   * - ff_res_high
     - 8.44 uA
     - 8.43 uA

The delivered current runs from 6.89 uA (ss_cold_low) to 16.33 uA (ff_hot_high),
about 2.4 times, and both outputs agree within 0.13 % at every corner.

The mismatch rows are held at tt. The same bench at the other corners, with
``signoff sim signoff/biasgen.toml mismatch --corner C`` at commit 3d4930e, gives:

.. list-table:: Mismatch sigma over 50 samples
   :header-rows: 1

   * - Corner
     - Delivered current
     - Sink
     - Source
   * - tt
     - 10.0 uA
     - 0.489 %
     - 0.491 %
   * - ss_cold_low
     - 6.9 uA
     - 0.638 %
     - 0.638 %
   * - sf_cold_low
     - 8.1 uA
     - 0.612 %
     - 0.610 %
   * - ff_hot_high
     - 16.3 uA
     - 0.344 %
     - 0.363 %

The line figure is a transient ramp. As a second simulation, three DC operating
points at 1.62, 1.8 and 1.98 V, solved in a copy of the line bench's tt run at
commit e1d2340 from the started state's nodesets, give 10.0333, 10.0372 and
10.0402 uA, a change of 0.069 %, against 0.076 % from the ramp, which takes the
largest and least current over every point between the ends.

Faults
------

Each fault is a patch in tests/faults that signoff applies to a copy of the
project, and each entry names the row that must fail.

.. list-table::
   :header-rows: 1

   * - Entry
     - Planted as
     - Row
     - Result on the schematic
   * - startup_conducting
     - gates of MS3 and MS4 on VDD
     - sink_line
     - caught: 44.8 to 77.2 %, the generator at 45 to 115 uA
   * - quarter_diode_sink_rout
     - MNB and MPB at unit size
     - sink_rout
     - caught: 2.37 to 4.49 MOhm
   * - quarter_diode_sink_compliance
     - MNB and MPB at unit size
     - sink_compliance
     - uncaught: 1.21 to 1.67 % (ff_cold_high)
   * - quarter_diode_source_compliance
     - MNB and MPB at unit size
     - source_compliance
     - uncaught: 0.07 to 0.16 % (ff_hot_high)
   * - quarter_diode_sink_line
     - MNB and MPB at unit size
     - sink_line
     - uncaught: 1.21 to 2.94 % (sf_cold_low)
   * - three_segment_r
     - R as three segments, about 9.0 kOhm
     - sink_current
     - caught: 6.15 uA at tt

A unit diode lowers VCN by about one V_ov, which puts the mirror devices in triode
but also moves the compliance knee down, so the compliance rows hardly see it, as
the design review expected. On these sizes the generator then runs at 7.8 to
20.2 uA, a little above nominal, so the line change stays under 3 % too. The three
uncaught entries stand in signoff/pending with these figures. The design was not
changed to catch them.

With R written as three segments the generator delivers 6.15 uA at tt, and on the
schematic the compliance, rout, psr and startup rows still pass at every corner,
while line fails only at ss_cold_low (11.96 %). These figures come from ``signoff
sim signoff/biasgen.toml compliance rout line psr startup -D netlist=FILE`` on a
copy of the schematic with the patch applied, at commit 20c7737. The delivered-current row catches
it. Every fault here is planted in the schematic alone until the layout exists.
