search energy of the whole array by supply group, random stored words and keys
.include ../spice/keamatch_core.spice
.include search_energy_stimulus.spice

.param vdd=1.8
.param period=8n

* one supply for each energy group, and one for the bench's own buffers
Vsl vsl 0 {vdd}
Vcell vcell 0 {vdd}
Vsense vsense 0 {vdd}
Vreference vreference 0 {vdd}
Vclock vclock 0 {vdd}
Vlatch vlatch 0 {vdd}
Vbench vbench 0 {vdd}

* clock, high first (reset phase)
Vclk clk_source 0 PULSE({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
Xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* key and search enable through kit buffers
Xse se_source 0 0 vbench vbench se sky130_fd_sc_hd__buf_2
Xk0 k0_source 0 0 vbench vbench k0 sky130_fd_sc_hd__buf_2
Xk1 k1_source 0 0 vbench vbench k1 sky130_fd_sc_hd__buf_2
Xk2 k2_source 0 0 vbench vbench k2 sky130_fd_sc_hd__buf_2
Xk3 k3_source 0 0 vbench vbench k3 sky130_fd_sc_hd__buf_2
Xk4 k4_source 0 0 vbench vbench k4 sky130_fd_sc_hd__buf_2
Xk5 k5_source 0 0 vbench vbench k5 sky130_fd_sc_hd__buf_2
Xk6 k6_source 0 0 vbench vbench k6 sky130_fd_sc_hd__buf_2
Xk7 k7_source 0 0 vbench vbench k7 sky130_fd_sc_hd__buf_2
Xk8 k8_source 0 0 vbench vbench k8 sky130_fd_sc_hd__buf_2
Xk9 k9_source 0 0 vbench vbench k9 sky130_fd_sc_hd__buf_2
Xk10 k10_source 0 0 vbench vbench k10 sky130_fd_sc_hd__buf_2
Xk11 k11_source 0 0 vbench vbench k11 sky130_fd_sc_hd__buf_2
Xk12 k12_source 0 0 vbench vbench k12 sky130_fd_sc_hd__buf_2
Xk13 k13_source 0 0 vbench vbench k13 sky130_fd_sc_hd__buf_2
Xk14 k14_source 0 0 vbench vbench k14 sky130_fd_sc_hd__buf_2
Xk15 k15_source 0 0 vbench vbench k15 sky130_fd_sc_hd__buf_2

* writes and reads stay off
Xcore clk 0 0 se 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ matchb0 matchb1 matchb2 matchb3 matchb4 matchb5 matchb6 matchb7 matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15
+ vsl vcell vsense vreference vclock vlatch 0 keamatch_core_groups

* outputs drive kit buffer inputs
Xlq0 q0 0 0 vbench vbench nq0 sky130_fd_sc_hd__buf_1
Xlq1 q1 0 0 vbench vbench nq1 sky130_fd_sc_hd__buf_1
Xlq2 q2 0 0 vbench vbench nq2 sky130_fd_sc_hd__buf_1
Xlq3 q3 0 0 vbench vbench nq3 sky130_fd_sc_hd__buf_1
Xlq4 q4 0 0 vbench vbench nq4 sky130_fd_sc_hd__buf_1
Xlq5 q5 0 0 vbench vbench nq5 sky130_fd_sc_hd__buf_1
Xlq6 q6 0 0 vbench vbench nq6 sky130_fd_sc_hd__buf_1
Xlq7 q7 0 0 vbench vbench nq7 sky130_fd_sc_hd__buf_1
Xlq8 q8 0 0 vbench vbench nq8 sky130_fd_sc_hd__buf_1
Xlq9 q9 0 0 vbench vbench nq9 sky130_fd_sc_hd__buf_1
Xlq10 q10 0 0 vbench vbench nq10 sky130_fd_sc_hd__buf_1
Xlq11 q11 0 0 vbench vbench nq11 sky130_fd_sc_hd__buf_1
Xlq12 q12 0 0 vbench vbench nq12 sky130_fd_sc_hd__buf_1
Xlq13 q13 0 0 vbench vbench nq13 sky130_fd_sc_hd__buf_1
Xlq14 q14 0 0 vbench vbench nq14 sky130_fd_sc_hd__buf_1
Xlq15 q15 0 0 vbench vbench nq15 sky130_fd_sc_hd__buf_1
Xlm0 match0 0 0 vbench vbench nm0 sky130_fd_sc_hd__buf_1
Xlm1 match1 0 0 vbench vbench nm1 sky130_fd_sc_hd__buf_1
Xlm2 match2 0 0 vbench vbench nm2 sky130_fd_sc_hd__buf_1
Xlm3 match3 0 0 vbench vbench nm3 sky130_fd_sc_hd__buf_1
Xlm4 match4 0 0 vbench vbench nm4 sky130_fd_sc_hd__buf_1
Xlm5 match5 0 0 vbench vbench nm5 sky130_fd_sc_hd__buf_1
Xlm6 match6 0 0 vbench vbench nm6 sky130_fd_sc_hd__buf_1
Xlm7 match7 0 0 vbench vbench nm7 sky130_fd_sc_hd__buf_1
Xlm8 match8 0 0 vbench vbench nm8 sky130_fd_sc_hd__buf_1
Xlm9 match9 0 0 vbench vbench nm9 sky130_fd_sc_hd__buf_1
Xlm10 match10 0 0 vbench vbench nm10 sky130_fd_sc_hd__buf_1
Xlm11 match11 0 0 vbench vbench nm11 sky130_fd_sc_hd__buf_1
Xlm12 match12 0 0 vbench vbench nm12 sky130_fd_sc_hd__buf_1
Xlm13 match13 0 0 vbench vbench nm13 sky130_fd_sc_hd__buf_1
Xlm14 match14 0 0 vbench vbench nm14 sky130_fd_sc_hd__buf_1
Xlm15 match15 0 0 vbench vbench nm15 sky130_fd_sc_hd__buf_1
Xlb0 matchb0 0 0 vbench vbench nb0 sky130_fd_sc_hd__buf_1
Xlb1 matchb1 0 0 vbench vbench nb1 sky130_fd_sc_hd__buf_1
Xlb2 matchb2 0 0 vbench vbench nb2 sky130_fd_sc_hd__buf_1
Xlb3 matchb3 0 0 vbench vbench nb3 sky130_fd_sc_hd__buf_1
Xlb4 matchb4 0 0 vbench vbench nb4 sky130_fd_sc_hd__buf_1
Xlb5 matchb5 0 0 vbench vbench nb5 sky130_fd_sc_hd__buf_1
Xlb6 matchb6 0 0 vbench vbench nb6 sky130_fd_sc_hd__buf_1
Xlb7 matchb7 0 0 vbench vbench nb7 sky130_fd_sc_hd__buf_1
Xlb8 matchb8 0 0 vbench vbench nb8 sky130_fd_sc_hd__buf_1
Xlb9 matchb9 0 0 vbench vbench nb9 sky130_fd_sc_hd__buf_1
Xlb10 matchb10 0 0 vbench vbench nb10 sky130_fd_sc_hd__buf_1
Xlb11 matchb11 0 0 vbench vbench nb11 sky130_fd_sc_hd__buf_1
Xlb12 matchb12 0 0 vbench vbench nb12 sky130_fd_sc_hd__buf_1
Xlb13 matchb13 0 0 vbench vbench nb13 sky130_fd_sc_hd__buf_1
Xlb14 matchb14 0 0 vbench vbench nb14 sky130_fd_sc_hd__buf_1
Xlb15 matchb15 0 0 vbench vbench nb15 sky130_fd_sc_hd__buf_1

.save i(vsl) i(vcell) i(vsense) i(vreference) i(vclock) i(vlatch) v(clk) v(se) v(xcore.search0) v(xcore.search15) v(match0) v(matchb0)
* make tolerance BENCH=search_energy at tt against reltol 1e-4 without bypass: reltol 1e-3 with bypass moved
* CLK-to-SEARCH by 3.6% and the idle energy by 1.1%, 3e-4 with bypass CLK-to-SEARCH by 1.0% and the reference group
* by 1.1%, and 1e-4 with bypass the reference group by 1.3% for 4% less CPU, so the bench runs at the reference
.param relative_tolerance=1e-4 device_bypass=0
.option klu method=gear reltol={relative_tolerance} bypass={device_bypass}
.tran 20p {last_search} 0 100p

* charge of each group over the searches, in fJ per bit per search
.meas tran sl_charge integ i(vsl) from={first_search} to={last_search}
.meas tran cell_charge integ i(vcell) from={first_search} to={last_search}
.meas tran sense_charge integ i(vsense) from={first_search} to={last_search}
.meas tran reference_charge integ i(vreference) from={first_search} to={last_search}
.meas tran clock_charge integ i(vclock) from={first_search} to={last_search}
.meas tran latch_charge integ i(vlatch) from={first_search} to={last_search}
.meas tran sl_fj_per_bit param='-sl_charge*vdd*1e15/(256*searches)'
.meas tran cells_fj_per_bit param='-cell_charge*vdd*1e15/(256*searches)'
.meas tran charger_fj_per_bit param='charger_charge*vdd*1e15/(256*searches)'
.meas tran sense_fj_per_bit param='-(sense_charge+charger_charge)*vdd*1e15/(256*searches)'
.meas tran reference_fj_per_bit param='-reference_charge*vdd*1e15/(256*searches)'
.meas tran clock_fj_per_bit param='-clock_charge*vdd*1e15/(256*searches)'
.meas tran latch_fj_per_bit param='-latch_charge*vdd*1e15/(256*searches)'
.meas tran energy_fj_per_bit param='sl_fj_per_bit+cells_fj_per_bit+charger_fj_per_bit+sense_fj_per_bit+reference_fj_per_bit+clock_fj_per_bit+latch_fj_per_bit'

* the last cycle with no search, every group
.meas tran sl_idle integ i(vsl) from={idle_start} to={first_search}
.meas tran cell_idle integ i(vcell) from={idle_start} to={first_search}
.meas tran sense_idle integ i(vsense) from={idle_start} to={first_search}
.meas tran reference_idle integ i(vreference) from={idle_start} to={first_search}
.meas tran clock_idle integ i(vclock) from={idle_start} to={first_search}
.meas tran latch_idle integ i(vlatch) from={idle_start} to={first_search}
.meas tran idle_fj_per_cycle param='-(sl_idle+cell_idle+sense_idle+reference_idle+clock_idle+latch_idle)*vdd*1e15'

* clk fall at the core to search at the first and last row, first search
.meas tran t_search_first trig v(clk) val={vdd/2} fall=3 targ v(xcore.search0) val={vdd/2} rise=1
.meas tran t_search_last trig v(clk) val={vdd/2} fall=3 targ v(xcore.search15) val={vdd/2} rise=1
.meas tran clk_to_search_ns param='1e9*max(t_search_first,t_search_last)'

* the transient's cost, for the tolerance comparison and the CPU table
.control
run
rusage trantime traniter tranpoints
* quit ends the run here; in batch mode ngspice would otherwise run the .tran line a second time for the .meas lines
quit
.endc
.end
