* pair_y: differential admittance of the cross-coupled pair between P and N at f_q

Xdut P N TAIL VG VSS cross_pair

* tank nodes at VDD, driven in opposite phase; the band-10 tail from an ideal source
VP P 0 dc {vdd} ac 0.5 0
VN N 0 dc {vdd} ac 0.5 180
ITAIL TAIL 0 dc {pair_itail}
VG VG 0 dc {pair_vg_ratio*vdd}
VSS VSS 0 dc 0

.ac lin 1 {f_q} {f_q}

.control
set num_threads=1
save v(p) v(n) i(vp) i(vn)
run
let y = (i(vn) - i(vp)) / 2 / (v(p) - v(n))
let g_diff_ms = real(y) * 1e3
let c_diff_ff = imag(y) / (2 * pi * real(frequency)) * 1e15
print g_diff_ms c_diff_ff
destroy all
.endc
.end
