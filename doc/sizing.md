# Band plan: sizing of the tank on both kits

The tank has one off-chip inductor of l_tank (40 nH) on each side, and on each node the pad's c_pad, the
fixed MIM, the cross-coupled pair, one varactor cell and the band array. The band plan places the eleven
bands of the ten-unit array so that together they cover 165 to 230 MHz at every corner with the bands
overlapping. `arlo_bank.sizing.plan` computes it from tables of the extracted cells, and
`make sizing KIT=<kit>` writes the sizes to designs/lc_core/<kit>.plan.toml. That file is generated, while
designs/lc_core/<kit>.toml holds the design's choices, such as the grid, the finger lengths, the swing
target, the fixed MIM's plate count and the plan's margins. A key that is in both files is refused.

In this first part the plan sizes the band unit's MIM, the varactor's gate rows and coupling MIM, and the
fixed MIM of each tank node. The fixed MIM is drawn with the core. The switch, the pair, the tail and the
bias levels are sized in the second part (pending: brief:sizing).

## The tank per side

Band k with the varactor at one end of the tuning window resonates at f = 1 / (2 pi sqrt(l_tank C)), where
C is the capacitance per side:

    C(k, end) = C_fixed + c_pad + C_pair + C_array(k) + C_var(end, A)

The differential tank is 2 l_tank with C / 2, so it resonates at the same f. fmax(k) takes the end with the
least C_var and fmin(k) the end with the most.

| term | table | bench |
|---|---|---|
| C_array(k), Q(k) | build/<kit>/figures/band_array.csv, k = 0 to 10 | array_q on the extracted array |
| C_on, C_off, Q of one unit | build/<kit>/figures/band_unit.csv | switch_q on the extracted unit |
| C_pair, G_pair per side | build/<kit>/figures/cross_pair.csv, at band 10's tail and VG | pair_y on the extracted pair |
| C_var at each end and amplitude A | designs/tables/<kit>/varactor_cv.csv | cv on the extracted varactor |
| MIM per um2 and per um of edge | designs/tables/<kit>/mim.csv | two plates of the kit's MIM, 10 and 25 um |

`make tables` writes every table, and each first line names the command and the last commit to change
its inputs. The two tables under designs/tables/ are committed and held to a fresh build by signoff's
[[rebuilt]]. The three under build/<kit>/figures/ come from Magic's rc extractions, whose last digits move
between environments (see "Repeatable tables" below), so they are not committed. tests/cases/sizing/ holds
all five tables of the run at commit c9d036c as test inputs.

C_array(k) comes from the array, not from the unit. In the array each unit's switch node couples about
110 fF to the P bus, so the SKY130 step is 1437.0 fF at tt where C_on - C_off of the unit alone gives
1384.2 fF (design review A4). A is the amplitude per side, half of the differential swing target
swing_target_v, because the cv bench drives one node (design review DR23). The plan reads C_var at A
between the table's rows of 0.1 V. It also prints the small-signal plan, with C_var at amplitude 0, which
the tank bench checks.

On SG13G2 the array's C(k) comes from Magic's rc extraction, the netlist that signoff signs the array off
on. klayout-pex does not extract the array in `make views` (pending: brief:sg13g2:kpex). On the whole
array, in the review, P held 343.4 fF of wiring on klayout-pex's netlist against 286.4 fF on Magic's.
That 57 fF per side is 0.5 % of band 0's 10.6 pF at tt and moves its frequency by about 0.3 %. Magic's
netlist also counts the rppd bias strings' body capacitance about twice (brief:sg13g2:kpex_band_unit),
which lowers the off units' Q but barely moves C.

## Equations (2) and (3) of the paper

The seed copy of the paper garbles both equations, so they are derived here from the terms around them
(its Fig. 2). With N band switches, each with Cminband off and Cratioband x Cminband on, and a varactor of
Cmin and Cratio:

    (2)  (fmax / fmin)^2 = (Cmin Cratio + N Cminband Cratioband) / (Cmin + N Cminband)

    (3)  Cmin (Cratio - 1) = Cminband (Cratioband (1 + alpha) - 1),  0 < alpha < 1 - 1 / Cratioband

Equation (3) says that the varactor's range covers one band step, Cminband (Cratioband - 1), plus an
overlap of alpha Cratioband Cminband, which stays below one step. With a minus sign before alpha, as one
reading of the garbled text allows, the overlap would be negative. `arlo_bank.sizing.paper` holds both.

The project's tank adds a fixed part (C_fixed, c_pad and C_pair) that the paper's equation (2) leaves out,
and its step and C(0) come from the array. The plan therefore evaluates every band at every corner, which
is equation (2) at k = 0 and k = N and equation (3) between each pair of bands. With the fixed MIM chosen as
described below, the steps are as follows.

1. The fixed MIM's side is set where f_high at the worst corner and f_low at the worst corner keep the same
   relative margin, on a 0.05 um grid.
2. If no fixed MIM meets both ends with the margin [plan] f_margin (0.5 %), the window ratio of equation (2)
   is short. The unit's MIM then grows by the least factor that closes it, scaled at tt by the kit's
   per-area and per-edge values.
3. If a pair of bands then overlaps by less than the row's 1 MHz plus [plan] overlap_margin_mhz
   (0.5 MHz), the varactor's range of equation (3) is short. The varactor then grows by the least factor of
   gate rows that meets it, and its coupling MIM grows with it.
4. A cell keeps the size it was built at while every row holds with its margin there, and the plan never
   shrinks a cell. The fixed MIM also keeps its size while every row holds, and is balanced again only
   where one fails.
5. A factor that grows a cell is searched in steps of 2 % and then by bisection, because too large a
   varactor closes the window again. Where a grown plate would pass the kit's largest, sizing fails and
   names the key of the choices file to change. SKY130's coupling plates are already 30 um, the largest
   cap_mim_m3_1 plate, so its varactor can only grow by more plates.

A changed cell is built and measured again. `make sizing` repeats views, tables and plan until the plan's
sizes are the ones its cells were built at, and fails with the sizes of each round after [plan] rounds (4)
without a fixed point. The committed plans are fixed points: their sizes come back unchanged from the
tables of cells built at them (signoff's [[rebuilt]] in every CI run, and tests/test_sizing.py on the
recorded tables).

The least N is found with the same steps. An array of n units is the built one with its mean step, and its
C(0) moves by the unit's C_off for each unit taken out or added. The fixed MIM is solved again for each n.

## The plan

Both kits keep the unit, the varactor and their MIMs at the sizes that they were built at. The plan
computed the fixed MIM, which it balanced between f_low and f_high.

| kit | unit MIM | varactor | fixed MIM per side | C_fixed at tt | least N |
|---|---|---|---|---|---|
| SKY130 | 26 um | 8 rows of 60 gates, six 30 um coupling plates | 9 plates of 19.5 um | 6950 fF | 9 |
| SG13G2 | 30.2 um | 5 rows of 40 gates, four 42.6 um coupling plates | 1 plate of 70.45 um | 7456 fF | 9 |

Predicted band edges, with the varactor cycle-averaged at A (0.55 V per side on SKY130, 0.36 V on SG13G2)
and small-signal. The margin is to the row's limit (f_low at most 165 MHz, f_high at least 230 MHz, an
overlap of at least 1 MHz). Every figure is from `make sizing KIT=<kit>` at commit c9d036c
(build/<kit>/plan_margins.txt):

| kit | corner | f_low, MHz | f_high, MHz | least overlap, MHz (bands) | small-signal f_low, f_high, overlap |
|---|---|---|---|---|---|
| SKY130 | tt | 152.26 (+12.74) | 247.23 (+17.23) | 3.60 (+2.60, 9 and 10) | 152.18, 247.38, 3.73 |
| SKY130 | ss_hot | 146.11 (+18.89) | 237.92 (+7.92) | 2.31 (+1.31, 9 and 10) | 145.88, 237.97, 2.56 |
| SKY130 | ff_cold | 159.39 (+5.61) | 257.41 (+27.41) | 4.25 (+3.25, 9 and 10) | 159.36, 257.92, 4.25 |
| SG13G2 | tt | 154.19 (+10.81) | 244.13 (+14.13) | 4.02 (+3.02, 9 and 10) | 154.15, 244.19, 4.02 |
| SG13G2 | ss_hot | 148.47 (+16.53) | 235.99 (+5.99) | 3.28 (+2.28, 9 and 10) | 148.43, 236.18, 3.38 |
| SG13G2 | ff_cold | 160.73 (+4.27) | 253.02 (+23.02) | 4.09 (+3.09, 9 and 10) | 160.70, 253.05, 4.09 |

The window's ends bind at opposite corners, f_high at ss_hot (MIM high) and f_low at ff_cold (MIM low). The
least overlap is always between bands 9 and 10, where the step is largest in frequency against the
varactor's range. N = 9 would still meet every row with its margin on both kits, so N = 10 holds one unit
in hand.

The prototypes run outside the project are near this plan. SKY130's held both ends with a fixed MIM of
60.5 um a side (about 7.3 pF), against 6950 fF here. Its least overlap, 2.3 MHz at ss_hot between bands 9
and 10, matches the plan's 2.31 MHz. Its f_high at ss_hot was 230.5 MHz against the plan's 237.9 MHz. The
prototype's fixed tail swung band 0 by 2.4 to 2.8 V differential, which raises the varactor's low-end C
above the table's value at 0.55 V per side (design review DR6), and the extracted cells with the pair run
2.8 to 2.9 % below the schematic's frequency. The per-band swing comes with part two. SG13G2's prototype
held both ends with 69.3 um (7.21 pF at tt), against 70.45 um here, and its least overlap was 3.22 MHz at
ss_hot between bands 9 and 10, against the plan's 3.28 MHz.

C_pair on SKY130 is 11.1 fF at tt, 38.2 fF at ss_hot and -54.7 fF at ff_cold. At f_q the pair's
admittance lags its gm through the gate coupling, so its imaginary part is small and at ff_cold
inductive. SG13G2's pair gives 203 to 207 fF.

## Second calculations

| check | what is compared | tolerance | where |
|---|---|---|---|
| tank bench | AC resonance of the tank alone (array, two varactors, fixed MIM, c_pad, l_tank with r_tank) against the small-signal plan, each band at both window ends, tt | 1 % | `make tank-check KIT=<kit>`, and rows tank_f_low, tank_f_high, tank_overlap (stretch) at every corner |
| cv_tran | the plan's C_var at A at the window end that A moves most, against a transient of the extracted varactor driven at A, tt | 2 % | `make varactor-check KIT=<kit>` |
| resonance | 1 / (2 pi sqrt(L C)) of 40 nH and 11.97 pF per side, 230.009 MHz, against the differential 80 nH and 5.985 pF | hand calculation | tests/test_sizing.py |
| pair per side | pair_y on a stand-in of 100 fF from each node to VSS, and of 100 fF from P to N | hand calculation | tests/test_sizing_tables.py |
| MIM values | 2 fF/um2 and 0.15 fF/um from plates of 10 and 25 um | hand calculation | tests/test_sizing_tables.py |

The tank bench at every corner, from `signoff run` in `.ci/run` on a clean clone of commit a963ab5
(build/signoff/lc_core_<kit>/spec/values.csv), beside the small-signal plan of the same tank, without
the pair, from the tables of commit c9d036c. `make tank-check` in the same run held every band edge at tt
within 0.09 % of the plan on both kits.

| kit | corner | tank f_low, MHz | plan | tank f_high, MHz | plan | tank overlap, MHz | plan |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 152.09 | 152.21 | 247.43 | 247.51 | 3.74 | 3.73 |
| SKY130 | ss_hot | 145.87 | 145.98 | 238.29 | 238.37 | 2.58 | 2.57 |
| SKY130 | ff_cold | 159.07 | 159.19 | 257.11 | 257.18 | 4.24 | 4.23 |
| SG13G2 | tt | 154.62 | 154.75 | 246.63 | 246.59 | 4.07 | 4.07 |
| SG13G2 | ss_hot | 148.83 | 148.96 | 238.33 | 238.32 | 3.43 | 3.42 |
| SG13G2 | ff_cold | 161.26 | 161.39 | 255.82 | 255.74 | 4.14 | 4.14 |

The tank resonates up to 0.08 % below the plan, by the inductor's and the array's loss, which the plan
leaves out. The pair adds 11 fF per side on SKY130 and 205 fF on SG13G2 at tt, which would move band 0 of
SG13G2 by 1.0 %, so the check leaves it out of the plan as the bench leaves it out of the tank.

The AC run sees the small-signal varactor, so it is held to the small-signal plan and not to the
cycle-averaged band edges (design review DR14). Those are held to the bands bench when the core exists.

The varactor hold gave 1784.1 fF in the plan against 1784.1 fF in the transient on SKY130 (VTUNE at
1.5 V, 0.55 V per side), and 1325.1 fF against 1323.4 fF (+0.12 %) on SG13G2 (VTUNE at 1.0 V, 0.36 V per
side), from `make varactor-check` at commit c9d036c. Read at the differential swing instead, the SKY130
table gives 2018.5 fF at 1.1 V, 13 % above, which the check refuses (tests/test_sizing_tables.py).

## Repeatable tables

Magic's rc extraction of one GDS attached some terminals to other resistor nodes from run to run, so the
array's least Q at ss_hot read 21.971 in one run and 21.983 in another (design review A8 and DR20). Every
`signoff extract` that the project runs now runs under `setarch -R`, without address-space randomisation.
In one environment that is enough. tests/test_repeat.py runs views, tables and plan five times from an
empty build on SKY130 and finds the same bytes each time, and five such runs on SG13G2, on a working tree of
this step, gave the same tables, plans and netlists of Magic (15 min 26 s).

Across environments it is not. CI's first run of this step, in a clone at another path with an empty HOME,
extracted SKY130's band_array into a reduced netlist with 469 lines unlike that of the clone that made
the tables. Its Q moved in the second decimal (32.50 against 32.51 at tt with one unit on) and its C by up
to 1.5e-3 fF. Two extractions of Magic in CI's environment agreed, and one in this shell's differed from
them in 112 lines. With a fixed, minimal environment, clones at /work/main and /tmp/tab still differed from
one at /tmp/ci/main in 296 lines. The band plan therefore keeps these figures out of committed files. Only varactor_cv (Magic's extraction
without resistance on SKY130, klayout-pex's on SG13G2) and mim are committed. The plan file holds sizes, and
each size stays as built while its margins hold, so a figure that moves in its last digits leaves the plan
unchanged. Six runs of `signoff extract` on SKY130's band_array without `setarch -R`, in one shell, gave the
same netlist, so this machine did not show the run-to-run difference that the band array's record (run 8)
found.

klayout-pex's netlist of SG13G2's band_unit, which runs with two threads, differed in 22 lines in one of the
five runs on SG13G2 (coupling capacitances near 0.01 fF). It feeds `make kpex-rows` only, and no table or
plan.

## The paper's figures

`arlo_bank.sizing.paper` recomputes each figure from what the paper states, and tests/test_paper.py holds
each to the printed value at its printed precision.

| figure | from | computed | printed |
|---|---|---|---|
| tank capacitance ratio | (230 / 165)^2 | 1.9431 | 1.943 |
| f_low | 2 x 87.5 MHz / 1.06 | 165.09 MHz | 165 MHz |
| f_high | 2 x 108 MHz / 0.94 | 229.79 MHz | 230 MHz |
| L(10 kHz) | 10 log10(df^2 / (2 fm^2 NBW)), 16 Hz rms, fm = 10 kHz, NBW = 5 kHz | -95.92 dBc/Hz | -96 dBc/Hz |
| switch Ron, at most | 1 / (2 pi 200 MHz x 23 x 1.5 pF) | 23.07 ohm | Q over 23 |
| Cratioband | 1.5 pF / 370 fF | 4.054 | 4.05 |

The 6 % spread is read as a part whose frequency lands anywhere within 6 % of nominal. A fast part must
still reach 175 MHz and a slow one 216 MHz. Dividing the low end by 1.06 and the high end by 0.94 is the only
reading that rounds to both printed ends. With the paper's N = 10, Cminband = 370 fF, Cratioband = 4.05 and
its p-n varactor ratio of 1.7, equation (3) at alpha = 0.1 asks for a varactor range of 1.28 pF, and
equation (2) then gives a ratio of 3.28, well above 1.943, because the paper's equation (2) has no fixed
capacitance.
