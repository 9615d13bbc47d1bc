* bias_z: the impedance that each bias generator sees, at 1 MHz

X1 P1 N1 B1 VOFF1 VSS band_unit
X2 TANK VTUNE VBIAS VSS varactor
X3 P3 N3 TAIL VG VSS cross_pair

* every other port at its DC level and AC ground, the tail from an ideal source
VP1 P1 0 dc {vdd}
VN1 N1 0 dc {vdd}
VB1 B1 0 dc {vdd}
VTANK TANK 0 dc {vdd}
VTUNE VTUNE 0 dc {vtune_lo}
VP3 P3 0 dc {vdd}
VN3 N3 0 dc {vdd}
ITAIL TAIL 0 dc {pair_itail}
VSS VSS 0 dc 0

* bias generators, AC on one at a time
VOFF1 VOFF1 0 dc {voff_ratio*vdd} ac 0
VBIAS VBIAS 0 dc {var_bias_ratio*vdd} ac 0
VG VG 0 dc {pair_vg_ratio*vdd} ac 0

.ac lin 1 1meg 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voff1) i(voff1) v(vbias) i(vbias) v(vg) i(vg)

* DC load on VOFF with the unit on
op
let voff_v = v(voff1)
let i_voff_on_ua = -i(voff1) * 1e6
setscale voff_v
wrdata bias_z_op.dat i_voff_on_ua
destroy all

* VOFF, the unit on and then off
alter voff1 ac = 1
run
wrdata bias_z_voff_on.dat v(voff1) i(voff1)
destroy all

alter vb1 dc = 0
run
wrdata bias_z_voff_off.dat v(voff1) i(voff1)
destroy all
alter voff1 ac = 0

* VBIAS, then VG
alter vbias ac = 1
run
wrdata bias_z_vbias.dat v(vbias) i(vbias)
destroy all
alter vbias ac = 0

alter vg ac = 1
run
wrdata bias_z_vg.dat v(vg) i(vg)
destroy all
.endc
.end
