* a row netlist whose BIAS strip holds only the comparator tails
.subckt cam_row ML SML BIAS VDDSA VSS
X2 xsense_mt1 BIAS VDDSA VDDSA sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
.ends
