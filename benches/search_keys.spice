* keys of search_row and search_mc; the key sources k0_in to k15_in that search_setup.spice buffers
* stored word b4d2, keys 34d2 b4d2 b4d3 34d2 from the start of each reset phase
* the key before the first search is the stored word, so the first search is a one-bit mismatch after the longest idle
Vk0 k0_in 0 PWL(0 0 {2*cycle+idle} 0 {2*cycle+idle+edge} {vdd} {3*cycle+idle} {vdd} {3*cycle+idle+edge} 0)
Vk1 k1_in 0 {vdd}
Vk2 k2_in 0 0
Vk3 k3_in 0 0
Vk4 k4_in 0 {vdd}
Vk5 k5_in 0 0
Vk6 k6_in 0 {vdd}
Vk7 k7_in 0 {vdd}
Vk8 k8_in 0 0
Vk9 k9_in 0 0
Vk10 k10_in 0 {vdd}
Vk11 k11_in 0 0
Vk12 k12_in 0 {vdd}
Vk13 k13_in 0 {vdd}
Vk14 k14_in 0 0
Vk15 k15_in 0 PWL(0 {vdd} {edge} 0 {cycle+idle} 0 {cycle+idle+edge} {vdd} {3*cycle+idle} {vdd} {3*cycle+idle+edge} 0)
