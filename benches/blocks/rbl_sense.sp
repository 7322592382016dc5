rbl_sense block bench: read a 1 then a 0 through one of 16 read stacks
.include ../../spice/rbl_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* one cell read port: word-line device on the bit line, storage device to ground
.subckt read_stack RBL RWL STORED VSS
Xread_wl RBL RWL mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
Xread_q mid STORED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
Cwire RBL VSS 1.6f
.ends read_stack

* next stage: an output latch input and its wire
.subckt latch_input D VDD VSS
Xset x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclear x D VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.0945 pd=0.93 ps=0.93
Cwire D VSS 5f
.ends latch_input

Vvdd vdd 0 {vdd}

* 8 ns cycle, clk high first; the read word line follows clk fall by a decoder delay
Vclk clkin 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd})
Vrwl rwlin 0 pwl(0 0 4.25n 0 4.35n {vdd} 8n {vdd} 8.1n 0 12.25n 0 12.35n {vdd} 16n {vdd} 16.1n 0)
Vstored qin 0 pwl(0 {vdd} 9n {vdd} 9.1n 0)
Xbuf_clk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xinv_pre clk 0 0 vdd vdd preb sky130_fd_sc_hd__inv_4
Xbuf_rwl rwlin 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
Xbuf_q qin 0 0 vdd vdd stored sky130_fd_sc_hd__buf_2
Cwire_rwl rwl 0 12f

Xdut rbl preb q vdd 0 rbl_sense
Xnext q vdd 0 latch_input

* selected cell, and 15 unselected cells storing 1 for the most leakage
Xcell0 rbl rwl stored 0 read_stack
Xcell1 rbl 0 vdd 0 read_stack
Xcell2 rbl 0 vdd 0 read_stack
Xcell3 rbl 0 vdd 0 read_stack
Xcell4 rbl 0 vdd 0 read_stack
Xcell5 rbl 0 vdd 0 read_stack
Xcell6 rbl 0 vdd 0 read_stack
Xcell7 rbl 0 vdd 0 read_stack
Xcell8 rbl 0 vdd 0 read_stack
Xcell9 rbl 0 vdd 0 read_stack
Xcell10 rbl 0 vdd 0 read_stack
Xcell11 rbl 0 vdd 0 read_stack
Xcell12 rbl 0 vdd 0 read_stack
Xcell13 rbl 0 vdd 0 read_stack
Xcell14 rbl 0 vdd 0 read_stack
Xcell15 rbl 0 vdd 0 read_stack

.tran 5p 18n

* read of a 1: clk fall to q rising through vdd/2
.meas tran t_read1 trig v(clk) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1
.meas tran q_read_ns param='1e9*t_read1'

* precharge after that read: clk rise to rbl within 50 mV of vdd
.meas tran t_pre trig v(clk) val={vdd/2} rise=1 targ v(rbl) val={vdd-0.05} rise=1
.meas tran rbl_precharge_ns param='1e9*t_pre'

* read of a 0: rbl droop and the highest level on q over the evaluate phase
.meas tran rbl_min_read0 min v(rbl) from=12n to=16n
.meas tran rbl_droop_v param='vdd-rbl_min_read0'
.meas tran q_read0_max_v max v(q) from=12n to=16n

.end
