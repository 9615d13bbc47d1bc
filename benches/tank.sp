* tank: the tank alone, no pair, its differential impedance around resonance for every band and window end

Xarray P N B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VOFF VSS band_array
Xvarp P VTUNE VBIAS VSS varactor
Xvarn N VTUNE VBIAS VSS varactor
Xfp P VSS fixed_mim
Xfn N VSS fixed_mim
CPADP P 0 {c_pad}
CPADN N 0 {c_pad}

* inductors to VDD, each with its loss in series
LP VDD LP_R {l_tank}
RP LP_R P {r_tank}
LN VDD LN_R {l_tank}
RN LN_R N {r_tank}

* 1 A into P and out of N, so v(p) - v(n) is the differential impedance
IDRIVE N P dc 0 ac 1

VDD VDD 0 dc {vdd}
VTUNE VTUNE 0 dc {vtune_lo}
VBIAS VBIAS 0 dc {var_bias_ratio*vdd}
VOFF VOFF 0 dc {voff_ratio*vdd}
VSS VSS 0 dc 0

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

* No .param defaults here. The [spice] includes come first and the last .param wins,
* so a default would shadow sizing's ratios or the corner's tank.
.csparam vtune_lo={vtune_lo}
.csparam vtune_hi={vtune_hi}

* 4 MHz steps are enough, because the measure step interpolates Im(Y), which is
* smooth through resonance: within 1e-6 of a 50 kHz sweep.
.ac lin 51 100meg 300meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(n)
foreach k 10 9 8 7 6 5 4 3 2 1 0
  if $k < 10
    alter vb$k dc=0
  end
  alter vtune dc=vtune_lo
  run
  wrdata tank_lo_k$k v(p) v(n)
  destroy all
  alter vtune dc=vtune_hi
  run
  wrdata tank_hi_k$k v(p) v(n)
  destroy all
end
.endc
.end
