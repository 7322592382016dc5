Runs outside CI
===============

These runs are make targets that CI does not run. Each was run once on this revision, and its result is recorded here. All figures are from the schematic.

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
