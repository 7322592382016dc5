charge_reference block bench: levels, static current and the kick of sixteen sense amplifiers switching together
.include ../../spice/charge_reference.spice
.include ../../spice/ml_sense.spice
.include ../../spice/row_load.spice

.param vdd=1.8

* the reference on its own supply
Vref vref 0 {vdd}
Vrows vrows 0 {vdd}
Vbuf vbuf 0 {vdd}

* two searches after the operating point, 4 ns reset and 5 ns evaluate
Vsearch search_in 0 PULSE(0 {vdd} 4n 100p 100p 4.9n 9n)
Xsearch search_in 0 0 vbuf vbuf search sky130_fd_sc_hd__buf_4

Xdut bias vmiss vref 0 charge_reference
Cbias bias 0 14.8f
Cvmiss vmiss 0 14.8f

* sixteen rows, one of them a match row
Xrow0 search bias vmiss match0 matchb0 vrows vrows 0 sense_load
Xrow1 search bias vmiss match1 matchb1 vrows vrows 0 sense_load
Xrow2 search bias vmiss match2 matchb2 vrows vrows 0 sense_load
Xrow3 search bias vmiss match3 matchb3 vrows vrows 0 sense_load
Xrow4 search bias vmiss match4 matchb4 vrows vrows 0 sense_load
Xrow5 search bias vmiss match5 matchb5 vrows vrows 0 sense_load
Xrow6 search bias vmiss match6 matchb6 vrows vrows 0 sense_load
Xrow7 search bias vmiss match7 matchb7 vrows vrows 0 sense_load
Xrow8 search bias vmiss match8 matchb8 vrows vrows 0 sense_load
Xrow9 search bias vmiss match9 matchb9 vrows vrows 0 sense_load
Xrow10 search bias vmiss match10 matchb10 vrows vrows 0 sense_load
Xrow11 search bias vmiss match11 matchb11 vrows vrows 0 sense_load
Xrow12 search bias vmiss match12 matchb12 vrows vrows 0 sense_load
Xrow13 search bias vmiss match13 matchb13 vrows vrows 0 sense_load
Xrow14 search bias vmiss match14 matchb14 vrows vrows 0 sense_load
Xrow15 search bias vmiss match15 matchb15 0 vrows 0 sense_load

.save v(bias) v(vmiss) i(vref) v(search)

.control
tran 10p 22n 0 10p
let iref = -i(vref)
meas tran static_current avg iref from=1n to=3.9n
meas tran bias_v find v(bias) at=3.9n
meas tran vmiss_v find v(vmiss) at=3.9n
meas tran bias_max max v(bias) from=3.9n to=22n
meas tran bias_min min v(bias) from=3.9n to=22n
meas tran vmiss_max max v(vmiss) from=3.9n to=22n
meas tran vmiss_min min v(vmiss) from=3.9n to=22n
let static_current_ua = 1e6 * static_current
let kick_bias_mv = 1e3 * (bias_max - bias_v)
if bias_v - bias_min > bias_max - bias_v
  let kick_bias_mv = 1e3 * (bias_v - bias_min)
end
let kick_vmiss_mv = 1e3 * (vmiss_max - vmiss_v)
if vmiss_v - vmiss_min > vmiss_max - vmiss_v
  let kick_vmiss_mv = 1e3 * (vmiss_v - vmiss_min)
end
print static_current_ua kick_bias_mv kick_vmiss_mv
.endc

.end
