* cv: the varactor cell's admittance at TANK at f_q, against VTUNE over the window and against VBIAS at each end

Xdut TANK VTUNE VBIAS VSS varactor

VTANK TANK 0 dc {vdd} ac 1
VTUNE VTUNE 0 dc {vtune_lo}
VBIAS VBIAS 0 dc {var_bias_ratio*vdd}
VSS VSS 0 dc 0

* No .param defaults here. The [spice] includes come first and the last .param wins,
* so a default would shadow sizing's var_bias_ratio or the corner's window.
.csparam vtune_lo={vtune_lo}
.csparam vtune_hi={vtune_hi}
.csparam vbias_nominal={var_bias_ratio*vdd}
.csparam swing_target={swing_target_v}

.ac lin 1 {f_q} {f_q}

.control
set num_threads=1
set wr_singlescale
save v(tank) i(vtank) v(xdut.varg)

* One AC run per DC point, each row appended to the file. The header is written
* with the first row only, and the first row starts the file afresh.

* VTUNE over the window, both ends included
let tune_step = 0.05
let tune_last = ceil((vtune_hi - vtune_lo) / tune_step - 1e-6)
let index = 0
while index <= tune_last
  let tune = vtune_lo + index * tune_step
  if tune > vtune_hi
    let tune = vtune_hi
  end
  alter vtune dc = tune
  run
  let vtune_dc = tune
  let vbias_dc = vbias_nominal
  let swing_v = swing_target
  if index = 0
    set wr_vecnames
    unset appendwrite
  else
    unset wr_vecnames
    set appendwrite
  end
  wrdata cv_window.dat vtune_dc vbias_dc v(tank) i(vtank) v(xdut.varg) swing_v
  destroy all
  let index = index + 1
end

* VBIAS around its nominal level at each window end
let bias_step = 0.02
let bias_span = 2.0
let bias_last = ceil(2 * bias_span / bias_step - 1e-6)
let end_index = 0
while end_index < 2
  if end_index = 0
    let tune = vtune_lo
    set end_file = cv_end_lo.dat
  else
    let tune = vtune_hi
    set end_file = cv_end_hi.dat
  end
  alter vtune dc = tune
  let index = 0
  while index <= bias_last
    let bias = vbias_nominal - bias_span + index * bias_step
    if bias > vbias_nominal + bias_span
      let bias = vbias_nominal + bias_span
    end
    alter vbias dc = bias
    run
    let vtune_dc = tune
    let vbias_dc = bias
    if index = 0
      set wr_vecnames
      unset appendwrite
    else
      unset wr_vecnames
      set appendwrite
    end
    wrdata $end_file vtune_dc vbias_dc v(tank) i(vtank) v(xdut.varg)
    destroy all
    let index = index + 1
  end
  let end_index = end_index + 1
end
.endc
.end
