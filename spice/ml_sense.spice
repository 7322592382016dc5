.subckt ml_sense ML SML SEARCH BIAS VMISS MATCH MATCHB VDD VSS

* charger and charge timer share one supply-side switch, which the enable opens when the trigger fires
* 1.26 um keeps the switch drop under 50 mV at the charger's 25 uA (ff_hot)
Xsw cs enb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* charger, 13 times the reference diode: ML at 0.4 V/ns at ss_cold
Xchg ML BIAS cs VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* timer finger, a fifth of the charger, so the trigger fires after a set charge into ML and SML
Xtim tmr BIAS cs VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrst tmr enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trigger, precharged while SEARCH is low and held low once it trips until SEARCH falls
Xtpre trg SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt with a long channel for a low, well-matched trip level on the slow timer ramp
Xtrip trg tmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xthold trg fire th VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xths th SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfirep fire trg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfiren fire trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, low from SEARCH rise until the trigger fires
* the wide pull-up stops the charger as soon as the trigger node falls
Xenp1 enb SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenp2 enb trg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn1 enb SEARCH en1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenn2 en1 trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy of VMISS on about SML's capacitance, so that the latch kicks both of its inputs alike
* the resistor recovers the copy in about 0.15 ns after the decision, and the capacitor goes to VSS,
* so the recovery draws nothing from the supply
Xrcopy VMISS vcopy VSS sky130_fd_pr__res_high_po w=0.35 l=5
Xccopy vcopy VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* first stage, clocked by the trigger: SML against the copy, each side charging its own node
* the resistor limits the inputs' overdrive to about 0.5 V, so their gm/I, not the second stage, sets the offset
Xltail ts trg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrtail ts tail VSS sky130_fd_pr__res_high_po w=0.35 l=4
* 2.5 x 0.5 um lvt inputs: about 19 mV of offset, one sigma, at tt
Xlina da SML tail VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlinb db vcopy tail VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlra da trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlrb db trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, clocked by fire and held high by the first stage's nodes until they rise; hitb falls for a
* match, missb for a miss. Strong pull-ups against weak long cross-coupled n-channels keep the second stage
* from deciding on its own mismatch before the first stage's nodes move.
Xlqa hitb da VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xlqb missb db VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xlpa hitb missb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlpb missb hitb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlna hitb missb ltl VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xlnb missb hitb ltl VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xltl ltl fire VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* both first-stage nodes pulled to VDD once either second-stage node falls, so the pull-up of the falling
* node turns off and the first stage settles before the charge-current sample
Xlfa da hitb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlfb db missb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlfc db hitb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlfd da missb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rails, each into its output latch
Xmp MATCH hitb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmn MATCH hitb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbp MATCHB missb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmbn MATCHB missb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ML and SML held low while SEARCH is low (enable and trigger both high) and pulled low once a rail rises
Xrmlr ML enb rml VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrmlrs rml trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrmlm ML MATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrmlb ML MATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrsmlr SML enb rsml VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrsmlrs rsml trg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrsmlm SML MATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrsmlb SML MATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ml_sense
