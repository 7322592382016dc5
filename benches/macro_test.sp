keamatch macro test with the test sequencer in d_cosim

.param period_ns=8
.param cycles=186
.param period={period_ns*1e-9}

.include ../spice/keamatch_core.spice

vdd vdd 0 {vdd}

* clock and reset sources
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vrst rst_src 0 pwl(0 0 {2.75*period} 0 {2.75*period+100p} {vdd})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* sequencer clock tree, about 0.3 ns at tt
xtree0 clk 0 0 vdd vdd tree0 sky130_fd_sc_hd__clkbuf_1
xtree1 tree0 0 0 vdd vdd tree1 sky130_fd_sc_hd__clkbuf_1
xtree2 tree1 0 0 vdd vdd tree2 sky130_fd_sc_hd__clkbuf_1
xtree3 tree2 0 0 vdd vdd tree3 sky130_fd_sc_hd__clkbuf_1
xtree4 tree3 0 0 vdd vdd tree4 sky130_fd_sc_hd__clkbuf_1
xtree5 tree4 0 0 vdd vdd clk_seq sky130_fd_sc_hd__clkbuf_2

xcore clk we re se a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 k0 k1 k2 k3
+ k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15 matchb0 matchb1 matchb2 matchb3
+ matchb4 matchb5 matchb6 matchb7 matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15
+ vdd 0 keamatch_core

* power-up state: every cell holds 0. A cell that starts at its balance point settles
* differently whenever the numerics change and costs Newton iterations on every step.
* Only q is set: ngspice clears the matrix row of each .ic node in every iteration of the
* operating point by walking its node list, and 512 such nodes took the operating point from
* about 105 to about 500 CPU-s; qb follows q through the cell's inverter.
* Row 0 is the drawn row, extracted (net names xbit0_q); rows 1 to 15 are schematic (xbit0.q).
.ic v(xcore.xrow0.xrow.xbit0_q)=0 v(xcore.xrow0.xrow.xbit1_q)=0 v(xcore.xrow0.xrow.xbit2_q)=0 v(xcore.xrow0.xrow.xbit3_q)=0
+ v(xcore.xrow0.xrow.xbit4_q)=0 v(xcore.xrow0.xrow.xbit5_q)=0 v(xcore.xrow0.xrow.xbit6_q)=0 v(xcore.xrow0.xrow.xbit7_q)=0
+ v(xcore.xrow0.xrow.xbit8_q)=0 v(xcore.xrow0.xrow.xbit9_q)=0 v(xcore.xrow0.xrow.xbit10_q)=0 v(xcore.xrow0.xrow.xbit11_q)=0
+ v(xcore.xrow0.xrow.xbit12_q)=0 v(xcore.xrow0.xrow.xbit13_q)=0 v(xcore.xrow0.xrow.xbit14_q)=0 v(xcore.xrow0.xrow.xbit15_q)=0
.ic v(xcore.xrow1.xrow.xbit0.q)=0 v(xcore.xrow1.xrow.xbit1.q)=0 v(xcore.xrow1.xrow.xbit2.q)=0 v(xcore.xrow1.xrow.xbit3.q)=0
+ v(xcore.xrow1.xrow.xbit4.q)=0 v(xcore.xrow1.xrow.xbit5.q)=0 v(xcore.xrow1.xrow.xbit6.q)=0 v(xcore.xrow1.xrow.xbit7.q)=0
+ v(xcore.xrow1.xrow.xbit8.q)=0 v(xcore.xrow1.xrow.xbit9.q)=0 v(xcore.xrow1.xrow.xbit10.q)=0 v(xcore.xrow1.xrow.xbit11.q)=0
+ v(xcore.xrow1.xrow.xbit12.q)=0 v(xcore.xrow1.xrow.xbit13.q)=0 v(xcore.xrow1.xrow.xbit14.q)=0 v(xcore.xrow1.xrow.xbit15.q)=0
.ic v(xcore.xrow2.xrow.xbit0.q)=0 v(xcore.xrow2.xrow.xbit1.q)=0 v(xcore.xrow2.xrow.xbit2.q)=0 v(xcore.xrow2.xrow.xbit3.q)=0
+ v(xcore.xrow2.xrow.xbit4.q)=0 v(xcore.xrow2.xrow.xbit5.q)=0 v(xcore.xrow2.xrow.xbit6.q)=0 v(xcore.xrow2.xrow.xbit7.q)=0
+ v(xcore.xrow2.xrow.xbit8.q)=0 v(xcore.xrow2.xrow.xbit9.q)=0 v(xcore.xrow2.xrow.xbit10.q)=0 v(xcore.xrow2.xrow.xbit11.q)=0
+ v(xcore.xrow2.xrow.xbit12.q)=0 v(xcore.xrow2.xrow.xbit13.q)=0 v(xcore.xrow2.xrow.xbit14.q)=0 v(xcore.xrow2.xrow.xbit15.q)=0
.ic v(xcore.xrow3.xrow.xbit0.q)=0 v(xcore.xrow3.xrow.xbit1.q)=0 v(xcore.xrow3.xrow.xbit2.q)=0 v(xcore.xrow3.xrow.xbit3.q)=0
+ v(xcore.xrow3.xrow.xbit4.q)=0 v(xcore.xrow3.xrow.xbit5.q)=0 v(xcore.xrow3.xrow.xbit6.q)=0 v(xcore.xrow3.xrow.xbit7.q)=0
+ v(xcore.xrow3.xrow.xbit8.q)=0 v(xcore.xrow3.xrow.xbit9.q)=0 v(xcore.xrow3.xrow.xbit10.q)=0 v(xcore.xrow3.xrow.xbit11.q)=0
+ v(xcore.xrow3.xrow.xbit12.q)=0 v(xcore.xrow3.xrow.xbit13.q)=0 v(xcore.xrow3.xrow.xbit14.q)=0 v(xcore.xrow3.xrow.xbit15.q)=0
.ic v(xcore.xrow4.xrow.xbit0.q)=0 v(xcore.xrow4.xrow.xbit1.q)=0 v(xcore.xrow4.xrow.xbit2.q)=0 v(xcore.xrow4.xrow.xbit3.q)=0
+ v(xcore.xrow4.xrow.xbit4.q)=0 v(xcore.xrow4.xrow.xbit5.q)=0 v(xcore.xrow4.xrow.xbit6.q)=0 v(xcore.xrow4.xrow.xbit7.q)=0
+ v(xcore.xrow4.xrow.xbit8.q)=0 v(xcore.xrow4.xrow.xbit9.q)=0 v(xcore.xrow4.xrow.xbit10.q)=0 v(xcore.xrow4.xrow.xbit11.q)=0
+ v(xcore.xrow4.xrow.xbit12.q)=0 v(xcore.xrow4.xrow.xbit13.q)=0 v(xcore.xrow4.xrow.xbit14.q)=0 v(xcore.xrow4.xrow.xbit15.q)=0
.ic v(xcore.xrow5.xrow.xbit0.q)=0 v(xcore.xrow5.xrow.xbit1.q)=0 v(xcore.xrow5.xrow.xbit2.q)=0 v(xcore.xrow5.xrow.xbit3.q)=0
+ v(xcore.xrow5.xrow.xbit4.q)=0 v(xcore.xrow5.xrow.xbit5.q)=0 v(xcore.xrow5.xrow.xbit6.q)=0 v(xcore.xrow5.xrow.xbit7.q)=0
+ v(xcore.xrow5.xrow.xbit8.q)=0 v(xcore.xrow5.xrow.xbit9.q)=0 v(xcore.xrow5.xrow.xbit10.q)=0 v(xcore.xrow5.xrow.xbit11.q)=0
+ v(xcore.xrow5.xrow.xbit12.q)=0 v(xcore.xrow5.xrow.xbit13.q)=0 v(xcore.xrow5.xrow.xbit14.q)=0 v(xcore.xrow5.xrow.xbit15.q)=0
.ic v(xcore.xrow6.xrow.xbit0.q)=0 v(xcore.xrow6.xrow.xbit1.q)=0 v(xcore.xrow6.xrow.xbit2.q)=0 v(xcore.xrow6.xrow.xbit3.q)=0
+ v(xcore.xrow6.xrow.xbit4.q)=0 v(xcore.xrow6.xrow.xbit5.q)=0 v(xcore.xrow6.xrow.xbit6.q)=0 v(xcore.xrow6.xrow.xbit7.q)=0
+ v(xcore.xrow6.xrow.xbit8.q)=0 v(xcore.xrow6.xrow.xbit9.q)=0 v(xcore.xrow6.xrow.xbit10.q)=0 v(xcore.xrow6.xrow.xbit11.q)=0
+ v(xcore.xrow6.xrow.xbit12.q)=0 v(xcore.xrow6.xrow.xbit13.q)=0 v(xcore.xrow6.xrow.xbit14.q)=0 v(xcore.xrow6.xrow.xbit15.q)=0
.ic v(xcore.xrow7.xrow.xbit0.q)=0 v(xcore.xrow7.xrow.xbit1.q)=0 v(xcore.xrow7.xrow.xbit2.q)=0 v(xcore.xrow7.xrow.xbit3.q)=0
+ v(xcore.xrow7.xrow.xbit4.q)=0 v(xcore.xrow7.xrow.xbit5.q)=0 v(xcore.xrow7.xrow.xbit6.q)=0 v(xcore.xrow7.xrow.xbit7.q)=0
+ v(xcore.xrow7.xrow.xbit8.q)=0 v(xcore.xrow7.xrow.xbit9.q)=0 v(xcore.xrow7.xrow.xbit10.q)=0 v(xcore.xrow7.xrow.xbit11.q)=0
+ v(xcore.xrow7.xrow.xbit12.q)=0 v(xcore.xrow7.xrow.xbit13.q)=0 v(xcore.xrow7.xrow.xbit14.q)=0 v(xcore.xrow7.xrow.xbit15.q)=0
.ic v(xcore.xrow8.xrow.xbit0.q)=0 v(xcore.xrow8.xrow.xbit1.q)=0 v(xcore.xrow8.xrow.xbit2.q)=0 v(xcore.xrow8.xrow.xbit3.q)=0
+ v(xcore.xrow8.xrow.xbit4.q)=0 v(xcore.xrow8.xrow.xbit5.q)=0 v(xcore.xrow8.xrow.xbit6.q)=0 v(xcore.xrow8.xrow.xbit7.q)=0
+ v(xcore.xrow8.xrow.xbit8.q)=0 v(xcore.xrow8.xrow.xbit9.q)=0 v(xcore.xrow8.xrow.xbit10.q)=0 v(xcore.xrow8.xrow.xbit11.q)=0
+ v(xcore.xrow8.xrow.xbit12.q)=0 v(xcore.xrow8.xrow.xbit13.q)=0 v(xcore.xrow8.xrow.xbit14.q)=0 v(xcore.xrow8.xrow.xbit15.q)=0
.ic v(xcore.xrow9.xrow.xbit0.q)=0 v(xcore.xrow9.xrow.xbit1.q)=0 v(xcore.xrow9.xrow.xbit2.q)=0 v(xcore.xrow9.xrow.xbit3.q)=0
+ v(xcore.xrow9.xrow.xbit4.q)=0 v(xcore.xrow9.xrow.xbit5.q)=0 v(xcore.xrow9.xrow.xbit6.q)=0 v(xcore.xrow9.xrow.xbit7.q)=0
+ v(xcore.xrow9.xrow.xbit8.q)=0 v(xcore.xrow9.xrow.xbit9.q)=0 v(xcore.xrow9.xrow.xbit10.q)=0 v(xcore.xrow9.xrow.xbit11.q)=0
+ v(xcore.xrow9.xrow.xbit12.q)=0 v(xcore.xrow9.xrow.xbit13.q)=0 v(xcore.xrow9.xrow.xbit14.q)=0 v(xcore.xrow9.xrow.xbit15.q)=0
.ic v(xcore.xrow10.xrow.xbit0.q)=0 v(xcore.xrow10.xrow.xbit1.q)=0 v(xcore.xrow10.xrow.xbit2.q)=0 v(xcore.xrow10.xrow.xbit3.q)=0
+ v(xcore.xrow10.xrow.xbit4.q)=0 v(xcore.xrow10.xrow.xbit5.q)=0 v(xcore.xrow10.xrow.xbit6.q)=0 v(xcore.xrow10.xrow.xbit7.q)=0
+ v(xcore.xrow10.xrow.xbit8.q)=0 v(xcore.xrow10.xrow.xbit9.q)=0 v(xcore.xrow10.xrow.xbit10.q)=0 v(xcore.xrow10.xrow.xbit11.q)=0
+ v(xcore.xrow10.xrow.xbit12.q)=0 v(xcore.xrow10.xrow.xbit13.q)=0 v(xcore.xrow10.xrow.xbit14.q)=0 v(xcore.xrow10.xrow.xbit15.q)=0
.ic v(xcore.xrow11.xrow.xbit0.q)=0 v(xcore.xrow11.xrow.xbit1.q)=0 v(xcore.xrow11.xrow.xbit2.q)=0 v(xcore.xrow11.xrow.xbit3.q)=0
+ v(xcore.xrow11.xrow.xbit4.q)=0 v(xcore.xrow11.xrow.xbit5.q)=0 v(xcore.xrow11.xrow.xbit6.q)=0 v(xcore.xrow11.xrow.xbit7.q)=0
+ v(xcore.xrow11.xrow.xbit8.q)=0 v(xcore.xrow11.xrow.xbit9.q)=0 v(xcore.xrow11.xrow.xbit10.q)=0 v(xcore.xrow11.xrow.xbit11.q)=0
+ v(xcore.xrow11.xrow.xbit12.q)=0 v(xcore.xrow11.xrow.xbit13.q)=0 v(xcore.xrow11.xrow.xbit14.q)=0 v(xcore.xrow11.xrow.xbit15.q)=0
.ic v(xcore.xrow12.xrow.xbit0.q)=0 v(xcore.xrow12.xrow.xbit1.q)=0 v(xcore.xrow12.xrow.xbit2.q)=0 v(xcore.xrow12.xrow.xbit3.q)=0
+ v(xcore.xrow12.xrow.xbit4.q)=0 v(xcore.xrow12.xrow.xbit5.q)=0 v(xcore.xrow12.xrow.xbit6.q)=0 v(xcore.xrow12.xrow.xbit7.q)=0
+ v(xcore.xrow12.xrow.xbit8.q)=0 v(xcore.xrow12.xrow.xbit9.q)=0 v(xcore.xrow12.xrow.xbit10.q)=0 v(xcore.xrow12.xrow.xbit11.q)=0
+ v(xcore.xrow12.xrow.xbit12.q)=0 v(xcore.xrow12.xrow.xbit13.q)=0 v(xcore.xrow12.xrow.xbit14.q)=0 v(xcore.xrow12.xrow.xbit15.q)=0
.ic v(xcore.xrow13.xrow.xbit0.q)=0 v(xcore.xrow13.xrow.xbit1.q)=0 v(xcore.xrow13.xrow.xbit2.q)=0 v(xcore.xrow13.xrow.xbit3.q)=0
+ v(xcore.xrow13.xrow.xbit4.q)=0 v(xcore.xrow13.xrow.xbit5.q)=0 v(xcore.xrow13.xrow.xbit6.q)=0 v(xcore.xrow13.xrow.xbit7.q)=0
+ v(xcore.xrow13.xrow.xbit8.q)=0 v(xcore.xrow13.xrow.xbit9.q)=0 v(xcore.xrow13.xrow.xbit10.q)=0 v(xcore.xrow13.xrow.xbit11.q)=0
+ v(xcore.xrow13.xrow.xbit12.q)=0 v(xcore.xrow13.xrow.xbit13.q)=0 v(xcore.xrow13.xrow.xbit14.q)=0 v(xcore.xrow13.xrow.xbit15.q)=0
.ic v(xcore.xrow14.xrow.xbit0.q)=0 v(xcore.xrow14.xrow.xbit1.q)=0 v(xcore.xrow14.xrow.xbit2.q)=0 v(xcore.xrow14.xrow.xbit3.q)=0
+ v(xcore.xrow14.xrow.xbit4.q)=0 v(xcore.xrow14.xrow.xbit5.q)=0 v(xcore.xrow14.xrow.xbit6.q)=0 v(xcore.xrow14.xrow.xbit7.q)=0
+ v(xcore.xrow14.xrow.xbit8.q)=0 v(xcore.xrow14.xrow.xbit9.q)=0 v(xcore.xrow14.xrow.xbit10.q)=0 v(xcore.xrow14.xrow.xbit11.q)=0
+ v(xcore.xrow14.xrow.xbit12.q)=0 v(xcore.xrow14.xrow.xbit13.q)=0 v(xcore.xrow14.xrow.xbit14.q)=0 v(xcore.xrow14.xrow.xbit15.q)=0
.ic v(xcore.xrow15.xrow.xbit0.q)=0 v(xcore.xrow15.xrow.xbit1.q)=0 v(xcore.xrow15.xrow.xbit2.q)=0 v(xcore.xrow15.xrow.xbit3.q)=0
+ v(xcore.xrow15.xrow.xbit4.q)=0 v(xcore.xrow15.xrow.xbit5.q)=0 v(xcore.xrow15.xrow.xbit6.q)=0 v(xcore.xrow15.xrow.xbit7.q)=0
+ v(xcore.xrow15.xrow.xbit8.q)=0 v(xcore.xrow15.xrow.xbit9.q)=0 v(xcore.xrow15.xrow.xbit10.q)=0 v(xcore.xrow15.xrow.xbit11.q)=0
+ v(xcore.xrow15.xrow.xbit12.q)=0 v(xcore.xrow15.xrow.xbit13.q)=0 v(xcore.xrow15.xrow.xbit14.q)=0 v(xcore.xrow15.xrow.xbit15.q)=0

* route and flip-flop pin on every core output
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cmatch0 match0 0 5f
cmatch1 match1 0 5f
cmatch2 match2 0 5f
cmatch3 match3 0 5f
cmatch4 match4 0 5f
cmatch5 match5 0 5f
cmatch6 match6 0 5f
cmatch7 match7 0 5f
cmatch8 match8 0 5f
cmatch9 match9 0 5f
cmatch10 match10 0 5f
cmatch11 match11 0 5f
cmatch12 match12 0 5f
cmatch13 match13 0 5f
cmatch14 match14 0 5f
cmatch15 match15 0 5f
cmatchb0 matchb0 0 5f
cmatchb1 matchb1 0 5f
cmatchb2 matchb2 0 5f
cmatchb3 matchb3 0 5f
cmatchb4 matchb4 0 5f
cmatchb5 matchb5 0 5f
cmatchb6 matchb6 0 5f
cmatchb7 matchb7 0 5f
cmatchb8 matchb8 0 5f
cmatchb9 matchb9 0 5f
cmatchb10 matchb10 0 5f
cmatchb11 matchb11 0 5f
cmatchb12 matchb12 0 5f
cmatchb13 matchb13 0 5f
cmatchb14 matchb14 0 5f
cmatchb15 matchb15 0 5f

* sequencer
abist [d_clk d_rst_n d_test_en d_user_a3 d_user_a2 d_user_a1 d_user_a0 d_user_d15 d_user_d14 d_user_d13
+ d_user_d12 d_user_d11 d_user_d10 d_user_d9 d_user_d8 d_user_d7 d_user_d6 d_user_d5 d_user_d4 d_user_d3
+ d_user_d2 d_user_d1 d_user_d0 d_user_k15 d_user_k14 d_user_k13 d_user_k12 d_user_k11 d_user_k10 d_user_k9
+ d_user_k8 d_user_k7 d_user_k6 d_user_k5 d_user_k4 d_user_k3 d_user_k2 d_user_k1 d_user_k0 d_user_we
+ d_user_re d_user_se d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8
+ d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_match15 d_match14
+ d_match13 d_match12 d_match11 d_match10 d_match9 d_match8 d_match7 d_match6 d_match5 d_match4
+ d_match3 d_match2 d_match1 d_match0 d_matchb15 d_matchb14 d_matchb13 d_matchb12 d_matchb11 d_matchb10
+ d_matchb9 d_matchb8 d_matchb7 d_matchb6 d_matchb5 d_matchb4 d_matchb3 d_matchb2 d_matchb1 d_matchb0 ]
+ [d_a3 d_a2 d_a1 d_a0 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10
+ d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0
+ d_k15 d_k14 d_k13 d_k12 d_k11 d_k10 d_k9 d_k8 d_k7 d_k6
+ d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_we d_re d_se d_pass ] bist
* the output delay stands for clock to Q and the test mode mux
.model bist d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/keamatch_bist.vvp"]

* into the sequencer
aclk [clk_seq rst_n vdd] [d_clk d_rst_n d_test_en] to_logic
atie [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ]
+ [d_user_a0 d_user_a1 d_user_a2 d_user_a3 d_user_d0 d_user_d1 d_user_d2 d_user_d3 d_user_d4 d_user_d5
+ d_user_d6 d_user_d7 d_user_d8 d_user_d9 d_user_d10 d_user_d11 d_user_d12 d_user_d13 d_user_d14 d_user_d15
+ d_user_k0 d_user_k1 d_user_k2 d_user_k3 d_user_k4 d_user_k5 d_user_k6 d_user_k7 d_user_k8 d_user_k9
+ d_user_k10 d_user_k11 d_user_k12 d_user_k13 d_user_k14 d_user_k15 d_user_we d_user_re d_user_se ] to_logic
aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 match0 match1 match2 match3 match4 match5 match6 match7
+ match8 match9 match10 match11 match12 match13 match14 match15 matchb0 matchb1 matchb2 matchb3
+ matchb4 matchb5 matchb6 matchb7 matchb8 matchb9 matchb10 matchb11 matchb12 matchb13 matchb14 matchb15 ]
+ [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13 d_q14 d_q15 d_match0 d_match1 d_match2 d_match3 d_match4 d_match5 d_match6 d_match7
+ d_match8 d_match9 d_match10 d_match11 d_match12 d_match13 d_match14 d_match15 d_matchb0 d_matchb1 d_matchb2 d_matchb3
+ d_matchb4 d_matchb5 d_matchb6 d_matchb7 d_matchb8 d_matchb9 d_matchb10 d_matchb11 d_matchb12 d_matchb13 d_matchb14 d_matchb15 ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* out of the sequencer, each through a kit buffer
ain [d_a0 d_a1 d_a2 d_a3 d_d0 d_d1 d_d2 d_d3 d_d4 d_d5
+ d_d6 d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15
+ d_k0 d_k1 d_k2 d_k3 d_k4 d_k5 d_k6 d_k7 d_k8 d_k9
+ d_k10 d_k11 d_k12 d_k13 d_k14 d_k15 d_we d_re d_se d_pass ]
+ [a0_dac a1_dac a2_dac a3_dac d0_dac d1_dac d2_dac d3_dac d4_dac d5_dac
+ d6_dac d7_dac d8_dac d9_dac d10_dac d11_dac d12_dac d13_dac d14_dac d15_dac
+ k0_dac k1_dac k2_dac k3_dac k4_dac k5_dac k6_dac k7_dac k8_dac k9_dac
+ k10_dac k11_dac k12_dac k13_dac k14_dac k15_dac we_dac re_dac se_dac pass_dac ] to_core
.model to_core dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
xba0 a0_dac 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_dac 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2_dac 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3_dac 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbd0 d0_dac 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1 d1_dac 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2 d2_dac 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3 d3_dac 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd4 d4_dac 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd5 d5_dac 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd6 d6_dac 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd7 d7_dac 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd8 d8_dac 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbd9 d9_dac 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbd10 d10_dac 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
xbd11 d11_dac 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
xbd12 d12_dac 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
xbd13 d13_dac 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
xbd14 d14_dac 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
xbd15 d15_dac 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
xbk0 k0_dac 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
xbk1 k1_dac 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
xbk2 k2_dac 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
xbk3 k3_dac 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
xbk4 k4_dac 0 0 vdd vdd k4 sky130_fd_sc_hd__buf_2
xbk5 k5_dac 0 0 vdd vdd k5 sky130_fd_sc_hd__buf_2
xbk6 k6_dac 0 0 vdd vdd k6 sky130_fd_sc_hd__buf_2
xbk7 k7_dac 0 0 vdd vdd k7 sky130_fd_sc_hd__buf_2
xbk8 k8_dac 0 0 vdd vdd k8 sky130_fd_sc_hd__buf_2
xbk9 k9_dac 0 0 vdd vdd k9 sky130_fd_sc_hd__buf_2
xbk10 k10_dac 0 0 vdd vdd k10 sky130_fd_sc_hd__buf_2
xbk11 k11_dac 0 0 vdd vdd k11 sky130_fd_sc_hd__buf_2
xbk12 k12_dac 0 0 vdd vdd k12 sky130_fd_sc_hd__buf_2
xbk13 k13_dac 0 0 vdd vdd k13 sky130_fd_sc_hd__buf_2
xbk14 k14_dac 0 0 vdd vdd k14 sky130_fd_sc_hd__buf_2
xbk15 k15_dac 0 0 vdd vdd k15 sky130_fd_sc_hd__buf_2
xbwe we_dac 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbre re_dac 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
xbse se_dac 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
xbpass pass_dac 0 0 vdd vdd pass sky130_fd_sc_hd__buf_2

.save v(clk) v(clk_seq) v(rst_n) v(pass) v(we) v(re) v(se) v(a0) v(a1) v(a2)
+ v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(k0) v(k1) v(k2)
+ v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(k10) v(k11) v(k12)
+ v(k13) v(k14) v(k15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(match0)
+ v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10)
+ v(match11) v(match12) v(match13) v(match14) v(match15) v(matchb0) v(matchb1) v(matchb2) v(matchb3) v(matchb4)
+ v(matchb5) v(matchb6) v(matchb7) v(matchb8) v(matchb9) v(matchb10) v(matchb11) v(matchb12) v(matchb13) v(matchb14)
+ v(matchb15)
* simulator settings, compared with a reltol 1e-4 run without bypass by make tolerance BENCH=macro_test
.param relative_tolerance=5e-3 device_bypass=1
.option klu method=gear reltol={relative_tolerance} bypass={device_bypass}
.tran 40p {cycles*period} 0 400p

* ngspice drops trtol to 1 when bridges are present, so xtrtol restores the usual 7
.control
set xtrtol=7
run
rusage trantime traniter tranpoints
linearize
set filetype=binary
write macro_test.raw
.endc

.end
