Primitive core
==============

Every transistor of the library is drawn as a row of fingers on one diffusion, with
shared sources and drains. Each source or drain region carries a local-interconnect
strap that runs straight up or down to a horizontal metal 1 bus of its net, so li
and metal 1 form a crossbar and no net has to cross another on one layer. The gates
of a device meet on a poly bar above or below the row and are contacted over every
finger to a metal 1 bus that runs along the bar. One end dummy sits at each end of
the row with its gate and outer diffusion on the source rail, and a contacted body
tap stripe with its own bus runs along the whole row below the bottom buses. A p row
and its tap sit in one n-well.

The geometry is planned in whole nanometres in plain Tcl, from the rule table in
swing/rules.tcl, and only then painted in Magic. The same plan gives the SPICE
subcircuit, with one instance a device (``w`` is the total width, ``nf`` the
fingers) and one instance for each dummy.

Grid
----

The grid is cells/primitives.txt. All of its cells passed every check of
``signoff run signoff/primitives.toml`` in the run below: drc (Magic's full rules
and the kit's KLayout deck), lvs, pex, lef, original, rebuilt, and logic, where the
benches stand in because the cells hold no logic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Size (um)
     - Area (um2)
   * - pair_n_f2_l0p5
     - ABBA nfet pair, 2 fingers of 4 um a device, L 0.5
     - 5.22 x 7.21
     - 37.6
   * - pair_n_f2_l4
     - ABBA nfet pair, 2 fingers of 4 um a device, L 4
     - 26.22 x 7.21
     - 188.9
   * - pair_n_f4_l0p5
     - ABBA nfet pair, 4 fingers a device, L 0.5
     - 8.34 x 7.21
     - 60.1
   * - pair_n_f4_l4
     - ABBA nfet pair, 4 fingers a device, L 4
     - 43.34 x 7.21
     - 312.3
   * - pair_p_f2_l0p5
     - ABBA pfet pair, 2 fingers a device, L 0.5
     - 5.33 x 7.26
     - 38.7
   * - pair_p_f2_l4
     - ABBA pfet pair, 2 fingers a device, L 4
     - 26.33 x 7.26
     - 191.2
   * - pair_p_f4_l0p5
     - ABBA pfet pair, 4 fingers a device, L 0.5
     - 8.45 x 7.26
     - 61.3
   * - pair_p_f4_l4
     - ABBA pfet pair, 4 fingers a device, L 4
     - 43.45 x 7.26
     - 315.4
   * - pair_n_f4_l0p5_abab
     - ABAB nfet pair, 4 fingers a device, L 0.5
     - 8.34 x 7.21
     - 60.1
   * - pair_p_f4_l4_abab
     - ABAB pfet pair, 4 fingers a device, L 4
     - 43.45 x 7.26
     - 315.4
   * - pair_n_f2_l0p15_w0p42
     - ABBA nfet pair at the smallest size, 2 fingers of 0.42 um a device, L 0.15
     - 4.37 x 3.62
     - 15.8
   * - pair_p_f2_l0p35_w0p42
     - ABBA pfet pair at the smallest size, 2 fingers of 0.42 um a device, L 0.35
     - 4.68 x 3.68
     - 17.2
   * - stack_n_unit
     - nfet W 32 L 4 (8 fingers) under a cascode of twice its W/L
     - 111.82 x 7.21
     - 805.7
   * - stack_n_quarter
     - nfet W 8 L 4 (2 fingers) under a cascode of twice its W/L
     - 34.78 x 7.21
     - 250.6
   * - stack_p_unit
     - pfet W 64 L 4 (16 fingers) under a cascode of twice its W/L
     - 214.65 x 7.26
     - 1558.4
   * - stack_p_quarter
     - pfet W 16 L 4 (4 fingers) under a cascode of twice its W/L
     - 60.57 x 7.26
     - 439.7
   * - mirror_n_1_1
     - 1:1 nfet array, 8 fingers of 4 um at L 4 a device, 2 rows, p-tap ring
     - 47.1 x 31.98
     - 1506.3
   * - mirror_n_1_4
     - 1:4 nfet array, 4 fingers of 4 um at L 4 for each part, 2 rows, p-tap ring
     - 55.74 x 31.98
     - 1782.6
   * - mirror_n_1_1_4_1
     - 1:1:4:1 nfet array, 4 fingers for each part, 2 rows, p-tap ring
     - 73.02 x 35.22
     - 2571.8
   * - mirror_p_1_1
     - 1:1 pfet array, 8 fingers of 4 um at L 4 a device, 2 rows, n-well ring
     - 47.71 x 32.59
     - 1554.9
   * - mirror_p_1_4
     - 1:4 pfet array, 4 fingers for each part, 2 rows, n-well ring
     - 56.35 x 32.59
     - 1836.4
   * - mirror_p_1_1_4_1
     - 1:1:4:1 pfet array, 4 fingers for each part, 2 rows, n-well ring
     - 73.63 x 35.83
     - 2638.2
   * - mirror_n_1_1_dnw
     - mirror_n_1_1 in an isolated p-well, n-well ring over deep n-well
     - 48.53 x 33.41
     - 1621.4
   * - mirror_n_1_1_bare
     - mirror_n_1_1 without a ring
     - 43.34 x 27.91
     - 1209.8
   * - ring_p
     - p-tap ring on VSS around a box of 10 x 6 um
     - 13.98 x 10.02
     - 140.1
   * - ring_n
     - n-well ring with n-taps on VDD around the same box
     - 14.23 x 10.27
     - 146.1
   * - ring_n_dnw
     - the same n-well ring over the edge of a deep n-well that fills the inside
     - 15.41 x 11.45
     - 176.4
   * - ring_p_big
     - p-tap ring on VSS around a box of 58.405 x 25.57 um, every drawn coordinate
       on the 10 nm grid
     - 62.58 x 29.82
     - 1866.1
   * - ring_n_big
     - n-well ring with n-taps on VDD around the same box, drawn the same way
     - 62.83 x 30.07
     - 1889.3
   * - res_xp_2s
     - 2 xhigh_po segments of w 1.41 l 2.03 in series, dummies on B, p-tap ring
     - 11.1 x 10.38
     - 115.2
   * - res_xp_4s
     - 4 segments of the same size in series, dummies on B, p-tap ring
     - 15.06 x 10.38
     - 156.3
   * - res_xp_4p
     - 4 segments of the same size in parallel, dummies on their own port D, p-tap ring
     - 15.06 x 10.38
     - 156.3
   * - decap_1u
     - one cap_mim_m3_1 unit of 30 x 30 um
     - 31.28 x 30.28
     - 947.2
   * - decap_4u
     - 2 x 2 units of 30 x 30 um
     - 62.12 x 61.12
     - 3796.8
   * - row_p_f1_l20_w0p5
     - pfet row of one finger of W 0.5 L 20 (the start-up pull-up MS1), n-well ring
     - 65.71 x 7.75
     - 509.3
   * - row_n_f1_l0p5_w4
     - nfet row of one finger of W 4 L 0.5 (MS2), p-tap ring
     - 6.78 x 10.74
     - 72.8
   * - row_n_f1_l4_w2
     - nfet row of one finger of W 2 L 4 (the injectors MS3 and MS4), p-tap ring
     - 17.22 x 8.94
     - 154.0
   * - row_n_f2_l0p5
     - nfet row of 2 fingers of 4 um at L 0.5, no ring
     - 3.66 x 6.78
     - 24.8
   * - row_p_f2_l0p5
     - pfet row of 2 fingers of 4 um at L 0.5, no ring
     - 3.77 x 6.83
     - 25.7
   * - mosdecap_n_w500_l10
     - nfet decap of 2 rows of 10 fingers of 25 um at L 10 (DBN, 5,000 um2 of gate), p-tap ring on VSS
     - 107.22 x 58.62
     - 6285.2
   * - mosdecap_p_w500_l10
     - pfet decap of the same fingers (DBP), n-well ring on VDD
     - 107.83 x 59.23
     - 6386.8
   * - mosdecap_n_w20_l2
     - nfet decap of 2 rows of 2 fingers of 5 um at L 2, p-tap ring on VSS
     - 8.94 x 18.66
     - 166.8
   * - mosdecap_p_w20_l2
     - pfet decap of the same fingers, n-well ring on VDD
     - 9.55 x 19.27
     - 184.0
   * - mosdecap_n_w10_l2
     - nfet decap of 2 rows of one finger of 5 um at L 2, p-tap ring on VSS
     - 6.78 x 18.66
     - 126.5
   * - mosdecap_p_w10_l2
     - pfet decap of the same fingers, n-well ring on VDD
     - 7.39 x 19.27
     - 142.4
   * - mirror_p_1_1_split
     - 1:1 pfet array of 4 fingers of 4 um at L 4 a device, M1 on S and M2 on R, one gate bus G, 2 rows, n-well ring
     - 31.15 x 32.59
     - 1015.2
   * - stacks_n_1_1
     - 1:1 nfet array of cascode stacks, 4 mirror fingers of 4 um at L 4 under cascodes of the same W/L, stack 1 on S and stack 2 on R, 2 rows, p-tap ring
     - 47.82 x 34.50
     - 1649.8
   * - stacks_n_biasgen
     - the generator's n set of six (MN1, MN2_1, MN2_2, MNO, MN2_3, MN2_4 under their cascodes, W 40 and 80 at L 5), 6 rows, p-tap ring
     - 141.78 x 77.70
     - 11016
   * - stacks_p_biasgen
     - the generator's p set of three (MP3, MP4, MPO under their cascodes, W 80 and 160 at L 5), 8 rows, n-well ring
     - 110.71 x 101.35
     - 11220
   * - mirror_n_biasgen
     - the n set's six mirror devices without cascodes, on S and R with one gate bus, 6 rows, p-tap ring
     - 57.18 x 72.30
     - 4134.1
   * - keep_difftap11
     - mirror_p_1_1 with mirror_n_1_1 to its right at their keep-out
     - 94.81 x 32.59
     - 3090
   * - keep_difftap3
     - mirror_n_1_1_bare with mirror_n_1_1 above it at their keep-out
     - 47.10 x 59.91
     - 2821.8
   * - keep_difftap9
     - mirror_n_1_1_dnw with row_n_f2_l0p5 to its right at their keep-out
     - 52.41 x 33.41
     - 1750.9
   * - keep_psd
     - two mirror_n_1_1 side by side at their keep-out
     - 94.58 x 31.98
     - 3024.7
   * - keep_m1
     - row_n_f2_l0p5 with mirror_n_1_1 above it at their keep-out
     - 47.10 x 38.77
     - 1826.1
   * - keep_nwell
     - two mirror_p_1_1 side by side at their keep-out
     - 96.69 x 32.59
     - 3151.1
   * - keep_nwell7
     - stack_p_unit with mirror_n_1_1_dnw above it at their keep-out
     - 214.65 x 43.44
     - 9324.4
   * - keep_dnwell
     - two mirror_n_1_1_dnw side by side at their keep-out
     - 102.56 x 33.41
     - 3426.5
   * - keep_mim
     - two decap_1u, one above the other at their keep-out
     - 31.28 x 61.76
     - 1931.9

Sizes are those of the committed LEF, and areas are signoff's ``area_um2``, which
takes the cell as Magic writes it to GDS, with the implants that Magic grows around
diffusion and taps. The LEF box is the box of that GDS (see Abstracts below), so the
two agree.

The two smallest pairs guard the short-L end of the row. Below an L of about
0.4 um the li link from a dummy's gate pad to its rail strap used to be narrower
than the pad, which left a notch under the li spacing (li.3) that Magic's full
rules flagged, and the link is now as tall as the pad. Run on the old link, with
these two cells in the grid, signoff's drc check failed (14 of its 18 items
passed). The stacks are not
drawn at short L in the grid, because the library's stacks are long-channel bias
devices: a stack at L 0.15 gives R_out x I of about 14 V, far under the stack's
own row, and a short-L pair exercises the same dummy code.
The unit stacks are long and thin (the pfet unit is 48 fingers and two dummies in
one row). That is what a single diffusion gives. The mirror arrays fold their
devices into rows.

Guard rings
-----------

Every ring is one contacted tap wide, 0.41 um (a 0.17 um licon with 0.12 um of tap
around it, licon.7), with li and metal 1 over the whole tap and an mcon on every
licon. The four sides overlap at the corners. The contacts stand at a pitch of
0.36 um, which is licon.1 plus ct.2, the wider of the two contact spacings. The ring
is grown on each axis until both contact rows fall on that pitch from one corner
contact to the other, so every side carries contacts at the same pitch and every
corner has one. The pitch is far inside the 15 um of LU.2 and LU.3.

The tap stands 1.45 um from the box it surrounds, plus at most half a pitch from
that rounding (1.455 um and 1.475 um around the 10 x 6 um box of the grid). The
figure comes from nwell.2a, because a pfet row's own n-well may lie on the box edge
and must clear the ring's n-well by 1.27 um, and that n-well starts 0.18 um
(difftap.10) inside the tap. Every other rule that bears asks less: ndiff or pdiff to
tap 0.27 um (difftap.3), ndiff to n-well 0.34 um (difftap.9) and p-tap to n-well
0.13 um (difftap.11). One clearance therefore serves every kind around every row of
the library, and the three rings around one box share their tap, li and metal.

.. list-table::
   :header-rows: 1

   * - Kind
     - Tap
     - Wells
     - Outer size around 10 x 6 um
   * - ptap
     - psd, psc
     - none
     - 13.73 x 9.77
   * - ntap
     - nsd, nsc
     - an n-well band 0.84 um wide (nwell.1), from 0.18 um inside the tap to 0.25 um
       outside it
     - 14.23 x 10.27
   * - dnw
     - nsd, nsc
     - an n-well band 1.43 um wide, and a deep n-well whose edge lies 1.03 um
       (nwell.6) outside the band's inner edge and 0.4 um (nwell.5) inside its outer
       edge
     - 15.41 x 11.45

Magic's full rules ask for the n-well to overlap the deep n-well's edge by 0.4 um
outside and 1.03 um inside, and the kit's rule manual gives the same two values as
nwell.5 and nwell.6, so the dnw band is their sum. The deep n-well of ring_n_dnw is
14.61 x 10.65 um, well over the 3 um of dnwell.2. Two more rules of the rule table
bear on what is placed beside a dnw ring rather than on the ring itself: 6.3 um to
another deep n-well (dnwell.3) and 4.5 um to an n-well on another net (nwell.7).

An ntap ring with ``-well_inside 1`` draws its n-well as one rectangle over the band
and the whole inside, for a pfet array whose own n-well must merge with the ring's.
Its tap and inner box are those of the plain ntap ring.

tests/ring.test draws every kind alone and around the smallest nfet and pfet pairs,
and Magic's full rules find no error in any of them. Two cases drawn wrong on
purpose show that the check can fail: a ring 0.5 um closer to a pfet pair than
planned breaks nwell.2a, and a deep n-well 10 nm short of its edge breaks the
n-well overlap rule.

In signoff the rings pass drc, lvs (0 devices and 1 port), pex, lef and rebuilt.
The original check compares only cells with devices, and prints ``fill, tap and
other cells with no device are not compared``, so it holds no item for a ring.
``make check-original`` stands in. It compares the diffusion, tap, poly and metal 1
of each ring with every cell of the kit's libraries in each of the eight turns and
flips, and the item stays open in signoff/pending as a fault of signoff. The
logic check finds no output to simulate. Each ring's [[cell]] entry sets an empty
bench, which takes away the pairs bench of the [library] defaults.

Mirror arrays
-------------

A mirror array holds devices M1, M2, ... in an integer finger ratio. The unit of
placement is two fingers of one device around a shared drain, so every unit ends on
the common source S and units of different devices abut on one diffusion. The units
are placed on a grid of rows in twin pairs: each unit has a twin of the same device at
the point reflected through the centre of the grid, which puts every device's
centroid on the array's centre. The pairs are dealt column by column, each to the
device furthest behind its share, which spreads every device along the rows and over
them. A device with an odd number of units needs the one place that is its own twin,
the centre of a grid with an odd number of rows and columns, so a ratio that cannot be
placed that way is refused with a message, not placed off-centre. The 1:1 array of the
grid comes out as 1212 in the lower device row and 2121 in the upper one, and the
1:1:4:1 array as 3132343 and 3432313, where each digit is a unit of that device.

Each device row is a finger row of the core with an end dummy at each end. Because any
number of gate nets share the top side, every gate has its own poly pad and an li riser
to its net's metal 1 bus, and every bus runs the whole row. A dummy row of the same
fingers, all tied to S, lies below and above the device rows. The rows are stacked
0.17 um apart (li.3), at one pitch, so that the centroids hold in y as well, and
metal 2 trunks, one a net, join each net's buses through via1 and carry the port
labels. The plan checks that every device's centroid lies within half a finger pitch
of the centre in both axes before anything is drawn. A pfet array sits in one n-well.

The ring goes around the whole array. A p-tap or n-well ring is on the body B and is
tied to every row's tap bus on metal 1, and the n-well ring of a pfet array spreads its
n-well over the inside so that it merges with the array's. The dnw ring puts the nfet
array in an isolated p-well, whose body B is apart from the ring's own port NW.

The schematic has one instance a device, with its fingers in ``nf`` (``w=32 nf=8`` for
a device of the 1:1 array), and the dummies as one shorted instance, which lvs drops on
both sides. Magic extracts one instance a finger, each with its own mismatch draw, and
doc/matching.rst shows that the two netlists give the same Monte Carlo sigma.

Sources, gates and drains a device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parameters ``drains``, ``gates`` and ``sources`` give each device its own nets.
Devices on one gate net share one gate bus, so the six cascodes of the generator's n
half need one bus for VCN, not six. Units of different source nets cannot share a
region, so the row planner takes a diffusion break (``|`` in a finger sequence): the
diffusion ends in a region of one net and starts again 0.27 um further on (difftap.3)
in a region of the other. The regions on each side of a break keep their strap as far
from the gate as an inner region does, because the finger beside them may carry a gate
pad. A break goes in at every column boundary where any row changes net, so all rows
keep one x plan and each unit's twin stays at its reflected place. No dummy stands at
a break, so the fingers beside it see a diffusion edge that inner fingers do not.
Their twins see the same edge, and the extraction carries no stress parameters, so no
bench would show the effect. The generator's sets are ordered so that they need no
break (see Cascode arrays). The dummies sit on
``rail``, the first source net unless named, and an end dummy beside another source
net is an instance of its own (XDUM_R in mirror_p_1_1_split), which lvs keeps.

Every device row now carries buses only for the nets of its own devices. In every
earlier cell each row holds every device, so those cells came out the same. Rows that
lack a source net's bus are shorter below, so every device row is placed as if it
had the lowest bottom of them all, and the row pitch stays even. Without that, the
R rows of stacks_n_biasgen and mirror_n_biasgen sat 215 nm off their twins in y,
inside the half-pitch bound of the centroid check but not on the centre.

Cascode arrays
--------------

``swing::cascode_array`` places stacks instead of plain devices. The unit is one
block of a cascode stack: two fingers of the mirror device Mk around two cascode
fingers for each step of ``multiple``, with the source at both ends (S Xk D Xk ... Xk
S). The node Xk between the mirror device and its cascode lies inside the block, but
with a cascode of twice the W/L the middle Xk region touches only cascode fingers, so
the blocks of one stack still meet on a bus of Xk, which is also a port for probing
the mirror device's V_DS. Every mirror device takes the gate G and every cascode GC,
each on one bus. A drain may be named G, which is the high-swing diode of the
generator (MN1C's drain on VBN, MP3C's on VBP). Blocks are placed in common centroid
with dummy rows and end dummies exactly as mirror units are. A cascode of the other
type is refused, because the stack shares one diffusion.

The generator's n set orders its stacks MN1, MN2_1, MN2_2, MNO, MN2_3, MN2_4. With
six rows the placement then puts MN1 and MNO together in the outer device rows
(1414 and 4141) and the four MN2 stacks in the four inner rows, all on R, so no row
needs a break and the matched pair shares every row it stands in. The p set at six
rows would give each stack two whole rows and MP3 and MPO no common row, so its grid
cell uses eight rows, where every row holds all three stacks, at 838 um2 more than
six rows (0.321 against 0.347 of gate).

The table below is ``make forms`` (cells/forms.tcl) at the commit named in Run. For
every array it takes the rows count that gives the least area, and it measures each
array by the box of the GDS that Magic writes, which for the three grid cells of the
generator's sizes is their LEF box. It compares three forms. The first is the mirror
array as it was, a gate bus and a drain bus a device over one shared source, which
needs MN2 in an array of its own on RS and cannot draw a cascode on its own mirror
drain, so its cascodes stand in on a shared source for their area alone. The second
uses the new parameters, the mirror devices in one array on S and R with one gate bus
and the cascodes in another, each on its own source. The third is the stacked array.

.. include:: forms.rst

The stacked form wins in both halves. Against the second form, the only other one that
draws the circuit, it saves 1,894 um2 (15 %) in the n half and 1,076 um2 (9 %) in the p
half at six rows (238 um2 at the eight rows of the grid cell),
because one array needs one ring and one pair of dummy rows, the mirror drain and the
cascode source are one bus, and no row of stacks needs a break for the cascodes'
sources. The arrays as drawn at commit 3db5192, with every row carrying every device's
buses, came to 14,701 um2 for the n set (1,952 for MN1 and MNO in 4 rows, 3,496 for
MN2 in 4 rows, 9,253 for the cascodes in 6 rows, 24.5 % gate) and 12,259 um2 for the
p set (4,505 and 7,754, 29.4 %), by the same search over rows run on that commit's
swing. The stacked grid cells take 25 % and 8 % less.

Rows hold a gate fraction of about 40 %, because above each row run the buses of
every net its stacks use (G, GC, the drains and one Xk a stack). Merging the four
MN2 stacks into one Xk would take three buses from each inner row, but the
generator's schematic keeps N2_1 to N2_4 apart, so the array follows it.

The stack_arrays bench runs every array of stacks at 10 uA a part of its ratio. The
reference stack takes the current in its drain, which is G, the cascode gate GC is
0.2 V inside G, every other output sits at 0.9 V and every source net on the rail. It
prints each output's copy error and R_out times its current, held by the rows
stack_array_copy (at most 0.5 %) and stack_array_early (at least 200 V), the bars of
the single stack. The worst are 0.110 % and 240 V, both on stacks_n_1_1 at
ss_hot_low. The arrays bench holds mirror_p_1_1_split and mirror_n_biasgen to the
array_copy row.

.. list-table:: Monte Carlo sigma of the copy over the reference at tt, 50 samples, extracted
   :header-rows: 1

   * - Cell
     - Copy and reference
     - Sigma (%)
   * - stacks_n_biasgen
     - MNO stack over MN1 stack, MNO's drain at 0.9 V
     - 0.476
   * - mirror_n_biasgen
     - M4 (MNO) over M1 (MN1), drains at equal voltage
     - 0.548
   * - mirror_n_1_1
     - M2 over M1, W 32 L 4 a device
     - 0.793

The stacking costs no matching. The two figures of the generator's devices differ by
less than the spread of two 50-sample sigmas, each of which is uncertain by about
10 % of itself. The build before the row pitch was evened out gave 0.504 and
0.541 %, because its extractions number the fingers differently and so draw other
samples. Against mirror_n_1_1
they scale as expected with gate area, since 0.793 % times the root of 128 over
200 um2 is 0.63 %, and the generator's devices also run at a lower current density.
The rows stack_array_mismatch and biasgen_array_mismatch hold both at 1 %, the bar of
array_mismatch.

The structure check treats an array of stacks as a mirror array (ring, dummy rows,
end dummies on the rail), and the [[fault]] entry stack_dummy_row draws
stacks_n_biasgen without its upper dummy row, which only ``make check-structure``
finds.

Resistor arrays
---------------

A resistor array is a row of equal sky130_fd_pr__res_xhigh_po segments of one of the
kit's widths (1.41 um unless given). Each segment is a body between two contact
heads, 2.16 um long (the 2.0 um licon slot of licon.1c and 0.08 um of li around it),
and the segments stand 0.48 um apart (poly.9). Every head is covered by metal 1 over
a grid of mcon cuts. In series, metal 1 straps join the heads alternately at the top
and at the bottom, so R0 is the bottom head of the first segment and R1 the free head
of the last one, at the bottom for an even count. In parallel, a metal 1 bar joins
all bottom heads (R0) and another all top heads (R1).

One dummy segment of the same size stands at each end, with both heads joined on
metal 1. On B the dummies are tied to the p-tap ring by metal 1. On any other net a
metal 2 line across the top heads joins them and carries that net's port. The ring
is always drawn, because the resistors' body terminal is the substrate and the cell
must carry its own tap.

The kit counts a resistor's length 0.08 um into each head past the drawn body, so the
``l`` of the parameters and of the schematic is the body plus 0.16 um, and Magic
extracts exactly that. The schematic writes one instance a segment in its chain
(R0, N1, N2, ..., R1) and the dummies as instances with both ends on their net.

The proc states the nominal resistance at tt from the kit's combined model, which is
what signoff simulates: a body of 2000 Ohm a square over (l - 0.0592) / (w - 0.056)
squares, and two heads of 188.2 / (w - 0.056 + 1.41) Ohm each. A segment of w 1.41
l 2.03 is 2911.0 + 136.2 = 3047.2 Ohm, so res_xp_2s is 6094.5 Ohm, about the 6.1 kOhm
that the architecture's schematic check used for the generator's R. Note that the
kit's plain ngspice library gives the same segment as 3111 Ohm, because it models
w 1.41 with a different end resistance.

MiM decaps
----------

A decap is a grid of equal sky130_fd_pr__cap_mim_m3_1 units, 2 to 30 um a side (the
kit's own unit range, and inside the 40 um at which the KLayout deck flags a capm as
too large). The units stand 0.84 um apart (capm.2a) on one metal 3 bottom plate that
surrounds them by 0.14 um (capm.3). Each unit's contact to the top plate covers all
but a 0.08 um rim, which Magic turns into the via3 array 0.14 um inside the capm. One
metal 4 plate covers all units and carries TOP, and a 1 um metal 3 tab on the left
carries BOT clear of metal 4. Nothing is drawn below metal 3, so the cell can be placed
over device arrays. Note that the KLayout deck does not allow a capm edge to straddle
diffusion, tap, poly, li or metal 1 (capm.10), which the generator's floor plan must
respect when it does so.

The schematic writes one instance a unit with the top plate first, as the kit's LVS
expects. A copy of decap_4u's schematic with the plates swapped fails signoff's lvs
("port TOP lacks 1 cap_mim_m3_1 bottom plate"). The proc states the nominal as the
kit's typical 2.0 fF/um2 of area and 0.19 fF/um of perimeter, 1.8228 pF for a
30 um unit, and the bottom plate's capacitance to the substrate from Magic's metal 3
values (12.37 aF/um2 and 40.99 aF/um).

Magic's extraction counts metal 4 over metal 3 across each unit as well as the MiM
device, about 0.087 fF/um2 or 78 fF on a 30 um unit, although the capm's top plate
lies between the two metals and shields them. The extracted decaps are therefore about
4.2 % larger than the kit's model gives (7.597 pF against 7.279 pF for decap_4u at tt),
and every figure simulated on extracted decaps carries that excess. A decap sized for
supply rejection from extracted runs must allow for it.

Device rows and MOS decaps
--------------------------

``swing::device_row`` draws one nfet or pfet (ports D, G, S, B) as a single finger row
of the primitive core, with its gates on a bar below the row, its drain bus above and
an end dummy at each end. It takes the same ring option as the mirror array: none,
ptap or dnw for an nfet (dnw adds the port NW), none or ntap for a pfet, and a ring on
the body is tied to the row's tap bus on metal 1. A row with an odd number of fingers
has its drain at one end, so the dummy there sits between the drain and S with its
gate on S. The start-up devices of the generator are all one-finger rows, so each
carries one such dummy, which adds to the drain's off current. The rows bench reads
3.80 pA of drain off current for row_n_f1_l4_w2 at tt and 36.5 pA at ss_hot_low. Its
lone W 2 L 4 nfet (1.91 and 11.2 pA) is written without junction areas, so those
figures are its channel current alone and not the off current of a drawn device,
whose drain junction dominates at 125 C. The injectors' own leakage is the
startup_off row of the generator, 0.095 nA worst on the schematic against 1 nA, so
the dummies leave ample margin there.

``swing::mos_decap`` draws an nfet with its gate on G and its drain, source and body
on VSS, or a pfet with its gate on G and the rest on VDD, as rows of long fingers in a
ring on the rail (ports G and VSS, or G and VDD). Every source and drain region is
strapped to the rail bus below its row, the gates meet on a bar above, a metal 2 trunk
joins the gate buses of the rows, and every rail bus is tied to the ring on metal 1.
There are no dummies, because nothing is matched to a decap. A finger of a decap is
far wider than a device finger, so the row's own tap stripe below is not enough for
latch-up. The proc checks the distance from every point of each diffusion to the
nearest tap that spans it, the next row's tap stripe or the ring's top side counting
from above, and refuses a cell that takes any point past the 15 um of LU.2. The
widest finger that always passes is 26.5 um (14.98 um at worst over the rows, finger
counts and lengths tried in tests/device.test), which is the limit of finger_w, and
the check stands behind it. The generator's decaps use fingers of 25 um, whose farthest point lies 14.14 um from a
tap (14.19 um in the pfet decap). Fingers of 50 um, as in the generator's schematic,
would reach about 27 um. The 5,000 um2 of gate of DBN and DBP is therefore drawn as
two rows of ten fingers of W 25 L 10, and the cell's subcircuit holds it as one
instance of w 500 l 10 nf 20.

.. list-table:: Gate fraction of the decaps (gate area over the LEF box)
   :header-rows: 1

   * - Cell
     - Gate (um2)
     - Box (um2)
     - Gate fraction
   * - mosdecap_n_w500_l10
     - 5000
     - 6285.2
     - 79.6 %
   * - mosdecap_p_w500_l10
     - 5000
     - 6386.8
     - 78.3 %
   * - mosdecap_n_w20_l2
     - 40
     - 166.8
     - 24.0 %
   * - mosdecap_p_w20_l2
     - 40
     - 184.0
     - 21.7 %
   * - mosdecap_n_w10_l2
     - 20
     - 126.5
     - 15.8 %
   * - mosdecap_p_w10_l2
     - 20
     - 142.4
     - 14.0 %

The ring and its 1.45 um clearance cost the generator's decaps most of what they do
not spend on gate. The small decaps are there for quick runs and are mostly ring.
The box is the LEF box, which holds the implants that Magic grows around diffusion
and taps (see Abstracts below), so the nfet decaps' fractions fell a little when the
LEF grew to that box (80.1 to 79.6 % and 25.0 to 24.0 %).

The gate trunk of a decap climbs to metal 2 through one via1 on each row's gate bus.
With one finger a row that bus is a single gate pad, narrower than the metal 1
enclosure of a via on its open sides needs (via.5a), and every such decap failed the
kit's DRC, whatever its type, width, length or rows: a scratch build of six
one-finger decaps (n and p, finger_w 0.42 to 5, l 0.15 to 2, 1 to 4 rows) failed
``signoff run --only drc,lvs`` on via.5a in the KLayout deck (1 to 4 markers) and
via.5a - via.4a in Magic's rules (8 to 32), while two decaps of 2 and 3 fingers were
clean. The trunk now gives every via1 its own metal 1 pad, as long as the via and
reaching the via.5a enclosure past it on the left and the right, so no bus has to
be wider than one finger to carry it. Every other cell's layout came out the same.
The same scratch build then passed drc and lvs on all eight. A second one drew
decaps of 1, 4, 5, 7, 16, 33 and 64 fingers of 0.42 um at the least length, of each
type, over 1 to 3 rows, and all 14 passed drc and lvs, with each LEF holding its GDS.
mosdecap_n_w10_l2 and mosdecap_p_w10_l2 keep the one-finger case in the grid.

The same scratch build drew the least finger counts of the other procs, all at
finger_w 0.42 and the device's least length: device rows of one finger with each
ring kind (n: none, ptap and dnw; p: none and ntap), the cascode stack of two
fingers at multiple 1 (n and p) and 8 (n), the pair of two fingers in ABBA and
ABAB (n and p), and the mirror array of ratio 2:2 with two fingers and two rows in
its ring (n and p). That is the least array that common centroid places: at 1:1
with two fingers each device has one unit, and the proc refuses two odd devices in
a grid with no centre place. All passed drc and lvs.

The decaps bench holds each decap's gate at the bias of its node in the generator at
tt (VBN 0.632 V above VSS, VBP 1.151 V below VDD, from ``signoff sim
signoff/biasgen.toml core --corner tt`` at commit 0de6d70) and reads its capacitance at
1 MHz. The same offsets from the rail are used at every corner. Beside each cell the
deck holds the kit's device of the cell's size, and beside the two big cells DBN and
DBP as the generator's schematic holds them (w 500 l 10 nf 10). The table gives the
extracted cell, the kit's model and the hand figure Cox W L, from 8.32 fF/um2 for the
nfet and 8.16 fF/um2 for the pfet (the models' electrical oxide thickness of 4.148 and
4.23 nm at tt).

.. list-table:: MOS decaps at 1 MHz, gate at the generator's tt bias (pF)
   :header-rows: 1

   * - Cell
     - Corner
     - Extracted
     - Kit's model
     - Generator's schematic
     - Cox W L
   * - mosdecap_n_w500_l10
     - tt
     - 33.73
     - 33.61
     - 33.62
     - 41.62
   * - mosdecap_n_w500_l10
     - ss_hot_low
     - 33.50
     - 33.38
     - 33.38
     - 41.62
   * - mosdecap_n_w500_l10
     - ff_cold_high
     - 34.10
     - 33.98
     - 33.99
     - 41.62
   * - mosdecap_p_w500_l10
     - tt
     - 30.30
     - 30.18
     - 30.14
     - 40.82
   * - mosdecap_p_w500_l10
     - ss_hot_low
     - 32.03
     - 31.91
     - 31.89
     - 40.82
   * - mosdecap_p_w500_l10
     - ff_cold_high
     - 27.80
     - 27.68
     - 27.61
     - 40.82
   * - mosdecap_n_w20_l2
     - tt
     - 0.2744
     - 0.2689
     -
     - 0.3330
   * - mosdecap_p_w20_l2
     - tt
     - 0.2578
     - 0.2524
     -
     - 0.3265
   * - mosdecap_n_w10_l2
     - tt
     - 0.1375
     - 0.1345
     -
     - 0.1665
   * - mosdecap_p_w10_l2
     - tt
     - 0.1293
     - 0.1262
     -
     - 0.1633

The generator's psr margin was sized on the second and third columns: the
generator's schematic simulates DBN and DBP with the kit's model at each corner's own
node voltages. Extraction adds 0.34 to 0.44 % of wiring to the big decaps and 2.0 to
2.6 % to the small ones (the most to the one-finger decaps), so the cells give what
the generator was sized on. The row
mos_cap_model holds that to 5 % either way at every corner. The hand figure is 19 %
over the model for the nfet decap and 26 % for the pfet decap at tt. Both decaps sit
only about 0.1 V above threshold (MN1 and MP3 run at 100 and 105 mV of overdrive at
tt), where the inversion layer's own capacitance in series with the oxide takes a
fifth to a quarter of Cox. The pfet decap loses more at ff_cold_high, where the
generator's own VBP sits 1.233 V below VDD, so the bench's 1.151 V leaves it 82 mV
nearer threshold than in the generator. The hand figure still separates a factor of
2 clearly, and tests/decaps.test holds each decap between 0.7 and 0.9 times it at tt.
The stretch row mos_cap_hand prints the deviation at every corner and gates nothing.

The rows bench biases each device row at |V_GS| = |V_DS| = VDD / 2 beside the kit's
device of its size and holds the drain current to it within 2 % (row_current). The
one-finger rows agree to 0.11 % at every corner. The two-finger rows differ by up to
0.92 % (row_p_f2_l0p5 at ff_cold_high, 0.59 % for row_n_f2_l0p5 at ss_hot_low),
because the kit's model reads a w 8 nf 2 instance a little differently from the two
fingers of w 4 that extraction writes. A finger lost or a dummy left on would move
the current by a half or more.

Structure check
---------------

``make check-structure`` loads every built cell in Magic and reports, naming the cell:

- a guard ring that is missing, open, or not on its net, for every array that asks for
  a ring and every ring cell;
- a deep n-well that does not lie under the inside of a dnw ring;
- a missing dummy row below or above the device rows of an array;
- a missing end dummy in any finger row of a pair, a stack, an array or a device row;
- a ring that is missing, open or not on its net around a device row that asks for one;
- a ring that is missing, open or not on its rail around a MOS decap (a p-tap ring on
  VSS for an nfet decap, an n-well ring on VDD for a pfet decap);
- a p-tap ring that is missing, open or not on B around a resistor array;
- paint below metal 3 in a MiM decap.

What each cell must carry follows from its line in cells/primitives.txt. The ring is
found among the tap shapes of its kind in the saved cell, by a flood from outside that
must not reach a transistor channel (or the middle of a ring cell). Its net is the set
of labels that Magic's ``select net`` reaches from the ring's tap. A dummy is a finger
whose gate is on the source rail S and that sits beside S, read from Magic's
extraction. A cell that is missing, cut short or garbled is a finding of its own, as
is a primitive with no rules.

Magic saves a cell in the coarsest unit that holds every coordinate: lambda (10 nm in
sky130A) when there is no ``magscale`` line, half a lambda under ``magscale 1 2``, and
N/D lambda under ``magscale N D``. The check reads each file in its own unit and
works in nm; the query for a ring's net is turned into Magic's internal unit as the
session stands at that moment. That unit is 5 nm under the kit's magicrc, and in a
session that loaded only the technology it starts at 10 nm and halves when the first
5 nm cell is loaded, so the result does not depend on the order of the cells. A
``magscale`` line that is not two whole numbers above 0, a second one, or a
coordinate that is no whole number of nm stops the check of that cell with a message.
Before this, the check read every file as 5 nm, and ring_p_big and ring_n_big (whose
sizes fall on the 10 nm grid) were reported on no labelled net.

tests/structure.test runs the check on the built grid and on copies of built cells
damaged in Magic: the ring erased, the ring cut by a 0.2 um gap, the transistors of
the bottom dummy row erased, an end dummy erased, the deep n-well erased, a ring
declared on another net or of another kind, the taps of a resistor array erased, li
painted under a decap, a garbled copy, a missing cell and an unknown primitive. It
checks ring_p (5 nm) with ring_p_big and ring_n_big (10 nm) in both orders, under the
kit's magicrc and in a session whose unit starts at 10 nm, with the big rings asked
for the other rail so that only a query on the ring itself gives the expected finding.
Every built cell is now saved in 5 nm, because its fixed box (see Abstracts below)
lies 125 nm past shapes drawn on the 10 nm grid, so these cases take copies of the
three rings that Magic has saved again without the fixed box; the big rings then come
out in 10 nm, and a test holds that they do.
A hand-written 10 nm cell (tests/cases/structure/ring_10nm.mag) holds a ring labelled
VDD and a metal 1 square labelled VSS where the ring's corner would fall if its
numbers were read as 5 nm; the check must report the ring on VDD. A copy of ring_p
with a garbled ``magscale`` line must fail with a message. The two [[fault]] entries guard_ring and dummy_row patch the drawing
code so that mirror_n_1_1 loses its ring or its lower dummy row. drc, lvs and every
bench still pass on either, and only ``make check-structure`` fails. Two more do the
same for the new kinds: end_dummy draws row_n_f1_l4_w2 without its right end dummy,
and decap_ring cuts the left side of the ring of mosdecap_n_w500_l10 for 2 um a
quarter of the way up. The cut is on a side because the top and bottom of the ring
are taps that the decap's latch-up check counts, so a decap drawn without them is
refused before it is drawn.

Abstracts
---------

Magic's GDS grows the n+ and p+ implants (nsdm, psdm) 0.125 um past every diffusion
and tap, and the resistor implant (rpm) past every xhigh_po body, so the GDS of a
cell reaches past the shapes of its plan. Magic's ``lef write`` gives the cell's
abutment box as SIZE and ORIGIN, and that box used to be the box of the .mag, so
a cell with p-taps at its edge reached 0.125 um past its LEF: mirror_n_1_4's GDS box
was (-2.045, -2.095, 53.695, 29.885) um and its LEF box (-1.92, -1.97, 53.57,
29.76), the whole difference being psdm, and res_xp_4s showed the same. A designer
who places cells by their LEF abuts them, and the implant of one then overlaps its
neighbour, which signoff's lef check, looking for gates and wires outside SIZE, does
not see.

``swing::draw`` now sets the cell's FIXED_BBOX property to ``swing::footprint`` of the
plan's shapes: their box, with every diffusion and tap grown by nsd.5a or psd.5a
(0.125 um) and every resistor body and head by rpm.3 (0.2 um), or by more where the
shape is too narrow for an implant of rpm.1a (1.27 um) across. The proc stops if
Magic reads back another box. Magic's plain ``lef write`` takes that box as SIZE and
ORIGIN, and the GDS carries it as a boundary (layer 235/4). mirror_n_1_4's LEF box
is now (-2.045, -2.095, 53.695, 29.885), the box of its GDS. The LEF of 22 of the
43 earlier cells grew, each by 0.125 um on every side where a p-tap lies at the
edge (the nfet cells but mirror_n_1_1_dnw, whose n-well ring is outermost, the
p-tap rings and the resistor arrays). The pfet cells, whose n-taps lie inside their
n-well, the n-well rings and the MiM decaps kept their size.

``make check-lef-box`` runs cells/lef_box.py (KLayout Python) on the committed lef/
against the built GDS of every grid cell. It reads each LEF's one ORIGIN and SIZE,
takes the box of every layer of the GDS but the boundary, compares the two in whole
nm and names each side of a cell whose GDS reaches past its LEF. A LEF or GDS that
is missing, unreadable, garbled or of another cell fails. tests/lef_box.test runs it
on the grid, holds every LEF box equal to its GDS box, and checks that a LEF 5 nm
short on any one side fails, 5 nm wide passes, a failing cell fails the run whether
it comes first or last, and that every kind of bad input fails.

A LEF box that holds the GDS keeps two cells from overlapping, but it does not make
two boxes that touch a legal pair. Cells must be placed their keep-out apart, not at
their LEF boxes (see Placing cells below).

Placing cells
-------------

Two cells whose LEF boxes touch usually break a spacing rule across the shared edge.
Two mirror_n_1_1 side by side put their p+ implants (psdm, which Magic grows to the
box) closer than 0.38 um, and a pfet array's n-well ring at the box of an nfet
array's p-tap ring stands 0.125 um off the p-tap, under difftap.11. A probe of the
design review placed 16 grid cells in every ordered pair at their boxes and found
317 of 512 placements failing.

``swing::keepout A B SIDE`` gives the least distance between the LEF boxes of two
cells loaded in Magic, B to the right of A (``right``) or above it (``above``), at
which the pair is clean. It reads each saved cell, flattened through its instances,
sorts its shapes into layer classes (wells, n and p diffusion, taps, poly, contacts,
li, each metal, the MiM), and adds the shapes that exist only in Magic's GDS: the n
and p implants grown 0.125 um around diffusion and taps, the nitride poly cut around
poly contacts, the resistor implant, and the wide metals (3.005 um across both ways).
For each class it takes the depth of the nearest shape inside the facing edge, which
is negative for a shape past the edge. A rule of spacing s between a class of one
cell and a class of the other then asks for a gap of s less both depths, and the
keep-out is the largest gap over the rules of ``swing::keepout_rules`` in
swing/rules.tcl, rounded up to the 5 nm grid and never below 0.
``swing::keepout_detail`` also names the rule that sets it. The rules are those of
the kit's rule manual as Magic's full rules and the kit's KLayout deck apply them,
read in both orders, and where the two decks differ the stricter is taken: the
implant spacing of 0.38 um (nsd.2, psd.2) is checked only by KLayout, difftap.9 and
difftap.11 only by Magic, and Magic asks 1.34 um from a MiM to metal 3 that is not
its plate (capm.11).

Every shape counts as facing the other cell wherever it lies along the edge, so the
keep-out holds for any alignment of the two cells. Where the binding shapes do face
each other, one grid step closer breaks the binding rule. Two rings of one kind and
one net are kept apart by the same rules. Laying them on one shared ring would save
up to 0.38 um, but the two cells would then have to be drawn without their own ring
on that side, so the proc does not offer it.

A few figures, from doc/keepouts.rst (the "Keep-outs" page, written by
``make keepouts``), show what binds:

- two p-tap rings, or a p-tap ring and a resistor array: 0.38 um (psd.2);
- an n-well ring beside a p-tap ring: 0.005 um (difftap.11);
- two n-well rings: 1.27 um (nwell.2a), and an n-well ring beside a deep n-well
  ring 4.1 um (nwell.7);
- two deep n-well rings: 5.5 um (dnwell.3);
- two MiM decaps: 1.2 um (capm.11), and a MiM decap beside anything else: 0.

Block scripts place cells with ``swing::place CELL X Y`` (the lower left corner of the
LEF box at X, Y um, with ``-orient`` N, FS, FN or S and ``-name``), and then
``swing::place_beside PLACED CELL SIDE`` for each neighbour. The second puts the cell
to the right, left, above or below an earlier placement at their keep-out, with
``-gap`` um more for routing, the bottom edges aligned for a neighbour on the right or
left and the left edges for one above or below, unless ``-align`` gives top, right or
center. Both return the placement (instance, cell, orientation and LEF box), and
``place_beside`` refuses a negative gap. For example::

   set n [swing::place mirror_n_1_1 0 0 -name Xn]
   set p [swing::place_beside $n mirror_p_1_1 above -gap 2 -orient FS -name Xp]

Against the standard cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

A chip's placer abuts rows of standard cells to a block's LEF box, so the box of a
block must reach past its GDS by the block's keep-out against such a row. The kit's
sc_hd cells reach past their own boxes: their n-well 0.19 um past the left, right
and top edges, their metal 1 rails 0.24 um above and below, and, in the kit's GDS,
their implants 0.19 um above and below. ``swing::keepout_row CELL`` gives, for each
side of a cell, the largest keep-out against tapvpwrvgnd_1, inv_2 and decap_4 in any
flip, the implants of the kit's GDS included. The "Keep-outs" page gives it for every grid cell. It is
0.38 to 0.57 um for a p-tap ring (psd.2), 1.46 um for an n-well at the edge (nwell.2a
against the row's n-well), 4.29 um for a deep n-well ring (nwell.7), and 0 for a MiM
decap. This is the rule that the generator's LEF follows: its SIZE reaches past the
GDS on each side by the generator's keep-out against a row of sc_hd cells, so that a
row placed at the LEF box is clean.

Placed pairs in the grid
~~~~~~~~~~~~~~~~~~~~~~~~

``swing::placed_pair`` draws a grid cell of two grid cells, the first at the origin
and the second to its right or above it at their keep-out. Its ports are the first
cell's ports as a_PORT and the second's as b_PORT, and ``joins`` names pairs of ports
that are one net above, as two taps of the substrate are (LVS sees them shorted
through the substrate). Each pair is drawn for one rule that binds:

.. list-table::
   :header-rows: 1

   * - Cell
     - First, second, side
     - Keep-out (um)
     - Binding rule
   * - keep_difftap11
     - mirror_p_1_1, mirror_n_1_1, right
     - 0.005
     - difftap.11
   * - keep_difftap3
     - mirror_n_1_1_bare, mirror_n_1_1, above
     - 0.015
     - difftap.3
   * - keep_difftap9
     - mirror_n_1_1_dnw, row_n_f2_l0p5, right
     - 0.215
     - difftap.9
   * - keep_psd
     - mirror_n_1_1, mirror_n_1_1, right
     - 0.38
     - psd.2
   * - keep_m1
     - row_n_f2_l0p5, mirror_n_1_1, above
     - 0.015
     - m1.2
   * - keep_nwell
     - mirror_p_1_1, mirror_p_1_1, right
     - 1.27
     - nwell.2a
   * - keep_nwell7
     - stack_p_unit, mirror_n_1_1_dnw, above
     - 2.77
     - nwell.7
   * - keep_dnwell
     - mirror_n_1_1_dnw, mirror_n_1_1_dnw, right
     - 5.5
     - dnwell.3
   * - keep_mim
     - decap_1u, decap_1u, above
     - 1.2
     - capm.11 (capm.2b asks the same)

signoff's drc and lvs check each pair, and the placed bench feeds the two cells
apart (10 uA and 20 uA a ratio part) and holds every mirror to its copy (placed_copy)
and the two decaps of keep_mim to each other (placed_cap). Each pair has a [[fault]]
entry whose patch reads its binding rule 5 nm short in swing/rules.tcl, so that the
second cell lands one grid step inside the keep-out, and drc must fail. keep_mim's
patch cuts capm.11 and capm.2b together, because either alone still asks 1.2 um.
capm.2a (0.84 um), which the design review named, never binds between two MiM
decaps, because capm.11 asks more.

Checks of the keep-outs
~~~~~~~~~~~~~~~~~~~~~~~

The 16 cells of the review's probe (mirror_n_1_1, mirror_p_1_1, mirror_n_1_1_bare,
mirror_n_1_1_dnw, row_n_f2_l0p5, row_p_f2_l0p5, pair_n_f2_l0p5, pair_p_f2_l0p5,
stack_n_unit, stack_p_unit, res_xp_2s, decap_1u, mosdecap_n_w10_l2,
mosdecap_p_w10_l2, ring_p and ring_n) were placed by ``swing::placed_pair`` in every
ordered pair, the second to the right and above, in a scratch copy of the project
whose grid held those cells and the 512 pairs. ``signoff run signoff/chunkK.toml
--only drc`` ran on three configurations of about 171 pairs each, on a clean clone of
commit 076e62d. An earlier configuration of all 512 pairs kept Magic's DRC busy on a
single 74 MB layout for over 20 minutes and was stopped. All 512 placements were clean. In a second copy the placing proc moved every second
cell 5 nm closer:

- 117 placements have a keep-out of 0, so one step closer overlaps the boxes by
  5 nm. All of them stayed clean, because nothing lies near the shared edge of a MiM
  decap, for example.
- Of the 395 placements with a keep-out above 0, 343 failed drc. Outside the
  difftap.11 cases the failing rule was the binding one (psdm.1 for psd.2, nsdm.1
  for nsd.2, and the same name for the rest), except in 6 placements under nsd.2
  that failed the p implant's width rule (psdm.2) instead.
- 20 stayed clean because their binding shapes meet only corner to corner: 18 bare
  n rows beside bare p rows under nsd.2, whose implants do not face along the edge,
  and 2 under m1.2.
- 32 stayed clean where a p-tap ring stands 0.125 um from an n-well, under
  difftap.11. Magic's full rules on the saved .mag flag diff/tap.11 in every one of
  them, but signoff's drc reads the GDS that Magic writes back into Magic and flags
  nothing there, and the kit's KLayout deck has no difftap.11. The 28 other
  difftap.11 placements failed on other rules (nwell.1, nwell.5a, difftap.10) that
  Magic reports where the p implant then touches the n-well. keep_difftap11's fault
  fails in this way.

The keep-out against the standard cells was checked the same way with the kit's
own GDS of tapvpwrvgnd_1, inv_2 and decap_4 (where the implants reach past the box)
beside the GDS of the 16 cells, on each side and in both flips that face the cell
(384 placements), composed by a KLayout script and run through ``signoff run
--only drc`` on two configurations, with the keep-outs of commit 076e62d. At the
keep-out no spacing rule failed.
The only findings were nwell.4 and LU.3 on inv_2 and decap_4, which a lone cell
without a tap always gets. One step closer, 291 of the 360 placements with a
keep-out above 0 failed on their binding rule, and 69 stayed clean (36 under psd.2,
30 under m1.2, 3 under nsd.2), where a 2.72 um tall standard cell aligned at the
bottom of a taller cell does not face the binding shape.

Benches
-------

The pairs bench runs every pair as a 1:1 mirror: A is the diode on 10 uA and B's
drain follows A's drain, so any copy error comes from the cell itself. The stacks
bench runs every stack at the unit's current density (10 uA a unit) as a sink or
source at 0.9 V, against a diode-connected twin whose cascode gate is held 0.2 V
inside the diode. That leaves the mirror device about 0.2 V of V_DS, which is more
than the generator will give it (about 0.11 V between VCN and VBN at tt), so these
R_out figures are the cell's and not the generator's.

.. list-table:: Stacks, extracted netlists
   :header-rows: 1

   * - Cell
     - Corner
     - Copy error (%)
     - R_out (MOhm)
     - R_out x I (V)
   * - stack_n_unit
     - tt
     - 0.019
     - 150.3
     - 1504
   * - stack_n_unit
     - ss_hot_low
     - 0.031
     - 107.4
     - 1075
   * - stack_n_unit
     - ff_cold_high
     - 0.015
     - 166.6
     - 1666
   * - stack_n_quarter
     - ss_hot_low
     - 0.031
     - 429.8
     - 1075
   * - stack_p_unit
     - tt
     - 0.003
     - 784.4
     - 7843
   * - stack_p_unit
     - ss_hot_low
     - 0.007
     - 306.2
     - 3062
   * - stack_p_unit
     - ff_cold_high
     - 0.001
     - 1403.0
     - 14030
   * - stack_p_quarter
     - ss_hot_low
     - 0.007
     - 1224.7
     - 3062

The arrays bench runs M1 of every array as the diode on 10 uA a ratio part and holds
every other drain at the diode's voltage. Its worst copy error against the ratio is
1.0e-9 % (array_copy), because every end dummy of an array sits between two source
regions and adds no current to a drain.

The quarter stacks give the same R_out x I as their units at every corner, as they
must at equal current density. The worst pair copy error is 0.00095 % (nfet, L 0.5,
ss_hot_low), against the 0.1 % row. The smallest pairs give at most 0.00014 %.

The ABBA pairs show a small copy error that the ABAB pairs do not (about 1e-3 %
against 1e-10 % at ss_hot_low). In ABBA both end dummies sit on A's drain, so their
off current adds to A's side: 0.00095 % of 10 uA is 95 pA for two dummies of
W 4 um L 0.5 um at 125 C, which fits an off current of some 10 pA a micron of width.
The same placement gives A's drain two dummy junctions of capacitance and B's none.
That matters for a pair whose drains must match at high frequency, where ABAB is the
better choice.

The values bench drives every resistor array with the generator's 10 uA and every
decap at 1 MHz, and prints each value with its deviation from the proc's nominal.
The rows res_value and cap_value hold the deviation to 20 % at every corner. The
kit's resistor corners move xhigh_po by 15 % and its cap corners move the MiM by
11.6 %, and extraction adds 4.2 % to a decap. The bench also drives decap_4u at
each plate and at both together, which gives each plate's capacitance to the
substrate.

.. list-table:: Values bench, extracted netlists
   :header-rows: 1

   * - Corner
     - res_xp_4s (kOhm)
     - Hand (kOhm)
     - decap_4u (pF)
     - Hand, model plus 0.316 pF of extraction (pF)
   * - tt
     - 12.188
     - 12.189
     - 7.597
     - 7.279 + 0.316 = 7.595
   * - ss_hot_low (res and cap high)
     - 13.897
     - 14.017 (1.15 times tt)
     - 8.484
     - 8.162 + 0.316 = 8.477
   * - ff_cold_high (res and cap low)
     - 10.361
     - 10.361 (0.85 times tt)
     - 6.756
     - 6.424 + 0.316 = 6.740

The hand figures of decap_4u take the kit's corner values of area and perimeter
capacitance (2.0, 2.231 and 1.778 fF/um2, 0.19, 0.35 and 0.03 fF/um) and the model's
shrink of each side (0.025 um, and 0.0455 um more or less at the cap corners). The
proc's own nominal leaves the shrink out and gives 7.291 pF.

res_xp_2s gave 6.094 kOhm and res_xp_4p 0.7618 kOhm at tt, against 6.0945 and
0.7618 kOhm by hand, and decap_1u 1.900 pF against 1.823 pF. The resistance barely
moves with temperature in the kit's model: ff_cold_high at -40 C is exactly 0.85
times tt, and ss_hot_low at 125 C is 0.9 % under 1.15 times tt. The worst deviations
are 15.0 % (res_value, ff_cold_high) and 16.4 % (cap_value, ss_hot_low). The bottom
plate of decap_4u sees 57.07 fF of substrate, as the hand figure gives from its
3797 um2 of metal 3, and the top plate 8.6 fF. A PMOS gate node (VBP, VCP) therefore
belongs on TOP with BOT on VDD, which keeps the bottom plate's 57 fF out of the
crossing capacitance from VBP to VSS.

tests/values.test runs the bench at tt and holds each resistance within 0.5 % of the
proc's nominal, each capacitance between 1.00 and 1.05 times it, and the bottom
plate's figure within 2 % of its hand value.

Cross-check of the R_out reading
--------------------------------

The stacks bench reads R_out from a 1 Hz AC run. benches/studies/stack_rout_check.sp
compares that reading with the slope of a DC sweep of 20 mV on the schematic of
stack_n_unit at tt, with tolerances tight enough to resolve the slope::

   ngspice -b -D ngbehavior=hsa benches/studies/stack_rout_check.sp

It printed 150.67 MOhm from the AC run and 150.67 MOhm from the DC slope, and the
extracted netlist gave 150.33 MOhm in the stacks bench at tt.

Run
---

The figures above come from ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of
commit 498288b with signoff 1.6c, which ends in ``153 passed, 0 failed`` and
``SIGNOFF PASS primitives``. The guard rings were added at commit ce55a98, where the
same command on a clean clone ends in ``305 passed, 0 failed`` and ``SIGNOFF PASS
primitives``, with the figures of every earlier cell unchanged, in 40 s. The whole CI run took 19 s on this machine's 8 cores
and 32 s under ``taskset -c 0,1``. The mirror arrays, the structure check and the
rings' original stand-in were added at commit 380f7ee. There the same command on a
clean clone ends in ``405 passed, 0 failed`` and ``SIGNOFF PASS primitives`` in 81 s
on 8 cores, and the array figures above (sizes, areas, the worst array_copy and the
0.793 % of array_mismatch) come from ``signoff run signoff/primitives.toml`` on that
commit's build. The resistor arrays and decaps were added
at commit a4181c0, where the same command on a clean clone ends in ``544 passed, 0
failed`` and ``SIGNOFF PASS primitives`` in 101 s, with the worst res_value and
cap_value given above. The values bench figures come from ``signoff sim
signoff/primitives.toml values --corner CORNER`` at each corner on the build of commit
b3560f7, and the first runs at commit df571a2 printed the same figures.
The rings on the 10 nm grid (ring_p_big, ring_n_big) and the structure check's
reading of each cell in its own unit were added at commit 67e4f3a, where the same
command on a clean clone ends in ``569 passed, 0 failed`` and ``SIGNOFF PASS
primitives`` in 139 s; the two rings' areas above come from that run's report.json.
The device rows and MOS decaps were added at commit e2b3745, where the same command
on a clean clone ends in ``980 passed, 0 failed`` and ``SIGNOFF PASS primitives`` in
943 s on 8 cores (the generator's benches take most of it). Their areas come from
that run's report.json. The decap figures come from ``signoff sim
signoff/primitives.toml decaps`` and the same with ``--schematic`` at commit 6750f10,
and the rows figures from ``signoff sim signoff/primitives.toml rows`` at e2b3745.
The one-finger decaps and the LEF boxes were added at commit 01e4eef, where
``signoff run signoff/primitives.toml`` ends in ``SIGNOFF PASS primitives`` (drc 45,
lvs 90, lef 135 and pex 45 items). The sizes, the new decaps' areas and gate
fractions come from that commit's LEF and that run's report.json, and their decap
figures from ``signoff sim signoff/primitives.toml decaps --corner C`` at tt,
ss_hot_low and ff_cold_high on the same build. The scratch build of the least finger
counts ran ``signoff run signoff/scratch.toml --only drc,lvs`` on a copy of the
project with its own grid, first at commit 4798788 and then with the new trunk, and
the sweep of decap finger counts ran the same way at commit c047b45, followed by
cells/lef_box.py on its built LEF and GDS.
The arrays with a source net a device and the arrays of cascode stacks were added at
commit 4f292fc, where ``signoff run signoff/primitives.toml`` ends in ``SIGNOFF PASS
primitives`` (drc 50, lvs 100, lef 150, pex 50, spec 13 and faults 8 items). The new
cells' sizes and areas, the stack_arrays and arrays figures and the three Monte Carlo
sigmas come from that run's LEF, report.json and spec/values.csv, and the table of
forms from ``make forms`` on the same commit. The earlier sigmas of 0.504 and 0.541 %
came from ``signoff sim signoff/primitives.toml matching_stacks --corner tt`` and the
same for matching_biasgen on the build before the row pitch was evened out, and the
areas of the arrays as drawn at 3db5192 from the same search over rows run on that
commit's swing. On the build before the row pitch was evened out, a scratch build of
the five new cells passed ``signoff run signoff/scratch.toml --only drc,lvs`` before
they joined the grid. A copy of 4f292fc patched with tests/faults/stack_dummy_row.patch
passed ``signoff run signoff/primitives.toml --only drc,lvs,spec``, so only ``make
check-structure`` finds the missing dummy row, as the faults check of the run above
shows. A scratch build at commit 11b7813 drew the new arrays at the least sizes, all
with finger_w 0.42 and the device's least length and two source nets or more: arrays
of stacks at multiple 1 (n and p) and 8 (n, no ring, drain on G), a 2:2 array of
stacks in a dnw ring, and arrays with a source net a device (n, p with three source
nets and the dummies on a net of their own, and n at L 0.5). All seven passed
``signoff run signoff/scratch.toml --only drc,lvs`` and ``make check-structure``.
The R_out cross-check was run on the schematic
of stack_n_unit at commit fd9c17e. Its schematic is the same at 498288b, where only
the li of the dummy links changed in the layout.
The placed pairs, the keep-outs and the placed bench were added at commit 076e62d.
``signoff run signoff/primitives.toml`` on that commit's tree ends in ``SIGNOFF PASS
primitives`` (drc 59, lvs 118, lef 177, pex 59, logic 55, spec 15 and faults 17
items), and the placed pairs' sizes and areas come from that run's LEF and
report.json. Each of the nine new faults was caught by drc on its binding rule, but
keep_difftap11's, which failed on nwell.1 (see Checks of the keep-outs). The
"Keep-outs" page comes from ``make keepouts`` on a clean clone of 076e62d.
