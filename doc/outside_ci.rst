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

CROSSINGS
