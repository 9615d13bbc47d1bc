* cv_tran: the varactor cell with a sine of tran_amplitude on TANK, VTUNE at tran_vtune

Xdut TANK VTUNE VBIAS VSS varactor

VTANK TANK 0 dc {vdd} sin({vdd} {tran_amplitude} {f_q} 0 0 0)
VTUNE VTUNE 0 dc {tran_vtune}
VBIAS VBIAS 0 dc {var_bias_ratio*vdd}
VSS VSS 0 dc 0

* The gate's mean settles through the bias resistor in a few hundred ns, so 400 periods
* are run and only the last ten are written. tran_amplitude and tran_vtune come from
* the run (the runner's at), never from a default here.
.tran {0.01/f_q} {400/f_q} {390/f_q} {0.01/f_q}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank) i(vtank)
run
wrdata cv_tran.dat v(tank) i(vtank)
destroy all
.endc
.end
