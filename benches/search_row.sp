Search path of one word row, a one-bit mismatch after idle, all-match, and one-bit mismatch in the first and last bit
.include search_setup.spice
.include search_keys.spice
.include search_probes.spice

.save v(search) v(match) v(matchb) v(vrow) i(vsa) v(xword.ml) v(xword.sml) v(g_first) v(g_last) v(vt_ms)
.save v(vmiss) v(vcopy) v(latch) v(xreference.grep)

.control
tran 10p $&stop_time 0 10p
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
let g_first = v(g_first)
let g_last = v(g_last)
let vt_ms = v(vt_ms)
let vmiss = v(vmiss)
let vcopy = v(vcopy)
let latch = v(latch)
let g_replica = v(xreference.grep)
wrdata search.txt search match matchb vdd isa ml sml g_first g_last vt_ms vmiss vcopy latch g_replica
.endc

.end
