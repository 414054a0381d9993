* receiver first stage: the delay bu_esdin_diff adds behind a 100 ohm differential source
.param vcm=0.6 swing=0.2 edge=20p rload=1.5k cload=20f

* Bias: 100 uA into the diode-connected master; each tail mirrors it 1:4
IREF vdd vbias 100u
XMB vbias vbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* Differential source, 50 ohm on each side, one rising and one falling edge
VSP sp 0 pulse({vcm-swing} {vcm+swing} 100p {edge} {edge} 480p 1n)
VSN sn 0 pulse({vcm+swing} {vcm-swing} 100p {edge} {edge} 480p 1n)
VDD vdd 0 {vdd}

* Stage with the cell on its inputs
RPA sp pa 50
RNA sn na 50
XESD pa na vdd 0 bu_esdin_diff
XM1A ona pa ta 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XM2A opa na ta 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMTA ta vbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
RL1A vdd ona {rload}
RL2A vdd opa {rload}
CL1A ona 0 {cload}
CL2A opa 0 {cload}

* The same stage without it
RPB sp pb 50
RNB sn nb 50
XM1B onb pb tb 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XM2B opb nb tb 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMTB tb vbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
RL1B vdd onb {rload}
RL2B vdd opb {rload}
CL1B onb 0 {cload}
CL2B opb 0 {cload}

.option itl1=200 itl4=50

.control
set num_threads=1
tran 0.1p 1n 0 0.1p
let outa = v(opa) - v(ona)
let outb = v(opb) - v(onb)
meas tran rise_a when outa=0 rise=1
meas tran rise_b when outb=0 rise=1
meas tran fall_a when outa=0 fall=1
meas tran fall_b when outb=0 fall=1
* one figure per edge, each judged
let delay_add_ps = (rise_a - rise_b) * 1e12
print delay_add_ps
let delay_add_ps = (fall_a - fall_b) * 1e12
print delay_add_ps
.endc
.end
