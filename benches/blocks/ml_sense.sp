ml_sense latch offset: SML stepped against VMISS search by search through a copy of the VMISS copy's resistor and capacitor, and a decision check
.include ../../spice/ml_sense.spice
.include ../../spice/charge_reference.spice
.include ../../spice/out_latch.spice

.param vdd=1.8
.csparam half={vdd/2}
.csparam other_rail={0.3*vdd}

* the sense amplifier and the reference on one supply, the bench's buffer on its own
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* one search of 4 ns after a 3 ns reset phase, from the operating point
Vsearch search_in 0 PULSE(0 {vdd} 3n 100p 100p 3.9n 8n)
Xsearch search_in 0 0 vbuf vbuf search sky130_fd_sc_hd__buf_4

Xref bias vmiss vdd 0 charge_reference
Cbias bias 0 14.8f
Cvmiss vmiss 0 14.8f

* ML as in an all-match row, the drawn row's 27 fF, so the charger and the timer run as in a search
Cml ml 0 27f

* SML held at VMISS plus the step through the same resistor and capacitor as the sense amplifier's copy of
* VMISS, so the latch kicks both inputs alike and the step at which the rails swap is its own offset
Vstep step 0 0
Esml sml_source step vmiss 0 1
Xrsml sml_source sml 0 sky130_fd_pr__res_high_po w=0.35 l=14
Xcsml sml 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

Xdut ml sml search bias vmiss match matchb vdd 0 ml_sense

* the wiring budgeted for the drawn sense amplifier's own nets
Cw_trg xdut.trg 0 3f
Cw_fire xdut.fire 0 3f
Cw_enb xdut.enb 0 3f
Cw_tail xdut.tail 0 3f
Cw_hitb xdut.hitb 0 3f
Cw_missb xdut.missb 0 3f
Cw_da xdut.da 0 1.5f
Cw_db xdut.db 0 1.5f
Cw_tmr xdut.tmr 0 1.5f
Xlatchm match 0 match_q vdd 0 out_latch
Xlatchmb matchb 0 matchb_q vdd 0 out_latch

.option method=gear klu
.save v(match) v(matchb)

.control
* decision check: 60 mV either side of VMISS must raise the right rail and leave the other low
set wrong_rails = 0
foreach side -1 1
  let volts = 0.06 * $side
  alter vstep dc = $&volts
  tran 10p 7n 0 10p
  meas tran match_peak max v(match) from=3n to=7n
  meas tran matchb_peak max v(matchb) from=3n to=7n
  meas tran match_end find v(match) at=6.9n
  meas tran matchb_end find v(matchb) at=6.9n
  if $side lt 0
    let wrong = $wrong_rails + (match_end lt $&half) + (matchb_peak gt $&other_rail)
  else
    let wrong = $wrong_rails + (matchb_end lt $&half) + (match_peak gt $&other_rail)
  end
  set wrong_rails = "$&wrong"

end

* offset: the step where MATCHB takes over from MATCH, by bisection to 0.4 mV between -100 and +100 mV
* the bounds are variables, because each tran starts a plot of its own
set lower = -0.1
set upper = 0.1
repeat 9
  let volts = ($lower + $upper) / 2
  alter vstep dc = $&volts
  tran 10p 7n 0 10p
  meas tran miss_end find v(matchb) at=6.9n
  if miss_end gt $&half
    set upper = "$&volts"
  else
    set lower = "$&volts"
  end
end
let offset_mv = 1e3 * ($lower + $upper) / 2
let wrong_rails = $wrong_rails
print offset_mv wrong_rails
.endc

.end
