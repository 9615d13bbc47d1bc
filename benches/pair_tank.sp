* pair_tank: the cross-coupled pair alone on a lumped band-10 tank, from a kick to its settled swing

Xdut P N TAIL VG VSS cross_pair

LP VDD P1 {l_tank}
RP P1 P {r_tank}
LN VDD N1 {l_tank}
RN N1 N {r_tank}
CPADP P 0 {c_pad}
CPADN N 0 {c_pad}

* band 10's fixed MIM, array and varactor, lumped, and their loss
CBP P 0 {band10_c}
CBN N 0 {band10_c}
RBP P VDD {band10_r}
RBN N VDD {band10_r}

VDD VDD 0 dc {vdd}
ITAIL TAIL 0 dc {pair_itail}
VG VG 0 dc {pair_vg_ratio*vdd}
VSS VSS 0 dc 0

* differential voltage, for the measures
EDIFF DIFF 0 P N 1

* differential kick of about kick volts, 1 ns after the operating point
IKICK N P pulse(0 {kick*band10_c/2/1n} 1n 10p 10p 1n 1)

.tran 20p 600n 0 20p

.control
set num_threads=1
save v(p) v(n) v(tail) v(diff) v(xdut.ga)
run

* settled swing, and the one before it to show that it has settled
meas tran diff_max max v(diff) from=550n to=600n
meas tran diff_min min v(diff) from=550n to=600n
meas tran early_max max v(diff) from=450n to=500n
meas tran early_min min v(diff) from=450n to=500n
let swing_v = (diff_max - diff_min) / 2
let early_swing_v = (early_max - early_min) / 2

* frequency over five periods
meas tran t_first when v(diff)=0 rise=1 from=550n
meas tran t_last when v(diff)=0 rise=6 from=550n
let f_mhz = 5 / (t_last - t_first) / 1e6

* growth from 10 to 100 mV, and the first crossing of 90 % of the settled swing
meas tran t_10mv when v(diff)=0.01 rise=1
meas tran t_100mv when v(diff)=0.1 rise=1
let decade_ns = (t_100mv - t_10mv) * 1e9
let threshold = 0.9 * swing_v
meas tran t90 when v(diff)=$&threshold rise=1
let t90_ns = t90 * 1e9

* drain, tail and gate excursions of device A
meas tran p_max_v max v(p) from=550n to=600n
meas tran p_min_v min v(p) from=550n to=600n
meas tran tail_min_v min v(tail) from=550n to=600n
let vds_a = v(p) - v(tail)
meas tran vds_max_v max vds_a from=550n to=600n
let vdg_a = v(p) - v(xdut.ga)
meas tran vdg_max_v max vdg_a from=550n to=600n
print swing_v early_swing_v f_mhz decade_ns t90_ns
.endc
.end
