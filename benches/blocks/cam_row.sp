cam_row alone: a one-bit mismatch after idle, all-match, and one-bit mismatch in the first and last bit
.include ../../spice/cam_row.spice
.include ../../spice/charge_reference.spice

.param vdd=1.8
.param reset=4n evaluate=5n cycle={reset+evaluate} edge=100p
.csparam stop_time={4*cycle+0.5n}
.option method=gear klu

Vrow vrow 0 {vdd}
Vsa vsa 0 {vdd}
Vsearch search 0 PULSE(0 {vdd} {reset} {edge} {edge} {evaluate-edge} {cycle})

* stored word b4d2, keys 34d2 b4d2 b4d3 34d2 from the start of each reset phase
* the key before the first search is the stored word, so the first search is a one-bit mismatch after idle
.func sl(k) {k*vdd}
.func slb(k) {(1-k)*vdd}
Vsl0 sl0 0 PWL(0 0 {2*cycle} 0 {2*cycle+edge} {vdd} {3*cycle} {vdd} {3*cycle+edge} 0)
Vslb0 slb0 0 PWL(0 {vdd} {2*cycle} {vdd} {2*cycle+edge} 0 {3*cycle} 0 {3*cycle+edge} {vdd})
Vsl1 sl1 0 {sl(1)}
Vslb1 slb1 0 {slb(1)}
Vsl2 sl2 0 {sl(0)}
Vslb2 slb2 0 {slb(0)}
Vsl3 sl3 0 {sl(0)}
Vslb3 slb3 0 {slb(0)}
Vsl4 sl4 0 {sl(1)}
Vslb4 slb4 0 {slb(1)}
Vsl5 sl5 0 {sl(0)}
Vslb5 slb5 0 {slb(0)}
Vsl6 sl6 0 {sl(1)}
Vslb6 slb6 0 {slb(1)}
Vsl7 sl7 0 {sl(1)}
Vslb7 slb7 0 {slb(1)}
Vsl8 sl8 0 {sl(0)}
Vslb8 slb8 0 {slb(0)}
Vsl9 sl9 0 {sl(0)}
Vslb9 slb9 0 {slb(0)}
Vsl10 sl10 0 {sl(1)}
Vslb10 slb10 0 {slb(1)}
Vsl11 sl11 0 {sl(0)}
Vslb11 slb11 0 {slb(0)}
Vsl12 sl12 0 {sl(1)}
Vslb12 slb12 0 {slb(1)}
Vsl13 sl13 0 {sl(1)}
Vslb13 slb13 0 {slb(1)}
Vsl14 sl14 0 {sl(0)}
Vslb14 slb14 0 {slb(0)}
Vsl15 sl15 0 PWL(0 {vdd} {edge} 0 {cycle} 0 {cycle+edge} {vdd} {3*cycle} {vdd} {3*cycle+edge} 0)
Vslb15 slb15 0 PWL(0 0 {edge} {vdd} {cycle} {vdd} {cycle+edge} 0 {3*cycle} 0 {3*cycle+edge} {vdd})

* row alone, word and read lines idle, bit lines held high
Xrow 0 0 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow vrow search bias vhit vmiss match matchb ml sml vsa vrow 0 cam_row
Xreference bias vhit vmiss vrow 0 charge_reference

* each rail into one output latch's input
Cmatch match 0 2f
Cmatchb matchb 0 2f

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
