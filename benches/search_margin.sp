Search margins of one word row under mismatch: one-bit mismatches in bits chosen from the sample's seed, and all-match
.include search_setup.spice
.include search_probes.spice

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

* G of every bit in both spellings, as in search_probes.spice, so the deck runs on either row
Rg0_s xword.xrow.xbit0.g 0 1T
Rg0_e xword.xrow.xbit0_g 0 1T
Bg0 g0 0 V = v(xword.xrow.xbit0.g) + v(xword.xrow.xbit0_g)
Rg1_s xword.xrow.xbit1.g 0 1T
Rg1_e xword.xrow.xbit1_g 0 1T
Bg1 g1 0 V = v(xword.xrow.xbit1.g) + v(xword.xrow.xbit1_g)
Rg2_s xword.xrow.xbit2.g 0 1T
Rg2_e xword.xrow.xbit2_g 0 1T
Bg2 g2 0 V = v(xword.xrow.xbit2.g) + v(xword.xrow.xbit2_g)
Rg3_s xword.xrow.xbit3.g 0 1T
Rg3_e xword.xrow.xbit3_g 0 1T
Bg3 g3 0 V = v(xword.xrow.xbit3.g) + v(xword.xrow.xbit3_g)
Rg4_s xword.xrow.xbit4.g 0 1T
Rg4_e xword.xrow.xbit4_g 0 1T
Bg4 g4 0 V = v(xword.xrow.xbit4.g) + v(xword.xrow.xbit4_g)
Rg5_s xword.xrow.xbit5.g 0 1T
Rg5_e xword.xrow.xbit5_g 0 1T
Bg5 g5 0 V = v(xword.xrow.xbit5.g) + v(xword.xrow.xbit5_g)
Rg6_s xword.xrow.xbit6.g 0 1T
Rg6_e xword.xrow.xbit6_g 0 1T
Bg6 g6 0 V = v(xword.xrow.xbit6.g) + v(xword.xrow.xbit6_g)
Rg7_s xword.xrow.xbit7.g 0 1T
Rg7_e xword.xrow.xbit7_g 0 1T
Bg7 g7 0 V = v(xword.xrow.xbit7.g) + v(xword.xrow.xbit7_g)
Rg8_s xword.xrow.xbit8.g 0 1T
Rg8_e xword.xrow.xbit8_g 0 1T
Bg8 g8 0 V = v(xword.xrow.xbit8.g) + v(xword.xrow.xbit8_g)
Rg9_s xword.xrow.xbit9.g 0 1T
Rg9_e xword.xrow.xbit9_g 0 1T
Bg9 g9 0 V = v(xword.xrow.xbit9.g) + v(xword.xrow.xbit9_g)
Rg10_s xword.xrow.xbit10.g 0 1T
Rg10_e xword.xrow.xbit10_g 0 1T
Bg10 g10 0 V = v(xword.xrow.xbit10.g) + v(xword.xrow.xbit10_g)
Rg11_s xword.xrow.xbit11.g 0 1T
Rg11_e xword.xrow.xbit11_g 0 1T
Bg11 g11 0 V = v(xword.xrow.xbit11.g) + v(xword.xrow.xbit11_g)
Rg12_s xword.xrow.xbit12.g 0 1T
Rg12_e xword.xrow.xbit12_g 0 1T
Bg12 g12 0 V = v(xword.xrow.xbit12.g) + v(xword.xrow.xbit12_g)
Rg13_s xword.xrow.xbit13.g 0 1T
Rg13_e xword.xrow.xbit13_g 0 1T
Bg13 g13 0 V = v(xword.xrow.xbit13.g) + v(xword.xrow.xbit13_g)
Rg14_s xword.xrow.xbit14.g 0 1T
Rg14_e xword.xrow.xbit14_g 0 1T
Bg14 g14 0 V = v(xword.xrow.xbit14.g) + v(xword.xrow.xbit14_g)
Rg15_s xword.xrow.xbit15.g 0 1T
Rg15_e xword.xrow.xbit15_g 0 1T
Bg15 g15 0 V = v(xword.xrow.xbit15.g) + v(xword.xrow.xbit15_g)

* search_row's settings, 10 ps largest step and no device bypass: search_mc's 40 ps step and bypass moved the
* first revision's race margin by up to 35 mV at ff_hot

.save v(search) v(match) v(matchb) v(vrow) i(vsa) v(xword.ml) v(xword.sml) v(vmiss) v(vcopy) v(latch) v(vt_ms) v(xreference.grep)
.save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15)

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
set bita = "$&bit_a"
set bitb = "$&bit_b"
set bitc = "$&bit_c"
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
let g_a = v(g$bita)
let g_b = v(g$bitb)
let g_c = v(g$bitc)
let vt_ms = v(vt_ms)
let vmiss = v(vmiss)
let vcopy = v(vcopy)
let latch = v(latch)
let g_replica = v(xreference.grep)
wrdata search.txt search match matchb vdd isa ml sml g_a g_b g_c vt_ms vmiss vcopy latch g_replica
.endc

.end
