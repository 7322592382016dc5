sl_driver block bench: one search-line column of 16 rows
.include ../../spice/sl_driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* one row of column load: the cell's pass devices, one from a low and one from a high storage node
* to its compare node, and the row's share of wire from cam_row_wires
.subckt sl_row_load SL SLB VDD VSS
Xpass_sl VSS SL g VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_slb VDD SLB g VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms VSS g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_sl SL VSS 0.92f
Cwire_slb SLB VSS 0.92f
.ends sl_row_load

Vvdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* key through a kit buffer
Vkey kin 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0)
Xbuf kin 0 0 vdd vdd k sky130_fd_sc_hd__buf_2

Xdut k sl slb vdrv 0 sl_driver

Xrow0 sl slb vdd 0 sl_row_load
Xrow1 sl slb vdd 0 sl_row_load
Xrow2 sl slb vdd 0 sl_row_load
Xrow3 sl slb vdd 0 sl_row_load
Xrow4 sl slb vdd 0 sl_row_load
Xrow5 sl slb vdd 0 sl_row_load
Xrow6 sl slb vdd 0 sl_row_load
Xrow7 sl slb vdd 0 sl_row_load
Xrow8 sl slb vdd 0 sl_row_load
Xrow9 sl slb vdd 0 sl_row_load
Xrow10 sl slb vdd 0 sl_row_load
Xrow11 sl slb vdd 0 sl_row_load
Xrow12 sl slb vdd 0 sl_row_load
Xrow13 sl slb vdd 0 sl_row_load
Xrow14 sl slb vdd 0 sl_row_load
Xrow15 sl slb vdd 0 sl_row_load

.tran 5p 18n

* overlap over all four key changes
.meas tran sl_overlap_v max par('min(v(sl),v(slb))') from=1.5n to=18n

* key edge at the driver input to the last line within 10% of its rail
.meas tran t_rise_sl trig v(k) val={vdd/2} rise=1 targ v(sl) val={0.9*vdd} rise=1
.meas tran t_rise_slb trig v(k) val={vdd/2} rise=1 targ v(slb) val={0.1*vdd} fall=1
.meas tran t_fall_sl trig v(k) val={vdd/2} fall=1 targ v(sl) val={0.1*vdd} fall=1
.meas tran t_fall_slb trig v(k) val={vdd/2} fall=1 targ v(slb) val={0.9*vdd} rise=1
.meas tran sl_delay_ns param='1e9*max(max(t_rise_sl,t_rise_slb),max(t_fall_sl,t_fall_slb))'

* driver supply energy per key change, column load included
.meas tran q_drv integ i(Vdrv) from=1.5n to=17.5n
.meas tran sl_energy_fj param='-1e15*q_drv*vdd/4'

.end
