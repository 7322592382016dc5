cam_row alone: a one-bit mismatch after idle, all-match, and one-bit mismatch in the first and last bit
.include ../../spice/cam_row.spice
.include ../../spice/charge_reference.spice
.include ../../spice/sl_driver.spice
.include ../../spice/out_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param reset=4n evaluate=5n cycle={reset+evaluate} edge=100p
.csparam stop_time={4*cycle+0.5n}
.option method=gear klu

Vrow vrow 0 {vdd}
Vsa vsa 0 {vdd}
Vbuf vbuf 0 {vdd}

* search through a kit buffer, as the core's row driver gives it
Vsearch search_in 0 PULSE(0 {vdd} {reset} {edge} {edge} {evaluate-edge} {cycle})
Xsearch search_in 0 0 vbuf vbuf search sky130_fd_sc_hd__buf_4

* stored word b4d2, keys 34d2 b4d2 b4d3 34d2 from the start of each reset phase
* the key before the first search is the stored word, so the first search is a one-bit mismatch after idle
Vk0 k0_in 0 PWL(0 0 {2*cycle} 0 {2*cycle+edge} {vdd} {3*cycle} {vdd} {3*cycle+edge} 0)
Vk15 k15_in 0 PWL(0 {vdd} {edge} 0 {cycle} 0 {cycle+edge} {vdd} {3*cycle} {vdd} {3*cycle+edge} 0)
Vkey_one key_one 0 {vdd}
Vkey_zero key_zero 0 0

* each key bit through a kit buffer into the search-line driver
Xkey0 k0_in 0 0 vbuf vbuf k0 sky130_fd_sc_hd__buf_2
Xkey1 key_one 0 0 vbuf vbuf k1 sky130_fd_sc_hd__buf_2
Xkey2 key_zero 0 0 vbuf vbuf k2 sky130_fd_sc_hd__buf_2
Xkey3 key_zero 0 0 vbuf vbuf k3 sky130_fd_sc_hd__buf_2
Xkey4 key_one 0 0 vbuf vbuf k4 sky130_fd_sc_hd__buf_2
Xkey5 key_zero 0 0 vbuf vbuf k5 sky130_fd_sc_hd__buf_2
Xkey6 key_one 0 0 vbuf vbuf k6 sky130_fd_sc_hd__buf_2
Xkey7 key_one 0 0 vbuf vbuf k7 sky130_fd_sc_hd__buf_2
Xkey8 key_zero 0 0 vbuf vbuf k8 sky130_fd_sc_hd__buf_2
Xkey9 key_zero 0 0 vbuf vbuf k9 sky130_fd_sc_hd__buf_2
Xkey10 key_one 0 0 vbuf vbuf k10 sky130_fd_sc_hd__buf_2
Xkey11 key_zero 0 0 vbuf vbuf k11 sky130_fd_sc_hd__buf_2
Xkey12 key_one 0 0 vbuf vbuf k12 sky130_fd_sc_hd__buf_2
Xkey13 key_one 0 0 vbuf vbuf k13 sky130_fd_sc_hd__buf_2
Xkey14 key_zero 0 0 vbuf vbuf k14 sky130_fd_sc_hd__buf_2
Xkey15 k15_in 0 0 vbuf vbuf k15 sky130_fd_sc_hd__buf_2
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

* row alone, word and read lines idle, bit lines held high
Xrow 0 0 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow search bias vmiss match matchb ml sml vsa vrow 0 cam_row
Xreference bias vmiss vrow 0 charge_reference

* each rail into its output latch, whose clock closes 0.2 ns before search falls, as in the core
Vlatch latch_clk_in 0 PULSE({vdd} 0 {reset} {edge} {edge} {evaluate-edge-0.2n} {cycle})
Xlatchclock latch_clk_in 0 0 vbuf vbuf latch_clk sky130_fd_sc_hd__buf_2
Xmlatch match latch_clk match_q vrow 0 out_latch
Xmblatch matchb latch_clk matchb_q vrow 0 out_latch

.ic v(xmlatch.x)={vdd} v(xmblatch.x)={vdd}
.ic v(xrow.xbit0_q)=0 v(xrow.xbit0_qb)={vdd} v(xrow.xbit1_q)={vdd} v(xrow.xbit1_qb)=0 v(xrow.xbit2_q)=0 v(xrow.xbit2_qb)={vdd} v(xrow.xbit3_q)=0 v(xrow.xbit3_qb)={vdd}
.ic v(xrow.xbit4_q)={vdd} v(xrow.xbit4_qb)=0 v(xrow.xbit5_q)=0 v(xrow.xbit5_qb)={vdd} v(xrow.xbit6_q)={vdd} v(xrow.xbit6_qb)=0 v(xrow.xbit7_q)={vdd} v(xrow.xbit7_qb)=0
.ic v(xrow.xbit8_q)=0 v(xrow.xbit8_qb)={vdd} v(xrow.xbit9_q)=0 v(xrow.xbit9_qb)={vdd} v(xrow.xbit10_q)={vdd} v(xrow.xbit10_qb)=0 v(xrow.xbit11_q)=0 v(xrow.xbit11_qb)={vdd}
.ic v(xrow.xbit12_q)={vdd} v(xrow.xbit12_qb)=0 v(xrow.xbit13_q)={vdd} v(xrow.xbit13_qb)=0 v(xrow.xbit14_q)=0 v(xrow.xbit14_qb)={vdd} v(xrow.xbit15_q)={vdd} v(xrow.xbit15_qb)=0

.save v(search) v(match) v(matchb) v(vrow) i(vsa)

.control
tran 10p $&stop_time 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=7
let search = v(search)
let match = v(match)
let matchb = v(matchb)
let vdd = v(vrow)
let isa = -i(vsa)
wrdata search.txt search match matchb vdd isa
.endc

.end
