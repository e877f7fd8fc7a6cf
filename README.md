# sure-swing

sure-swing is a Tcl library of Magic layout primitives for analog bias and output
stages on SKY130 1.8 V devices, and the blocks built from them. The first block is a
high-swing cascode bias generator fed by a constant-gm beta multiplier; the class-AB
output buffer and a regulated beta multiplier come next.

Every layout is drawn by the procs of the `swing` package from diffusion, poly, local
interconnect, contacts and metal. No kit cell is copied, and only the sky130A process
under `$PDK_ROOT` is used.

## Building and testing

```
make                  # draws every cell of cells/primitives.txt into build/ (layout, SPICE, LEF)
make test             # runs the tests and signoff on every configuration in signoff/
make check-structure  # guard rings, dummy rows and end dummies of every built cell
make check-original   # the guard rings against every cell of the kit's libraries
make check-lef-box    # the committed LEF of every built cell against the box of its GDS
make analysis         # the hand analysis of the generator, written to doc/analysis.rst
make variants         # the three-variant bench at the ten corners, written to doc/variants.rst
make fingers          # the generator's finger-level netlist, written to tests/cases/biasgen
make shortform        # the benches' short form against their full form, into build/shortform
```

`make test` ends with the line `N passed, M failed`. A failed test that stands in
tests/misses.txt is a listed miss: it is counted and printed, but does not fail the run.

The project needs Magic, Netgen, ngspice, KLayout, OpenVAF, tclsh with tcllib,
valgrind, patch, and `signoff`, the project's sign-off. `make variants` also needs
gnuplot, for its plot; the build and the tests do not. Each `signoff run` prints its
verdict on its last line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending with its reason; such
a configuration is not signed off. signoff/pending is the list of what is not built or
not met yet.

LEF is written with Magic's plain `lef write`, so pins and obstructions are given layer
by layer. The `-hide` option reads uninitialised memory in Magic 8.3.629 and can crash
a build at random, so the tests write the LEF of every built cell again under
valgrind and fail on any memory error (doc/lef_memory.rst).

A LEF's SIZE and ORIGIN are the box of the GDS that Magic writes, implants included:
Magic grows nsdm and psdm 0.125 um past diffusion and taps, so `swing::draw` gives
each cell that grown box as its FIXED_BBOX, and cells placed by their LEF never
overlap each other's implants. `make check-lef-box` fails on a cell whose GDS reaches
past its committed LEF, or whose LEF or GDS is missing (doc/primitives.rst).

Two LEF boxes that touch are still not a legal pair: cells must stand their keep-out
apart. `swing::keepout A B right` (or `above`) gives the least clean distance between
the boxes of two loaded cells from the kit's spacing rules, `swing::place` and
`swing::place_beside` place cells by it in a block script, and `swing::keepout_row`
gives how far a block's LEF box must reach past its GDS for a row of the kit's sc_hd
cells to abut it. `make keepouts` writes the keep-outs of the grid to
doc/keepouts.rst.

## Using the library

In a Magic session on the sky130A tech, with the project's root on `TCLLIBPATH` (or
appended to `auto_path`):

```
package require swing
swing::output ./mag ./spice
swing::pair pair_n_f4_l4 type n fingers 4 finger_w 4 l 4 pattern ABBA
swing::cascode_stack stack_n_unit type n fingers 8 finger_w 4 l 4 multiple 2
swing::mirror_array mirror_n_1_4 type n ratio 1:4 fingers 4 finger_w 4 l 4 rows 2 ring ptap
swing::cascode_array stacks_n_1_1 type n ratio 1:1 fingers 4 finger_w 4 l 4 multiple 1 rows 2 ring ptap sources {S R}
swing::guard_ring ring_n_dnw kind dnw net VDD width 10 height 6
swing::resistor_array res_xp_4s segments 4 l 2.03 connect series dummy B
swing::mim_decap decap_4u columns 2 rows 2 w 30 l 30
swing::device_row row_n_f1_l4_w2 type n fingers 1 finger_w 2 l 4 ring ptap
swing::mos_decap mosdecap_n_w500_l10 type n fingers 10 finger_w 25 l 10 rows 2
```

A block script places built cells in its own cell at their keep-outs:

```
load biasgen_half -silent
set n [swing::place mirror_n_1_1 0 0 -name Xn]
set p [swing::place_beside $n mirror_p_1_1 above -gap 2 -orient FS -name Xp]
```

Each primitive checks its parameters before drawing, stops with a message that names
the cell and the parameter, and saves nothing when it stops. It saves CELL.mag and
writes CELL.spice, the matching subcircuit, from the same plan.

| Primitive | Draws | Ports |
|---|---|---|
| `swing::pair` | two devices with a shared source, interdigitated on one diffusion (ABBA or ABAB), an end dummy at each end | DA DB GA GB S B |
| `swing::cascode_stack` | a mirror device and its cascode in series on one diffusion, the cascode at a whole multiple of the mirror's W/L | D GC MID G S B |
| `swing::mirror_array` | a common-centroid array of devices M1, M2, ... in a finger ratio, folded into rows with a dummy row below and above and an end dummy at each row end, the rows joined by metal 2 trunks, with an optional guard ring | D1 ... Dn G1 ... Gn S B, and NW with a deep n-well ring; named drains, gates and sources take the place of D, G and S |
| `swing::cascode_array` | a common-centroid array of cascode stacks, mirror device Mk under cascode Ck on one diffusion, laid out as the mirror array is | D1 ... Dn G GC X1 ... Xn S B, with named drains and sources in place of D and S |
| `swing::guard_ring` | a p-tap ring, an n-well ring with n-taps, or that n-well ring over the edge of a deep n-well that fills the inside | the ring's net |
| `swing::resistor_array` | sky130_fd_pr__res_xhigh_po segments joined in series or in parallel by metal 1 straps, a dummy segment at each end, a p-tap ring on B | R0 R1 B, and the dummies' net when it is not B |
| `swing::mim_decap` | a grid of sky130_fd_pr__cap_mim_m3_1 units on one metal 3 plate under one metal 4 plate, with nothing below metal 3 | TOP (metal 4) BOT (metal 3) |
| `swing::device_row` | one device on one diffusion, an end dummy at each end, with an optional guard ring | D G S B, and NW with a deep n-well ring |
| `swing::mos_decap` | an nfet or pfet decap as rows of long fingers, its gate on G and the rest on the rail, in a ring on the rail | G VSS (nfet) or G VDD (pfet) |
| `swing::placed_pair` | two built cells, the second to the right of the first or above it at their keep-out; joins names ports of the two that are one net | a_PORT for each port of the first, b_PORT for each of the second, and one port for each joined pair |

| Parameter | Meaning |
|---|---|
| type | n (sky130_fd_pr__nfet_01v8) or p (sky130_fd_pr__pfet_01v8) |
| fingers | fingers a device (pair), of the mirror device (stack), or of a device of ratio 1 (array, and its mirror device in an array of stacks), even, 2 to 64; fingers of the device (row) or a row (MOS decap), 1 to 64 |
| finger_w | width of one finger in um, 0.42 to 10, or to 26.5 in a MOS decap, the widest that stays within the latch-up distance of a tap |
| l | gate length in um, from the device minimum (0.15 nfet, 0.35 pfet) to 20 |
| pattern | ABBA or ABAB (pair) |
| multiple | the cascode's W/L over the mirror device's, 1 to 8 (stack, array of stacks) |
| drains, gates, sources | a net for each device, in ratio order (array; drains and sources in an array of stacks); devices on one gate net share one gate bus, and devices on different source nets stand on diffusions parted by a break |
| rail | the net of the dummies, the first source net when not given (array, array of stacks) |
| cascode | same, n or p (array of stacks); a cascode of the other type is refused, because a stack shares one diffusion |
| ratio | finger ratio of the devices, 2 to 8 whole parts joined by colons, such as 1:1:4:1 (array, array of stacks) |
| rows | device rows, 1 to 8, which the array's two-finger units must fill evenly (array); rows of fingers, 1 to 8 (MOS decap) |
| ring | none, ptap or dnw for an nfet, none or ntap for a pfet (array, row) |
| kind | ptap, ntap or dnw (ring) |
| net | the ring's net, a letter and then letters, digits or underscores (ring) |
| width, height | the box that the ring surrounds, in um, 1 to 500 (ring) |
| segments | resistor segments, 1 to 32 (resistor) |
| l | a segment's length in um as the kit counts it, the drawn body plus 0.16 um, 0.5 to 100 (resistor); a unit's side along y, 2 to 30 (decap) |
| w | a segment's width, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um, 1.41 when not given (resistor); a unit's side along x, 2 to 30 (decap) |
| connect | series or parallel (resistor) |
| dummy | the net of the dummy segments: B ties them to the ring, any other name makes a port (resistor) |
| columns, rows | units across and up, 1 to 16 (decap) |
| first, second | the two built cells (placed pair) |
| side | right or above, where the second cell goes (placed pair) |
| joins | pairs of a port of the first and a port of the second that are one net, such as two taps of the substrate (placed pair) |

In ABBA each letter is one finger, so a pair is common-centroid and A's drain sits at
both ends of the row. In ABAB each letter is a pair of fingers that share a drain
(AABB), because single fingers alternating on a shared source leave no drain of its
own for B. Dummies have their gates and outer diffusion on the source rail, and every
row has its body tap stripe along its length.

A mirror array places its devices in units of two fingers around a shared drain, and
gives every unit a twin of the same device at the point reflected through the array's
centre, so each device's centroid lies on the centre. A ratio that cannot be placed so
in the given rows stops the cell with a message. Every device has its own drain and
gate, and all share the source S, unless the drains, gates or sources name a net for
each device. An array of cascode stacks places blocks of a stack (two mirror fingers
around two cascode fingers for each step of multiple) in the same way, and the node
Xk between a mirror device and its cascode is a port. The schematic writes one instance a device with all
its fingers in `nf` (w=32 nf=8, never m=), because the kit draws one mismatch sample
an instance.

A resistor array and a decap each state their nominal value at tt in the first line
of their subcircuit, from the kit's models (doc/primitives.rst): res_xp_2s, two
segments of w 1.41 l 2.03, is 6094.5 Ohm, and a 30 um MiM unit is 1.8228 pF. Magic's
extraction adds about 4.2 % to every decap, because it counts metal 4 over metal 3
across the units. A MOS decap states Cox W L at tt, which lies 19 to 26 % over its
capacitance at the generator's bias, because the decaps sit only about 0.1 V above
threshold (doc/primitives.rst).

A guard ring keeps 1.45 um or a little more between the box it surrounds and its tap,
which clears anything the library draws, wells included (doc/primitives.rst). The
arrays place their rings with `swing::ring_plan`, which takes the box in nm and returns
the ring's shapes with its outer and inner boxes. Its option `-well_inside 1` spreads
an ntap ring's n-well over the whole inside, so that a pfet array's own n-well merges
with it.

## Checks of our own

Extraction sees neither a guard ring nor a dummy, so `make check-structure` reads every
built cell in Magic. It finds a guard ring that is missing, open or not on its net, a
deep n-well missing under a dnw ring, a missing dummy row, a missing end dummy and
paint below metal 3 in a MiM decap, and names the cell in each finding. It reads each
saved cell in its own unit (lambda without a `magscale` line, N/D lambda under
`magscale N D`), so the result does not depend on which cells Magic saved on the
10 nm grid or on the order in which they are checked. What a cell must carry comes from its line in
cells/primitives.txt, never from the drawing code, including the rail of an array's
dummies. It exits non-zero on any finding, and the faults guard_ring, dummy_row,
stack_dummy_row, end_dummy and decap_ring of signoff/primitives.toml plant a missing
ring and dummy row in a mirror array, a missing dummy row in an array of cascode
stacks, a missing end dummy in a device row and an opened ring around a MOS decap.

`make forms` writes doc/forms.rst, the bounding box and gate fraction of the
generator's cascoded n and p sets drawn in each array form (doc/primitives.rst,
Cascode arrays).

signoff's original check leaves out cells with no device, so `make check-original`
compares the diffusion, tap, poly and metal 1 of the guard rings with every cell of the
kit's libraries, in each of the eight turns and flips. The item stays open in
signoff/pending with a reason that starts with `tool:`.

## Hand analysis of the generator

`make analysis` sizes and budgets the bias generator from our own devices. The
device characterization bench (benches/devices.sp, a bench of signoff/biasgen.toml)
runs every geometry of blocks/biasgen/devices.spice at each locked corner through
`signoff sim`, so the models and corners are the kit's, and
`blocks/biasgen/analysis.tcl table` collects what it prints into a device table. The
procs of swing/analysis.tcl recompute the figures of the two lecture notes, and solve
the beta multiplier, the cascode biases, every V_DS against V_dsat, the branch
headroom at 1.62 V, the compliance knees, R_out and the Pelgrom sigma of both mirrors
at every corner. The core benches (benches/core.sp and benches/core_mismatch.sp, run
by benches/run_core.sh) simulate the same circuit at tt for one comparison of each
kind of figure, and doc/analysis.rst is written from all three runs. The copies that
the tests use are committed in tests/cases/analysis, each naming its run and commit
on its first lines.

## The bias generator

blocks/biasgen/biasgen.spice is the generator's schematic: biasgen over mirror_n and
mirror_p, written by hand with the sizes of the hand analysis and the junctions of
every device. signoff/biasgen.toml holds it to every row of the specification at the
ten locked corners, through one plain ngspice bench for each group of rows (benches/compliance.sp,
rout.sp, line.sp, psr.sp, startup.sp, mismatch.sp, noise.sp and ripple.sp). Each bench
powers the generator up first and takes its operating point from there, checks that
the operating point is a true one, and prints the delivered currents beside its
figures. To run one bench while designing:

```
signoff sim signoff/biasgen.toml psr --corner sf_cold_low
```

Every bench has a short form, which signoff/biasgen.toml selects by default and CI
runs, and a full form for characterization and the model check
(`-D form=full`). They are one deck each and differ only in the lengths of
benches/forms/short.sp and full.sp: the power-up, the start-up window, the line
bench's fall and ramp, the noise bench's clock run and the variants sweeps' step.
`make shortform` runs `signoff run` on the finger-level netlist in both forms and
sets their figures side by side, and doc/generator.rst gives the table.

Two project rows, sink_current and source_current, hold the delivered currents at tt
to 10 uA within 3 %, because no row of the specification bounds them and a wrongly
drawn R would pass LVS.

Until the layout exists, tests/cases/biasgen/biasgen_fingers.spice stands in for its
extraction: the schematic with every MOS instance written as one instance a finger
and the dummies of the planned arrays added on their rails, as Magic will extract
them. `make fingers` writes it with blocks/biasgen/fingers.tcl, and a test holds
the committed copy to what the script writes. tests/fingers_benches.test,
tests/fingers_mismatch.test, tests/fingers_noise_a.test and _b.test and
tests/fingers_variants.test run every bench of the rows and the three-variant bench on
it at the ten locked corners through `signoff sim` and fail on any voided run or
missing figure. The benches are split over five files so that each ends inside the
test runner's 900 s a file on two cores:

```
signoff sim signoff/biasgen.toml line -D netlist=tests/cases/biasgen/biasgen_fingers.spice
```

The three-variant bench (benches/variants.sp) builds the two bias styles of the
notes, the stacked cascode and the source-follower level shift, beside the generator
on its own devices and fed copies of its outputs, and prints each style's output
window, swing, copy error and bias headroom. A post script
(benches/variants_window.tcl) takes the windows from the sweeps that the deck writes.
No row judges these figures. signoff runs only the benches that a row uses, so
signoff/biasgen.toml gives each figure a stretch row without a limit, and `signoff run`
prints it at the ten corners. tests/fingers_variants.test runs the bench on the
finger-level netlist. `make
variants` runs it, collects its figures into tests/cases/analysis/variants.txt and
writes doc/variants.rst, where they stand beside hand figures from the device table,
with a plot of the sink currents.

doc/generator.rst describes the schematic, the benches and their figures. The layout
is not drawn yet, so every row stands in signoff/pending as met on the schematic.

## Layout of the repository

| Folder | Contents |
|---|---|
| swing/ | the Tcl package: rule table, parameter checks, finger patterns, row geometry, SPICE writer, Magic painter, primitives, mirror arrays, guard rings, resistor arrays and decaps, structure check, limits reader, hand analysis and its report, and the three bias styles' windows, hand figures and report |
| cells/ | the primitive grid, one line a cell, the build script, the structure check's runner, the original check of the rings and the LEF box check |
| blocks/biasgen/ | the generator's schematic, its device geometries and the runner of its hand analysis |
| benches/ | ngspice decks, the generator's benches among them, the script that runs the core benches, and the variants bench's post script and plot script |
| lef/ | committed LEF, renewed with `make lef` |
| signoff/ | configurations, locked limits, pending list |
| doc/ | design review, primitive report, LEF memory report, matching report, hand analysis, generator, three bias styles |
| tests/ | tcltest files, tests/cases (our inputs), tests/faults (planted bugs, the bench guards' cases among them) |
