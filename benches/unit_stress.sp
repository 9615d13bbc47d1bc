* unit_stress: the switch nodes of one band unit, off, with the tank swinging on its plates
*
* Cell:    Xdut P N B VOFF VSS band_unit; SWA and SWB are nets labelled in its top cell.
* Needs:   .param vdd and f_q (the corner's), voff_ratio and swing_target_v (build/<kit>/sizing.spice).
* Drive:   P and N at vdd (as through the tank inductors) with a differential sine of swing_target_v
*          peak at f_q; the bit off (B = 0). An off unit's switch nodes follow the plates through the
*          MIMs, around VOFF: their peak is the off switch's gate-drain voltage and its pull-downs'
*          drain-source voltage; their trough must stay above VSS (design review DR5).
* Prints:  off_swa_max_v, off_swa_min_v, off_swb_max_v, off_swb_min_v over the last five periods of ten.

Xdut P N B VOFF VSS band_unit

VP P 0 dc {vdd} sin({vdd} {swing_target_v/2} {f_q} 0 0 0)
VN N 0 dc {vdd} sin({vdd} {swing_target_v/2} {f_q} 0 0 180)
VB B 0 dc 0
VOFF VOFF 0 dc {voff_ratio*vdd}
VSS VSS 0 dc 0

.tran {0.01/f_q} {10/f_q}
.meas tran off_swa_max_v max v(xdut.swa) from={5/f_q} to={10/f_q}
.meas tran off_swa_min_v min v(xdut.swa) from={5/f_q} to={10/f_q}
.meas tran off_swb_max_v max v(xdut.swb) from={5/f_q} to={10/f_q}
.meas tran off_swb_min_v min v(xdut.swb) from={5/f_q} to={10/f_q}

.control
set num_threads=1
save v(xdut.swa) v(xdut.swb)
run
.endc
.end
