* rx_input clock lanes on the routed tree: latency, skew, duty-cycle distortion and swing
.include $ROOT/build/block/rx_lanes.sp

* Two copies of the lanes, each driven by a bu_buf2 as block/rx_input.sdc drives
* CLK_RX. Copy A sees lone edges, a rise at 100 ps and a fall 620 ps later, so
* that its delays are those OpenSTA takes from the Liberty. Copy B runs the
* 5 GHz clock.
VDD vdd 0 {vdd}
VEDGE edge 0 pulse(0 {vdd} 100p 20p 20p 600p 4n)
VCLK clock 0 pulse(0 {vdd} 100p 20p 20p 80p 200p)
XDRVA edge ina 0 vdd 0 bu_buf2
XDRVB clock inb 0 vdd 0 bu_buf2
XLANESA ina a0 a1 a2 a3 a4 a5 a6 a7 0 vdd 0 rx_lanes
XLANESB inb b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 rx_lanes

* Each lane loaded by four bu_inv1 inputs, the SDC's port load
XLa0a a0 a0a 0 vdd 0 bu_inv1
XLa0b a0 a0b 0 vdd 0 bu_inv1
XLa0c a0 a0c 0 vdd 0 bu_inv1
XLa0d a0 a0d 0 vdd 0 bu_inv1
XLa1a a1 a1a 0 vdd 0 bu_inv1
XLa1b a1 a1b 0 vdd 0 bu_inv1
XLa1c a1 a1c 0 vdd 0 bu_inv1
XLa1d a1 a1d 0 vdd 0 bu_inv1
XLa2a a2 a2a 0 vdd 0 bu_inv1
XLa2b a2 a2b 0 vdd 0 bu_inv1
XLa2c a2 a2c 0 vdd 0 bu_inv1
XLa2d a2 a2d 0 vdd 0 bu_inv1
XLa3a a3 a3a 0 vdd 0 bu_inv1
XLa3b a3 a3b 0 vdd 0 bu_inv1
XLa3c a3 a3c 0 vdd 0 bu_inv1
XLa3d a3 a3d 0 vdd 0 bu_inv1
XLa4a a4 a4a 0 vdd 0 bu_inv1
XLa4b a4 a4b 0 vdd 0 bu_inv1
XLa4c a4 a4c 0 vdd 0 bu_inv1
XLa4d a4 a4d 0 vdd 0 bu_inv1
XLa5a a5 a5a 0 vdd 0 bu_inv1
XLa5b a5 a5b 0 vdd 0 bu_inv1
XLa5c a5 a5c 0 vdd 0 bu_inv1
XLa5d a5 a5d 0 vdd 0 bu_inv1
XLa6a a6 a6a 0 vdd 0 bu_inv1
XLa6b a6 a6b 0 vdd 0 bu_inv1
XLa6c a6 a6c 0 vdd 0 bu_inv1
XLa6d a6 a6d 0 vdd 0 bu_inv1
XLa7a a7 a7a 0 vdd 0 bu_inv1
XLa7b a7 a7b 0 vdd 0 bu_inv1
XLa7c a7 a7c 0 vdd 0 bu_inv1
XLa7d a7 a7d 0 vdd 0 bu_inv1
XLb0a b0 b0a 0 vdd 0 bu_inv1
XLb0b b0 b0b 0 vdd 0 bu_inv1
XLb0c b0 b0c 0 vdd 0 bu_inv1
XLb0d b0 b0d 0 vdd 0 bu_inv1
XLb1a b1 b1a 0 vdd 0 bu_inv1
XLb1b b1 b1b 0 vdd 0 bu_inv1
XLb1c b1 b1c 0 vdd 0 bu_inv1
XLb1d b1 b1d 0 vdd 0 bu_inv1
XLb2a b2 b2a 0 vdd 0 bu_inv1
XLb2b b2 b2b 0 vdd 0 bu_inv1
XLb2c b2 b2c 0 vdd 0 bu_inv1
XLb2d b2 b2d 0 vdd 0 bu_inv1
XLb3a b3 b3a 0 vdd 0 bu_inv1
XLb3b b3 b3b 0 vdd 0 bu_inv1
XLb3c b3 b3c 0 vdd 0 bu_inv1
XLb3d b3 b3d 0 vdd 0 bu_inv1
XLb4a b4 b4a 0 vdd 0 bu_inv1
XLb4b b4 b4b 0 vdd 0 bu_inv1
XLb4c b4 b4c 0 vdd 0 bu_inv1
XLb4d b4 b4d 0 vdd 0 bu_inv1
XLb5a b5 b5a 0 vdd 0 bu_inv1
XLb5b b5 b5b 0 vdd 0 bu_inv1
XLb5c b5 b5c 0 vdd 0 bu_inv1
XLb5d b5 b5d 0 vdd 0 bu_inv1
XLb6a b6 b6a 0 vdd 0 bu_inv1
XLb6b b6 b6b 0 vdd 0 bu_inv1
XLb6c b6 b6c 0 vdd 0 bu_inv1
XLb6d b6 b6d 0 vdd 0 bu_inv1
XLb7a b7 b7a 0 vdd 0 bu_inv1
XLb7b b7 b7b 0 vdd 0 bu_inv1
XLb7c b7 b7c 0 vdd 0 bu_inv1
XLb7d b7 b7d 0 vdd 0 bu_inv1

.option itl1=200 itl4=50

.control
set num_threads=1
tran 0.5p 1.7n 0 0.5p
let half = v(vdd) / 2

* copy A: delay of each lane from CLK_RX, per edge at its output
let in = v(ina) - half
meas tran in_rise when in=0 rise=1
meas tran in_fall when in=0 fall=1
let lane = v(a0) - half
meas tran r0 when lane=0 rise=1
meas tran f0 when lane=0 fall=1
let lane = v(a1) - half
meas tran r1 when lane=0 rise=1
meas tran f1 when lane=0 fall=1
let lane = v(a2) - half
meas tran r2 when lane=0 rise=1
meas tran f2 when lane=0 fall=1
let lane = v(a3) - half
meas tran r3 when lane=0 rise=1
meas tran f3 when lane=0 fall=1
let lane = v(a4) - half
meas tran r4 when lane=0 rise=1
meas tran f4 when lane=0 fall=1
let lane = v(a5) - half
meas tran r5 when lane=0 rise=1
meas tran f5 when lane=0 fall=1
let lane = v(a6) - half
meas tran r6 when lane=0 rise=1
meas tran f6 when lane=0 fall=1
let lane = v(a7) - half
meas tran r7 when lane=0 rise=1
meas tran f7 when lane=0 fall=1
compose rise_ps values r0 r1 r2 r3 r4 r5 r6 r7
compose fall_ps values f0 f1 f2 f3 f4 f5 f6 f7
let rise_ps = (rise_ps - in_rise) * 1e12
let fall_ps = (fall_ps - in_fall) * 1e12
let distortion_ps = rise_ps - fall_ps
let latency_ps = vecmax(rise_ps)
if vecmax(fall_ps) > latency_ps
  let latency_ps = vecmax(fall_ps)
end
let skew_rise_ps = vecmax(rise_ps) - vecmin(rise_ps)
let skew_fall_ps = vecmax(fall_ps) - vecmin(fall_ps)
let dcd_max_ps = vecmax(distortion_ps)
let dcd_min_ps = vecmin(distortion_ps)
echo lane rise_ps $&rise_ps
echo lane fall_ps $&fall_ps
print latency_ps skew_rise_ps skew_fall_ps dcd_max_ps dcd_min_ps

* copy B: least swing of a lane over the last three periods, in % of VDD
meas tran high0 max v(b0) from=1.1n to=1.7n
meas tran low0 min v(b0) from=1.1n to=1.7n
meas tran high1 max v(b1) from=1.1n to=1.7n
meas tran low1 min v(b1) from=1.1n to=1.7n
meas tran high2 max v(b2) from=1.1n to=1.7n
meas tran low2 min v(b2) from=1.1n to=1.7n
meas tran high3 max v(b3) from=1.1n to=1.7n
meas tran low3 min v(b3) from=1.1n to=1.7n
meas tran high4 max v(b4) from=1.1n to=1.7n
meas tran low4 min v(b4) from=1.1n to=1.7n
meas tran high5 max v(b5) from=1.1n to=1.7n
meas tran low5 min v(b5) from=1.1n to=1.7n
meas tran high6 max v(b6) from=1.1n to=1.7n
meas tran low6 min v(b6) from=1.1n to=1.7n
meas tran high7 max v(b7) from=1.1n to=1.7n
meas tran low7 min v(b7) from=1.1n to=1.7n
let s0 = high0 - low0
let s1 = high1 - low1
let s2 = high2 - low2
let s3 = high3 - low3
let s4 = high4 - low4
let s5 = high5 - low5
let s6 = high6 - low6
let s7 = high7 - low7
compose swing values s0 s1 s2 s3 s4 s5 s6 s7
let swing_pct = vecmin(swing) / v(vdd)[0] * 100
echo lane swing $&swing
print swing_pct
.endc
.end
