.subckt ml_sense ML SML SEARCH BIAS VHIT VMISS MATCH MATCHB VDD VSS

* enable, low from SEARCH rise until a rail is decided
* enb carries about 10 fF of wire across the drawn sense amplifier besides its seven gates, so the stack is
* three times the minimum width: at minimum width the charger turned on 0.4 ns late at tt and stayed on long
* after the decision
Xenp1 enb SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenp2 enb xm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenp3 enb xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn1 enb SEARCH en1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
Xenn2 en1 xm en2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=1.56 ps=1.56
Xenn3 en2 xb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1

* match lines held low outside the search, so ML stops at the decision
Xrml ML enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrsml SML enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charger, eight times the reference diode
* a larger ratio shortens the all-match delay but raises the ML lead over SML and eats the race margin
Xchg cs BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xchen ML enb cs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* miss comparator, SML against VMISS
* its tail sets how far ML runs on after SML crosses VMISS, so it is the race margin's main knob
Xmt mt1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmts mt enb mt1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* offset 10.0 mV one sigma: 30 instances with the kit's mismatch at tt, SML ramped at 42 mV/ns
Xmip ma SML mt VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmin miss VMISS mt VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmld ma ma VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlm miss ma VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmclr miss enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hit comparator, ML against VHIT
* wide tail and wide lvt inputs because the pair sits near VDD at ss_cold
Xht ht1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xhts ht enb ht1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* offset 10.7 mV one sigma: 30 instances with the kit's mismatch at tt, ML ramped at 100 mV/ns
Xhip ha ML ht VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhin hit VHIT ht VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhld ha ha VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhlm hit ha VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhclr hit enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision nodes, precharged while SEARCH is low
* a comparator output drives only an n-channel gate against a long keeper, which the rail turns off,
* so a slow comparator draws no crowbar current in the rail's inverter
Xft f SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xbpre xb SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbkeep xb MATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* set through the lockout, which the other decision node opens once it falls
Xbset xb miss bs VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xblock bs xm f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.063 as=0.2436 pd=1.14 ps=2.26
Xbhold xb MATCHB f VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbop MATCHB xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbon MATCHB xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xmpre xm SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkeep xm MATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmset xm hit ms VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmlock ms xb f VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.063 as=0.2436 pd=1.14 ps=2.26
Xmhold xm MATCH f VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmop MATCH xm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmon MATCH xm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ml_sense
