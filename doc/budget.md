# Sign-off budget

The project's budget is 60 minutes for `.ci/run` on a 2-core machine, and 25 minutes for one kit's
`signoff run` (architecture, section 9). This page plans the SKY130 sign-off's simulations as steps times the
measured cost of a step, before the core exists to measure them whole.

## Measured cost of a step

All at tt, one ngspice thread, 60 ns at 50 ps unless the bench runs otherwise:

| netlist | ms a step | run |
|---|---|---|
| band_array, Magic's rc extraction | 12.3 | `make bench-array` (the band array's record, run 12) |
| band_array, reduced (signed off) | 2.79 | the same run |
| band_array, schematic | 0.62 | the same run |
| band_array, reduced (array_step) | 3.02 | `make budgets` in `.ci/run` at 2071cfa |
| band_unit, Magic's rc extraction (unit_stress) | 0.50 | the same |
| cross_pair, Magic's rc extraction (pair_tank) | 0.15 | the same |
| varactor, merged (cv_tran) | 0.07 | the same |

The core is not built, so its cost is taken as the sum of its parts: the reduced array, the pair and two
varactors, about 3.1 ms a step. The tail mirror and the interaction of the parts are not in that figure. With
the 3.02 ms that CI's run gives for the array, it is 3.3 ms, and every figure below is about 7 % higher.

## Planned simulations

A bands point runs at most 150 ns at 50 ps (3000 steps), and a bands run is 22 points. Start-up runs bands 0
and 10 at both window ends for 1 us, or 3.5 us where the envelope has not settled, as under pair_cut. Minutes
are on 2 cores at 3.1 ms a step, two runs at a time.

| simulation | runs | steps a run | minutes on 2 cores |
|---|---|---|---|
| bands, 3 corners | 3 | 66,000 | 5.1 |
| bands, 30 mismatch samples at tt | 30 | 66,000 | 51.1 |
| bands under unit_open, 3 corners | 3 | 66,000 | 5.1 |
| start-up, 3 corners (4 cases of 1 us) | 3 | 80,000 | 6.2 |
| start-up under pair_cut, 3 corners (4 cases of 3.5 us) | 3 | 280,000 | 21.7 |
| stress, 3 corners (8 points) | 3 | 24,000 | 1.9 |
| curves, 3 corners (11 bands, 13 Vtune points each) | 3 | 429,000 | 33.2 |
| total | | | 124 |

The plan does not fit: 124 minutes against 25, about five times over. In `.ci/run` at 2071cfa SKY130's sign-off
took 78 s of checks without any of these, and SG13G2's 220 s (`make budgets`).

## Knobs, in the order we would turn them

1. **Step size.** ngspice's trapezoidal rule puts a linear tank's frequency low by (2/(wh)) atan(wh/2) - 1,
   a known, one-sided error that the measure step could divide out. Measured on an ideal tank with the
   maximum step held (benches/tank_step.sp, tests/test_tank_step.py):

   | step | error at 165 MHz | error at 230 MHz |
   |---|---|---|
   | 25 ps | -56 ppm | -109 ppm |
   | 50 ps | -224 ppm | -435 ppm |
   | 100 ps | -894 ppm | -1736 ppm |
   | 200 ps | -3560 ppm | -6878 ppm |

   Gear integration at the same step is about four times worse, and it damps the tank. 100 ps halves every
   run's steps, for 0.17 % at 230 MHz.
2. **Periods a point.** Settling and ten whole periods need about 90 ns at 165 MHz, not 150 ns.
3. **Curves.** kvco_monotonic is a stretch row. Run at tt only, it costs 11 minutes, not 33.
4. **The netlist.** The reduced array is 0.23 of Magic's per step and 4.5 times its schematic. Merging each
   switch's ten fingers, after reducing the straps between them to one resistance each, is the next step.

With 100 ps and 90 ns points, the same plan is about 43 minutes on 2 cores, still over.

## Measured: `.ci/run` on two cores

`.ci/run` on a clean clone of commit 18cd65e (sizing's second part: the switch, pair, tail and bias tables,
`make drive-check`, and a mismatch test of 120 samples), pinned to two cores (`taskset -c 0,1`) with an
empty HOME, passed in 35 min 54 s. The unit tests took 6 min 52 s. `make budgets` in that run gave, per
check of `signoff run`, in seconds:

| check | SKY130 | SG13G2 |
|---|---|---|
| drc | 12.6 | 11.2 |
| lvs | 15.0 | 10.9 |
| pex | 14.9 | 11.2 |
| spec | 40.8 | 190.8 |
| faults | 84.0 | 414.5 |
| total | 170.7 | 640.3 |

The earlier run below is kept as it was measured.

`.ci/run` on a clean clone of commit 69d7a76, pinned to two cores (`taskset -c 0,1`) with an empty HOME,
passed in 39 min 10 s, against the budget of 60 minutes. The unit tests took 6 min 31 s, of which the five
clean runs of tests/test_repeat.py take about 2 min. `make budgets` in the same run gave these seconds per
check of `signoff run`:

| check | SKY130 | SG13G2 |
|---|---|---|
| drc | 12.8 | 17.9 |
| lvs | 19.3 | 14.2 |
| pex | 19.1 | 16.1 |
| spec | 42.7 | 225.7 |
| faults | 100.3 | 520.8 |
| total | 199.4 | 796.7 |

SG13G2's sign-off is 13.3 minutes, under the 25 minutes a kit's run may take. Outside signoff, the band
plan's varactor check runs one transient of 40,000 steps on SG13G2's klayout-pex varactor, which costs
6.1 ms a step (3 min 46 s). The tank bench costs about 24 s a corner on SG13G2 and 1.5 s on SKY130. The same
`.ci/run` on eight cores, at commit a963ab5, took 27 min 19 s.
