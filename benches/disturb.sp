disturb bench: 100 key changes on one search-line column, storage nodes of a cell holding 1 and a cell holding 0
.include ../spice/cam_cell.spice
.include ../spice/sl_driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* other rows of the column: a pass-device gate and 1.6 fF of wire on each line
.subckt sl_row_load SL SLB VSS
Xpass_sl VSS SL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_slb VSS SLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_sl SL VSS 1.6f
Cwire_slb SLB VSS 1.6f
.ends sl_row_load

Vvdd vdd 0 {vdd}

* key edge every 4 ns from 2 ns, 100 edges
Vkey kin 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Xbuf kin 0 0 vdd vdd k sky130_fd_sc_hd__buf_2

Xdriver k sl slb vdd 0 sl_driver

* word lines and read word lines low, bit lines and read bit lines high as in the reset phase
* ML and SML are tied to ground, as the sense amplifier holds them while SEARCH is low
Xcell_one 0 vdd vdd sl slb 0 0 0 vdd vdd 0 cam_cell
Xcell_zero 0 vdd vdd sl slb 0 0 0 vdd vdd 0 cam_cell
Cwire_sl sl 0 3.2f
Cwire_slb slb 0 3.2f
Xrow2 sl slb 0 sl_row_load
Xrow3 sl slb 0 sl_row_load
Xrow4 sl slb 0 sl_row_load
Xrow5 sl slb 0 sl_row_load
Xrow6 sl slb 0 sl_row_load
Xrow7 sl slb 0 sl_row_load
Xrow8 sl slb 0 sl_row_load
Xrow9 sl slb 0 sl_row_load
Xrow10 sl slb 0 sl_row_load
Xrow11 sl slb 0 sl_row_load
Xrow12 sl slb 0 sl_row_load
Xrow13 sl slb 0 sl_row_load
Xrow14 sl slb 0 sl_row_load
Xrow15 sl slb 0 sl_row_load

.ic v(xcell_one.q)={vdd} v(xcell_one.qb)=0 v(xcell_zero.q)=0 v(xcell_zero.qb)={vdd}
.tran 20p 402n

* lowest node that holds 1, highest node that holds 0
.meas tran one_q_min min v(xcell_one.q) from=1n to=402n
.meas tran zero_qb_min min v(xcell_zero.qb) from=1n to=402n
.meas tran one_qb_max max v(xcell_one.qb) from=1n to=402n
.meas tran zero_q_max max v(xcell_zero.q) from=1n to=402n
.meas tran storage_bump_v param='max(vdd-min(one_q_min,zero_qb_min),max(one_qb_max,zero_q_max))'
.meas tran storage_margin_v param='min(min(one_q_min,zero_qb_min),vdd-max(one_qb_max,zero_q_max))'

* key changes seen at the driver input
.meas tran key_rises when v(k)={vdd/2} rise=50
.meas tran key_falls when v(k)={vdd/2} fall=50

.end
