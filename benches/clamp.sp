* bu_clamp: off-state leakage from VDD to VSS at the corner's supply

* The clamp's gate is tied to its source inside nmoscl_2, so it is off.
XDUT vdd 0 bu_clamp
VDD vdd 0 {vdd}

.control
set num_threads=1

op
let ileak_ua = -i(vdd) * 1e6
print ileak_ua
.endc
.end
