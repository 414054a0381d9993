* bu_esdin_diff: pad leakage and added capacitance at the receiver's common mode (0.6 V)
.param vcm=0.6

* Leakage at the corner's supply
XLEAK lp ln vdd 0 bu_esdin_diff
VDD vdd 0 {vdd}
VLP lp 0 {vcm}
VLN ln 0 {vcm}

* The same with VDD at the pads' voltage: only diodevss_2kv is biased, so the
* difference of the two gives each diode's reverse current apart.
XVSS sp sn vcm 0 bu_esdin_diff
VCM vcm 0 {vcm}
VSP sp 0 {vcm}
VSN sn 0 {vcm}

* Added capacitance, one pad at a time
XCP cpp cpn vdd 0 bu_esdin_diff
VCPP cpp 0 dc {vcm} ac 1
VCPN cpn 0 dc {vcm} ac 0
XCN cnp cnn vdd 0 bu_esdin_diff
VCNP cnp 0 dc {vcm} ac 0
VCNN cnn 0 dc {vcm} ac 1

* The diodes leak femtoamps to picoamps, and gmin's default 1e-12 S would add
* 0.6 pA across every junction.
.option gmin=1e-18 abstol=1e-20 itl1=200 itl2=100

.control
set num_threads=1

op
let vss_p = -i(vsp)
let vss_n = -i(vsn)
let leak_p_net_na = -i(vlp) * 1e9
let leak_n_net_na = -i(vln) * 1e9
let leak_p_na = (abs(vss_p) + abs(vss_p - (-i(vlp)))) * 1e9
let leak_n_na = (abs(vss_n) + abs(vss_n - (-i(vln)))) * 1e9
print leak_p_na leak_n_na leak_p_net_na leak_n_net_na

ac lin 1 1e9 1e9
let cadd_p_ff = abs(imag(i(vcpp))) / (2 * pi * frequency) * 1e15
let cadd_n_ff = abs(imag(i(vcnn))) / (2 * pi * frequency) * 1e15
let cmis_pct = abs(cadd_p_ff - cadd_n_ff) / ((cadd_p_ff + cadd_n_ff) / 2) * 100
print cadd_p_ff cadd_n_ff cmis_pct
.endc
.end
