Supply tone record as the rf benches write it: 1 nH and 0.5 Ohm into a bare 25.33 pF, and a 50 Ohm, 1 pF high-pass
Vdd supply 0 dc 0 ac 1
Rsupply supply supply_l 0.5
Lsupply supply_l vdd 1n
Cbank vdd 0 25.330296p
Chigh supply load 1p
Rhigh load 0 50
.control
set wr_singlescale
set wr_vecnames
ac lin 291 0.1g 3g
let vdd_db = db(v(vdd)/v(supply))
let load_db = db(v(load)/v(supply))
wrdata supply_divider.dat vdd_db load_db
.endc
.end
