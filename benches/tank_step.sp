* tank_step: frequency of an ideal LC tank at a given transient step, for the step's share of the band budget

* l_tank and vdd are the corner's; tstep, c_tank and q_tank come from the run. There are no
* defaults here, because a .param later in the deck would shadow the run's own.
LP VDD P {l_tank}
LN VDD N {l_tank}
CP P 0 {c_tank}
CN N 0 {c_tank}
RP P VDD {q_tank*sqrt(l_tank/c_tank)}
RN N VDD {q_tank*sqrt(l_tank/c_tank)}

VDD VDD 0 dc {vdd}

* 1 mA through both inductors at the operating point, released within 1 ps of t = 0
IKICK N P pwl(0 1m 1p 0)

* as the bands bench runs it, the step and the maximum step equal
.tran {tstep} 90n 0 {tstep}

.control
set num_threads=1
save v(p) v(n)
run
let diff = v(p) - v(n)

* ten periods after the first two
meas tran ten_periods trig diff val=0 rise=3 targ diff val=0 rise=13
let f_mhz = 10 / ten_periods / 1e6

* the elements' own frequency, undamped and damped
let f_lc_mhz = 1 / (2 * pi * sqrt(@lp[inductance] * @cp[capacitance])) / 1e6
let q = @rp[resistance] / sqrt(@lp[inductance] / @cp[capacitance])
let f_damped_mhz = f_lc_mhz * sqrt(1 - 1 / (4 * q * q))

* peak swing near the start and the end, for the method's own damping
meas tran early_v max diff from=10n to=20n
meas tran late_v max diff from=80n to=90n
let points = length(time)
print f_mhz f_lc_mhz f_damped_mhz points
rusage all
.endc
.end
