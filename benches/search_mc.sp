Search decisions of one word row under mismatch, a one-bit mismatch after idle, all-match, and one-bit mismatch in the first and last bit
.include search_setup.spice
.include search_keys.spice

* device bypass: delays within 2 ps of the run without it and 7 ps of reltol 1e-4 at tt, 27% less CPU
.option bypass=1

.save v(search) v(match) v(matchb) v(vrow) i(vsa)

.control
tran 10p $&stop_time 0 40p
set wr_singlescale
set wr_vecnames
option numdgt=7
let search = v(search)
let match = v(match)
let matchb = v(matchb)
let vdd = v(vrow)
let isa = -i(vsa)
wrdata search.txt search match matchb vdd isa
.endc

.end
