ml_sense comparator offsets: ML ramped through VHIT in one search, SML through VMISS in the next
.include ../../spice/ml_sense.spice
.include ../../spice/charge_reference.spice
.include ../../spice/out_latch.spice

.param vdd=1.8
.param ramp=0.12
.csparam half={vdd/2}
.csparam other_rail={0.3*vdd}

* the sense amplifier and the reference on one supply, the bench's buffer on its own
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* two searches of 12 ns after a 4 ns reset phase each
Vsearch search_in 0 PULSE(0 {vdd} 4n 100p 100p 11.9n 16n)
Xsearch search_in 0 0 vbuf vbuf search sky130_fd_sc_hd__buf_4

Xref bias vhit vmiss vdd 0 charge_reference
Cbias bias 0 14.8f
Cvhit vhit 0 14.8f
Cvmiss vmiss 0 14.8f

* first search: SML at ground; ML starts at ground as in a search, reaches VHIT - ramp 1.5 ns after SEARCH,
* then rises to VHIT + ramp in 10 ns (24 mV/ns). A comparator switched on with ML already near VHIT trips
* at once at ff_hot, which no search does, so ML must start low.
* second search: SML from ground to VMISS - ramp in 1.5 ns, then to VMISS + ramp in 10 ns, ML 50 mV above it
* and far below VHIT
* sources force ML and SML, so the charger's current flows into them
Vhr hr 0 PWL(0 -1 4.1n -1 5.5n {-ramp} 15.5n {ramp})
Vmr mr 0 PWL(0 -1 20.1n -1 21.5n {-ramp} 31.5n {ramp})
Vsel sel 0 PWL(0 0 18n 0 18.1n 1)
Bsml sml 0 V = 'V(sel) * max(V(vmiss) + V(mr), 0)'
Bml ml 0 V = '(1 - V(sel)) * max(V(vhit) + V(hr), 0) + V(sel) * (V(sml) + 0.05)'

Xdut ml sml search bias vhit vmiss match matchb vdd 0 ml_sense
Xlatchm match 0 match_q vdd 0 out_latch
Xlatchmb matchb 0 matchb_q vdd 0 out_latch

.option method=gear klu
.save v(ml) v(sml) v(vhit) v(vmiss) v(match) v(matchb)

.control
tran 10p 32n 0 10p
meas tran t_hit when v(match)=$&half rise=1
meas tran t_miss when v(matchb)=$&half rise=1
meas tran ml_trip find v(ml) at=t_hit
meas tran vhit_trip find v(vhit) at=t_hit
meas tran sml_trip find v(sml) at=t_miss
meas tran vmiss_trip find v(vmiss) at=t_miss
meas tran matchb_first max v(matchb) from=4n to=16n
meas tran match_second max v(match) from=20n to=32n
* the offset includes the comparator's delay times the ramp, the same in every sample
let offset_hit_mv = 1e3 * (ml_trip - vhit_trip)
let offset_miss_mv = 1e3 * (sml_trip - vmiss_trip)
let wrong_rails = (t_hit gt 16n) + (t_miss lt 20n) + (matchb_first gt other_rail) + (match_second gt other_rail)
print offset_hit_mv offset_miss_mv wrong_rails
.endc

.end
