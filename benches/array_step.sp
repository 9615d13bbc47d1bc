* array_step: cost of a transient step of the band array on an LC tank, all ten units on

Xdut P N B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VOFF VSS band_array

LP VDD P1 {l_tank}
RP P1 P {r_tank}
LN VDD N1 {l_tank}
RN N1 N {r_tank}
CPADP P 0 {c_pad}
CPADN N 0 {c_pad}

VDD VDD 0 dc {vdd}
VOFF VOFF 0 dc {voff_ratio*vdd}
VSS VSS 0 dc 0

* every bit on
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

* differential kick of about kick volts on band 10's capacitance, 1 ns after the operating point
IKICK N P pulse(0 {kick*band10_c/2/1n} 1n 10p 10p 1n 1)

.tran 50p 60n

* rusage gives the transient's time and timepoints, which the benchmark divides
.control
set num_threads=1
save v(p) v(n)
run
rusage all
.endc
.end
