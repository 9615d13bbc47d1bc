* pair_sweep: the pair's admittance between P and N at f_q, and its tail voltage, over the tail current

Xdut P N TAIL VG VSS cross_pair

* tank nodes at VDD, driven in opposite phase; the tail from an ideal source, stepped below
VP P 0 dc {vdd} ac 0.5 0
VN N 0 dc {vdd} ac 0.5 180
ITAIL TAIL 0 dc 1e-4
VG VG 0 dc {pair_vg_ratio*vdd}
VSS VSS 0 dc 0

.ac lin 1 {f_q} {f_q}

.control
set num_threads=1
set wr_singlescale
save v(p) v(n) i(vp) i(vn) v(tail)

* Each AC run keeps its own operating point as the plot before it, so v(tail)
* is read there, and no second op is solved per point.
option keepopinfo

* 0.1 mA to 3.0 mA in 0.1 mA steps, one row each. The header is written
* with the first row only, and the first row starts the file afresh.
let index = 1
while index <= 30
  let current = index * 1e-4
  alter itail dc = current
  run
  setplot previous
  set op_plot = $curplot
  setplot next
  let itail_a = current
  let v_tail_v = {$op_plot}.v(tail)
  if index = 1
    set wr_vecnames
    unset appendwrite
  else
    unset wr_vecnames
    set appendwrite
  end
  wrdata pair_sweep.dat itail_a v_tail_v v(p) v(n) i(vp) i(vn)
  destroy all
  let index = index + 1
end
.endc
.end
