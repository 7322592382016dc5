Simulator settings
==================

Every bench runs ngspice 45 with KLU and Gear integration, one thread a run. A setting that saves time is kept only when the bench's figures agree with a run at reltol 1e-4. The comparisons below name the run that made them. All are schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Comparison
   * - search_row
     - default reltol (1e-3), 10 ps largest step
     - At tt the all-match delay is 1.11282 ns against 1.11281 ns at reltol 1e-4, and the race margin of the miss in bit 0 0.06589 V against 0.06608 V. Device bypass moved G by 7 mV and that race margin by 5 mV, so search_row runs without it.
   * - search_mc
     - default reltol, 40 ps largest step, device bypass
     - ``signoff sim signoff/keamatch.toml search_mc --corner tt --samples 0`` gives the delays (first search, all-match, miss bit 0, miss bit 15) 0.8157, 1.1033, 0.8612 and 0.8608 ns with bypass in 35 CPU-s, 0.8160, 1.1039, 0.8601 and 0.8592 ns without it in 48 CPU-s, and 0.8100, 1.0976, 0.8544 and 0.8542 ns at reltol 1e-4 in 72 CPU-s. Without the 40 ps largest step a run took 119 CPU-s. That comparison holds the delays at tt only. search_row run with search_mc's settings (``signoff sim signoff/keamatch.toml search_row`` on a copy of the deck with the 40 ps step and bypass) reads the race margins (first search, miss bit 0, miss bit 15) 0.122, 0.101 and 0.101 V at tt, 0.112, 0.097 and 0.098 V at ff_hot, 0.081, 0.066 and 0.067 V at sf_hot, 0.144, 0.097 and 0.099 V at fs_cold and 0.158, 0.111 and 0.113 V at ss_cold, against 0.110, 0.089 and 0.089 V at tt and 0.077, 0.064 and 0.064 V at ff_hot with search_row's own settings. At ff_hot a 20 ps step with bypass reads 0.085, 0.069 and 0.069 V in 67 s, and a 10 ps step with bypass 0.076, 0.061 and 0.061 V in 102 s, against 30 s with the 40 ps step (wall seconds on a loaded machine). The 40 ps step therefore widens the race by about 34 mV at ff_hot and 12 mV at tt, and search_mc judges its decisions on that widened race. It stays at 40 ps because 150 samples at 20 ps would add about 110 CPU-minutes to CI, and it is listed in signoff/pending (search_mc_time_step).
   * - search_energy
     - reltol 1e-4, no device bypass, 100 ps largest step
     - See below.
   * - macro_test
     - reltol 5e-3, device bypass, 400 ps largest step, every storage node starting at 0 (``.ic`` on q only), the drawn row as row 0 among schematic rows
     - See below.

search_energy tolerance
-----------------------

``make tolerance BENCH=search_energy`` runs the whole bench at tt with the deck's settings and at reltol 1e-4 without bypass, and compares every printed figure (within 1%). ``python3 -m keamatch.tolerance search_energy --try relative_tolerance=X --keep-reference`` ran the other two settings against the same reference. Figures in fJ per bit per search unless named; transient CPU seconds from ngspice's rusage lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3, bypass
     - reltol 3e-4, bypass
     - reltol 1e-4, bypass
     - reltol 1e-4, no bypass (reference)
   * - energy_fj_per_bit
     - 22.183
     - 22.260
     - 22.328
     - 22.305
   * - sense amplifiers / charger / search lines
     - 8.731 / 2.890 / 4.079
     - 8.796 / 2.897 / 4.096
     - 8.815 / 2.901 / 4.117
     - 8.807 / 2.892 / 4.116
   * - charge_reference
     - 0.3384
     - 0.3403 (differs 1.1%)
     - 0.3407 (differs 1.3%)
     - 0.3365
   * - idle energy, fJ a cycle
     - 337.5 (differs 1.1%)
     - 339.5
     - 341.3
     - 341.3
   * - CLK fall to SEARCH, ns
     - 0.2218 (differs 3.6%)
     - 0.2161 (differs 1.0%)
     - 0.2139
     - 0.2139
   * - Transient CPU-s
     - 400
     - 621
     - 953
     - 989

Only the reference setting leaves every figure unchanged, and bypass saves little at reltol 1e-4, so search_energy now runs at reltol 1e-4 without bypass. The energy limit's figure moved by 0.5% at most in any setting.

macro_test tolerance
--------------------

``make tolerance BENCH=macro_test`` runs the bench's own settings and a reference at reltol 1e-4 without bypass over the first 40 cycles at 8 ns, which hold writes, reads and the first searches after idle, and compares every operation's outputs, the settling time of each operation kind and the printed figures (settling within 20 ps, other figures within 1%).

On the first-cut core it did not agree: every operation gave the same outputs and the same errors, but the first search after idle (which failed on that core) settled at 1.445 ns against 2.648 ns, other searches moved by up to 0.4 ns, and the capture margin was 1.968 against 1.579 ns. Reltol 1e-3 with bypass came closer (1.987 ns and 1.624 ns) at 18.3 CPU-s a cycle.

On the rebuilt core (``make tolerance BENCH=macro_test``, tt) the figures agree: no error in either run, 36 operations in both, and a capture margin of 2.8583 ns against 2.8564 ns. Every operation gave the same outputs. The settling times do not agree within 20 ps: the first search after idle settles at 1.3430 ns against 1.3955 ns, and the largest change in a read is 0.7121 ns against 0.6672 ns. The reference took 46.3 CPU-s a cycle against 10.0, so a whole run at reltol 1e-4 would not fit the bench's 60 minutes. The setting is kept, and the comparison is listed as unmet in signoff/pending. This comparison ran on the schematic core; it has not been run again since row 0 became the drawn row.

CPU per simulated cycle of macro_test at tt and 125 MHz, transient only:

.. list-table::
   :header-rows: 1

   * - Core and settings
     - CPU-s per cycle
     - Newton iterations per time point
   * - First cut, reltol 5e-3, no bypass, storage nodes unset (40 cycles)
     - 16.2
     - 5.33
   * - First cut, reltol 5e-3, bypass, storage nodes at 0 (40 cycles)
     - 11.6 to 12.0
     - 5.29
   * - First cut, reltol 1e-3, bypass (40 cycles)
     - 18.3
     - 4.84
   * - First cut, reltol 1e-4, no bypass (40 cycles)
     - 55.5
     - 4.00
   * - Rebuilt core, reltol 5e-3, bypass (40 cycles, ``make tolerance``)
     - 10.0
     - 5.47
   * - Rebuilt core, sixteen drawn rows extracted (24 cycles, three runs at once)
     - 14.0
     - 5.13
   * - Rebuilt core, sixteen schematic rows (24 cycles, three runs at once)
     - 8.3
     - 5.11
   * - Rebuilt core, drawn row 0 extracted and rows 1 to 15 schematic (24 cycles, three runs at once)
     - 9.3
     - 5.11

The last three rows are copies of the tt deck of the clean-clone run of commit ad75c9e, cut to 24 cycles, run by hand with signoff's start-up file and ``rusage all``. Over those 24 cycles the extracted row cost 216.6 CPU-s of device loads and 68.5 of matrix factor against 133.3 and 33.3 with schematic rows, and 145.1 and 43.3 with one drawn row. The same copies' operating points took about 200 CPU-s (sixteen drawn rows) and 460 to 510 CPU-s (schematic rows) with ``.ic`` on q and qb of all 256 cells, and about 105 CPU-s with ``.ic`` on q alone (one drawn row). Without signoff's start-up file (no ``ngbehavior=hsa``) the netlist took about 15 minutes to read and the transient ran faster, so those runs were used only to compare variants among themselves: merging the extracted row's parallel fingers into one device each (259 to 219 devices) cut the transient by 4%, and leaving out the 312 capacitors under 0.01 fF by 7%; neither is used, because the first only shortens a run that the drawn row already makes short, and the second would leave out extracted capacitance.

Wire loads and latch clocks
---------------------------

These measurements are of a core in which rows 1 to 15 of macro_test carry row_wire, the match and read latches are clocked only in their own operations, and the periphery wires are estimated on the drawn cell and sense amplifier. That core is not in the tree: in a clean-clone ``make test`` run it made 0 errors at 125 MHz at tt, ss_cold and fs_cold but 3 at ff_hot (signoff/pending, wire_load_core). A first clean-clone run with these changes took about 33 CPU-minutes a macro_test corner against about 17, so each change was measured alone. The runs below are copies of macro_test.sp (with ``rusage all``) on cores written by spice/make_core.py with one, two or none of the three changes taken out, run by ``signoff sim CONFIG BENCH --corner tt --at cycles=40 --at period_ns=8``. The two runs of each pair ran at the same time, so they saw the same load.

.. list-table:: macro_test at tt, first 40 cycles at 8 ns
   :header-rows: 1

   * - Core
     - Transient CPU-s
     - CPU-s per cycle
     - Newton iterations
     - Time points
     - Iterations per point
     - Operating point, CPU-s (iterations)
   * - Before the changes (pair 1)
     - 179.5
     - 4.49
     - 12,214
     - 2,336
     - 5.23
     - 30.5 (63)
   * - All three changes (pair 1)
     - 180.3
     - 4.51
     - 12,092
     - 2,283
     - 5.30
     - 62.4 (194, gmin stepping)
   * - row_wire on rows 1 to 15 only (pair 2)
     - 189.7
     - 4.74
     - 12,997
     - 2,371
     - 5.48
     - 34.4 (63)
   * - Split latch clocks only (pair 2)
     - 180.5
     - 4.51
     - 12,478
     - 2,331
     - 5.35
     - 73.0 (194, gmin stepping)
   * - Periphery wires only (pair 3)
     - 194.0
     - 4.85
     - 12,224
     - 2,342
     - 5.22
     - 20.8 (63)
   * - Before the changes (pair 3)
     - 193.3
     - 4.83
     - 12,214
     - 2,336
     - 5.23
     - 23.1 (63)

The whole 186-cycle runs at tt (``--at period_ns=8``) ran one at a time while other work on the machine raised its load average from about 4 (first run) to between 14 and 73 (the others):

.. list-table:: macro_test at tt, 186 cycles at 8 ns
   :header-rows: 1

   * - Core
     - Transient CPU-s
     - CPU-s per cycle
     - Newton iterations
     - Time points
     - Rejected points
     - Iterations per point
     - CPU-ms per iteration
   * - Before the changes
     - 945.7
     - 5.08
     - 60,904
     - 11,087
     - 929
     - 5.49
     - 15.5
   * - row_wire on rows 1 to 15 only
     - 1,165.5
     - 6.27
     - 67,229
     - 11,530
     - 1,103
     - 5.83
     - 17.3
   * - Split latch clocks only
     - 1,048.3
     - 5.64
     - 67,749
     - 11,272
     - 1,189
     - 6.01
     - 15.5
   * - All three changes
     - 1,078.3
     - 5.80
     - 65,372
     - 11,182
     - 950
     - 5.85
     - 16.5

No change doubles the run. At the same load the three changes together leave the transient's CPU per cycle where it was (4.51 against 4.49). Over the whole run they add 7.3% Newton iterations and 0.9% time points, while each change alone adds 10 to 11% iterations, so the counts do not add up as separate costs would. The time-step control takes other steps and rejects other points (929 to 1,189) with each netlist. A whole run with the periphery change alone, meant to show that spread for a change of a few wire capacitors, was stopped twice when the machine ran out of memory, and was not run again. Most of the extra time points of row_wire fall in the search cycles, where the fifteen schematic match lines now carry 26 and 22 fF. row_wire is capacitors only, so it adds no node and no resistance that could make the circuit stiff. The split latch clocks do cost one thing. With them, and so with every latch closed at the operating point (SE and RE low), the operating point needs gmin stepping (194 iterations against 63, about 32 CPU-s more at tt and 11 CPU-s more at ss_cold, where both cores need it). ``.ic`` or ``.nodeset`` on the 48 latch nodes did not avoid the stepping and made the operating point longer (248 and 194 CPU-s for 193 and 196 iterations, under a load average of about 40), so neither is used. The doubling was not reproduced at the same load. Load alone moves a run by that much: the same deck ran at 4.5 to 6.3 CPU-s per cycle here as the load changed, the rebuilt core's 40-cycle piece took 10.0 CPU-s per cycle in ``make tolerance`` (above), and six runs at once took about twice as long as three (below).

The committed core repeats the runs with all three changes iteration for iteration. ``signoff sim signoff/keamatch.toml macro_test --corner tt --at cycles=40 --at period_ns=8`` with ``python3 -m keamatch.macro_check RAW --vdd 1.8 --piece`` on its raw file gives 0 errors in 36 operations and a capture margin of 2.4813 ns (2.4787 ns before the changes). The whole run at tt (``--at period_ns=8``) gives 0 errors in 180 operations and 2.3038 ns (2.2101 ns before) in 1,011 CPU-s of transient, and at ss_cold 0 errors and 0.5458 ns, with 77,699 iterations, 10,969 time points and 1,206 CPU-s of transient.

Parallel runs
-------------

Whole-core runs contend for memory, so more runs at once do not always shorten CI. Each macro_test run holds about 3.8 GB. The transient of one macro_test run at 125 MHz took:

.. list-table::
   :header-rows: 1

   * - Runs at once
     - Transient, CPU-s a run
     - Run that measured it
   * - three
     - 930 to 1,155
     - clean-clone ``.ci/run`` of the drawn-row project, 79 minutes and 216 CPU-minutes in all
   * - four
     - 941 (tt), 1,018 (ss_cold), 948 (ff_hot), 1,120 (fs_cold)
     - four ``signoff sim signoff/keamatch.toml macro_test --corner CORNER --at period_ns=8`` started together, 17 to 22 minutes each, beside two small search_row runs
   * - six
     - 2,072 to 2,984
     - clean-clone ``.ci/run`` of commit 5523379, 96 minutes and 433 CPU-minutes in all

Four runs cost no more each than three, and six more than twice as much, so the Makefile runs four at once (``JOBS``). In the clean-clone run of commit 5523379 the macro_test runs started after the last search_mc sample, and search_energy and the 250 MHz run after the first macro_test runs had ended, so the eight long runs (macro_test five times at 125 MHz, at 200 and at 250 MHz, and search_energy) take two waves with four slots against three with three.
