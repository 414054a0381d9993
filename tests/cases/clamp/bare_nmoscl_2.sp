* the kit's nmoscl_2 alone, off at the corner's supply, without extracted wiring
X1 vdd 0 nmoscl_2
VDD vdd 0 {vdd}

.control
set num_threads=1

op
let ileak_ua = -i(vdd) * 1e6
print ileak_ua
.endc
.end
