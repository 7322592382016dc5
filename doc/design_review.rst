Design review findings
======================

The plan was reviewed before any circuit was designed (R1 to R10), again after the first cut had run at every corner (R11 to R23), and a third time after the word row was drawn and extracted (R24 to R36). The benches and the user port were also reviewed against the plan (S1 and S2), and the macro's interface timing against the macro_test runs (S3). Every finding changed the plan, a circuit, a bench or the stated interface timing, and no limit of the specification was eased for any of them. The last column names the run that shows each finding closed, or the step that will bring that run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold and fs_cold with a one-bit mismatch in bit 15, minimum lvt pass devices leave the compare node G near 0.8 V, so MS has almost no overdrive, SML stays near ground and the row decides match.
     - fatal
     - Pass devices and MS are nfet_01v8_lvt with a long channel, where the reverse short-channel effect lowers the threshold. The ML charge current comes from charge_reference, a replica of one conducting compare path, so I_chg x R_MS tracks over corners.
     - search_row at every corner prints G, the SML peak and ML minus SML at the decision (``signoff run``). search_mc runs 30 samples at every corner. The 300-sample margin run over all 16 bits is not built yet and is listed in signoff/pending.
   * - R2
     - The kit's sf section is fast n-channel and slow p-channel. The first plan's sf_cold write corner was the easiest write, and slow n-channel at -40 C was in no corner.
     - serious
     - The skew corners are fs_cold (1.62 V, -40 C) and sf_hot (1.62 V, 85 C).
     - Every search and macro row runs at fs_cold and sf_hot. The datasheet table of compare-device thresholds per corner comes with the model and the datasheet.
   * - R3
     - The falling clock edge that captured results also reset them. With 0.15 to 0.3 ns of routed clock latency at the sequencer, a good die captured both rails low.
     - serious
     - CLK high is the reset phase and CLK low the evaluate phase. Outputs pass latches that close at CLK rise, and the sequencer uses rising-edge flip-flops only.
     - macro_test clocks the sequencer through a chain of kit clock buffers of about 0.3 ns at tt and prints ``capture_margin_ns``. The hold measurement at ff_hot for the logic's constraints comes with the logic flow.
   * - R4
     - Stored words differing from every key by 0 or 16 bits hide an open MS, a sense amplifier blind to one conducting MS, and a decoder that ignores an address bit. No read followed the searches.
     - serious
     - Each background is written, read, and searched with both of its words and with keys one bit away from them in every bit. An address pass writes sixteen different words, searches with each and reads them back (180 operations since R17 and R21).
     - macro_test runs the whole pattern at every corner. ``make logic-test`` injects an open match device and open pass devices into its behavioural model. The injections into the real-number model in logic_bench come with the model.
   * - R5
     - SL and SLB both high during a key change join Q to QB through G and can disturb the stored bit.
     - serious
     - sl_driver is break-before-make. The storage-node bump on a key change is budgeted at 0.3 V.
     - ``make disturb`` toggles the key 100 times through the real driver at tt, fs_cold, sf_hot and ff_hot and prints the smallest storage-node margin, recorded in doc/outside_ci.rst. macro_test reads every address word back after the address pass has searched with each.
   * - R6
     - After MATCHB rose, ML ran on until MATCH also rose, and benches judged only the first rail.
     - serious
     - ml_sense locks out the second rail. A decision is right only when the right rail crosses VDD/2 and the other stays below 0.3 VDD until the end of the evaluate phase.
     - tests/test_decision.py tests the decision measurement on synthetic waveforms. search_row and search_mc count wrong decisions.
   * - R7
     - G charges through a source follower and creeps by about 65 mV a decade. A bench with a 30 ns key lead or an operating point reads G far too high.
     - serious
     - Budgets are taken at SEARCH rise with the key changed at the start of the preceding reset phase through the real sl_driver.
     - search_row and search_mc change the key at the start of each reset phase. ``make key-lead`` repeats search_row at ss_cold with the first search's key led by 30 ns instead of one reset phase: G rises from 0.980 to 1.054 V (doc/outside_ci.rst).
   * - R8
     - At 125 MHz and ss_cold the 4 ns evaluate phase had to hold the clock-to-SEARCH delay, the search and the capture.
     - serious
     - CLK fall to SEARCH is at most 0.4 ns, the schematic search delay 2.3 ns at the worst corner and 1.2 ns at tt, CLK fall to a latched output 3.6 ns and 2.0 ns.
     - macro_test prints ``capture_margin_ns`` at each corner. search_row and search_mc count a decision later than 3.6 ns after SEARCH as wrong.
   * - R9
     - Benches, faults and extraction came to about 250 CPU-minutes, over the CI aim.
     - minor
     - macro_test is budgeted at 20 CPU-minutes with a 60-minute guard, and planted faults point at search_row, never at macro_test or search_mc.
     - README.md records every bench's CPU time from the CI run. The guard is 90 minutes since the row is simulated extracted: with all sixteen rows drawn one macro_test run at tt took 55 minutes, and with the drawn row as row 0 among schematic rows the runs take 35 to 50 minutes (clean-clone ``make test`` of commit 5523379).
   * - R10
     - A sequencer that stops early and one still running both show PASS low, and a short pattern could raise PASS early.
     - minor
     - The test lasts a fixed number of cycles from reset release. PASS is low until then and rises only with no error.
     - macro_test counts a wrong PASS at either strobe as an error. The PASS timing check against the model in logic_bench comes with the model.

Findings after the first cut ran
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The first searches after a long run of writes and reads raised no rail (macro_test at 200 MHz and tt, 4 errors), because charge_reference ran only while SEARCH was high and held BIAS on a floating node between searches.
     - fatal
     - charge_reference is on whenever VDD is up. BIAS, VHIT and VMISS are driven static nodes with kit decoupling capacitors, and no node of the sense path is sampled or held.
     - The first search of search_row, a one-bit mismatch from the operating point with SEARCH low, is judged at every corner (``signoff run``). macro_test runs at 125 MHz at every corner and at 200 MHz at tt.
   * - R12
     - Each first-cut sense amplifier spent about 340 fJ a search in static comparator tails, a per-row threshold stack, the charger and crowbar current in its decision logic.
     - serious
     - Shared static thresholds replace the per-row stack. The comparators and the charger conduct only from SEARCH rise to the decision, and the comparator outputs reach the decision logic through stages that switch cleanly.
     - search_energy prints the sense amplifiers and the charger as groups of their own (``signoff run``, tt).
   * - R13
     - Energy outside the rows was not budgeted. The 48 output latches and their clocks took 5.4 fJ per bit per search, and the idle core 980 fJ a cycle.
     - serious
     - Every group has a budget. Each output latch puts one device on one shared clock driver.
     - search_energy has one supply source per group, prints each group and the idle energy per cycle (``signoff run``, tt).
   * - R14
     - 30 mismatch samples gave 17, 6 and 3 wrong decisions at sf_hot, ss_cold and fs_cold, with each row's thresholds from its own stack of small devices.
     - serious
     - Thresholds are shared, so only the comparators' offsets vary from row to row, with margins of 6 sigma to the SML peak, to ML at the miss decision and to the all-match SML rise, and an offset of at most 12 mV.
     - search_mc, 30 samples at every corner (``signoff run``). ``make margins`` runs 300 samples of search_margin (one-bit mismatches spread over all 16 bits, and all-match) and of block_ml_sense at each corner and prints each margin in sigma; its result is in doc/outside_ci.rst, and the race margin misses its 6 sigma (doc/open_rows.rst).
   * - R15
     - A whole CI run took about 350 CPU-minutes, which does not fit CI's 120 minutes on two cores.
     - serious
     - Each bench has a CPU budget. Simulator options that cut device evaluation are adopted only after the bench's figures match a reltol 1e-4 run.
     - ``make tolerance BENCH=macro_test`` and ``make tolerance BENCH=search_energy`` compare the whole-core benches with a reltol 1e-4 run (macro_test over a piece of the pattern, search_energy whole), recorded in doc/simulation.rst; search_energy now runs at reltol 1e-4. README.md records each bench's CPU time from the CI run. The CPU budget is not met (doc/open_rows.rst).
   * - R16
     - search_mc repeated about a hundred lines of search_row, so a fix to one bench could miss the other.
     - minor
     - Both benches take the row, drivers, loads and stimulus from benches/search_setup.spice.
     - The two decks include that file, and ``duplicates`` finds no repeated block between them.
   * - R17
     - The pattern made a one-bit mismatch only in bits 0 and 15, and never searched the address words.
     - serious
     - Each background is searched with both of its words and with keys one bit away from them in every bit, and the address pass searches with each of its words before its final read.
     - ``make logic-test`` injects an open match device at each bit of one row into its behavioural model. macro_test runs the whole pattern at every corner.
   * - R18
     - ``make test`` stopped at once on a fresh machine because only .ci/run installed the Python packages.
     - serious
     - ``make test`` and ``make macro-tt`` install the Python packages they import, and .ci/run adds only system packages.
     - .ci/run calls ``make test`` after installing only system packages (CI on a clean clone).
   * - R19
     - The miss and hit offsets act on one race, so a design meeting a per-comparator hit margin could tie at 2.7 sigma.
     - serious
     - One race-margin budget, VHIT minus ML when MATCHB rises, at least 6 x sqrt(sigma_hit^2 + a^2 sigma_miss^2 + sigma_cell^2) plus the kick.
     - search_row prints the race margin and a for each mismatch case at every corner. ``make margins`` gives the race margin in sigma from the joint draw of 300 samples at each corner (doc/outside_ci.rst); it is below 6 sigma at every corner run (doc/open_rows.rst).
   * - R20
     - An always-on replica whose compare node nothing pulls down sits 0.15 to 0.4 V above a cell's G and overstates the charge current most at fs_cold.
     - serious
     - The replica's compare node carries a defined pull-down current that puts it within 50 mV of a cell's G at SEARCH rise.
     - search_row prints the replica's compare node beside a cell's G at SEARCH rise at every corner.
   * - R21
     - Searching only with 0x5555 one bit away makes each pass device of only one polarity the single mismatch, so half of them were never tested.
     - serious
     - Each background also searches with 0xAAAA one bit away in every bit. The pattern has 180 operations and PASS is sampled at cycle 181.
     - ``make logic-test`` injects an open pass device of each polarity at every bit of one row.
   * - R22
     - The revised energy budget cut groups that no change touched and put the latches below their floor, so the true total was 17.9 to 19.5 fJ.
     - serious
     - The budget names each change it counts on and carries the latch data at 1.4 fJ per bit, for 14.8 in all.
     - search_energy prints each group beside its budget (``signoff run``, tt).
   * - R23
     - Seven macro runs at about 15 CPU-s per simulated cycle alone exceed the CPU budget of a whole CI run.
     - serious
     - macro_test is budgeted at 6 CPU-s per simulated cycle through bypass, defined starting states and fewer devices.
     - README.md lists the CPU time of the seven macro runs, the faults and the whole CI run. The 6 CPU-s per cycle budget is not met (doc/open_rows.rst).

Findings after the row was drawn
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - macro_test's rows 1 to 15 and search_row's row_load carried none or only part of the drawn row's wiring (ML 27 fF, SML 23 fF, WL 24 fF, RBL 10 of 27 fF), so reads, writes and search-line edges ran faster than on silicon.
     - minor
     - Every schematic row carries row_wire, the drawn row's wiring summed from its extraction by spice/make_wire_load.py, and row_load takes the extracted figures.
     - search_row at every corner with row_load's extracted figures; ``make test`` checks spice/wire_load.spice against the extraction. Not closed for macro_test: with row_wire on rows 1 to 15 each run took about twice as long and CI went past its time (signoff/pending, wire_load_core).
   * - R25
     - The comparator tails mirror the replica's BIAS, so the decision is slowest at ss_cold, where the deadline binds (8 late decisions in search_mc), and the tails take most of the search energy at tt.
     - serious
     - Nothing that sets the decision's speed is biased from the replica, and a latch draws current only while it resolves.
     - Not closed. The drawn row still carries the first revision. Two schematic prototypes of the second revision are in doc/open_rows.rst (Second revision of the sense amplifier).
   * - R26
     - On the drawn row the race margin is -0.174 to +0.042 V, so one-bit mismatches are decided by which comparator is faster.
     - serious
     - Every decision rests on a level: a latch fired by a trigger compares SML with VMISS, or the hit comparator compares ML with SML plus an offset.
     - Not closed on the drawn row. The prototypes' level margins are in doc/open_rows.rst.
   * - R27
     - The sense amplifier is 51 um long with about 80 fF on its own nets, and its enable rises slowly after the decision (3.55 uA at ss_cold 1 ns later).
     - serious
     - A sense amplifier of about 20 um with its switching nets budgeted, and the charger switched off on its supply side.
     - Not closed. search_row's charge current at every corner once the row is redrawn.
   * - R28
     - search_energy ran only drawn rows, the latches were clocked in every phase and the keys changed 7.3 bits a search.
     - serious
     - search_energy runs sixteen schematic rows with row_wire, search_energy_drawn the same stimulus on drawn rows; each latch is clocked only in the operations it captures; keys change 8 bits a search on average; both count wrong decisions.
     - Not closed. Both benches and the latch clocks were built and run at tt (26.27 and 35.52 fJ per bit per search), but they went out with the core's wire loads (signoff/pending, wire_load_core).
   * - R29
     - macro_test's tolerance comparison ran on the schematic core and left 52 ps and 45 ps differences against reltol 1e-4.
     - minor
     - The comparison is repeated on the core with the drawn row.
     - Not rerun yet; listed in signoff/pending (macro_test_tolerance).
   * - R30
     - The 300-sample margin run names schematic devices, so it cannot run on the drawn row.
     - serious
     - The margin run measures the drawn row from its nets.
     - Not closed; listed in signoff/pending (margin_run_extracted).
   * - R31
     - A trigger on ML alone would bring nearly every row's lines to VT.
     - serious
     - Many-bit rows stop at a lower level VS.
     - Not closed on the drawn row. The charge-timer prototype stops a many-bit row near half the all-match level (doc/open_rows.rst).
   * - R32
     - A latch's kick on a floating SML reads an all-match row as a miss.
     - serious
     - Both latch inputs see the same source impedance, and the kick counts in the all-match margin.
     - Not closed on the drawn row. Both prototypes compare SML with a per-row copy of VMISS on a matched capacitance.
   * - R33
     - Way (b) let a slow miss rail run past the point where MS stops conducting.
     - serious
     - That claim is removed, and the miss rail's deadline sizes its comparator.
     - Not closed; applies only if way (b) is built.
   * - R34
     - The sense amplifier's own wire allowances alone cost 42 fJ a row.
     - serious
     - Each switching net is budgeted as switched capacitance, with the sense amplifier at 50 fJ a row.
     - Not closed; the prototypes take 214 to 305 fJ a search with their charger (doc/open_rows.rst).
   * - R35
     - An all-match decision that pulls ML below the trigger level could reset a latch clocked by it and drop MATCH before the output latch closes.
     - serious
     - The trigger sets a stage that only SEARCH low clears, and a decision is right only when the right rail stays above VDD/2 until the end of the evaluate phase.
     - keamatch/decision.py judges every search bench by that rule, with known-answer tests of a rail that falls back (tests/test_decision.py). Both prototypes hold their armed stage until SEARCH falls.
   * - R36
     - block_cam_row drove SEARCH and the search lines from ideal sources and loaded the rails with 2 fF.
     - minor
     - The bench drives SEARCH through a kit buffer and the search lines through sl_driver, and loads each rail with out_latch.
     - block_cam_row in signoff/cam_row.toml at its three corners.

Findings on the benches and the user port
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With TEST_EN low nothing connected the chip's address, data and key to the core, so the memory could not be used outside the test, and every bench ran the test mode only.
     - serious
     - keamatch_bist takes the user-side inputs and selects them with TEST_EN through one multiplexer level after its flip-flops, inside the high-phase launch budget.
     - ``make logic-test`` writes, reads and searches through the user side with TEST_EN low. The same check in logic_bench comes with the model.
   * - S2
     - A search bench with the macro's 4 ns evaluate phase samples the charge current after SEARCH has fallen, so a missing choke reads low. A longer evaluate phase lets a late decision count as right.
     - serious
     - Search benches use the macro's 4 ns reset phase and an 8 ns evaluate phase, so SEARCH stays high past the charge-current sample. A decision later than 3.6 ns after SEARCH (the 4.0 ns latch closing less the 0.4 ns clock-to-SEARCH budget) counts as wrong.
     - search_row and search_mc at every corner. The decision measurement refuses a bench whose evaluate phase ends before the sample.
   * - S3
     - At ss_cold and 125 MHz MATCH settles after CLK rises, so a sequencer clocked with the CLK pin misses all-match searches.
     - serious
     - The README requires the sequencer to be clocked no earlier than the macro_test clock tree.
     - macro_test, ``capture_margin_ns``
