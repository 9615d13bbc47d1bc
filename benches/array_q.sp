* array_q: band array impedance between P and N at f_q, k = 10 down to 0 units on

Xdut P N B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VOFF VSS band_array
Xunit PU NU BU VOFF VSS band_unit

* tank nodes at VDD, driven in opposite phase
VP P 0 dc {vdd} ac 0.5 0
VN N 0 dc {vdd} ac 0.5 180
VPU PU 0 dc {vdd} ac 0.5 0
VNU NU 0 dc {vdd} ac 0.5 180

* every bit on; the loop turns them off from the last in thermometer order
VB0 B0 0 dc {vdd}
VB1 B1 0 dc {vdd}
VB2 B2 0 dc {vdd}
VB3 B3 0 dc {vdd}
VB4 B4 0 dc {vdd}
VB5 B5 0 dc {vdd}
VB6 B6 0 dc {vdd}
VB7 B7 0 dc {vdd}
VB8 B8 0 dc {vdd}
VB9 B9 0 dc {vdd}
VBU BU 0 dc {vdd}
VOFF VOFF 0 dc {voff_ratio*vdd}
VSS VSS 0 dc 0

* No .param defaults here. The [spice] includes come first and the last .param wins,
* so a default would shadow sizing's voff_ratio.

.ac lin 1 {f_q} {f_q}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(n) i(vp) i(vn) v(pu) v(nu) i(vpu) i(vnu)
run
wrdata array_q_k10 v(p) v(n) i(vp) i(vn)
wrdata array_q_unit v(pu) v(nu) i(vpu) i(vnu)
destroy all
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vb$bit dc=0
  run
  wrdata array_q_k$bit v(p) v(n) i(vp) i(vn)
  destroy all
end
.endc
.end
