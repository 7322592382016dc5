Runs outside CI
===============

These runs are make targets that CI does not run. Each was run once before the word row was drawn, and its result is recorded here. All figures are from the schematic with estimated wire loads. None of them has been repeated on the drawn row: ``make margins`` stops there, because search_margin saves the threshold of each schematic match device by name and the extracted row renumbers its devices (signoff/pending, margin_run_extracted), and the other targets were not rerun.

Key-change disturb
------------------

``make disturb`` toggles the key 100 times through a real sl_driver on a column that holds a cell storing 1, a cell storing 0 and the pass devices of fourteen other rows, and prints the largest excursion of a storage node from its rail (budget 0.3 V) and the smallest storage-node margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest bump, V
     - Smallest margin, V
   * - tt
     - 0.061
     - 1.739
   * - fs_cold
     - 0.048
     - 1.572
   * - sf_hot
     - 0.059
     - 1.561
   * - ff_hot
     - 0.071
     - 1.909

Key lead
--------

``make key-lead`` runs search_row at ss_cold twice. In the first run the key of the first search changes at the start of the reset phase before it, 4 ns ahead, as in the macro. In the second it changes 30 ns ahead. G of the cell that mismatches at that search is 0.980 V with the 4 ns lead and 1.054 V with the 30 ns lead, so a bench with a long key lead would overstate G by 74 mV. The replica's compare node sits 15 mV above G with the 4 ns lead and 58 mV below it with the 30 ns lead. Both runs decide right (first search 1.93 and 1.91 ns).

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the supply and temperature ranges that the locked corners leave out: ss at 1.62 V and 85 C (ss_hot), ff at 1.62 V and 85 C (ff_hot_low), fs at 1.62 V and 85 C (fs_hot), sf at 1.62 V and -40 C (sf_cold), and the poly resistors and capacitors at their high and low corners with typical transistors at 1.8 V and 25 C (res_high, res_low). The corners are in benches/crossings/crossings.toml, which CI does not run. sl_driver, write_driver, row_decoder, rbl_sense, out_latch and the disturb bench hold no kit resistor or capacitor, so their figures at res_high and res_low are the same.

The output latch failed at sf_cold: its clear could not overcome the keeper, so an output stayed high (doc/design_failures.rst). The keeper was mended, the latch bench passes at every locked and crossing corner, and the case stays as the row out_latch_clear_sf_cold of the crossing configuration. The search_row runs below were made before that change, which does not touch the latch's input load. Every other block works at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low
     - fs_hot
     - sf_cold
     - res_high
     - res_low
   * - search_row delays, ns
     - 1.43 to 1.94
     - 0.79 to 1.02
     - 1.11 to 1.47
     - 1.26 to 1.77
     - 0.81 to 1.09
     - 0.81 to 1.10
   * - search_row wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - search_row charge current, uA
     - 0.67 to 0.89
     - 0.60 to 0.74
     - 0.38 to 0.52
     - 0.33 to 0.67
     - 0.47 to 0.75
     - 0.49 to 0.75
   * - search_row race margin, V
     - 0.048 to 0.099
     - 0.053 to 0.070
     - 0.013 to 0.055
     - 0.115 to 0.126
     - 0.087 to 0.109
     - 0.090 to 0.112
   * - Replica compare node minus G, mV
     - 22 to 23
     - -3 to -2
     - 27 to 28
     - -16 to -15
     - 0.6 to 1.4
     - -8.6 to -7.9
   * - charge_reference static current, uA
     - 3.29
     - 5.10
     - 3.35
     - 4.99
     - 5.91
     - 6.12
   * - BIAS / VHIT / VMISS, V
     - 1.19 / 0.596 / 0.120
     - 1.31 / 0.620 / 0.125
     - 1.41 / 0.592 / 0.119
     - 0.90 / 0.574 / 0.116
     - 1.30 / 0.673 / 0.136
     - 1.30 / 0.668 / 0.135
   * - BIAS kick, mV
     - 9.7
     - 15.1
     - 12.7
     - 5.3
     - 11.9
     - 11.7
   * - sl_driver overlap, V / delay, ns
     - 0.018 / 0.77
     - 0.037 / 0.54
     - 0.034 / 0.64
     - 0.008 / 0.71
     - 0.018 / 0.54
     - 0.018 / 0.54
   * - Write, bit-line flip, ns
     - 0.59
     - 0.47
     - 0.52
     - 0.58
     - 0.46
     - 0.46
   * - Word-line rise / fall, ns
     - 0.36 / 0.40
     - 0.25 / 0.30
     - 0.30 / 0.35
     - 0.35 / 0.34
     - 0.25 / 0.28
     - 0.25 / 0.28
   * - Read to Q / RBL precharge, ns
     - 1.01 / 0.56
     - 0.67 / 0.43
     - 0.88 / 0.45
     - 0.75 / 0.61
     - 0.70 / 0.43
     - 0.70 / 0.43
   * - Output latch CLK fall to Q, ns (after the keeper change)
     - 0.91
     - 0.60
     - 0.69
     - 1.13
     - 0.65
     - 0.65
   * - Disturb bump, V
     - 0.058
     - 0.055
     - 0.062
     - 0.049
     - 0.061
     - 0.061

The race margin at fs_hot, 13 mV in one of its one-bit mismatches, is the smallest of any run, although the decision is right. It adds to the race-margin entry of doc/open_rows.rst.

Margins from 300 mismatch samples
---------------------------------

``make margins`` runs two benches of benches/margins/margins.toml, which CI does not run, with 300 samples of the kit's mismatch (seeds 1 to 300) at each corner, and ``keamatch/margins.py`` reads every sample and prints the plan's margins in sigma. A missing or failed sample stops it.

* search_margin is search_row's row, drivers, loads, reference and fifteen switching sense amplifiers (benches/search_setup.spice), all drawn with mismatch. Each sample searches with a one-bit mismatch after the longest idle, all-match, and two more one-bit mismatches, in bits seed mod 16, seed + 5 mod 16 and seed + 11 mod 16, so each of the 16 bits is the mismatched one 56 or 57 times of the 900 mismatches at a corner. Its race margin (VHIT minus ML when MATCHB rises) holds the joint draw of the cell, the charger, the miss comparator, the reference and the kick of the other rows; its SML margin (SML peak minus VMISS) holds the cell, the charger and the reference.
* block_ml_sense gives each comparator's trip point against its threshold, with ML or SML ramped through it at 24 mV/ns from ground. Its spread holds the input offset and the spread of the comparator's delay times the ramp. Its mean, which holds the delay, is not used.

The hit comparator's spread is added in quadrature to the race margin's, and the miss comparator's to the SML margin's and to the all-match margin's (VMISS minus the all-match SML rise), because those margins are read against VHIT and VMISS themselves. A margin in sigma is its mean over the joint sigma (bar 6). The headroom is G at SEARCH rise minus the match device's threshold at the decision, taken from the device's own threshold with its body effect; its figure is the mean less 0.25 V over its sigma (bar 3, the plan's "less 3 sigma of cell mismatch").

The runs below used search_margin with search_mc's settings (40 ps largest step, device bypass), and block_ml_sense after the start-up fix of doc/design_failures.rst. Commands: ``make margins MARGIN_CORNERS="fs_cold sf_hot ff_hot ss_cold tt"``, which stopped after ss_cold; its block_ml_sense runs of fs_cold, sf_hot, ff_hot and ss_cold were repeated with the mended bench by the make target's own ``signoff sim benches/margins/margins.toml block_ml_sense --corner C --samples 300`` and ``python3 -m keamatch.margins build/margins/C --corner C`` lines (with -j 2); tt ran whole in ``make margins MARGIN_CORNERS="tt fs_hot"``, stopped before fs_hot. Margins in V, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - Race margin: mean / sigma / joint sigma
     - 0.107 / 0.031 / 0.032
     - 0.125 / 0.040 / 0.042
     - 0.104 / 0.024 / 0.026
     - 0.112 / 0.038 / 0.040
     - 0.071 / 0.032 / 0.034
   * - Race margin in sigma (bar 6); smallest
     - 3.29; -0.009
     - 2.99; -0.015
     - 3.94; 0.019
     - 2.79; -0.029
     - 2.11; -0.048
   * - Race margin read high by the 40 ps step (nominal search_row, doc/simulation.rst)
     - about 0.012
     - about 0
     - about 0.034
     - 0.001 to 0.006
     - about 0.005
   * - SML peak minus VMISS in sigma (bar 6)
     - 15.1
     - 8.3
     - 20.5
     - 9.2
     - 14.5
   * - VMISS minus the all-match SML rise in sigma (bar 6)
     - 8.4
     - 7.3
     - 8.8
     - 7.2
     - 8.1
   * - Headroom, (G - Vth - 0.25 V) in sigma (bar 3)
     - 25.3
     - 5.1
     - 45.5
     - 3.1
     - 26.5
   * - Hit / miss comparator trip spread, mV one sigma (bar 12)
     - 10.4 / 10.7
     - 11.8 / 12.1
     - 10.0 / 10.7
     - 11.3 / 11.5
     - 10.8 / 10.8
   * - Wrong decisions of 1,200
     - 0
     - 6
     - 0
     - 0
     - 0

What the run shows:

* The race margin is 2.1 to 3.9 sigma against the plan's 6. Taking off the amount the 40 ps step reads it high, it is about 2.0 (sf_hot) to 3.0 (ss_cold) sigma, 2.6 at ff_hot; that correction is an estimate from nominal runs, not a run at 10 ps. Some samples read a negative race margin yet decide right, because the hit comparator's own delay still lets MATCHB win; the margin as defined is the plan's, and it is not met.
* The three mismatch cases of one sample move together (correlation 0.84 to 0.99 between their race margins, and the race margin falls as the SML margin rises, correlation -0.69 at fs_cold and -0.91 at sf_hot), so the race margin's spread of 24 to 40 mV comes from devices the row shares (charger, miss comparator, the reference's replica and divider), more than from the mismatched cell. The likeliest main part is the BIAS diode of charge_reference (pfet_01v8_lvt 1.5 x 0.35 um): the kit gives it a threshold sigma of 10.89 mV um / sqrt(0.525 um2) = 15 mV, and search_row at sf_hot on a copy of charge_reference with a 7 mV source in series with that diode's gate moved the race margins by +14.5 and -14.7 mV for the two signs (0.090, 0.076 and 0.077 V, and 0.061, 0.047 and 0.048 V, against 0.075, 0.061 and 0.063 V), about 2.1 mV a mV, so about 31 mV one sigma from the diode alone, against the 31.7 mV measured there. Every charger and comparator tail of the macro mirrors that one diode. The other shared devices were not studied.
* At ss_cold 6 of the 300 all-match searches decide 3.62 to 4.10 ns after SEARCH, past the 3.6 ns deadline, so 2% of rows would miss 125 MHz at that corner. search_mc's 30 samples (seeds 1 to 30) hold none of those six seeds.
* The miss comparator's trip spread at ss_cold is 12.1 mV against 12. That spread also holds the comparator's delay spread times the 24 mV/ns ramp, so its input offset alone is somewhat smaller; the figure is kept as measured.
* The other margins meet their bars at every corner run; the headroom only just does at fs_cold (3.1 sigma).

``make margins MARGIN_CORNERS=ff_hot`` with the committed deck (10 ps, no bypass), run after the CI run by the make target's own two ``signoff sim`` lines with -j 5 and ``python3 -m keamatch.margins build/margins/ff_hot --corner ff_hot``, gives at ff_hot: race margin mean 0.070 V, sigma 0.025 V, joint sigma 0.026 V, 2.65 sigma (smallest -0.019 V); SML margin 21.3 sigma, all-match margin 8.7 sigma, headroom 45.6 sigma; trip spreads 9.99 (hit) and 10.73 (miss) mV; 0 wrong decisions of 1,200. It replaces the 40 ps figure of ff_hot above (3.94 sigma).

The crossing fs_hot was not run. search_margin now uses search_row's 10 ps step without bypass (about three times the CPU of a sample at 40 ps); the runs above were made before that change.
