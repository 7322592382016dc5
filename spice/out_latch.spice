.subckt out_latch D CLK Q VDD VSS

* d is low through every reset phase and can rise only while clk is low,
* so d sets x low directly and only the return of x to high waits for clk low
Xmset x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmclk clear CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
Xmclear x D clear VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.0945 pd=0.93 ps=0.93

* output inverter for a kit buffer input and its wire
Xmoutp Q x VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xmoutn Q x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper with minimum gates on q; the long n-channel device, gate on vdd, starves the side
* that the clocked pull-up must overcome. At L = 3 um the clear lost to it at sf, 1.62 V and -40 C
Xmkeepp x Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkeepn x Q starve VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
Xmstarve starve VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.063 as=0.1218 pd=0.72 ps=1.42

.ends out_latch
