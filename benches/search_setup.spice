.include ../spice/word_row.spice
.include ../spice/charge_reference.spice
.include ../spice/sl_driver.spice
.include ../spice/row_load.spice
.include ../spice/out_latch.spice

.param vdd=1.8
.param reset=4n evaluate=5n cycle={reset+evaluate} edge=100p

* idle_ns delays every search after the first key change, so the first search's key leads it by reset + idle
.param idle_ns=0
.param idle={idle_ns*1e-9}
.csparam stop_time={4*cycle+idle+0.5n}

* gear integration keeps the supply currents free of trapezoidal ringing
.option method=gear klu

* supplies, the sense amplifier on its own source
Vrow vrow 0 {vdd}
Vsa vsa 0 {vdd}
Vbuf vbuf 0 {vdd}

* search rises at the end of each reset phase
Vsearch search_in 0 PULSE(0 {vdd} {reset+idle} {edge} {edge} {evaluate-edge} {cycle})
Xsearch search_in 0 0 vbuf vbuf search sky130_fd_sc_hd__buf_4
Xsearchload search_in 0 0 vbuf vbuf search_load sky130_fd_sc_hd__buf_4

* the keys k0_in to k15_in come from the including deck's key file, each through a kit buffer
Xkey0 k0_in 0 0 vbuf vbuf k0 sky130_fd_sc_hd__buf_2
Xkey1 k1_in 0 0 vbuf vbuf k1 sky130_fd_sc_hd__buf_2
Xkey2 k2_in 0 0 vbuf vbuf k2 sky130_fd_sc_hd__buf_2
Xkey3 k3_in 0 0 vbuf vbuf k3 sky130_fd_sc_hd__buf_2
Xkey4 k4_in 0 0 vbuf vbuf k4 sky130_fd_sc_hd__buf_2
Xkey5 k5_in 0 0 vbuf vbuf k5 sky130_fd_sc_hd__buf_2
Xkey6 k6_in 0 0 vbuf vbuf k6 sky130_fd_sc_hd__buf_2
Xkey7 k7_in 0 0 vbuf vbuf k7 sky130_fd_sc_hd__buf_2
Xkey8 k8_in 0 0 vbuf vbuf k8 sky130_fd_sc_hd__buf_2
Xkey9 k9_in 0 0 vbuf vbuf k9 sky130_fd_sc_hd__buf_2
Xkey10 k10_in 0 0 vbuf vbuf k10 sky130_fd_sc_hd__buf_2
Xkey11 k11_in 0 0 vbuf vbuf k11 sky130_fd_sc_hd__buf_2
Xkey12 k12_in 0 0 vbuf vbuf k12 sky130_fd_sc_hd__buf_2
Xkey13 k13_in 0 0 vbuf vbuf k13 sky130_fd_sc_hd__buf_2
Xkey14 k14_in 0 0 vbuf vbuf k14 sky130_fd_sc_hd__buf_2
Xkey15 k15_in 0 0 vbuf vbuf k15 sky130_fd_sc_hd__buf_2

* search line drivers and the search lines' share of the other fifteen rows
Xdriver0 k0 sl0 slb0 vrow 0 sl_driver
Xdriver1 k1 sl1 slb1 vrow 0 sl_driver
Xdriver2 k2 sl2 slb2 vrow 0 sl_driver
Xdriver3 k3 sl3 slb3 vrow 0 sl_driver
Xdriver4 k4 sl4 slb4 vrow 0 sl_driver
Xdriver5 k5 sl5 slb5 vrow 0 sl_driver
Xdriver6 k6 sl6 slb6 vrow 0 sl_driver
Xdriver7 k7 sl7 slb7 vrow 0 sl_driver
Xdriver8 k8 sl8 slb8 vrow 0 sl_driver
Xdriver9 k9 sl9 slb9 vrow 0 sl_driver
Xdriver10 k10 sl10 slb10 vrow 0 sl_driver
Xdriver11 k11 sl11 slb11 vrow 0 sl_driver
Xdriver12 k12 sl12 slb12 vrow 0 sl_driver
Xdriver13 k13 sl13 slb13 vrow 0 sl_driver
Xdriver14 k14 sl14 slb14 vrow 0 sl_driver
Xdriver15 k15 sl15 slb15 vrow 0 sl_driver
Xload sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vrow 0 row_load

* row under test, word and read lines idle, bit lines held high
Xword 0 0 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow search bias vmiss match matchb vsa vrow 0 word_row

* one reference for the sixteen rows, 74 um of wire on each of its nodes
Xreference bias vmiss vrow 0 charge_reference
Cbias bias 0 14.8f
Cvmiss vmiss 0 14.8f

* sense amplifiers of the other fifteen rows, one of them a match row
Xsense1 search_load bias vmiss match1 matchb1 vrow vrow 0 sense_load
Xsense2 search_load bias vmiss match2 matchb2 vrow vrow 0 sense_load
Xsense3 search_load bias vmiss match3 matchb3 vrow vrow 0 sense_load
Xsense4 search_load bias vmiss match4 matchb4 vrow vrow 0 sense_load
Xsense5 search_load bias vmiss match5 matchb5 vrow vrow 0 sense_load
Xsense6 search_load bias vmiss match6 matchb6 vrow vrow 0 sense_load
Xsense7 search_load bias vmiss match7 matchb7 vrow vrow 0 sense_load
Xsense8 search_load bias vmiss match8 matchb8 vrow vrow 0 sense_load
Xsense9 search_load bias vmiss match9 matchb9 vrow vrow 0 sense_load
Xsense10 search_load bias vmiss match10 matchb10 vrow vrow 0 sense_load
Xsense11 search_load bias vmiss match11 matchb11 vrow vrow 0 sense_load
Xsense12 search_load bias vmiss match12 matchb12 vrow vrow 0 sense_load
Xsense13 search_load bias vmiss match13 matchb13 vrow vrow 0 sense_load
Xsense14 search_load bias vmiss match14 matchb14 vrow vrow 0 sense_load
Xsense15 search_load bias vmiss match15 matchb15 0 vrow 0 sense_load

* outputs load the output latches, transparent
Xlatchm match 0 match_q vrow 0 out_latch
Xlatchmb matchb 0 matchb_q vrow 0 out_latch

* stored word b4d2, written by holding the low storage node of each cell to ground through the operating
* point and letting go in the first 0.1 ns; .ic can't serve both rows, because the extracted row names the
* node xbit0_q and the schematic one xbit0.q, and ngspice stops on an .ic node that does not exist.
* Each node is held in both spellings, and the one the netlist lacks is a node of its own.
Vinit init 0 PWL(0 1 50p 1 100p 0)
.model init_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13
Sinit0s xword.xrow.xbit0.q 0 init 0 init_switch
Sinit0e xword.xrow.xbit0_q 0 init 0 init_switch
Sinit1s xword.xrow.xbit1.qb 0 init 0 init_switch
Sinit1e xword.xrow.xbit1_qb 0 init 0 init_switch
Sinit2s xword.xrow.xbit2.q 0 init 0 init_switch
Sinit2e xword.xrow.xbit2_q 0 init 0 init_switch
Sinit3s xword.xrow.xbit3.q 0 init 0 init_switch
Sinit3e xword.xrow.xbit3_q 0 init 0 init_switch
Sinit4s xword.xrow.xbit4.qb 0 init 0 init_switch
Sinit4e xword.xrow.xbit4_qb 0 init 0 init_switch
Sinit5s xword.xrow.xbit5.q 0 init 0 init_switch
Sinit5e xword.xrow.xbit5_q 0 init 0 init_switch
Sinit6s xword.xrow.xbit6.qb 0 init 0 init_switch
Sinit6e xword.xrow.xbit6_qb 0 init 0 init_switch
Sinit7s xword.xrow.xbit7.qb 0 init 0 init_switch
Sinit7e xword.xrow.xbit7_qb 0 init 0 init_switch
Sinit8s xword.xrow.xbit8.q 0 init 0 init_switch
Sinit8e xword.xrow.xbit8_q 0 init 0 init_switch
Sinit9s xword.xrow.xbit9.q 0 init 0 init_switch
Sinit9e xword.xrow.xbit9_q 0 init 0 init_switch
Sinit10s xword.xrow.xbit10.qb 0 init 0 init_switch
Sinit10e xword.xrow.xbit10_qb 0 init 0 init_switch
Sinit11s xword.xrow.xbit11.q 0 init 0 init_switch
Sinit11e xword.xrow.xbit11_q 0 init 0 init_switch
Sinit12s xword.xrow.xbit12.qb 0 init 0 init_switch
Sinit12e xword.xrow.xbit12_qb 0 init 0 init_switch
Sinit13s xword.xrow.xbit13.qb 0 init 0 init_switch
Sinit13e xword.xrow.xbit13_qb 0 init 0 init_switch
Sinit14s xword.xrow.xbit14.q 0 init 0 init_switch
Sinit14e xword.xrow.xbit14_q 0 init 0 init_switch
Sinit15s xword.xrow.xbit15.qb 0 init 0 init_switch
Sinit15e xword.xrow.xbit15_qb 0 init 0 init_switch
