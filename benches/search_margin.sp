Search margins of one word row under mismatch: one-bit mismatches in bits chosen from the sample's seed, and all-match
.include search_setup.spice

* stored word b4d2 (search_setup.spice); searches: a one-bit mismatch in bit_a after the longest idle, all-match,
* then one-bit mismatches in bit_b and bit_c, each key set at the start of the reset phase before its search.
* The control section sets the bits from the seed, bit_a = seed mod 16, bit_b = seed + 5 and bit_c = seed + 11 mod 16,
* so that 300 samples with seeds 1 to 300 put each of the 16 bits in each case 18 or 19 times.
.param bit_a=0 bit_b=5 bit_c=11
* key bit i for stored bit s when bit b is the mismatched one (b = -1: no mismatch)
.func kb(s, i, b) {vdd*abs(s-(b==i))}
Vk0 k0_in 0 PWL(0 {kb(0,0,-1)} {edge} {kb(0,0,bit_a)} {cycle+idle} {kb(0,0,bit_a)} {cycle+idle+edge} {kb(0,0,-1)} {2*cycle+idle} {kb(0,0,-1)} {2*cycle+idle+edge} {kb(0,0,bit_b)} {3*cycle+idle} {kb(0,0,bit_b)} {3*cycle+idle+edge} {kb(0,0,bit_c)})
Vk1 k1_in 0 PWL(0 {kb(1,1,-1)} {edge} {kb(1,1,bit_a)} {cycle+idle} {kb(1,1,bit_a)} {cycle+idle+edge} {kb(1,1,-1)} {2*cycle+idle} {kb(1,1,-1)} {2*cycle+idle+edge} {kb(1,1,bit_b)} {3*cycle+idle} {kb(1,1,bit_b)} {3*cycle+idle+edge} {kb(1,1,bit_c)})
Vk2 k2_in 0 PWL(0 {kb(0,2,-1)} {edge} {kb(0,2,bit_a)} {cycle+idle} {kb(0,2,bit_a)} {cycle+idle+edge} {kb(0,2,-1)} {2*cycle+idle} {kb(0,2,-1)} {2*cycle+idle+edge} {kb(0,2,bit_b)} {3*cycle+idle} {kb(0,2,bit_b)} {3*cycle+idle+edge} {kb(0,2,bit_c)})
Vk3 k3_in 0 PWL(0 {kb(0,3,-1)} {edge} {kb(0,3,bit_a)} {cycle+idle} {kb(0,3,bit_a)} {cycle+idle+edge} {kb(0,3,-1)} {2*cycle+idle} {kb(0,3,-1)} {2*cycle+idle+edge} {kb(0,3,bit_b)} {3*cycle+idle} {kb(0,3,bit_b)} {3*cycle+idle+edge} {kb(0,3,bit_c)})
Vk4 k4_in 0 PWL(0 {kb(1,4,-1)} {edge} {kb(1,4,bit_a)} {cycle+idle} {kb(1,4,bit_a)} {cycle+idle+edge} {kb(1,4,-1)} {2*cycle+idle} {kb(1,4,-1)} {2*cycle+idle+edge} {kb(1,4,bit_b)} {3*cycle+idle} {kb(1,4,bit_b)} {3*cycle+idle+edge} {kb(1,4,bit_c)})
Vk5 k5_in 0 PWL(0 {kb(0,5,-1)} {edge} {kb(0,5,bit_a)} {cycle+idle} {kb(0,5,bit_a)} {cycle+idle+edge} {kb(0,5,-1)} {2*cycle+idle} {kb(0,5,-1)} {2*cycle+idle+edge} {kb(0,5,bit_b)} {3*cycle+idle} {kb(0,5,bit_b)} {3*cycle+idle+edge} {kb(0,5,bit_c)})
Vk6 k6_in 0 PWL(0 {kb(1,6,-1)} {edge} {kb(1,6,bit_a)} {cycle+idle} {kb(1,6,bit_a)} {cycle+idle+edge} {kb(1,6,-1)} {2*cycle+idle} {kb(1,6,-1)} {2*cycle+idle+edge} {kb(1,6,bit_b)} {3*cycle+idle} {kb(1,6,bit_b)} {3*cycle+idle+edge} {kb(1,6,bit_c)})
Vk7 k7_in 0 PWL(0 {kb(1,7,-1)} {edge} {kb(1,7,bit_a)} {cycle+idle} {kb(1,7,bit_a)} {cycle+idle+edge} {kb(1,7,-1)} {2*cycle+idle} {kb(1,7,-1)} {2*cycle+idle+edge} {kb(1,7,bit_b)} {3*cycle+idle} {kb(1,7,bit_b)} {3*cycle+idle+edge} {kb(1,7,bit_c)})
Vk8 k8_in 0 PWL(0 {kb(0,8,-1)} {edge} {kb(0,8,bit_a)} {cycle+idle} {kb(0,8,bit_a)} {cycle+idle+edge} {kb(0,8,-1)} {2*cycle+idle} {kb(0,8,-1)} {2*cycle+idle+edge} {kb(0,8,bit_b)} {3*cycle+idle} {kb(0,8,bit_b)} {3*cycle+idle+edge} {kb(0,8,bit_c)})
Vk9 k9_in 0 PWL(0 {kb(0,9,-1)} {edge} {kb(0,9,bit_a)} {cycle+idle} {kb(0,9,bit_a)} {cycle+idle+edge} {kb(0,9,-1)} {2*cycle+idle} {kb(0,9,-1)} {2*cycle+idle+edge} {kb(0,9,bit_b)} {3*cycle+idle} {kb(0,9,bit_b)} {3*cycle+idle+edge} {kb(0,9,bit_c)})
Vk10 k10_in 0 PWL(0 {kb(1,10,-1)} {edge} {kb(1,10,bit_a)} {cycle+idle} {kb(1,10,bit_a)} {cycle+idle+edge} {kb(1,10,-1)} {2*cycle+idle} {kb(1,10,-1)} {2*cycle+idle+edge} {kb(1,10,bit_b)} {3*cycle+idle} {kb(1,10,bit_b)} {3*cycle+idle+edge} {kb(1,10,bit_c)})
Vk11 k11_in 0 PWL(0 {kb(0,11,-1)} {edge} {kb(0,11,bit_a)} {cycle+idle} {kb(0,11,bit_a)} {cycle+idle+edge} {kb(0,11,-1)} {2*cycle+idle} {kb(0,11,-1)} {2*cycle+idle+edge} {kb(0,11,bit_b)} {3*cycle+idle} {kb(0,11,bit_b)} {3*cycle+idle+edge} {kb(0,11,bit_c)})
Vk12 k12_in 0 PWL(0 {kb(1,12,-1)} {edge} {kb(1,12,bit_a)} {cycle+idle} {kb(1,12,bit_a)} {cycle+idle+edge} {kb(1,12,-1)} {2*cycle+idle} {kb(1,12,-1)} {2*cycle+idle+edge} {kb(1,12,bit_b)} {3*cycle+idle} {kb(1,12,bit_b)} {3*cycle+idle+edge} {kb(1,12,bit_c)})
Vk13 k13_in 0 PWL(0 {kb(1,13,-1)} {edge} {kb(1,13,bit_a)} {cycle+idle} {kb(1,13,bit_a)} {cycle+idle+edge} {kb(1,13,-1)} {2*cycle+idle} {kb(1,13,-1)} {2*cycle+idle+edge} {kb(1,13,bit_b)} {3*cycle+idle} {kb(1,13,bit_b)} {3*cycle+idle+edge} {kb(1,13,bit_c)})
Vk14 k14_in 0 PWL(0 {kb(0,14,-1)} {edge} {kb(0,14,bit_a)} {cycle+idle} {kb(0,14,bit_a)} {cycle+idle+edge} {kb(0,14,-1)} {2*cycle+idle} {kb(0,14,-1)} {2*cycle+idle+edge} {kb(0,14,bit_b)} {3*cycle+idle} {kb(0,14,bit_b)} {3*cycle+idle+edge} {kb(0,14,bit_c)})
Vk15 k15_in 0 PWL(0 {kb(1,15,-1)} {edge} {kb(1,15,bit_a)} {cycle+idle} {kb(1,15,bit_a)} {cycle+idle+edge} {kb(1,15,-1)} {2*cycle+idle} {kb(1,15,-1)} {2*cycle+idle+edge} {kb(1,15,bit_b)} {3*cycle+idle} {kb(1,15,bit_b)} {3*cycle+idle+edge} {kb(1,15,bit_c)})

* search_row's settings, 10 ps largest step and no device bypass: with search_mc's 40 ps step and bypass,
* search_row at ff_hot read the race margin 33 to 35 mV high (0.097 to 0.112 V against 0.064 to 0.077 V)

.save v(search) v(match) v(matchb) v(vrow) i(vsa) v(xword.ml) v(xword.sml) v(vhit) v(vmiss) v(xreference.grep)
.save v(xword.xrow.xbit0_g) v(xword.xrow.xbit1_g) v(xword.xrow.xbit2_g) v(xword.xrow.xbit3_g) v(xword.xrow.xbit4_g) v(xword.xrow.xbit5_g) v(xword.xrow.xbit6_g) v(xword.xrow.xbit7_g) v(xword.xrow.xbit8_g) v(xword.xrow.xbit9_g) v(xword.xrow.xbit10_g) v(xword.xrow.xbit11_g) v(xword.xrow.xbit12_g) v(xword.xrow.xbit13_g) v(xword.xrow.xbit14_g) v(xword.xrow.xbit15_g)
.save @m.xword.xrow.xbit0.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit1.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit2.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit3.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit4.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit5.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit6.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit7.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit8.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit9.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit10.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit11.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit12.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit13.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit14.xms.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xword.xrow.xbit15.xms.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
* a run is one sample; signoff keeps its mismatch across alterparam and reset
let seed = $seed
let bit_a = seed - 16 * floor(seed / 16)
let bit_b = (seed + 5) - 16 * floor((seed + 5) / 16)
let bit_c = (seed + 11) - 16 * floor((seed + 11) / 16)
alterparam bit_a = $&bit_a
alterparam bit_b = $&bit_b
alterparam bit_c = $&bit_c
reset
tran 10p $&stop_time 0 10p
echo "mismatch_bit_a = $&bit_a"
echo "mismatch_bit_b = $&bit_b"
echo "mismatch_bit_c = $&bit_c"
* node names built from the bits; a variable name ends only where another $ starts
set bita = "$&bit_a"
set bitb = "$&bit_b"
set bitc = "$&bit_c"
set gtail = ".g"
set vtail = ".xms.msky130_fd_pr__nfet_01v8_lvt[vth]"
set wr_singlescale
set wr_vecnames
option numdgt=7
let search = v(search)
let match = v(match)
let matchb = v(matchb)
let vdd = v(vrow)
let isa = -i(vsa)
let ml = v(xword.ml)
let sml = v(xword.sml)
let g_a = v(xword.xrow.xbit$bita$gtail)
let g_b = v(xword.xrow.xbit$bitb$gtail)
let g_c = v(xword.xrow.xbit$bitc$gtail)
let vth_a = @m.xword.xrow.xbit$bita$vtail
let vth_b = @m.xword.xrow.xbit$bitb$vtail
let vth_c = @m.xword.xrow.xbit$bitc$vtail
let vhit = v(vhit)
let vmiss = v(vmiss)
let g_replica = v(xreference.grep)
wrdata search.txt search match matchb vdd isa ml sml g_a g_b g_c vth_a vth_b vth_c vhit vmiss g_replica
.endc

.end
