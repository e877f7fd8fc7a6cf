Matching of the 1:1 nfet mirror array
=====================================

mirror_n_1_1 is a common-centroid array of two sky130_fd_pr__nfet_01v8 devices, M1
and M2, each 8 fingers of W 4 um and L 4 um. The matching testbench
(benches/matching.sp) runs M1 as a diode on 10 uA from ``{vdd}`` and holds the drain
of M2 at the diode's voltage through an E source and a 0 V source, as the arrays
bench does. It prints the copy-to-reference ratio as ``ratio_pct``, which is
100 I(M2) / 10 uA.

The row ``array_mismatch`` of signoff/primitives.toml runs the bench for 50 samples
at tt with the kit's mismatch models (the ``tt_mm`` section) and holds the sigma of
``ratio_pct`` to at most 1.0 %. signoff gives every sample its own fixed seed
(``.option seed=1`` to ``seed=50``), so a run can be repeated exactly. The
generator's sink_mismatch row is the same figure on the full mirror_n.

Results
-------

Every figure below is the sample standard deviation of the 50 values of
``ratio_pct`` printed in the run logs, at seeds 1 to 50. Each run was made once at
commit 7e12a64 of branch ``mc``, with signoff 1.6c and ngspice-45, after ``make``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Each device as simulated
     - Sigma (%)
     - Mean (%)
     - Run
   * - extracted
     - 8 instances of w=4 l=4
     - 0.793
     - 100.17
     - ``signoff sim signoff/primitives.toml matching --samples 50``
   * - schematic
     - one instance, w=32 l=4 nf=8
     - 0.789
     - 99.95
     - ``signoff sim signoff/primitives.toml matching --schematic --samples 50``
   * - schematic, m=8 probe
     - one instance, w=4 l=4 m=8
     - 2.362
     - 99.86
     - the schematic run on a scratch copy of the commit, with XM1 and XM2 of
       build/spice/mirror_n_1_1.spice rewritten as ``w=4 l=4 m=8``

``signoff run signoff/primitives.toml --only spec`` gave the same 0.793 % on the
extracted netlist, and the row was met.

The extracted sigma is 1.005 times the schematic one. From 50 samples a sigma carries
a standard error of 1/sqrt(2 x 49), about 10 % of its value, so the ratio of two
such estimates scatters by about 14 %. A factor of 2 lies about five of those
spreads away, so the comparison would catch it. The m=8 probe shows what it catches.
It gives 2.99 times the nf=8 schematic, close to sqrt(8) = 2.83, which is the fault
of design review finding R8 (2.55 % there, on the full mirror_n).

Why the two netlists agree
--------------------------

The kit shifts the threshold of each instance by ``sw_mm_vth0 * AGAUSS(0,1,1) /
sqrt(l*w*mult)``, one draw per instance, so the sigma of an instance goes as one over
the square root of its gate area. The schematic's ``w=32 nf=8`` device takes one draw
for 128 um2 of gate. Magic extracts the same device as 8 instances of 16 um2 with a
draw each, and because the fingers sit in parallel at one V_GS the device current
follows the mean of the 8 shifts. The sigma of that mean is the single finger's over
sqrt(8), which is again the 128 um2 figure. Written as ``w=4 m=8``, the device takes
the draw of one 16 um2 instance and copies it to all 8, so nothing averages and the
sigma stays sqrt(8) times larger. The model also scales the shift by a width term
(0.035 x 7/w + 0.965), which is 1.026 at w = 4 um and 0.973 at w = 32 um, so we expect
the extracted sigma about 5 % above the schematic one. That is well inside the
spread of a 50-sample comparison. Note that equal seeds do not pair the samples of
the two netlists, because the draws fall on different instances. The values of the
two runs, seed by seed, correlate at -0.24, so they are in effect two independent
estimates.

The p-tap guard ring that mirror_n_1_1 carries since the rings were merged adds no
device. The whole ``signoff run signoff/primitives.toml`` with the ring in place
at commit 380f7ee gave the same 0.793 %.
