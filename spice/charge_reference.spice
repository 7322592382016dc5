.subckt charge_reference BIAS VMISS VDD VSS

* replica compare node
* fifty cell pass devices in parallel, pulled down by the divider's current
* 1.2 uA over 21 um puts grep where a cell's g sits one reset phase after a key change
Xpass VDD VDD grep VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=0.55 ad=6.09 as=6.09 pd=42.58 ps=42.58

* replica match devices, eight in series to keep the static current near 5 uA at tt
Xms0 BIAS grep s1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms1 s1 grep s2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms2 s2 grep s3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms3 s3 grep s4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms4 s4 grep s5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms5 s5 grep s6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms6 s6 grep s7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms7 s7 grep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode of the rows' chargers and charge timers
Xdio BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* divider hung from the replica node, vmiss at 0.145 of it, so the threshold follows g
* the divider's 1.2 uA is also the replica node's pull-down, so its total stays at 1040 um
Xra0 grep ra1 VSS sky130_fd_pr__res_high_po w=0.35 l=93.6
Xra1 ra1 ra2 VSS sky130_fd_pr__res_high_po w=0.35 l=93.6
Xra2 ra2 ra3 VSS sky130_fd_pr__res_high_po w=0.35 l=93.6
Xra3 ra3 ra4 VSS sky130_fd_pr__res_high_po w=0.35 l=93.6
Xra4 ra4 ra5 VSS sky130_fd_pr__res_high_po w=0.35 l=93.6
Xrb0 ra5 rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=105.2
Xrb1 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=105.2
Xrb2 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=105.2
Xrb3 rb3 VMISS VSS sky130_fd_pr__res_high_po w=0.35 l=105.2
Xrc0 VMISS rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=75.4
Xrc1 rc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=75.4

* decoupling against the kick of sixteen rows
* the chargers' sources and drains swing at every search and pull BIAS through their gate overlap
Xcbias VDD BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=10 ad=20.3 as=20.3 pd=140.58 ps=140.58
Xcmiss VMISS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vmiss is too low to invert an n-channel gate, so its MOS share sits on a p-channel gate to VDD
Xcmissp VDD VMISS VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

.ends charge_reference
