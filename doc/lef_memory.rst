LEF writer and memory
=====================

Every primitive's LEF abstract is written by ``swing::write_lef`` with Magic's plain
``lef write``. Each pin then lists its shapes layer by layer (the li1 straps and the
metal 1 bus of a net), and the cell needs no obstruction block because all of its
metal belongs to a pin. Up to commit 58e71fb the writer used ``lef write -hide``,
which gives one covering rectangle a layer. In Magic 8.3.629 that path reads
uninitialised memory in ``lefWriteMacro`` and a build could end in a segmentation
fault at random, so the option was dropped. The LEF sizes did not change.

What valgrind finds
-------------------

The built cells of commit 02450c7 were written again by ``memcheck::check_lef`` of
tests/memcheck.tcl, in Magic under valgrind 3.24.0 (``--tool=memcheck
--trace-children=yes``, because ``magic`` is a shell wrapper that execs
``magicdnull``). It ran once with the package as committed and once with
``tests/faults/lef_hide.patch`` applied to a copy of it. Both runs wrote the 16 cells
of the grid.

.. list-table::
   :header-rows: 1

   * - Traced program
     - Plain ``lef write``
     - ``lef write -hide``
   * - magicdnull (Magic itself)
     - 0 errors from 0 contexts
     - 136 errors from 6 contexts
   * - bash (the magic wrapper)
     - 0 errors from 0 contexts
     - 0 errors from 0 contexts
   * - uname, cut (run by the wrapper)
     - 0 errors from 0 contexts
     - 0 errors from 0 contexts

All 136 errors are "Conditional jump or move depends on uninitialised value(s)". Two
contexts lie in ``GeoClip`` (geometry.c, lines 819 and 821) called from
``lefWriteMacro`` at lefWrite.c line 1892, and four in ``DBMergeNMTiles0`` (DBpaint.c,
lines 1063, 1066 and 1074) reached through ``DBPaint`` from lefWrite.c line 1894.
None is reported without ``-hide``.

The memory test
---------------

``tests/lef_memory.test`` runs in ``make test``. It writes the LEF of every cell in
build/mag again through ``swing::write_lef`` in Magic under valgrind, reads every log
that valgrind leaves, and fails when

- any log reports an error,
- valgrind or Magic is missing, or there is no built cell,
- a log is missing, names no command, or has no ERROR SUMMARY line or more than one,
  or a summary line that cannot be read,
- no log belongs to ``magicdnull``, which would mean only the wrapper was traced,
- Magic exits with an error or writes fewer LEF files than there are cells.

The LEF written under valgrind must also equal build/lef below its header line. The
log reader is tested on hand-written logs in tests/cases/valgrind: one error just past
the limit of none, errors in the wrapper's log, both orders of the logs, a garbled
summary, a log cut short by a crash, a log with two summaries, one with no command,
a missing log and a wrapper log alone. The planted fault restores ``-hide`` in a copy
of the package, and the test requires the check to report valgrind's errors on it.
The whole file takes about 22 s on this machine.

A cell held by another session
------------------------------

Magic locks every .mag file that it loads. A session that finds a file locked by
another process opens it read-only (``is already locked by pid N.  Opening
read-only.``), and ``lef write`` writes the LEF header (VERSION 5.7 to BUSBITCHARS)
only for the edit root, which a read-only cell is not. The LEF is otherwise whole.
Three memory checks run at once on the same build/mag, each under valgrind for
minutes, wrote such LEF files for 33, 9 and 42 of the 43 cells of commit 4798788,
and the memory test's comparison with build/lef failed. Turning the locks off with
``locking disable`` before the load avoids the read-only copy, but valgrind then
reports 90 errors from 2 contexts in ``dbReadOpen`` (DBio.c lines 1609 and 1619,
reached from ``load``), all "Conditional jump or move depends on uninitialised
value(s)". So ``swing::write_lef`` keeps the locks, and when Magic's LEF has no
header it deletes the file and stops with a message that names the cell.
tests/lef_memory.test holds ring_p in a second Magic session and requires the writer
to stop, and to write the whole LEF once that session has ended. ``make test`` runs
one test file at a time, so its own sessions never overlap.

Runs
----

At 58e71fb, with ``-hide``, 20 fresh clones each ran ``make clean; make``. Two of the
20 builds (the 5th and the 14th) ended in a segmentation fault while writing the LEF
of the first cell, pair_n_f2_l0p5, and 18 completed. The same build was then run
natively in one of those clones with core dumps enabled until it crashed, which it did
on the 4th run. gdb on the core puts the fault in ``DBMergeNMTiles0`` at DBpaint.c
line 1063, reached through ``DBPaint`` from ``lefWriteMacro`` at lefWrite.c line 1894,
while writing pair_n_f2_l0p5. That is one of the reads that valgrind flags. Under gdb
itself, 40 runs of the build did not crash.

At 02450c7, with the plain writer:

.. list-table::
   :header-rows: 1

   * - Run
     - Completed
     - Notes
   * - ``make clean; make`` in 20 fresh clones
     - 20 of 20
     - each build's LEF equals the committed lef/ byte for byte
   * - ``HOME=$(mktemp -d) bash .ci/run`` in 10 clean clones, with a copy of
       ../shared beside each
     - 10 of 10
     - each ended in ``171 passed, 0 failed`` and ``SIGNOFF PASS primitives``, in 30 to 41 s

One more clean-clone ``.ci/run`` at 02450c7, limited to two cores with
``taskset -c 0,1``, passed in 38 s. Every run above ran once. A run that crashed was
counted as a failure and not run again.
