Rows and budgets not met
========================

Each entry gives the best figure, the run that made it and every attempt with what it gave. The word row is drawn (layout/cam_row.py), and every search bench of signoff/keamatch.toml simulates it extracted. Figures marked schematic come from runs before the row was drawn, with estimated wire loads.

Charge current on the drawn row
-------------------------------

The specification allows 2 uA 1 ns after the decision. On the extracted row, search_row gives (uA, first search after idle / all-match / miss bit 0 / miss bit 15, ``signoff sim signoff/keamatch.toml search_row --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Sense amplifier layout
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - First drawn floorplan, ML and SML shielded
     - 1.94 to 2.37
     - 6.52 to 13.25
     - 1.69 to 2.11
     - 1.79 to 2.42
     - 4.41 to 5.17
   * - Enable gate three times wider, set stacks beside the comparator outputs
     - 1.56 to 1.93
     - 1.70 to 1.85
     - 2.13 to 3.07
     - 1.21 to 1.42
     - 1.68 to 1.88
   * - Blocks reordered so the decision nodes stay between the set stacks (committed)
     - 0.77 / 1.49 / 1.01 / 0.98
     - 1.48 / 3.55 / 1.84 / 1.82
     - 0.82 / 1.57 / 1.16 / 1.12
     - 0.54 / 1.22 / 0.70 / 0.68
     - 1.35 / 2.37 / 1.58 / 1.56

The schematic with estimated wire loads gave 0.30 to 1.65 uA. In the committed layout the all-match search misses at ss_cold and sf_hot. In the ss_cold all-match case of block_cam_row, 1 ns after the decision the enable node enb is still 23 mV below VDD and rising at 0.1 V/ns, and the hit comparator's tail node falls at 0.35 V/ns, which draws current through its junctions to the sense amplifier's n-well. enb now carries 13.8 fF of wire besides its seven gates, and the enable gate's 0.84 um p-channel devices pull it up. The next step is a buffered enable (the three-input gate driving two inverters, the last one sized for the load) and a pull-down on each tail node gated by enb, so that the tails stop at the decision instead of decaying.

Late decisions at ss_cold on the drawn row
------------------------------------------

search_mc on the extracted row (``signoff sim signoff/keamatch.toml search_mc --corner ss_cold``, 30 samples) decides late in 6 samples: 8 of 120 decisions cross VDD/2 3.62 to 3.86 ns after SEARCH, past the 3.6 ns deadline that 125 MHz leaves. Seven are all-match searches, and one sample is late in its two one-bit mismatches too. No rail is wrong, and the other corners make no wrong or late decision (slowest 1.64 ns at tt, 1.03 at ff_hot, 2.84 at fs_cold, 2.08 at sf_hot). On the schematic the same bench made none (slowest 3.40 ns).

In block_cam_row at ss_cold the all-match search takes 0.12 ns from SEARCH to the enable falling, 1.82 ns until ML reaches VHIT, 0.87 ns more for the hit comparator's output, 0.32 ns for xm to fall and 0.32 ns for MATCH to rise (3.33 ns). ML carries 27 fF drawn against the 19.7 fF estimated, so the charger takes longer to bring it to VHIT, and the comparator and the decision logic are slower with their wiring. The three sense amplifier layouts of the charge-current table gave an ss_cold all-match delay in search_row of 3.59, 3.01 and 3.25 ns; search_mc ran on the last one only. A faster all-match path at ss_cold needs either a larger charge current, which the race margin cannot spare (see below), or a faster hit path, for example a hit comparator with a larger tail that conducts only near the threshold.

Search energy
-------------

On the drawn row, extracted, search_energy at tt in the clean-clone ``make test`` run gives 35.22 fJ per bit per search: search lines 5.47, cells 1.17, charger 5.16, sense amplifiers 17.05, charge_reference 0.33, clock and phase gating 2.62, output latches 3.42. The schematic figures below were 22.30 in all. The row's wiring (ML 27 fF, SML 23 fF, about 80 fF on the sense amplifier's own nodes) accounts for most of the rise. No energy attempt was made on the drawn row.

search_energy at tt in the clean-clone ``make test`` run (commit 0730fab, reltol 1e-4 without bypass) gives 22.30 fJ per bit per search against the specification's 16 fJ; the table below is from the run before, at reltol 1e-3 with bypass (doc/simulation.rst gives both). The bench has one supply source per group, and the ML charger is separated by integrating the drain current of each row's charger device.

.. list-table::
   :header-rows: 1

   * - Group
     - Budget, fJ per bit per search
     - tt
   * - Search-line drivers and lines
     - 5.0
     - 4.08
   * - Cells and compare nodes
     - 1.4
     - 1.05
   * - ML charger with ML and SML
     - 2.0
     - 2.89
   * - Sense amplifiers without the charger
     - 2.3
     - 8.73
   * - charge_reference
     - 0.45
     - 0.34
   * - Clock, SEARCH gating, decoder and read precharge
     - 1.6
     - 1.72
   * - Output latches and their clock
     - 2.0
     - 3.37
   * - Total
     - 14.8
     - 22.18

The key sequence of the bench changes 7.3 bits a search instead of 8 on average, so the search-line figure is about 9% below what random keys give. With CLK running and no search the core spends 337.5 fJ a cycle (980 fJ on the first cut).

The sense amplifier spends about 140 to 165 fJ per row per search without its charger (budget 37) and 48 to 63 fJ in the charger (budget about 32). Its two comparators need tails of 8 and 16 um to decide at ss_cold within the deadline, and they conduct for the whole decision time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 1
     - First cut: comparator tails fed from BIAS behind enable switches
     - Sense amplifier 251 to 334 fJ a search, delays 2.4 to 3.2 ns. Not adopted.
   * - 2
     - First cut: wider tails, threshold copy halved
     - 205 to 260 fJ, charge current 1.7 to 3.2 uA over the 2 uA limit. Not adopted.
   * - 3
     - First cut: tails 1.2 and 1.8 um, threshold copy at 1.3 um
     - 200 to 254 fJ, charge current 2.1 to 3.2 uA. Not adopted.
   * - 4
     - Rebuilt sense path: shared static VHIT and VMISS, comparators and charger switched off by the decision, clean set stages, minimum-width compare devices, one clocked device a latch on one clock driver, read precharge idle during searches
     - 40.5 to 21.56 fJ per bit (adopted)
   * - 5
     - Hit comparator tail widened to 16 um for the all-match delay at ss_cold
     - 21.87 fJ per bit (adopted, needed for ss_cold)
   * - 6
     - Output latch: minimum output inverter; keeper p-channel side starved too; n-channel starve device twice as long (block bench at tt)
     - 34.1, 32.5 and 34.4 fJ per output pulse against 34.4. Not adopted, because the floor is the 10 fF output wire and the next stage.
   * - 7
     - Output latch keeper starve device 3 to 8 um long, so the clear wins at sf and -40 C (a crossing fix, not an energy change)
     - Latches and their clock 3.03 to 3.37, total 21.87 to 22.18 fJ per bit (adopted, needed at the crossing)

The next step is a sense amplifier whose comparators draw a small current until the lines near their thresholds, for example tails that follow ML, and a charger whose switch sits on the VDD side.

Race margin
-----------

On the drawn row, extracted, search_row gives a race margin of -0.134 to -0.025 V at tt, -0.092 to +0.042 V at ss_cold, -0.174 to -0.114 V at ff_hot, -0.150 to -0.011 V at fs_cold and -0.112 to -0.018 V at sf_hot (``signoff sim signoff/keamatch.toml search_row --corner CORNER``). ML is then already above VHIT when MATCHB rises, and the decision rests on the miss comparator starting first and the lockout stopping the hit rail. search_row and search_mc (30 samples at each corner) still decide right every time. The comparators and the decision logic are slower with their wiring than on the schematic, while ML, at 27 fF, rises about as fast as with the estimated 19.7 fF and its junctions. The figures below are from the schematic.

The plan requires VHIT minus ML when MATCHB rises in a one-bit mismatch to be at least 6 x sqrt(sigma_hit^2 + a^2 sigma_miss^2 + sigma_cell^2) plus the kick. With the comparator offsets measured at 10.7 mV (hit) and 10.0 mV (miss) one sigma and sigma_cell not yet measured (taken as 0, so the shortfall is a lower bound), search_row in the clean-clone ``make test`` run gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Race margin, V
     - a
     - Budget with sigma_cell = 0, V
   * - tt
     - 0.089 to 0.110
     - 1.16 to 1.18
     - about 0.105
   * - ss_cold
     - 0.112 to 0.159
     - 1.04 to 1.07
     - about 0.095
   * - ff_hot
     - 0.064 to 0.077
     - 1.39 to 1.40
     - about 0.120
   * - fs_cold
     - 0.096 to 0.138
     - 0.98 to 1.08
     - about 0.096
   * - sf_hot
     - 0.061 to 0.075
     - 1.15 to 1.17
     - about 0.102

The crossing run (doc/outside_ci.rst) gives 0.013 to 0.055 V at fs_hot (fs at 1.62 V and 85 C) and 0.048 to 0.099 V at ss_hot, below the budget there too. search_mc makes no wrong decision in 30 samples at any corner. Attempts, each on search_row at every corner:

1. Thresholds at 0.52 and 0.18 of the replica node, miss tail 5 um: race margin -0.03 to -0.12 V.
2. Taps at 0.60 and 0.11, miss tail 8 um: race margin 0.08 to 0.18 V, but the all-match decision at ss_cold came at 3.96 ns, past the deadline.
3. Tap at 0.55, hit tail 10 um and hit inputs 4/0.5 um: every corner right, race margin 0.04 to 0.15 V, all-match at ss_cold 2.95 ns, and 2 wrong decisions in 28 search_mc samples at ss_cold.
4. Larger decoupling on BIAS and VMISS: race margin up by about 20 mV.
5. Hit tail 16 um: all-match at ss_cold 2.69 ns and no wrong decision in 30 samples at ss_cold (adopted).
6. Wider tail switches, a stronger set device and a larger mirror at ss_cold: no gain.

The 300-sample run (``make margins``, doc/outside_ci.rst) now measures the cell, charger and reference spread jointly. With the hit comparator's trip spread added, the race margin is 3.3, 3.0, 3.9, 2.8 and 2.1 sigma at tt, ss_cold, ff_hot, fs_cold and sf_hot, against 6. Those runs used a 40 ps largest step, which reads the race margin about 12 mV high at tt and 34 mV high at ff_hot; taking that off gives about 2.0 to 3.0 sigma (an estimate, not a run). The margin's spread, 24 to 40 mV one sigma, is two to four times a comparator's offset, and it moves together across the three mismatch cases of a sample, so it lies in what the row shares. The BIAS diode of charge_reference (1.5 x 0.35 um, 15 mV one sigma from the kit's mismatch model) alone accounts for about 31 mV of it at sf_hot (doc/outside_ci.rst). A 6-sigma race needs either a larger mean at the same speed (a higher VHIT already made the all-match decision at ss_cold late, attempt 2) or a smaller shared spread, for example a BIAS diode and chargers of matched larger unit devices (sixteen times the diode's area brings its part to about 8 mV), within the static-current and kick budgets, or a hit comparator that compares ML with SML plus an offset, as the plan allows, so that a common shift of the charge current moves both inputs. Neither was tried in this step.

Second revision of the sense amplifier
--------------------------------------

The plan's second revision decides by a level: a latch compares SML with VMISS when a trigger fires, nothing that sets the decision's speed is biased from the replica, and the decision switches the charger off on its supply side. It is not on the drawn row yet, so the drawn row still carries the first revision and every figure of the tables above is the first revision's. Three schematic prototypes were run in search_row at all five corners with the extracted ML and SML wiring (27 and 23 fF) added to the row under test, and the last one was drawn and run extracted.

Every prototype uses the same latch and armed stage. The latch is a clocked p-channel latch (lvt inputs of 1 x 0.5 um) that compares SML with a copy of VMISS made in each row through a 14 um res_high_po and a 30 fF p-channel capacitor, so that its firing kicks both inputs alike. It is clocked by an armed stage that only SEARCH low clears, so pulling ML low after the decision cannot undo it, and it draws current only while it resolves. The charger mirrors BIAS at ten times the diode behind a p-channel switch on its supply side.

.. list-table:: Second-revision prototypes, search_row with the extracted ML and SML wiring
   :header-rows: 1

   * - Prototype
     - Delay, all-match / one-bit miss, ns
     - Charge current 1 ns after the decision, uA
     - Sense amplifier with its charger, fJ per search at tt
   * - Trigger comparators (ML against VT, SML against VS) with tails of about 15 uA on a flat bias from a poly resistor, schematic
     - 1.52 / 1.70 (tt), 2.48 / 2.78 (ss_cold), 0.96 / 1.05 (ff_hot), 2.26 / 2.14 (fs_cold), 1.71 / 1.95 (sf_hot)
     - 1.0 to 1.9
     - 282 to 305
   * - Charge timer: one charger finger into a small node that pulls the armed stage down once the charger has delivered a set charge, schematic
     - 1.23 / 1.24 (tt), 2.75 / 2.70 (ss_cold), 0.76 / 0.78 (ff_hot), 1.85 / 1.85 (fs_cold), 1.56 / 1.57 (sf_hot)
     - 0.81 to 1.48
     - 214 to 221
   * - Charge timer with a 4 fF capacitor of its own on the timer node and a four times wider timer finger, schematic
     - 1.25 / 1.26 (tt), 2.29 / 2.28 (ss_cold), 0.83 / 0.83 (ff_hot), 1.99 / 1.98 (fs_cold), 1.48 / 1.50 (sf_hot)
     - 0.87 to 1.55
     - 223 to 230
   * - The same, drawn (34.1 um long) and extracted
     - wrong / 1.81 to 1.85 (tt), wrong / 3.50 to 3.59 (ss_cold), wrong / 1.17 to 1.18 (ff_hot), wrong / 2.77 to 2.81 (fs_cold), wrong / 2.16 to 2.22 (sf_hot)
     - 1.2 to 8.2
     - not run

The first revision takes about 214 fJ per search at tt on the schematic (10.25 fJ per bit for the sense amplifiers and 3.13 for the charger in a copy of search_energy with sixteen schematic rows carrying the extracted wiring), so no prototype yet saves energy. In the timer prototype at tt the charger takes about 90 fJ, of which about 40 fJ recharge the node between the supply-side switch and the 15 x 0.35 um charger, the latch 47 fJ, the armed stage 37 fJ, the enable 28 fJ and the rails 27 fJ (integrated drain currents of each supply-side device). On the schematic the level margins are wide: in a one-bit mismatch SML is 0.15 to 0.24 V above the VMISS copy when the latch fires, and in an all-match search 0.12 to 0.17 V below it. search_mc on the schematic of the last prototype (30 samples, ``signoff sim`` on a copy with the schematic row) made no wrong or late decision at ss_cold (slowest 2.87 ns) or fs_cold (slowest 2.42 ns). With the latch's pairs at minimum width, 4 of 30 samples at ss_cold read the all-match row as a miss (doc/design_failures.rst).

Drawn and extracted, the last prototype decides every one-bit mismatch right but reads the all-match row as a miss at every corner (``signoff sim signoff/keamatch.toml search_row --corner CORNER`` on the drawn row). At tt the latch fires 1.2 ns after SEARCH with SML 0.10 V below the VMISS copy, the kick lifts SML by 0.09 V and the copy by 0.07 V, and the latch, whose outputs carry 5 to 6 fF of wire, takes 0.8 ns to resolve. Meanwhile the charger keeps raising ML to 1.7 V, SML follows it through 2.1 fF of coupling, and the copy settles back through its resistor, so the gap closes to 13 mV and the latch falls the wrong way. The charge current reaches 8.2 uA at ss_cold, where the decision comes 3.5 ns after SEARCH; what draws it was not traced. Two schematic runs with the drawn sense amplifier's wiring added as capacitors (5 to 6.6 fF on hit, miss, hitb, missb, enb and arm, 1.3 fF on the timer node and 2.1 fF from ML to SML) show where the time goes. With the wiring alone the all-match search is right but takes 1.92 ns at tt and 3.73 ns at ss_cold, against 1.25 and 2.29 ns without it. A second supply-side switch in series with the first, gated by the armed stage so that the charger stops when the latch fires, made it slower still (2.20 and 4.20 ns), because the two switches in series starve the charger. The next attempt therefore keeps one supply-side switch and gates it from the armed stage as well as from the enable, and draws the latch, its output inverters and the enable gate together so that their nodes carry 2 to 3 fF each.

A third schematic prototype keeps the charge timer and the supply-side switch but lets the enable open that one switch as soon as the trigger fires, so the charger stops at the decision, and it replaces the latch by two stages: a first stage clocked by the trigger that charges one node (da) from SML's side and one (db) from the VMISS copy's side, and a second stage whose foot engages from the first stage's common node. The copy's capacitor is a MIM capacitor to VSS. This prototype was drawn a second time (29.5 um long, row 97.65 um and 488 um2), DRC, LVS and pex clean, and run in block_cam_row with the schematic as it stood then (``signoff run signoff/cam_row.toml``, the drawing and its schematic kept in the history at commit 71a1563, not in the tree):

.. list-table:: Second drawing of the second revision, block_cam_row, extracted
   :header-rows: 1

   * - Corner
     - Delay, ns
     - Charge current 1 ns after the decision, uA
     - Wrong decisions
   * - tt
     - 1.76 to 1.83
     - 0.37 to 0.39
     - 0
   * - ss_cold
     - 3.25 to 3.39
     - 0.26 to 0.30
     - 0
   * - ff_hot
     - 1.17 to 1.22
     - 0.56 to 0.57
     - 0

The charge current is within the plan's 0.5 uA target at tt and ss_cold for the first time, because the charger stops at the trigger. The drawing is not adopted. The ff_hot decision flips on about 0.5 fF of difference between da and db (doc/design_failures.rst, Second-revision latch decided by its wiring at ff_hot), the ss_cold delay misses the plan's 2.8 ns and would leave little of the 3.6 ns deadline under mismatch, the enable and trigger nets carry 7.0 and 5.9 fF against 3 fF, the sense amplifier is 29.5 um long against about 20, and search_row, search_mc, fs_cold and sf_hot were not run on it. Extracted net capacitances of that drawing (sum of the capacitors on each net in the extracted row): enb 7.01, trg 5.86, second-stage foot 5.59, first-stage tail 4.16, VMISS copy 4.64, da 3.68, db 3.36, BIAS 3.11, SEARCH 2.72, MATCHB 3.81, MATCH 2.17, hitb 2.09, missb 2.15, cs 2.29, tmr 1.38, ML 26.34 and SML 22.47 fF.

Reference kick
--------------

block_charge_reference gives a BIAS kick of 23.1 mV at ff_hot when sixteen sense amplifiers switch, against the 20 mV budget (11.8 mV at tt). A MOS decoupling capacitor of 70 x 10 um brought it down from 36 mV. VHIT and VMISS kick by at most 11.3 and 14.6 mV.

Charge current target
---------------------

search_row gives 0.30 to 1.65 uA 1 ns after the decision, within the specification's 2 uA at every corner but above the plan's 0.5 uA target at most corners. One search_mc sample at ff_hot reached 2.70 uA, which that bench does not judge. The cause is the slow recharge of the switch nodes behind the charger and the tails through the BIAS-gated devices (doc/design_failures.rst).

Worst-corner search delay
-------------------------

The all-match decision at ss_cold takes 2.69 ns in search_row against the plan's 2.3 ns, and up to 3.42 ns under mismatch in search_mc, 0.18 ns inside the 3.6 ns deadline.

Extracted over schematic search delay
-------------------------------------

The word row's plan aims at an extracted search delay within 1.3 times the schematic one at every corner. search_row's delay_ns (the slowest of its four cases, the all-match search at every corner) on the drawn row, extracted, against the last schematic run: 1.53 against 1.10 ns at tt (1.39), 3.25 against 2.69 at ss_cold (1.21), 0.99 against 0.67 at ff_hot (1.48), 2.45 against 2.07 at fs_cold (1.18) and 1.93 against 1.37 at sf_hot (1.41) (``signoff sim signoff/keamatch.toml search_row --corner CORNER``, repeated by the clean-clone ``make test`` runs). The aim is missed at tt, ff_hot and sf_hot. The one attempt so far is the reordered sense amplifier with the wider enable gate (doc/design_failures.rst, Sense amplifier slow with its wiring), which brought the comparator outputs' wire from 5 to 8 fF down to about 2 fF. What remains is the time from ML crossing VHIT to MATCH: the hit comparator, the decision node and the MATCH inverter each drive 2 to 6 fF of wire that the schematic sizes did not count, and ML itself carries 27 fF against the 19.7 fF estimate.

CPU time
--------

The plan budgets a whole CI run at 200 CPU-minutes. The clean-clone ``make test`` run of commit 5523379 took about 433 CPU-minutes (96 minutes on eight cores, exit 0): macro_test 2,072 to 2,984 s a run (12.1 to 14.3 CPU-s per simulated cycle at 125 MHz, transient only), search_mc 31 to 48 s a sample, search_energy 1,635 s (README, Run times). The budget is not met.

Attempts on the drawn row (doc/design_failures.rst, CI over its time with sixteen extracted rows; doc/simulation.rst for the 24-cycle figures):

1. All sixteen rows of macro_test drawn and extracted, ``.ic`` on both storage nodes of every cell, five slots of 4.5 GB (clean-clone run of commit ad75c9e): about 575 CPU-minutes and 138 minutes on eight cores, over CI's 120. macro_test 13.8 to 18.5 CPU-s per simulated cycle.
2. The drawn row as row 0 of macro_test with schematic rows 1 to 15, as the search benches hold one drawn row among schematic loads: 9.3 against 14.0 CPU-s per cycle over the first 24 cycles at tt, but the operating point grew from about 200 to about 500 CPU-s.
3. ``.ic`` on q alone (ngspice clears the matrix row of each ``.ic`` node by walking its node list in every iteration of the operating point): the operating point about 105 CPU-s. With six slots of 3.9 GB, from the resident sizes measured, this is the run of commit 5523379 above. Merging the extracted row's parallel fingers (4% of the transient) and leaving out its capacitors under 0.01 fF (7%, which would leave out extracted capacitance) were measured and not used.

The figures below are from the schematic run of commit 0730fab, which took about 375 CPU-minutes (93 minutes on eight cores), with each bench over its share:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - Measured
   * - macro_test
     - 6 CPU-s per simulated cycle
     - 9.2 (ff_hot) to 11.5 (tt) at 125 MHz, 10.2 at 200 MHz and 10.3 at 250 MHz on the rebuilt core (clean-clone ``make test``, transient only, 186 cycles); 12.2 on the first-cut core
   * - search_mc
     - 10 s a sample
     - 23 to 42 s, median 30 (clean-clone ``make test``, with bypass); 48 s at tt without bypass
   * - search_energy
     - 5 minutes
     - 1,522 s at reltol 1e-4 without bypass (clean-clone ``make test``, transient 793 CPU-s), 1,005 s at reltol 1e-3 with bypass in the run before; the operating point goes through gmin stepping and takes much of it

Attempts on macro_test at tt, 40 cycles on the first-cut core: bypass and ``.ic`` on every storage node cut 16.2 to 11.6 CPU-s per cycle; reltol 1e-3 with bypass gave 18.3. Attempts on search_energy: bypass cut 1,255 to 1,146 s; ``itl1=1000``, ``gminsteps=0`` and the Sparse solver did not shorten the operating point; ``.nodeset`` instead of ``.ic`` halved it but lost half the stored words. Attempts on search_mc at tt: device bypass cut a sample from 48 to 35 s with the delays within 2 ps (adopted); without the 40 ps largest step a sample took 119 s, and at reltol 1e-4 72 s.
