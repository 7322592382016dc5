* a row netlist in the form signoff extract writes, cut down to the sense amplifier's BIAS strip
.subckt cam_row ML SML BIAS VDDSA VSS
X0 xsense_cs BIAS VDDSA VDDSA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
X1 VDDSA BIAS xsense_cs VDDSA sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X2 xsense_mt1 BIAS VDDSA VDDSA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
X3 ML xsense_enb xsense_cs VDDSA sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
C0 ML VSS 1.2f
.ends
