out_latch block bench: one latch on the shared clock driver with the other 47 latches and the clock wire
.include ../../spice/out_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* shared latch clock driver as written by make_core.py, with 37 fF of wire over 184 um
.subckt latch_clock CLK LATCH_CLK VDD VSS
Xm1p clk_first CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm1n clk_first CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm2p LATCH_CLK clk_first VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xm2n LATCH_CLK clk_first VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwire LATCH_CLK VSS 37f
.ends latch_clock

Vvdd vdd 0 {vdd}
Vclock vclock 0 {vdd}
Vlatch vlatch 0 {vdd}
Vothers vothers 0 {vdd}

* clk low 0-4, 8-12 and 16-20 ns; d edges 150 ps after clk rise stand for the earliest reset
Vclk clkin 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
Vdata din 0 pwl(0 0 1n 0 1.1n {vdd} 4.15n {vdd} 4.25n 0 10n 0 10.1n {vdd} 10.5n {vdd} 10.6n 0)
Xbuf_clk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Xbuf_d din 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

Xclock clk latch_clk vclock 0 latch_clock
Xdut d latch_clk q vlatch 0 out_latch

* the other latches, half of them holding a one
Xlow0 0 latch_clk ql0 vothers 0 out_latch
Xlow1 0 latch_clk ql1 vothers 0 out_latch
Xlow2 0 latch_clk ql2 vothers 0 out_latch
Xlow3 0 latch_clk ql3 vothers 0 out_latch
Xlow4 0 latch_clk ql4 vothers 0 out_latch
Xlow5 0 latch_clk ql5 vothers 0 out_latch
Xlow6 0 latch_clk ql6 vothers 0 out_latch
Xlow7 0 latch_clk ql7 vothers 0 out_latch
Xlow8 0 latch_clk ql8 vothers 0 out_latch
Xlow9 0 latch_clk ql9 vothers 0 out_latch
Xlow10 0 latch_clk ql10 vothers 0 out_latch
Xlow11 0 latch_clk ql11 vothers 0 out_latch
Xlow12 0 latch_clk ql12 vothers 0 out_latch
Xlow13 0 latch_clk ql13 vothers 0 out_latch
Xlow14 0 latch_clk ql14 vothers 0 out_latch
Xlow15 0 latch_clk ql15 vothers 0 out_latch
Xlow16 0 latch_clk ql16 vothers 0 out_latch
Xlow17 0 latch_clk ql17 vothers 0 out_latch
Xlow18 0 latch_clk ql18 vothers 0 out_latch
Xlow19 0 latch_clk ql19 vothers 0 out_latch
Xlow20 0 latch_clk ql20 vothers 0 out_latch
Xlow21 0 latch_clk ql21 vothers 0 out_latch
Xlow22 0 latch_clk ql22 vothers 0 out_latch
Xhigh0 vothers latch_clk qh0 vothers 0 out_latch
Xhigh1 vothers latch_clk qh1 vothers 0 out_latch
Xhigh2 vothers latch_clk qh2 vothers 0 out_latch
Xhigh3 vothers latch_clk qh3 vothers 0 out_latch
Xhigh4 vothers latch_clk qh4 vothers 0 out_latch
Xhigh5 vothers latch_clk qh5 vothers 0 out_latch
Xhigh6 vothers latch_clk qh6 vothers 0 out_latch
Xhigh7 vothers latch_clk qh7 vothers 0 out_latch
Xhigh8 vothers latch_clk qh8 vothers 0 out_latch
Xhigh9 vothers latch_clk qh9 vothers 0 out_latch
Xhigh10 vothers latch_clk qh10 vothers 0 out_latch
Xhigh11 vothers latch_clk qh11 vothers 0 out_latch
Xhigh12 vothers latch_clk qh12 vothers 0 out_latch
Xhigh13 vothers latch_clk qh13 vothers 0 out_latch
Xhigh14 vothers latch_clk qh14 vothers 0 out_latch
Xhigh15 vothers latch_clk qh15 vothers 0 out_latch
Xhigh16 vothers latch_clk qh16 vothers 0 out_latch
Xhigh17 vothers latch_clk qh17 vothers 0 out_latch
Xhigh18 vothers latch_clk qh18 vothers 0 out_latch
Xhigh19 vothers latch_clk qh19 vothers 0 out_latch
Xhigh20 vothers latch_clk qh20 vothers 0 out_latch
Xhigh21 vothers latch_clk qh21 vothers 0 out_latch
Xhigh22 vothers latch_clk qh22 vothers 0 out_latch
Xhigh23 vothers latch_clk qh23 vothers 0 out_latch

* next stage: a kit buffer input and 10 fF
Xnext q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
Cwire q 0 10f
Cnext qbuf 0 5f

.tran 5p 20n

* transparent delay, d to q, both edges; the rising one is the decision
.meas tran t_dq_rise trig v(d) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=2
.meas tran t_dq_fall trig v(d) val={vdd/2} fall=2 targ v(q) val={vdd/2} fall=2
.meas tran latch_d_to_q_ns param='1e9*max(t_dq_rise,t_dq_fall)'

* clk fall to q when a held one meets the reset low of d
.meas tran t_cq_fall trig v(clk) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran latch_clk_to_q_ns param='1e9*t_cq_fall'

* closing: clk rise to the shared clock within 0.3 V of its rail
.meas tran t_close trig v(clk) val={vdd/2} rise=1 targ v(latch_clk) val={vdd-0.3} rise=1
.meas tran latch_close_ns param='1e9*t_close'

* hold: a one through the high phase, with d returning to zero 150 ps after clk rise, and a zero after it
.meas tran q_hold1_min min v(q) from=4n to=8n
.meas tran q_hold0_max max v(q) from=12n to=16n
.meas tran latch_hold_bump_v param='max(vdd-q_hold1_min,q_hold0_max)'
.meas tran latch_hold_ok param='latch_hold_bump_v < 0.2*vdd ? 1 : 0'

* clock energy per cycle (driver, wire and 48 pass gates) as a capacitance, and per bit of a search
.meas tran q_clock integ i(Vclock) from=2n to=10n
.meas tran latch_clock_load_ff param='-q_clock/vdd*1e15'
.meas tran latch_clock_fj_per_bit param='-q_clock*vdd*1e15/256'

* one transparent pulse on d, as the deciding rail gives each search
.meas tran q_pulse integ i(Vlatch) from=9.5n to=11.5n
.meas tran latch_pulse_fj param='-q_pulse*vdd*1e15'

.end
