# Band array: design and sign-off record

The band array is the tank's band capacitance: ten band units in one column, inside a ring of 26 dummies.
Band k switches on the units of bits B0 to B(k-1), in an order whose centroid stays at the array's centre,
so a linear gradient in the MIM's capacitance shifts no band. The array compiler
(`arlo_bank.compiler.array`) builds it from the signed-off band unit and the [band_array] table of
designs/lc_core/sky130.toml (one column of ten rows), and `make views` writes its GDS, SPICE and LEF. The
SPICE view holds the units as ten instances of band_unit and the dummies as MIMs with both plates on VSS,
never `m=`.

| port | metal | net |
|---|---|---|
| P, N | met5 | the tank nodes: the bottom plates of every unit's MIMs, through the P and N buses |
| B0 to B9 | met3 | one unit's bit each; B1, B3, B5, B7 and B9 at the bottom edge, the others at the top |
| VOFF | met3 | every unit's bias resistors, at the bottom edge |
| VSS | met3 | every unit's tap and pull-downs, and every dummy, at the bottom edge |

SWA9 and SWB9 name the switch nodes of the last unit in thermometer order (B9's) in the top cell, with no
pin, so that the core's stress bench can probe the last off unit (design review DR13). The array is 213.28
by 339.62 um, 72,434 um2 (signoff's lef check and area figure, run 1).

## Order

![band_array](band_array_floorplan.png)

The picture is the built GDS with each unit's place in switching order (0 is B0's unit, D a dummy), drawn by
`make floorplan KIT=sky130` (run 4). The script refuses a GDS whose units do not sit where a fresh build
puts them.

`arlo_bank.compiler.order` takes the groups in switching order and gives each mirrored pairs of sites,
nearest the centre first. A group of odd count takes the centre site where there is one, or one half of a
pair whose other half the next odd group takes. After every group the units on so far, and each group of
two or more units, must have their centroid within half a pitch of the centre on each axis, or the order
is refused. In one column of ten the first unit lies half a row pitch from the centre. So does every odd
k, and every even k is centred:

| k | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| centroid offset in y, um | 14.19 | 0 | 14.19 | 0 | 14.19 | 0 | 14.19 | 0 | 14.19 | 0 |
| in row pitches | 0.5 | 0 | 0.5 | 0 | 0.5 | 0 | 0.5 | 0 | 0.5 | 0 |

The offset in x is 0 at every k. The pitches are 72.96 um across and 28.385 um up (run 4). The weighted
groups of the release-2 DAC (1, 1, 2, 4 ... 128 on 16 x 16) are centred by the same function; its tests
hold both cases, an order exactly half a pitch off and one grid step more, and the bad inputs.

## Buses, lines and dummies

Each unit's P plate is its left edge and N its right. A met3 riser, 2 um wide, runs along the whole edge of
each plate and climbs through via3 and via4 to met5. The P bus is a met5 sheet over the column's left half
and the N bus its mirror image over the right half, so each unit's P and N paths have the same length,
layers and via counts. The pins sit at mid-height, where the sheets are fed. The risers' met4 stays 0.1 um
back from the plate's edge, because m4.5ab asks 0.4 um from met4 wider than 3 um.

The bit, VOFF and VSS lines run in met3 up the free lane between each unit's two spines. They land on the
unit's met1 bars through via and via2 stacks. The lower five units are reached from the bottom edge and
the upper five from the top, so seven line slots serve ten bits. VOFF and VSS take the middle slots,
because VOFF's bar is the unit's shortest. The lines are 0.38 um wide, as wide as a via3, at 0.3 um
spacing.

A dummy is the unit's two MIMs at the unit's pitch, with no switch, pull-downs or resistors. A met4 bar
across its middle lands on a met3 tab of each bottom plate, so its two plates are one net. The bars of the
top and bottom ring rows run the array's width, a met4 strap up the middle of each side column joins the
rest, and the VSS line climbs on to the ring rows' bars. signoff's lvs drops the dummies as shorted
devices on both sides.

## Sign-off

band_array is listed in signoff/lc_core_sky130.toml with `parasitics = "rc"`, because the buses carry the
tank's circulating current (second review, case 2). In run 1 drc, lvs (122 devices and 14 ports, band_unit
compared as a subcircuit of its own), pex (2969 fF and 4184 resistors of wiring), lef and rebuilt pass.
Runs 1 to 9 simulate Magic's full netlist. Since then the array is signed off on its reduced netlist (below).

The array_q bench (benches/array_q.sp) drives the extracted array between P and N at f_q, with k = 10 down
to 0 units on, beside one band unit alone. Its figures use switch_q's definitions (arlo_bank.measure.q): C
per side is twice the series capacitance between P and N. The binding row array_q holds the least Q over
k = 1 to 10 at 20 or more. The stretch row array_step_spread prints the largest step C(k) - C(k-1) over
the smallest.

| corner | C at k = 0, fF | C at k = 10, fF | step, fF | step spread | least Q (at k) | unit's Q | bus, ohm per side |
|---|---|---|---|---|---|---|---|
| tt | 615.3 | 14985.1 | 1437.0 | 1.0028 | 30.64 (10) | 32.31 | 0.093 |
| ss_hot | 634.0 | 16668.2 | 1603.4 | 1.0024 | 21.98 (10) | 23.00 | 0.100 |
| ff_cold | 595.4 | 13392.6 | 1279.7 | 1.0031 | 38.15 (1) | 43.30 | 0.090 |

The step is the mean of the ten (run 1). The bus column is bus_r_ohm, which the bench prints from the Q at
k = 10 and the unit's Q: the series resistance per side that, added to ten units alone, gives the array's
Q. It lumps the sheets, the risers, the plates' feed and any lossy coupling, and it is effective, because
the wiring's loss-free capacitance raises the array's Q. The design review's budget is 0.3 ohm per side
(DR15). At ss_hot the array keeps Q = 21.98 against the unit's 23.00, so the switch was not widened.

Two of Magic's extractions of the same GDS attach some device terminals to different nodes of the
resistor network (run 8), so Q moves in its fourth digit while the capacitances repeat. The least Q at
ss_hot was 21.971 and 21.983 in two signoff runs on this layout.

With the band unit's switch at 12 fingers (sizing's second part), the array's least Q over k = 1 to 10 is
35.42, 25.59 and 43.18 at tt, ss_hot and ff_cold, and its mean step 1430.6, 1596.7 and 1273.6 fF per side
(the band_array table of `make sizing KIT=sky130` at commit 1469d05).

## Second calculation

tests/test_array_second_calculation.py holds the array's capacitance per side at tt to ten units plus the
wiring that the array adds, read from Magic's netlists (arlo_bank.measure.wiring), each within 3 %:

| k | measured, fF | predicted, fF | difference |
|---|---|---|---|
| 10 | 14985.0 | 14985.0 | -0.00 % |
| 0 | 615.2 | 628.4 | +2.13 % |

The prediction is ten times the unit's C_on (1438.6 fF) or C_off (54.45 fF), from switch_q on the unit's own
extraction, plus the array's parasitic capacitance on P and N less ten times the unit's. A capacitor to N
counts twice per side, one to an AC ground once, and one to the unit's own switch node once when the unit
is on and not when it is off, where that node follows the plate. The wiring per side is 598.0 fF on P and
599.9 fF on N with the units on, and 82.3 and 85.5 fF with them off. Most of the on-state wiring, about
516 fF, is P's coupling to each unit's own SWA (about 110 fF a unit in the array, against 58 fF in the unit
alone), which is why a step is 1437 fF and not C_on - C_off = 1384 fF. The test also holds a factor of 2
and a swapped on and off outside the 3 % (run 5).

## Faults

| fault | patch | caught by (run 1) |
|---|---|---|
| unit_open_lvs | tests/faults/sky130/unit_open.patch: B9's unit's P riser left out | lvs: "port P lacks 1 cap_mim_m3_1 bottom plate" |
| plate_spacing | tests/faults/sky130/plate_spacing.patch: the dummy above the top unit 1 um lower | drc: capm.2b, 2 markers (bottom plates 1.105 um apart) |
| unit_open | the same patch as unit_open_lvs | pending: the bands bench is not built |

On the unit_open copy, array_q prints every figure at the three corners, not an error, because [spice]
options sets rshunt = 1e12 (design review DR12). The opened unit's step from k = 9 to 10 falls to 215 fF at
tt, against about 1437 fF, so step_spread rises to 6.71 (9.05 at ss_hot, 5.00 at ff_cold), and the least Q
falls to 21.19 at tt and 17.99 at ss_hot, where the array_q row fails too (run 3). That was before the array
was signed off on its reduced netlist. Now `make views` writes no netlist for the unit_open layout, which
signoff extract refuses as unlike its schematic, so array_q has nothing to run on that copy. The bands fault
(faults:unit_open) will need a netlist of the faulted layout.

## Crossings

array_q on the extracted array at the crossings that the specification's ranges allow, outside CI (run 2).
Every case holds array_q; the least Q is at the locked ss_hot corner.

| case | least Q | step spread | bus, ohm per side | C at k = 10, fF |
|---|---|---|---|---|
| ss, -40 °C | 29.39 | 1.0025 | 0.084 | 16668.8 |
| ff, 125 °C, 1.62 V | 30.05 | 1.0032 | 0.109 | 13392.3 |
| ss, passives low | 27.51 | 1.0031 | 0.115 | 13392.2 |
| ff, passives high | 32.54 | 1.0025 | 0.080 | 16668.9 |

## Reduced netlist

signoff signs band_array off on its own extracted netlist (`extracted`), which `make views` writes to
build/sky130/extracted/band_array.spice from Magic's rc extraction (`arlo_bank.reduction`). Every planted
fault's build therefore rebuilds it. The reduction keeps what array_q needs:

| what | Magic's netlist | reduced | why |
|---|---|---|---|
| resistors | 4184 | 678 | VSS, VOFF and B0 to B9 each joined into one node, because the benches hold them at AC ground; P, N and every unit's switch nodes keep Magic's network |
| capacitors | 1649 | 1074 | those between two pieces of one joined net drop, and parallel ones merge |
| devices | 272 | 220 | the 52 dummy MIMs have both plates on VSS and drop, as signoff's lvs drops them; their coupling to P and N stays in the parasitic capacitors |

Two further steps are in the code but change nothing here. It shorts resistors under 0.01 ohm within a net
(Magic gives none on P, N or the switch nodes) and merges series resistors through a node that holds nothing
else (every such node here holds a capacitor). It also merges fingers of one device whose terminals share
nodes, but no switch finger is merged: in Magic's network each finger's contacts sit 13 to 150 ohm apart on
the diffusion straps, which is comparable with a finger's channel, so the fingers keep their own nodes.
Shorting every resistor under 0.1 ohm, which would join the P and N sheets, raises Q at k = 10 by 2.0 % at
tt, so the sheets keep their network too.

Held to Magic's full netlist from the same extraction, on array_q at every corner (run 10):

| corner | worst C difference | worst Q difference (k) | least Q, Magic's | least Q, reduced |
|---|---|---|---|---|
| tt | -0.0003 % | +0.089 % (10) | 30.62 | 30.65 |
| ss_hot | -0.0002 % | +0.068 % (9) | 21.97 | 21.99 |
| ff_cold | -0.0005 % | +0.109 % (10) | 38.14 | 38.17 |

`make views` asks signoff extract to match the layout to the schematic it has just built, so a planted fault
that changes a size (switch_shrunk) still extracts. Where the layout is unlike its schematic (unit_open), no
netlist is written, and signoff's lvs and pex fail on the cell instead of reading a stale one.

tests/test_array_reduction.py holds k = 0, 1 and 10 at tt to 0.5 % in C and 2 % in Q. signoff's lvs matches the
reduced netlist to the schematic, and its pex takes it (2969 fF and 678 resistors of wiring, run 11).

## Mismatch

A mismatch sample on the reduced netlist draws one sample a switch finger and a MIM, as Magic's netlist
does, because the reduction merges no device of the array. Where a netlist does merge devices, the kit's
models divide the mismatch by the square root of the instance parameter mult, not of m. `make views` therefore
writes `m=N mult=N` wherever it merges N identical nfet_01v8, cap_mim_m3_1 or res_xhigh_po devices (the
varactor's six MIMs), and the reduction merges fingers into one device of their total width and nf, whose
mismatch the model takes from that width. signoff's lvs takes the varactor with mult (run 13).

Both merges are held to the unmerged netlist on one band unit (tests/test_mismatch_merge.py, run 14). The
test takes Magic's rc extraction of band_unit with every resistor inside a net shorted, so that the ten
switch fingers share their nodes. It then runs switch_q at tt on 30 mismatch samples (seeds 1 to 30) of each
netlist below.

| netlist | sd of C_on | sd of Q_on | C_on spread / unmerged | Q_on spread / unmerged |
|---|---|---|---|---|
| unmerged, one device a finger | 0.166 fF | 0.107 | 1 | 1 |
| fingers merged by the reduction (two devices of nf = 5) | 0.196 fF | 0.109 | 1.18 | 1.02 |
| parallel fingers merged with m and mult | 0.171 fF | 0.115 | 1.03 | 1.08 |
| the ten fingers as one instance with m = 10 and no mult | 0.199 fF | 0.350 | 1.20 | 3.28 |

The test requires a spread within a factor of 1.3 of the unmerged one for both figures, and refuses the last
netlist, whose Q_on spread is sqrt(10) too wide. C_on spreads by 0.012 % of its 1439 fF, and that spread is
the two MIMs', so a merge of the switch does not move it. The ratios of about 1.2 in C_on are the sampling
error of 30 samples, since the draws land on different devices in each netlist. No MIM of the unit is merged
anywhere, so the check on C_on holds by construction.

With the switch at 12 fingers (sizing's second part), the same 30 samples read the fingers merge at 1.44 of
the unmerged C_on spread, past the factor of 1.3. With 120 samples (seeds 1 to 120) the four ratios are 1.007
and 0.846 (fingers merged, C_on and Q_on), 0.978 and 1.028 (m and mult), and 3.53 for twelve fingers as one
instance with m alone (`.venv/bin/python -m pytest -s tests/test_mismatch_merge.py` with SAMPLES = 120, at
commit a3bde01 with the tests' edits). The test now draws 120 samples.

The varactor's 480 cap_var_lvt gates stay merged with m alone, so their mismatch is still about 22 times too
wide. That model divides its mismatch by vm, which also multiplies its capacitance, and signoff's lvs reads
only m as a multiplier (design review V3).

## Cost

`make bench-array` (run 6):

| what | order | tile | write GDS |
|---|---|---|---|
| 16 x 16, groups 1, 1, 2 ... 128 | 0.0007 s | 1.71 s | 0.052 s |
| the ten-unit bank (its tile includes drawing the unit) | 0.0002 s | 0.21 s | 0.005 s |

A transient of 60 ns at 50 ps with all ten units on a tank (benches/array_step.sp, tt, one thread) costs
13.6 ms a step on Magic's rc netlist of the array and 0.60 ms on its schematic. An earlier run with other
jobs on the machine gave 12.2 and 0.63 ms. The reduced netlist costs 2.79 ms a step against 12.31 ms for
Magic's in the same run, 0.227 of it (run 12).

## SG13G2

The same call builds band_array from SG13G2's band unit in `make views KIT=sg13g2`, with its own values in
the kit module (kit.ARRAY): TopMetal2 buses, each sheet at most 30 um wide (Slt.c), Metal3 lines 0.48 um wide
and a VSS pad in the top ring row. It is 285.14 by 454.64 um. signoff/lc_core_sg13g2.toml lists it for its
drawing, signed off on Magic's rc netlist: the kit's DRC deck, lvs (262 devices and 14 ports), pex (1693 fF
and 1390 resistors of wiring) and lef pass (run 7). The same two faults are caught there: unit_open_lvs by
lvs ("port P lacks 1 cap_cmim bottom plate") and plate_spacing by drc, where the dummy is moved 6.47 um so
that the two Metal5 bottom plates lie 0.1 um apart, under M5.b's 0.21 um. `make klayout-lvs KIT=sg13g2`
matches it too (run 9). The kit's deck purges devices whose terminals share one net from the layout only
and reads the top cell's probe names as pins of band_unit, so the check hands it a schematic without the 52
shorted dummy MIMs and a GDS without SWA9 and SWB9 (design review A7); an opened P riser is still caught.
Its array_q bench runs in signoff on that netlist, and the band plan takes its C(k) from it ("Sizing of the LC
core on both kits"). With one unit on it reads Q 19.52 at tt, 19.07 at ss_hot and 18.75 at
ff_cold (`make tables KIT=sg13g2` at commit c9d036c, and signoff's array_q row in `.ci/run` at a963ab5), under the row of 20, because the nine off units' rppd bias strings load the tank. The row is
therefore a stretch row on SG13G2 until the bias strings are sized with the switch (design review A9). With
two units or more on, Q is 23.7 or more. The core's own rows come with the SG13G2 core. `make views` does not run klayout-pex on it yet, because the run takes
longer than the views' budget of 3 min (A6, K1). Run to the end with the project's options, klayout-pex
finishes it in 12 min 17 s (run 16). Most of that time goes into sharing the capacitance of the 52 dummy
MIMs' VSS top plates out over the resistor network's nodes, and with VSS left out it takes 1 min 47 s
(run 15). Both netlists carry the array's own ports and pass signoff's lvs and pex:

| netlist | time | memory | resistors | capacitors | wiring |
|---|---|---|---|---|---|
| klayout-pex, RC | 12 min 17 s | 705 MB | 13,274 | 30,805 | 2031 fF |
| klayout-pex, RC, `--exclude-net VSS` | 1 min 47 s | 420 MB | 9,302 | 24,752 | 1167 fF |

A difference inside band_unit is named by `make klayout-lvs` with the unit and the device. With CA's MIM
0.1 um narrower on one side, in all ten units, it prints "in band_unit: cap_cmim CA: A 909.02 um2 in
layout, 912.04 um2 in schematic" (run 17, K4).

## Limits of the compiler

- With more than one column, each column has its own P and N sheets and pins, which the level above joins.
- A group with units in both halves of a column has a line and a pin from each edge, joined the same way.
- The 16 x 16 benchmark tiles band units; the DAC's own unit is not drawn.

## Runs

All at commit 0ae4579. The band array's GDS, SPICE and LEF built at e65ecb0 are the same bytes on both kits
(`cmp`).

1. `signoff run signoff/lc_core_sky130.toml -v`: SIGNOFF OPEN, every failure on the pending list.
2. `signoff extract signoff/lc_core_sky130.toml band_array band_unit`, then for each case
   `.venv/bin/python -m arlo_bank.sim run --kit sky130 --corner ss_hot --vary temp=-40 --bench benches/array_q.sp --cell band_array --cell band_unit --extracted`
   (and `--corner ff_cold --vary temp=125 --vary vdd=1.62`, `--corner ss_hot --vary res=low --vary cap=low`,
   `--corner ff_cold --vary res=high --vary cap=high`), each folder read by
   `.venv/bin/python -m arlo_bank.measure array_q FOLDER --f-q 200e6`.
3. A copy of the project with tests/faults/sky130/unit_open.patch applied, `make views KIT=sky130`, then
   `signoff sim signoff/lc_core_sky130.toml array_q --corner C` for tt, ss_hot and ff_cold.
4. `make floorplan KIT=sky130` after `make views KIT=sky130`.
5. `.venv/bin/python -m pytest -s tests/test_array_second_calculation.py`.
6. `make bench-array`.
7. `signoff run signoff/lc_core_sg13g2.toml -v`.
8. `signoff extract signoff/lc_core_sky130.toml band_array` twice, the netlists compared with `diff`: 952
   lines differ, in the nodes that device terminals and resistors attach to, while the resistor and
   capacitor values are the same sets. array_q at ss_hot on each (`.venv/bin/python -m arlo_bank.sim run ...
   --netlist band_array=PATH`) gives a least Q of 21.982 and 21.983.
9. `make klayout-lvs KIT=sg13g2` after `make views KIT=sg13g2`.

Runs 10 to 12 are on the working tree after ef76e22 that holds the reduction, with the same layout.

10. `make views KIT=sky130`, then for each corner C and each netlist (build/extracted/band_array.spice,
    Magic's, and build/sky130/extracted/band_array.spice, reduced)
    `.venv/bin/python -m arlo_bank.sim run --kit sky130 --corner C --bench benches/array_q.sp --cell band_array --cell band_unit --extracted --netlist band_array=NETLIST`,
    each folder read by `.venv/bin/python -m arlo_bank.measure array_q`.
11. `signoff run signoff/lc_core_sky130.toml --only lvs,pex,spec`.
12. `make bench-array`.

Runs 13 and 14 are at commit e869e4b.

13. `make views KIT=sky130`, then `signoff run signoff/lc_core_sky130.toml --only lvs,pex`: both pass.
14. `.venv/bin/python -m pytest -s tests/test_mismatch_merge.py`.

Runs 15 to 17 are on the working tree after 62e504b, with the layout of 62e504b, drawn by `cli.build_views`
(now `flow.build_views`) as `make views KIT=sg13g2` draws it, on a machine of 8 cores shared with other runs.

15. `.kpex-venv/bin/kpex extract --pdk ihp-sg13g2 --gds build/sg13g2/gds/band_array.gds --cell band_array`
    with arlo_bank.pex's OPTIONS and `--exclude-net VSS`, under `/usr/bin/time -v`; its netlist converted by
    `arlo_bank.pex.convert` with the ports of `cli.schematic_ports` (now in arlo_bank.flow), then `signoff run
    signoff/lc_core_sg13g2.toml --only lvs,pex -v` on a copy of the project whose configuration names it as
    band_array's `extracted` netlist.
16. The same without `--exclude-net VSS`.
17. A copy of the views with the first MIM shape of band_unit in band_array's GDS 0.1 um narrower, then
    `.venv/bin/python -m arlo_bank.checks.klayout_lvs --kit sg13g2 --root COPY band_array`.
