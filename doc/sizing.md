# Sizing of the LC core on both kits

The tank has one off-chip inductor of l_tank (40 nH) on each side, and on each node the pad's c_pad, the
fixed MIM, the cross-coupled pair, one varactor cell and the band array. The band plan places the eleven
bands of the ten-unit array so that together they cover 165 to 230 MHz at every corner with the bands
overlapping. The drive sizes the switch from its on-resistance against Q, the pair and the tail per band from
the tank's loss, and bounds the bias generators. `arlo_bank.sizing` computes all of it from tables of the
extracted cells, and `make sizing KIT=<kit>` writes every size to designs/lc_core/<kit>.plan.toml. That file is
generated, while designs/lc_core/<kit>.toml holds the design's choices: the grid, the finger lengths, the swing
target, the bias ratios, the fixed MIM's plate count and the plan's margins. A key that is in both files is
refused.

| size | where it is written | from |
|---|---|---|
| band unit's MIM, varactor rows and coupling MIM, fixed MIM | [band_unit] mim_side, [varactor], [core] | the band plan |
| switch fingers | [band_unit] switch_nf | Ron against Q at the worst corner |
| pair fingers | [cross_pair] fingers | start-up margin in the lossiest band |
| tail current per band, as a base and a leg per bit | [tail] base_ma, leg_ma; [bias] pair_itail (band 10) | the swing target on each band's least Rp |
| band 10 lumped for pair_tank | [bias] band10_c, band10_r | the tank at band 10's lossiest point |
| most source resistance of VOFF, VBIAS and VG | [bias] voff_source_max_ohm, vbias_source_max_ohm, vg_source_max_ohm | the bias nodes' load and settling |

## The tank per side

Band k with the varactor at one end of the tuning window resonates at f = 1 / (2 pi sqrt(l_tank C)), where
C is the capacitance per side:

    C(k, end) = C_fixed + c_pad + C_pair + C_array(k) + C_var(end, A)

The differential tank is 2 l_tank with C / 2, so it resonates at the same f. fmax(k) takes the end with the
least C_var and fmin(k) the end with the most.

| term | table | bench |
|---|---|---|
| C_array(k), Q(k) | build/<kit>/figures/band_array.csv, k = 0 to 10 | array_q on the extracted array |
| C_on, C_off, Q of one unit; the buses' R; the off node's trough and peak | build/<kit>/figures/band_unit.csv | switch_q and unit_stress on the extracted unit, array_q |
| C_pair, G_pair per side and the tail's DC level, 0.1 to 3.0 mA | build/<kit>/figures/pair_sweep.csv | pair_sweep on the extracted pair |
| R and C seen from VOFF, VBIAS and VG; VOFF's load per on unit | build/<kit>/figures/bias.csv | bias_z on the three extracted cells |
| C_var at each end and amplitude A | designs/tables/<kit>/varactor_cv.csv | cv on the extracted varactor |
| Q_var at each end, small-signal | designs/tables/<kit>/varactor_q.csv | cv on the extracted varactor |
| the switch device's Ron and off C | designs/tables/<kit>/switch.csv | the band unit's switch line alone, from the kit's model |
| MIM per um2 and per um of edge | designs/tables/<kit>/mim.csv | two plates of the kit's MIM, 10 and 25 um |

`make tables` writes every table, and each first line names the command and the last commit to change
its inputs. The four tables under designs/tables/ are committed and held to a fresh build by signoff's
[[rebuilt]]. The four under build/<kit>/figures/ come from Magic's rc extractions, whose last digits move
between environments (see "Repeatable tables" below), so they are not committed. tests/cases/sizing/ holds
all eight tables of the runs at commits 1469d05 (SKY130) and 329dde4 (SG13G2) as test inputs.

C_array(k) comes from the array, not from the unit. In the array each unit's switch node couples about
110 fF to the P bus, so the SKY130 step was 1437.0 fF at tt where C_on - C_off of the unit alone gave
1384.2 fF (tables of commit c9d036c, design review A4). A is the amplitude per side, half of a band's
differential swing, because the cv bench drives one node (design review DR23). The plan reads C_var at A
between the table's rows of 0.1 V, each band at each window end at its own swing (see "The swing per band").
It also prints the small-signal plan, with C_var at amplitude 0, which the tank bench checks.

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

A changed cell is built and measured again. `make sizing` repeats views, tables and plan (installing each
round's views, which signoff extracts the unit and the pair against) until the plan is the one its cells
were built at, and fails with the sizes of each round after [plan] rounds (4) without a fixed point.
The committed plans are fixed points: their sizes come back unchanged from the tables of cells built at them (signoff's [[rebuilt]] in every CI run, and tests/test_sizing.py on the
recorded tables).

The least N is found with the same steps. An array of n units is the built one with its mean step, and its
C(0) moves by the unit's C_off for each unit taken out or added. The fixed MIM is solved again for each n,
with every band at the target's amplitude.

## The plan

| kit | unit MIM | switch | varactor | pair | fixed MIM per side | least N |
|---|---|---|---|---|---|---|
| SKY130 | 26 um | 12 fingers of 3.6 um (43.2 um) | 8 rows of 60 gates, six 30 um coupling plates | 8 fingers of 5 um | 9 plates of 19.5 um | 9 |
| SG13G2 | 30.2 um | 10 fingers of 3.6 um (36 um) | 5 rows of 40 gates, four 42.6 um coupling plates | 12 fingers of 5 um | 1 plate of 70.45 um | 9 |

Every figure in this section and the next four is from `make sizing KIT=sky130` at commit 1469d05, which
took three rounds (it widened SKY130's switch from 10 to 12 fingers and its pair from 4 to 8, and kept both
in the third round), and `make sizing KIT=sg13g2` at commit 329dde4, which took two (it kept every cell and
wrote the drive's figures), each in a clean clone (build/<kit>/plan_margins.txt). The recorded tables in
tests/cases/sizing/ are those runs' last. `make sizing` at commits 3f97e9b, e2ec3d2, 1e1fe64 and baf64f2
(SKY130) and 3f97e9b, ca23f8d, 1e1fe64 and baf64f2 (SG13G2) gave the same plans in one round.

Predicted band edges, each band at each window end with the varactor cycle-averaged at its own swing, and
small-signal. The margin is to the row's limit (f_low at most 165 MHz, f_high at least 230 MHz, an overlap of
at least 1 MHz):

| kit | corner | f_low, MHz | f_high, MHz | least overlap, MHz (bands) | small-signal f_low, f_high, overlap |
|---|---|---|---|---|---|
| SKY130 | tt | 152.21 (+12.79) | 245.51 (+15.51) | 3.52 (+2.52, 9 and 10) | 152.09, 245.86, 3.75 |
| SKY130 | ss_hot | 146.00 (+19.00) | 236.55 (+6.55) | 2.32 (+1.32, 9 and 10) | 145.78, 236.64, 2.57 |
| SKY130 | ff_cold | 159.39 (+5.61) | 254.90 (+24.90) | 4.21 (+3.21, 9 and 10) | 159.33, 255.99, 4.21 |
| SG13G2 | tt | 154.20 (+10.80) | 243.91 (+13.91) | 4.02 (+3.02, 9 and 10) | 154.15, 244.24, 4.02 |
| SG13G2 | ss_hot | 148.47 (+16.53) | 235.66 (+5.66) | 3.26 (+2.26, 9 and 10) | 148.43, 236.23, 3.38 |
| SG13G2 | ff_cold | 160.75 (+4.25) | 252.78 (+22.78) | 4.09 (+3.09, 9 and 10) | 160.70, 253.09, 4.09 |

The window's ends bind at opposite corners, f_high at ss_hot (MIM high) and f_low at ff_cold (MIM low). The
least overlap is always between bands 9 and 10, where the step is largest in frequency against the
varactor's range. N = 9 would still meet every row with its margin on both kits, so N = 10 holds one unit
in hand. SKY130's wider switch adds 6.7 fF of off capacitance per unit and side at ss_hot (63.0 against
56.3 fF); f_high at ss_hot is 236.55 MHz against 237.92 MHz in the first part's plan (commit c9d036c), and
the fixed MIM still holds its margins and keeps its size.

The prototypes run outside the project are near this plan. SKY130's held both ends with a fixed MIM of
60.5 um a side (about 7.3 pF), against 6950 fF here. Its least overlap, 2.3 MHz at ss_hot between bands 9
and 10, matches the plan's 2.32 MHz. Its f_high at ss_hot was 230.5 MHz against the plan's 236.6 MHz. The
prototype's fixed tail swung band 0 by 2.4 to 2.8 V differential, which raises the varactor's low-end C
above the table's value (design review DR6); the per-band tail swings band 0 by 1.10 to 1.35 V. The
extracted cells with the pair ran 2.8 to 2.9 % below the schematic's frequency there. SG13G2's prototype
held both ends with 69.3 um (7.21 pF at tt), against 70.45 um here, and its least overlap was 3.22 MHz at
ss_hot between bands 9 and 10, against the plan's 3.26 MHz.

C_pair is read from the pair table at each band's tail current. On SKY130 it is small, and at some currents
and corners negative: at f_q the pair's admittance lags its gm through the gate coupling, so its imaginary
part is small. SG13G2's pair gives about 200 to 210 fF.

## The switch

The switch is sized at its worst corner from the unit's series resistance. At f_q the on unit is a series R
and C between P and N, R = 1 / (w Cs Q) with Cs half the per-side C_on, from switch_q on the extracted unit.
The switch device's own Ron comes from the kit's model: the band unit's switch line alone, at VG = VDD with both
ends at VSS (table switch). The rest of R is the unit's wiring (contacts, straps, spines, plates and vias).
In the array every on unit also sees the buses, 2 N bus_r_ohm in its share of the series R. With f fingers
against the built f0:

    Q(f) = 1 / (w Cs (Ron f0 / f + R_wiring + 2 N bus_r))

The switch keeps its built fingers while Q in the array at the worst corner holds the switch Q row's floor of
20 with [plan] switch_q_margin (10 %), so at least 22. Otherwise it takes the least even count that does, and
the plan never narrows it. The least count is printed either way.

| kit | fingers (least) | worst corner | Ron | wiring | device's share | Q alone | Q in the array | switch_shrunk |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 12 (10) | ss_hot | 24.98 ohm | 11.91 ohm | 68 % | 26.85 | 25.60 | 6 fingers, Q 16.0 |
| SG13G2 | 10 (8) | ss_hot | 22.42 ohm | 9.53 ohm | 70 % | 32.71 | 31.69 | 4 fingers, Q 15.9 |

The worst corner is ss_hot on both kits (SKY130: ss at 125 °C, passives high; SG13G2: ss at 125 °C, wcs).
SG13G2's DR16 crossing, a 1.08 V gate at that corner, is not one of the configuration's corners; at 10 fingers
its Q was 29.0 on the extracted unit (the band unit's record, run 11), 45 % over the floor.

At the 10 fingers it was built with, SKY130's unit gave Q 23.0 alone and 22.0 in the array at ss_hot (tables
of commit c9d036c), under 22, so the plan widened it to 12. The model holds the wiring fixed, but part of it
scales with the finger count: from 12 fingers it predicts 23.65 alone at 10, against the 23.0 measured there
(+2.8 %). The two extractions (13.10 ohm of wiring at 10 fingers, 11.91 ohm at 12) split SKY130's wiring
into about 6.0 ohm that does not move with the switch (plates, spines, vias) and 71 ohm x finger that does
(5.9 ohm at 12 fingers; by the band unit's record, mostly the one column of diffusion contacts on each
stripe). The device sets Q: it holds about two thirds of the series R on both kits. The model errs the safe
way where it sizes: a switch that it grows gains a little more Q than predicted, and a cut loses more. The
least count that it prints errs the other way: at 10 fingers it predicts 22.67 in the array, where 22.0 was
measured.

What else would buy Q, on SKY130 at ss_hot:

- The gate length is the kit's least (0.15 um on SKY130, 0.13 um on SG13G2), so Ron x W is fixed and Ron
  falls only with W. More fingers of the same 3.6 um, or longer fingers, cost the same off capacitance for
  the same W: about 2.2 fF per finger and node at ss_hot (26.9 fF at 12 fingers).
- A second contact column on every stripe would halve the part of the wiring that scales with fingers, about
  3.0 ohm at 12 fingers: Q alone from 26.85 to about 29.2. Each stripe's junction widens with it.
- The fixed 6.0 ohm alone would cap the unit's Q at 1 / (w Cs 6.0 ohm) = 166 at ss_hot, well clear.

The switch's off capacitance is fed back into the band plan through the tables: the unit is built and
measured again at the new width. Between rounds the plan adds the device's own change, f / f0 - 1 times its
off C, to each off unit.

## The pair and the tail

The tank's loss per side, per band k, corner and window end, is a parallel conductance at the band's own
frequency f:

    G_tank = r_tank / (r_tank^2 + (w l_tank)^2) + w^2 C_array(k) / (w_q Q_array(k)) + w^2 C_var / (w_q Q_var)

The array's and the varactor's terms read each as a series RC whose Q is the table's at f_q. The array's Q
holds the off units' bias resistors (on SG13G2 the rppd strings, design review G2) and the buses. The pair's
own loading, its output conductance and its gate bias resistors, is inside its table: pair_sweep gives the
pair's per-side conductance G_pair(I) at f_q, negative where it gains. The fixed MIM's and the pad's loss
are left out. Rp = 1 / G_tank.

Tail. The tail is a base leg and one leg per band bit, B0 to B9, so band k carries I(k) = base + the legs of
B0 to B(k-1). I(k) is set for the swing target on the band's least Rp over corners and ends, from the
current-limited swing (4 / pi) I Rp = swing_target_v, and never falls from band to band. A current is
written in uA; a current of the last plan stays while it is at least the need and at most 3 % above it.

Pair. The start-up margin is -G_pair(I(k)) x Rp at the lossiest band of every corner, and the pair keeps
its fingers while the least of them is at least [plan] startup_margin (3). Otherwise it grows in its
primitive's steps of four fingers, its table scaled at the same current density:
G(f, I) = f / f0 x G(f0, I f0 / f). The lossiest band is band 10 at every corner on both kits.

| kit | pair | start-up margin | tail: base, band 10 | legs B0 to B9, mA | band 10 for pair_tank |
|---|---|---|---|---|---|
| SKY130 | 8 fingers (4 before) | 3.84 at ss_hot, band 10 | 0.601, 1.489 mA | 0.130, 0.115, 0.075, 0.091, 0.087, 0.083, 0.080, 0.077, 0.076, 0.074 | 28.63 pF, 2081 ohm |
| SG13G2 | 12 fingers | 3.18 at ss_hot, band 10 | 0.449, 0.900 mA | 0.053, 0.050, 0.048, 0.046, 0.045, 0.043, 0.042, 0.042, 0.041, 0.041 | 27.52 pF, 2571 ohm |

At 4 fingers and band 10's 1.49 mA, SKY130's pair started with a margin under 3. The SKY130 legs of B2 and B3
are uneven because I(1) and I(2) were kept from the first round within their 3 %. Both tails stay far under
the tail_current row's 2.5 mA.

Band 10 for pair_tank is the fixed MIM, the array and the varactor at band 10's lossiest point (ss_hot,
vtune_lo), and band10_r their loss alone: the bench adds the inductor with r_tank and the pair itself.

On SG13G2 the pair's TAIL sits at 0.330 V at ss_hot and 0.9 mA, its DC level in pair_sweep (design review
G11). The legs are drawn with the core, and each must hold its current at that level. A 160/0.5 um leg
copied 0.837 mA at 0.33 V at ss 125 °C (the pair's record, SG13G2, run D); at that density band 10's
0.900 mA needs about 172/0.5 um in all. The plan does not size the legs' devices: the core's schematic
draws them and its bands bench measures the current they hold.

## The swing per band

The swing sets the varactor's cycle-averaged C, and the C sets each band's frequency and loss. The plan
therefore runs the band plan, the tail and the pair to a fixed point: each band at each corner and end takes
the amplitude (2 / pi) I(k) Rp per side, until no amplitude moves by more than 0.1 mV. It took 4 rounds on
SKY130 and 3 on SG13G2, and fails with the largest move of every round after 30.

| kit | band | tail, mA | Rp at ss_hot, ohm | swing, V, least to most | off node's trough, V | its peak, V | pair's drain over gate, V |
|---|---|---|---|---|---|---|---|
| SKY130 | 0 | 0.601 | 1442 | 1.103 to 1.346 | 0.431 | 1.730 | 1.886 |
| SKY130 | 9 | 1.415 | 611 | 1.100 to 1.518 | 0.348 | 1.813 | 2.058 |
| SKY130 | 10 | 1.489 | 581 | 1.100 to 1.520 | no off unit | | 2.060 |
| SG13G2 | 0 | 0.449 | 1260 | 0.720 to 0.899 | 0.287 | 1.153 | 1.259 |
| SG13G2 | 9 | 0.859 | 659 | 0.720 to 0.971 | 0.253 | 1.188 | 1.331 |
| SG13G2 | 10 | 0.900 | 629 | 0.721 to 0.971 | no off unit | | 1.331 |

The least swing is at ss_hot and the most at ff_cold, where Rp is highest. Every band holds the swing row's
floor (0.99 V and 0.66 V) with the target's margin. The off node's trough and peak scale from unit_stress on
the extracted unit at the swing target, by the band's largest swing; the trough stays above VSS (the
off_node_low rows) and the peak under the off_node_high rows' bound (1.95 V on SKY130, 1.65 V on SG13G2).

A pair device's drain peaks half the swing above VDD while its gate, driven from the other drain, falls about
as far below VG, so its drain stands VDD - VG plus the whole swing over its gate (the coupling's share of
0.96 taken as 1). pair_tank printed 1.651 V there at a 1.134 V swing, where this gives 1.674 V (the pair's
record, run 3). Its drain-to-source peak hardly moves with the swing (1.60 to 1.68 V there), because TAIL
rises while the other device conducts. On SG13G2 the drain over the gate stays 0.32 V under the kit's
1.65 V. On SKY130 it reaches 2.06 V at ff_cold, over the 1.95 V that the off_node_high rows print as a
stretch bound not yet cited from the kit: the fixed tail per band gives ff_cold up to 38 % more swing than
ss_hot. Nothing in the plan closes that; a tail that tracks the corner would, and it is not built
(design review S1).

## The bias generators

Each bias node settles through its bias resistor r against its capacitance c; bias_z reads both at 1 MHz as a
series RC from the generator's port, on the extracted cells. A generator of source resistance R shared by n
such nodes lengthens the time constant from r c to (r + n R) c. The bound lets it lengthen by at most [plan]
bias_tau_growth (10 %): R <= 0.1 r / n, with n = 10 band units on VOFF, the two varactor cells on VBIAS and
the one pair on VG. VOFF also carries the on units' bias resistors: in band k, k units draw VOFF / (r / 2)
each, and VOFF may move by at most [plan] voff_share (a tenth) of the last off unit's trough margin (design
review DR13). The bound is the least over bands and corners, written down to two figures.

| kit | VOFF, ohm | binding | VBIAS, ohm | VG, ohm | node time constants (VOFF, VBIAS, VG), ns |
|---|---|---|---|---|---|
| SKY130 | 740 | band 9 at ff_cold: 45.4 uA against a 0.348 V trough margin | 490 | 2100 | 893, 250, 46 |
| SG13G2 | 210 | band 9 at ff_cold: 116.5 uA against a 0.253 V trough margin | 1300 | 2300 | 211, 615, 163 |

The time constants are the longest over corners. Each is one node's own: seen from the port, n nodes in
parallel give r / n against n c. SKY130's off switch node settles in 893 ns at ss_hot, its 0.57 Mohm bias
resistor against 1.56 pF, since for a slow shift the unit's MIM counts in full (its far plate is at AC
ground). The architecture's bands bench assumes about 145 ns for the varactor's gate and 220 ns for the off
nodes on SKY130 (section 6); the extracted cells give 250 ns and 893 ns at ss_hot (203 ns and 686 ns at tt),
and SG13G2's varactor gate 615 ns. A divider of 43 kohm feeding both varactor gates on SKY130 would give
(9.8 + 2 x 43) kohm x 17.9 pF = 1.7 us. The bands bench must extrapolate each segment's drift with the
time constants of this table, and the generators must hold their bounds (design review DR21).

## Second calculations

| check | what is compared | tolerance | where |
|---|---|---|---|
| tank bench | AC resonance of the tank alone (array, two varactors, fixed MIM, c_pad, l_tank with r_tank) against the small-signal plan, each band at both window ends, tt | 1 % | `make tank-check KIT=<kit>`, and rows tank_f_low, tank_f_high, tank_overlap (stretch) at every corner |
| cv_tran | the plan's C_var at A at the window end that A moves most, against a transient of the extracted varactor driven at A, tt | 2 % | `make varactor-check KIT=<kit>` |
| resonance | 1 / (2 pi sqrt(L C)) of 40 nH and 11.97 pF per side, 230.009 MHz, against the differential 80 nH and 5.985 pF | hand calculation | tests/test_sizing.py |
| pair per side | pair_sweep on a stand-in of 100 fF from each node to VSS, and of 100 fF from P to N, at all 30 currents | hand calculation | tests/test_sizing_tables.py |
| MIM values | 2 fF/um2 and 0.15 fF/um from plates of 10 and 25 um | hand calculation | tests/test_sizing_tables.py |
| critical gm | at the current where the pair table's -G meets the lossiest band's G_tank, the op's gm against (G_tank + gds + k^2 / Rbias) / k, every corner | 5 % | `make drive-check KIT=<kit>` (pair_gm on the schematic, pair_y on the extracted pair) |
| tail current | band 10's swing on pair_tank with the plan's band10_c, band10_r and pair_itail against (4 / pi) I Rp, at ss_hot | 10 % | `make drive-check KIT=<kit>` |
| switch Q | the unit's series R from Q and C_on, 1 / (2 pi 200 MHz x 803.45 fF x 23) = 43.07 ohm | hand calculation | tests/test_sizing_drive.py |
| inductor loss | l_tank with r_tank as a parallel Rp, Q wL = 1508 ohm at 200 MHz | hand calculation | tests/test_sizing_drive.py |
| switch table | Ron x W of the plan's switch against the first calculation's 769, 1087 and 570 ohm um (run C, 10 mV across): 764, 1079 and 566 at 12 fingers | 2 % | tests/test_sizing.py |

`make drive-check` on the build of commit 3613488 in /work/main, as the tables of the plan above:

| kit | corner | G_tank, mS | critical current, mA | gm_crit, mS | op's gm, mS |
|---|---|---|---|---|---|
| SKY130 | tt | 1.4879 | 0.176 | 1.6878 | 1.7415 (+3.2 %) |
| SKY130 | ss_hot | 1.7227 | 0.273 | 1.9300 | 1.9786 (+2.5 %) |
| SKY130 | ff_cold | 1.3029 | 0.112 | 1.4803 | 1.5362 (+3.8 %) |
| SG13G2 | tt | 1.4273 | 0.133 | 1.5874 | 1.6143 (+1.7 %) |
| SG13G2 | ss_hot | 1.5901 | 0.176 | 1.7662 | 1.7841 (+1.0 %) |
| SG13G2 | ff_cold | 1.2978 | 0.103 | 1.4493 | 1.4537 (+0.3 %) |

The op's gm is the schematic pair's and the table is the extracted pair's, which is 1 to 2 % weaker, so gm
comes out a little above gm_crit. Half or twice the tank's G misses the 5 % band at every corner.

| kit | run at ss_hot | tail, mA | swing, V | (4 / pi) I Rp, V | Rp, ohm |
|---|---|---|---|---|---|
| SKY130 | schematic | 1.489 | 1.0761 | 1.1001 (-2.2 %) | 580.3 |
| SKY130 | schematic | 2.978 | 2.1677 | 2.1991 (-1.4 %) | 580.3 |
| SKY130 | extracted pair | 1.489 | 1.0747 | 1.0991 (-2.2 %) | |
| SG13G2 | schematic | 0.900 | 0.7018 | 0.7212 (-2.7 %) | 629.4 |
| SG13G2 | schematic | 1.800 | 1.4175 | 1.4415 (-1.7 %) | 629.4 |

The swing falls short of the formula because the pair does not switch its current fully: a Fourier
transform of the two drain currents on SKY130 at ss_hot gave a fundamental 2.0 % short of (4 / pi) I at band
10's current, 5.8 % at half of it and 1.0 % at twice it. The gate bias resistors' loading, k^2 Rp / Rbias,
takes about 0.9 % more; harmonics and the tail node's ripple are under 1 %. SG13G2's extracted pair_tank costs
about a minute a run and is left out of the check.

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
one at /tmp/ci/main in 296 lines. The band plan therefore keeps these figures out of committed files. Only
varactor_cv and varactor_q (Magic's extraction without resistance on SKY130, klayout-pex's on SG13G2), switch
(the kit's model alone) and mim are committed. The plan file holds sizes, and
each size stays as built while its margins hold, so a figure that moves in its last digits leaves the plan
unchanged. Six runs of `signoff extract` on SKY130's band_array without `setarch -R`, in one shell, gave the
same netlist, so this machine did not show the run-to-run difference that the band array's record (run 8)
found.

The drive's figures come from those moving tables too, so each keeps the value of the last plan while it
holds: a tail current while it is at least the need and at most 3 % above it, band10_c and band10_r within
2 %, and a source bound written down to two figures while it is at most the need and within 10 % of it. The
plans made in two environments (a clean clone and the working tree at another path) agreed on SKY130 to
the digit; on SG13G2 band10_r read 2571 ohm in one and 2572 ohm in the other, which the 2 % rule absorbs.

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

## The band unit's first calculation

The band unit was first sized in a hand calculation on each kit, before sizing was code. Those two calculations are
replaced by the plan above. The figures of theirs that the records still cite are kept here, each with its
run: on SKY130 runs A to H, on the models of the kit and the layout of commit fd3171f; on SG13G2 runs A to
I, on the kit's models and the schematic (their decks are in the history at commits c7e2704 and cf5acde).
All runs used ngspice 45 with one thread.

| SKY130, switch | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ron x W at Vds = 10 mV, 36 um in 10 fingers (run C), ohm um | 769 | 1087 | 570 |
| Q at 36 um: formula 2 / (w Ron Cmim) (runs B, C) | 54.5 | 34.3 | 83.1 |
| Q at 36 um: schematic unit (run F) | 55.0 | 34.6 | 84.1 |
| Q at 36 um: rc-extracted unit (run H) | 32.3 | 23.0 | 43.3 |
| Q at 28 um: rc-extracted unit (run H) | 26.3 | 18.5 | 35.4 |
| one switch node off, other at AC ground, 36 um (run D), fF | 21.0 | 22.7 | 19.2 |
| bias resistor, four 0.35 x 17 um segments (run E), kohm | 500.4 | 575.3 | 425.4 |
| band 0's tank Rp lost to ten off units' bias resistors | 3.8 % | 3.4 % | 4.5 % |

- The floor of 20 at ss_hot and 200 MHz allows 49.5 ohm in series with the rc-extracted unit's C_on of
  1607 fF. Keeping the top of design review DR7's allowance, 20 %, for the layout, the first size was
  W >= 1091 / 43.2 = 25.3 um, drawn at 28 um. Extracted, the layout added 14.9 ohm at 28 um and 13.1 ohm
  at 36 um, so the switch was drawn at 36 um.
- An off unit adds 22.2 fF per side at tt on the schematic and 54.4 fF on the rc-extracted unit (run H).
- At VOFF = 1.08 V an off node swings between 0.54 V and 1.62 V under 1.1 V differential at 230 MHz (run G).

| SG13G2, switch | tt | ss_hot | ss_hot, 1.08 V gate | ff_cold |
|---|---|---|---|---|
| Ron x W at Vds = 10 mV (run C), ohm um | 639 | 813 | 959 | 571 |
| Q at 36 um: formula (runs B, C) | 65.3 | 46.7 | 39.6 | 81.2 |
| Q at 36 um: schematic unit (run F) | 65.0 | 46.4 | 39.2 | 80.8 |
| Q at 36 um: predicted with 15 ohm of layout and 5 % more C_on | 33.6 | 26.6 | 24.0 | 39.6 |

- The unit's MIM of 30.2 um gives 1372.9 fF at tt (run B); C_on at ss_hot is 1510.2 fF (run F).
- At ss_hot a 1.08 V gate raises Ron by 18.0 % at 10 mV across the switch. Design review DR16's 19.5 % is
  the 0.1 V chord (902 and 1090 ohm um, run C).
- The layout was assumed to add 15 ohm, the top of SKY130's 13 to 15 ohm. With it the channel could have
  35.0 ohm at the crossing, so W >= 27.4 um; the switch was drawn at 36 um. The extracted unit later showed
  9.5 ohm of layout (the band unit's record).
- One switch node off with the other at AC ground gives 20.0 fF from the drain side and 21.0 fF from the
  source side at tt (run D). An off unit adds 30.0 fF per side at tt on the schematic (run F).
- Each bias resistor is an rppd string of 0.5 um, the kit's least width (Rppd.a). At 230 MHz a string's
  parallel resistance peaks between 240 and 280 um and falls past it (run H), so it is 240 um in eight
  segments: 123.0, 137.8 and 109.8 kohm at tt, ss_hot and ff_cold (run E), 170 ppm/K.
- Ten off units' strings lower band 0's tank Rp by 17.1, 16.3 and 18.1 % (run F), against SKY130's 3.4 to
  4.5 %; no length or width of rppd does better. The kit's rhigh, 120 um in sixteen segments, gives 217 kohm
  and 3.4 fF at 230 MHz (run I) and would about halve the loss; the architecture names rppd, so it was not
  adopted.
- The off node's bound is 1.65 V, "VGS ≤ 1,65 V @ 125°C" for the thin-oxide NMOS in the SG13G2 Process
  Specification, Rev. 1.2, section 2.1 (design review DR18). Under 0.72 V differential at 230 MHz an off node
  runs from 0.366 V to 1.074 V at VOFF = 0.72 V (run G).
- In band 9 at ff_cold eighteen strings draw 118 uA from VOFF; at a tenth of the trough margin then taken
  (0.37 V) VOFF's source needed 310 ohm or less. The plan's bound, from every band's own swing, is 210 ohm.
