search energy of the whole array by supply group, sixteen schematic rows with the drawn row's extracted wiring
* the rows' charger measures come first, so that the group figures of the deck can use them
.include search_energy_schematic_rows.spice
.include search_energy_deck.spice

* writes and reads stay off
Xcore clk 0 0 se 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ matchb0 matchb1 matchb2 matchb3 matchb4 matchb5 matchb6 matchb7 matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15
+ vsl vcell vsense vreference vclock vlatch 0 keamatch_core_groups

* make tolerance BENCH=search_energy at tt against reltol 1e-4 without bypass: reltol 1e-3 with bypass moved
* CLK-to-SEARCH by 3.6% and the idle energy by 1.1%, 3e-4 with bypass CLK-to-SEARCH by 1.0% and the reference group
* by 1.1%, and 1e-4 with bypass the reference group by 1.3% for 4% less CPU, so the bench runs at the reference
.param relative_tolerance=1e-4 device_bypass=0
.option klu method=gear reltol={relative_tolerance} bypass={device_bypass}
.tran 20p {last_search} 0 100p

* the transient's cost, for the tolerance comparison and the CPU table
.control
run
rusage trantime traniter tranpoints
* quit ends the run here; in batch mode ngspice would otherwise run the .tran line a second time for the .meas lines
quit
.endc
.end
