.subckt row_load SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 VDD VSS

* each line gates the pass devices of the 15 other rows, lumped into one device 15 times wider
* its source is a compare node of its own and its drain a low storage node, the heavier of the two loads
Xsl0 VSS SL0 gsl0 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl1 VSS SL1 gsl1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl2 VSS SL2 gsl2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl3 VSS SL3 gsl3 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl4 VSS SL4 gsl4 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl5 VSS SL5 gsl5 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl6 VSS SL6 gsl6 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl7 VSS SL7 gsl7 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl8 VSS SL8 gsl8 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl9 VSS SL9 gsl9 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl10 VSS SL10 gsl10 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl11 VSS SL11 gsl11 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl12 VSS SL12 gsl12 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl13 VSS SL13 gsl13 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl14 VSS SL14 gsl14 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xsl15 VSS SL15 gsl15 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb0 VSS SLB0 gslb0 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb1 VSS SLB1 gslb1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb2 VSS SLB2 gslb2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb3 VSS SLB3 gslb3 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb4 VSS SLB4 gslb4 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb5 VSS SLB5 gslb5 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb6 VSS SLB6 gslb6 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb7 VSS SLB7 gslb7 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb8 VSS SLB8 gslb8 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb9 VSS SLB9 gslb9 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb10 VSS SLB10 gslb10 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb11 VSS SLB11 gslb11 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb12 VSS SLB12 gslb12 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb13 VSS SLB13 gslb13 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb14 VSS SLB14 gslb14 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18
Xslb15 VSS SLB15 gslb15 VSS sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.55 ad=1.827 as=1.827 pd=13.18 ps=13.18

* wire of the 15 other rows, each line's capacitance in the drawn row (spice/wire_load.spice,
* from spice/make_wire_load.py) times 15
Csl0 SL0 VSS 24.43f
Csl1 SL1 VSS 24.41f
Csl2 SL2 VSS 24.41f
Csl3 SL3 VSS 24.41f
Csl4 SL4 VSS 24.41f
Csl5 SL5 VSS 24.41f
Csl6 SL6 VSS 24.41f
Csl7 SL7 VSS 24.41f
Csl8 SL8 VSS 24.41f
Csl9 SL9 VSS 24.41f
Csl10 SL10 VSS 24.41f
Csl11 SL11 VSS 24.41f
Csl12 SL12 VSS 24.41f
Csl13 SL13 VSS 24.41f
Csl14 SL14 VSS 24.41f
Csl15 SL15 VSS 24.41f
Cslb0 SLB0 VSS 28.23f
Cslb1 SLB1 VSS 28.23f
Cslb2 SLB2 VSS 28.21f
Cslb3 SLB3 VSS 28.21f
Cslb4 SLB4 VSS 28.21f
Cslb5 SLB5 VSS 28.21f
Cslb6 SLB6 VSS 28.21f
Cslb7 SLB7 VSS 28.21f
Cslb8 SLB8 VSS 28.21f
Cslb9 SLB9 VSS 28.21f
Cslb10 SLB10 VSS 28.21f
Cslb11 SLB11 VSS 28.21f
Cslb12 SLB12 VSS 28.21f
Cslb13 SLB13 VSS 28.21f
Cslb14 SLB14 VSS 28.21f
Cslb15 SLB15 VSS 28.21f

.ends row_load

.subckt sense_load SEARCH BIAS VMISS MATCH MATCHB K VDD VSS

* match lines of another row, the drawn row's extracted wiring (spice/wire_load.spice, from spice/make_wire_load.py)
Cml ml VSS 26.12f
Csml sml VSS 21.99f
Cml_sml ml sml 0.8301f

* K high stands for a many-bit mismatch, K low for a match row
Xms ml K sml VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.55 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

Xsense ml sml SEARCH BIAS VMISS MATCH MATCHB VDD VSS ml_sense

.ends sense_load
