# Band unit: design and sign-off record

One differential band-switched capacitor unit (the architecture, section 2, band bank), drawn by
`arlo_bank.primitives.band_unit` in klayout.db from the sizes in designs/lc_core/<kit>.toml and its plan. The
same function draws it on both kits; what differs (layers, rules, contact stacks, the MIM's metals, the bias
resistor) lives in the kit modules. Its first sizes came from a hand calculation on each kit, whose figures
that this record cites are kept in "Sizing of the LC core on both kits", section "The band unit's first
calculation"; sizing now computes the switch and the MIM. The runs below are of the 36 um switch; the plan
of the sizing step's second part widens SKY130's to 43.2 um. The SKY130 unit is drawn below; the SG13G2 unit
has the same topology, and its record follows the SKY130 one.

    P --| MIM 26x26 |-- SWA --[nfet_01v8 36/0.15, gate B]-- SWB --| MIM 26x26 |-- N
    SWA, SWB --[res_xhigh_po_0p35, 4 x 17 um]-- VOFF        SWA, SWB --[nfet_01v8 0.5/0.15, gate B]-- VSS

When the unit is on (B high), two small pull-downs gated by B hold SWA and SWB at VSS and the switch
conducts between them. When it is off, the bias resistors hold SWA and SWB at VOFF, so they swing around
VOFF and never below VSS, and no node floats. The cell is mirror-symmetric about its vertical centre line
but for the switch's two halves, whose source and drain are exchanged, so that SWA and SWB see the same
number of diffusion stripes.

Ports: P, N (metal 3, the MIMs' bottom plates), B, VOFF, VSS (metal 1). SWA and SWB are labelled in the top
cell (metal 3) so that benches can probe them on any extraction. Cell 67.36 by 27.385 um (signoff's lef
check), 1844.7 um2 (signoff's area figure).

## Departures from the architecture

- **VOFF instead of VDD.** The architecture (section 2) holds an off unit's switch nodes at VDD. They follow
  the tank through the MIM, so they would peak near VDD plus half the differential swing: 2.34 V at ss_hot
  with 1.1 V differential peak on the extracted unit (run 3 below, voff_ratio = 1.0), across the off
  switch's gate and drain. The unit therefore biases them at VOFF = voff_ratio x VDD (0.6, from
  designs/lc_core/sky130.toml [bias]), as the second review's case 3 proposes. VOFF is a port; the core must
  supply it from a stiff level (not built yet).
- **Committed views are installed, not written, by `make views`.** `make views` builds every view under
  build/sky130/; `make install-views` (part of `make`) copies the SPICE and LEF views to cells/sky130/ and
  lef/sky130/. So signoff's [[rebuilt]] compares the committed views with freshly built ones in CI, and a
  stale committed view fails it.

## Sign-off record

Runs on commit fd3171f, from a clean clone with an empty HOME (`bash .ci/run`, which runs `make test`):
`signoff run signoff/lc_core_sky130.toml` gave SIGNOFF OPEN, with lock, drc, lvs, pex, lef and rebuilt
passing for band_unit, and every failure on signoff/pending (the core's rows and faults, which are not built).

| item | figure | run |
|---|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no violation | 1 |
| lvs | 7 devices and 5 ports match | 1 |
| pex, parasitics = "rc" | 169.4 fF and 291 resistors of wiring | 1 |
| spec:switch_q, tt / ss_hot / ff_cold | 32.3 / 23.0 / 43.3, each over the row's floor | 1 |
| spec:off_node_low_a, lowest | 0.545 V at ss_hot, over the row's floor | 1 |
| off_node_high_a (stretch, printed) | 1.615 V at ss_hot | 1 |
| faults:switch_shrunk (switch cut to 8 fingers, W = 28.8 um) | caught by spec:switch_q: 18.96 at ss_hot | 1 |

Runs:
1. `signoff run signoff/lc_core_sky130.toml -v` at commit fd3171f.
2. `signoff sim signoff/lc_core_sky130.toml switch_q --schematic` at commit fd3171f: q_on 55.0 / 34.6 /
   84.1 at tt / ss_hot / ff_cold on the schematic.
3. `signoff sim signoff/lc_core_sky130.toml unit_stress --corner ss_hot --at voff_ratio=1.0` at commit
   fd3171f: off_swa_max_v 2.335 V, off_swa_min_v 1.264 V.

### The switch at 12 fingers

Sizing's second part widened SKY130's switch to 12 fingers (43.2 um) from the 10 that the runs above
signed off ("Sizing of the LC core on both kits", section "The switch"). On the extracted unit at 12 fingers
switch_q gives 37.46, 26.85 and 49.89 at tt, ss_hot and ff_cold, and an off unit adds 60.9, 63.0 and 58.5 fF
per side (the band_unit table of `make sizing KIT=sky130` at commit 1469d05). switch_shrunk now cuts the
plan's 12 fingers to 6 and is caught by spec:switch_q at 14.71 at ss_hot (`signoff run
signoff/lc_core_sky130.toml --only faults` at commit 3613488).

## Q, compared with a second calculation

tests/test_switch_q_second_calculation.py runs the switch_q bench on the committed schematic at tt and
compares q_on with Q = 2/(w Ron Cmim), Ron from an operating point of the same switch (gate at 1.8 V,
10 mV across it) in parallel with the pull-downs' path through ground, and Cmim from an AC run of the MIM
alone. At commit fd3171f (`.venv/bin/python -m pytest -s tests/test_switch_q_second_calculation.py`): bench
55.01, second calculation 54.75 (Ron 21.37 ohm, Rpd 1958 ohm, Cmim 1.3676 pF). The test holds them within
5 %.

## What the extraction adds

The extracted unit's Q is well below the schematic's (23.0 against 34.6 at ss_hot): about 13 ohm more in
series ("Sizing of the LC core on both kits", section "The band unit's first calculation"). A network reduction of the extracted netlist of run 1 puts
7.5 ohm between each MIM's top-plate terminal and the switch's terminals on that side. Magic's extraction
rules give each diffusion contact 185 ohm (the kit's Magic tech file, extract section, `contact ndc`), and
each switch stripe has one column of contacts at the least pitch; that is where most of it lies. This is
why the switch is 36 um wide, not the 25 um that the first calculation with the design review's 5 to
20 % allowance (DR7) gives. Wider source and drain stripes with two contact columns would cut it, at the
cost of junction capacitance on every off node. The sizing step reads the same split from the tables: the
device holds about two thirds of the unit's series resistance ("Sizing of the LC core on both kits",
section "The switch").

## Why the unit keeps Magic's netlist

The band array is signed off on a reduced netlist of its own (the band array's record, Reduced netlist), but
the unit is not. Its rows (switch_q, off_node_low_a) run on the netlist that signoff extracts itself, with
Magic's 291 resistors. That netlist costs 0.50 ms a transient step on unit_stress, against 3.02 ms for the
reduced array (the sign-off budget, Measured cost of a step), and switch_q is an AC run of two points.
Reducing it would save seconds of a sign-off. It would also put the unit's Q, which the extracted straps set
("What the extraction adds" above), on a netlist that signoff holds to Magic's only by lvs and by half of
its capacitance. The unit's fingers share no nodes in Magic's network, so the reduction would merge no
finger either. Its mismatch is therefore Magic's, one sample a finger and a MIM.

## The P+ implant over the bias resistors

Each res_xhigh_po stripe carries psdm over its poly, body and heads, by rpm.4's 0.11 um. Without it the head
contacts land on poly that is not the modelled device, and the two bias resistors no longer match. Nothing in
sign-off sees its loss (design review M1). The fault bias_implant_deleted (tests/faults/sky130/bias_implant_deleted.patch)
removes the psdm of the right-hand resistor; on the faulted build, drc, lvs, pex and spec give what they give
without it, and Magic's netlist of the unit is the same file (run 4). The kit's KLayout deck holds psdm to
rpm.4 over rpm only, and as an enclosure it flags no missing shape; Magic's extraction finds the same device without it. That gap
stands as the 'tool:' row checks:sky130:rpm.4 on signoff/pending.

`make check-implants KIT=sky130` stands in. It reads the built GDS of every cell that holds a poly resistor
(the registry's poly resistor cells: band_unit, varactor, cross_pair), takes each poly shape under urpm or rpm as one
resistor stripe, and requires psdm over that shape grown by 0.11 um. Where psdm falls short it prints a line
containing "implant does not enclose" with the cell, the stripe and the uncovered place, and exits 1. A
missing GDS, cell or poly layer, a garbled file or a cell with no poly resistor is a check that can't run
(exit 2). tests/test_check_implant.py holds it to small layouts that it draws itself: an exact 0.11 um
passes, 0.105 um on any one side fails, as do no psdm, psdm over one of two resistors (each order), psdm
over another poly shape and psdm over the body only.

| cell or case | check-implants | run |
|---|---|---|
| band_unit, varactor, cross_pair as built | ok: 8, 1 and 2 stripes | 5 |
| band_unit with bias_implant_deleted | 4 stripes "no psdm over it", exit 1 | 4 |
| faults:bias_implant_deleted | caught | 5 |

Runs:
4. A clean clone at 95eecd9 with tests/faults/sky130/bias_implant_deleted.patch applied: `make views KIT=sky130`,
   `make check-implants KIT=sky130`, `signoff run signoff/lc_core_sky130.toml --only drc,lvs,pex,spec`, and
   `diff` of build/signoff/lc_core_sky130/netlists/band_unit.spice against run 5's.
5. `make views KIT=sky130`, `signoff run signoff/lc_core_sky130.toml` and `make check-implants KIT=sky130` at
   commit 95eecd9.

## SG13G2

The SG13G2 unit uses cap_cmim plates between Metal5 (the bottom plate, on P and N) and TopMetal1 (the top
plate, on SWA and SWB), an sg13_lv_nmos switch and pull-downs, and rppd bias strings. Each spine carries its
switch node from the top plate's TopMetal1 down through a two-by-two TopVia1 array and the Via4 to Via2 stack
to the Metal2 strap, and up to its bias string in Metal1. Each bias resistor is eight rppd segments in
series, each drawn and netlisted as its own device, so that each segment's body capacitance sits at its own
ends (design review DR17). The two strings run over the devices, which the drawing moves apart from the
spines until both strings fit.

| | SKY130 | SG13G2 |
|---|---|---|
| MIM, square | cap_mim_m3_1, side 26 um | cap_cmim, side 30.2 um |
| switch | nfet_01v8, 10 x 3.6/0.15 um | sg13_lv_nmos, 10 x 3.6/0.13 um |
| pull-downs, each | 0.5/0.15 um | 0.5/0.13 um |
| bias resistor, each | res_xhigh_po_0p35, 4 x 17 um | rppd 0.5 um wide, 8 x 30 um |
| VOFF | 0.6 x 1.8 V | 0.6 x 1.2 V |
| cell (signoff's lef check, runs 1 and 6) | 67.36 by 27.385 um | 90.3 by 36.97 um |
| area (signoff's figure, runs 1 and 6) | 1844.7 um2 | 3338.4 um2 |
| off-node peak bound | none cited (stretch row) | the kit's, cited below |

Ports are as on SKY130, with P and N on Metal5 and SWA and SWB labelled on Metal5 at the spines.

**Sign-off.** SG13G2's DRC is the kit's KLayout deck, run by signoff. Signoff's LVS is Magic and netgen, and
`make klayout-lvs KIT=sg13g2` also runs the kit's own KLayout LVS deck (run 7). The unit is extracted with
klayout-pex by `make views`, but signoff's pex check refuses that netlist. It holds 53.7 fF of wiring,
under half of the 111.7 fF that Magic finds. Magic books the rppd strings' body capacitance to substrate as
wiring (54.4 fF on their inner nets) and marks each rppd postsim=1, and with that flag the kit's model
still holds 2.56 of a 30 um segment's 2.96 fF (run 9, an AC run of one segment). Magic's netlist therefore
counts the bodies about twice, while klayout-pex leaves them to the model. On every other pair of nets the
two agree within 2.2 fF. The unit is therefore signed off on Magic's rc netlist, and `make kpex-rows
KIT=sg13g2` measures the same rows at every corner on klayout-pex's netlist as the stand-in. This is the
'tool:' row brief:sg13g2:kpex_band_unit on signoff/pending.

| item | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| drc (the kit's KLayout deck) | no violation | | | 6 |
| lvs (Magic and netgen) | 21 devices and 5 ports match | | | 6 |
| lvs (the kit's KLayout deck) | match: 2 cap_cmim, 16 rppd, 3 sg13_lv_nmos | | | 7 |
| pex, parasitics = "rc" | 111.7 fF and 117 resistors of wiring | | | 6 |
| spec:switch_q, Magic's netlist | 42.4 | 32.7 | 50.6 | 6 |
| switch_q, klayout-pex's netlist | 42.5 | 32.8 | 50.7 | 8 |
| spec:off_node_low_a / _b, Magic's | 0.373 / 0.375 V | 0.372 / 0.374 V | 0.374 / 0.376 V | 6 |
| spec:off_node_high_a / _b, Magic's | 1.065 / 1.068 V | 1.066 / 1.069 V | 1.064 / 1.067 V | 6 |
| off_node_low and _high, klayout-pex's | 0.371 to 1.069 V | 0.370 to 1.070 V | 0.372 to 1.068 V | 8 |
| faults:switch_shrunk (switch cut to 4 fingers, W = 14.4 um) | | caught: 15.5 | | 6 |

Magic's and klayout-pex's netlists give the same Q within 0.3 % at every corner, although their wiring
capacitance differs by half, so the on-state loss lies in the resistance that both extract. The switch's
series resistance at ss_hot is 2/(w Q C) = 32.2 ohm with the MIM's 1510 fF, of which the schematic has
22.7 ohm (q_on 46.4 on the schematic, "Sizing of the LC core on both kits", section "The band unit's first
calculation"), so the layout adds about 9.5 ohm. A first drawing with
the same sizes and one TopVia1 per spine gave 28.0 at ss_hot in a signoff run on that uncommitted drawing,
which no commit reproduces. A network reduction of klayout-pex's netlist of an earlier uncommitted drawing
put 2.25 ohm per side in that via. The two-by-two array raised Q to 32.7 (run 6).

**The off node's bound.** The peak of an off node is the off switch's gate-drain voltage. The SG13G2
Process Specification (Rev. 1.2, section 2.1, NMOS) states "VGS ≤ 1,65 V @ 125°C" for sg13_lv_nmos, so
the SG13G2 rows off_node_high_a and _b are binding at 1.65 V (design review DR18). SKY130's 1.95 V is not
used.

Runs:
6. `signoff run signoff/lc_core_sg13g2.toml -v` at commit d483371 (figures per corner from its
   spec/values.csv).
7. `make klayout-lvs KIT=sg13g2` at commit d483371.
8. `make kpex-rows KIT=sg13g2` at commit d483371.
9. ngspice on one rppd of 0.5 by 30 um with both ends joined, at 1 MHz and tt, with postsim=0 and
   postsim=1 (the capacitance to the substrate: 2.957 and 2.556 fF), at commit d483371.
10. `make budgets` at commit d483371: a transient step of unit_stress at tt costs 0.363 ms on SG13G2's Magic
    netlist, 0.837 ms on its klayout-pex netlist (704 resistors and 1120 capacitors, against Magic's 133 and 170) and 0.469 ms on SKY130's Magic netlist, each on one ngspice thread.

## SG13G2 crossings

The locked corners pair each process with one temperature and one set of passives. The crossings below
pair them otherwise, and two of them lower VDD to 1.08 V, which is both the on switch's gate and what VOFF
scales from. switch_q and unit_stress ran once at each, on klayout-pex's netlist and on Magic's, with the
0.72 V differential target swing on the off nodes (run 11). The locked corners are listed first.

On klayout-pex's netlist:

| crossing | run | q_on | q_off | c_off (fF) | SWA min (V) | SWA max (V) | SWB min (V) | SWB max (V) |
|---|---|---|---|---|---|---|---|---|
| tt (27 °C, 1.2 V, typ) | `tt` | 42.49 | 7.156 | 57.7 | 0.371 | 1.067 | 0.374 | 1.069 |
| ss_hot (125 °C, 1.2 V, wcs) | `ss_hot` | 32.78 | 7.638 | 58.0 | 0.370 | 1.068 | 0.372 | 1.070 |
| ff_cold (-40 °C, 1.2 V, bcs) | `ff_cold` | 50.74 | 6.688 | 57.6 | 0.372 | 1.065 | 0.375 | 1.068 |
| ss, -40 °C, 1.2 V, wcs | `ss_hot+temp=-40` | 40.04 | 7.498 | 57.8 | 0.370 | 1.068 | 0.372 | 1.070 |
| ff, 125 °C, 1.08 V, bcs | `ff_cold+temp=125+vdd=1.08` | 38.14 | 6.861 | 57.9 | 0.300 | 0.993 | 0.303 | 0.996 |
| ss, 125 °C, 1.08 V, wcs (DR16) | `ss_hot+vdd=1.08` | 29.04 | 7.680 | 58.3 | 0.298 | 0.996 | 0.300 | 0.998 |
| ss, 125 °C, 1.2 V, bcs | `ss_hot+res=bcs+cap=bcs` | 39.99 | 6.890 | 58.2 | 0.372 | 1.065 | 0.375 | 1.068 |
| ff, -40 °C, 1.2 V, wcs | `ff_cold+res=wcs+cap=wcs` | 41.55 | 7.432 | 57.4 | 0.370 | 1.068 | 0.372 | 1.070 |
| ss_hot, voff_ratio = 1.0 (DR18) | `ss_hot, --at voff_ratio=1.0` | not run | not run | not run | 0.850 | 1.548 | 0.852 | 1.551 |

On Magic's netlist:

| crossing | run | q_on | q_off | c_off (fF) | SWA min (V) | SWA max (V) | SWB min (V) | SWB max (V) |
|---|---|---|---|---|---|---|---|---|
| tt (27 °C, 1.2 V, typ) | `tt` | 42.38 | 8.328 | 63.0 | 0.373 | 1.065 | 0.375 | 1.068 |
| ss_hot (125 °C, 1.2 V, wcs) | `ss_hot` | 32.71 | 8.977 | 63.5 | 0.372 | 1.066 | 0.374 | 1.069 |
| ff_cold (-40 °C, 1.2 V, bcs) | `ff_cold` | 50.61 | 7.709 | 62.6 | 0.374 | 1.064 | 0.376 | 1.067 |
| ss, -40 °C, 1.2 V, wcs | `ss_hot+temp=-40` | 39.93 | 8.786 | 63.3 | 0.372 | 1.067 | 0.374 | 1.069 |
| ff, 125 °C, 1.08 V, bcs | `ff_cold+temp=125+vdd=1.08` | 38.06 | 7.920 | 63.0 | 0.302 | 0.991 | 0.304 | 0.994 |
| ss, 125 °C, 1.08 V, wcs (DR16) | `ss_hot+vdd=1.08` | 28.98 | 9.016 | 63.7 | 0.300 | 0.994 | 0.302 | 0.997 |
| ss, 125 °C, 1.2 V, bcs | `ss_hot+res=bcs+cap=bcs` | 39.91 | 7.991 | 63.5 | 0.374 | 1.063 | 0.377 | 1.067 |
| ff, -40 °C, 1.2 V, wcs | `ff_cold+res=wcs+cap=wcs` | 41.44 | 8.680 | 62.6 | 0.371 | 1.067 | 0.373 | 1.069 |
| ss_hot, voff_ratio = 1.0 (DR18) | `ss_hot, --at voff_ratio=1.0` | not run | not run | not run | 0.851 | 1.547 | 0.853 | 1.549 |

No row is missed at any crossing on either netlist. The lowest q_on is at DR16's crossing (ss, 125 °C,
1.08 V gate, passives wcs): 29.0 on both netlists, 45 % over the floor. The first calculation predicted
24.0 there with 15 ohm of layout; the layout adds about 9.5 ohm. The lowest trough is 0.298 V and the highest
peak at the target swing 1.070 V, 0.58 V under the bound.

With voff_ratio = 1.0 at ss_hot the off node peaks at 1.551 V on klayout-pex's netlist and 1.549 V on
Magic's, about 0.1 V under the row's bound. That run does not break the off_node_high rows, as design review DR18
expected it to. At the target swing it passes SKY130's 1.95 V and the kit's bound alike, so it cannot tell
which bound a row holds. It stands as the listed miss miss:sg13g2:dr18_voff_at_vdd; the row breaks only
where the differential swing exceeds about 0.9 V.

An off unit adds about twice the schematic's capacitance per side: 57.7 fF at tt on klayout-pex's netlist
and 63.0 fF on Magic's, against 30.0 fF on the schematic (the first calculation). Magic's extra 5 fF is the
rppd body capacitance that it counts twice. The band plan's step took about 30 fF, so the sizing step must
take the extracted figure (design review G3).

Run 11: at commit d483371 with ngspice 45, where N is build/sg13g2/extracted/band_unit.spice (`make views
KIT=sg13g2`) or build/extracted/band_unit.spice (`signoff extract signoff/lc_core_sg13g2.toml band_unit`).
The options --vary and --netlist were then an uncommitted change of arlo_bank/sim/__main__.py, committed
unchanged in d191933. The run folder is named after the corner only, so each run's folder was measured
before the next run wrote it.

```sh
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner tt --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/tt' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner tt --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ss_hot' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ff_cold' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary temp=-40 --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ss_hot+temp=-40' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary temp=-40 --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --vary temp=125 --vary vdd=1.08 --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ff_cold+temp=125+vdd=1.08' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --vary temp=125 --vary vdd=1.08 --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary vdd=1.08 --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ss_hot+vdd=1.08' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary vdd=1.08 --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary res=bcs --vary cap=bcs --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ss_hot+res=bcs+cap=bcs' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --vary res=bcs --vary cap=bcs --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --vary res=wcs --vary cap=wcs --bench benches/switch_q.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.measure switch_q 'build/sim/switch_q/extracted/ff_cold+res=wcs+cap=wcs' --f-q 200e6
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ff_cold --vary res=wcs --vary cap=wcs --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot --at voff_ratio=1.0 --bench benches/unit_stress.sp --cell band_unit --extracted --netlist band_unit=$N
```


## Not done here

- The bench's off-state figures (q_off, c_off_ff) are printed for the sizing step; no row judges them.
- On SKY130 the peak of an off node is printed as a stretch row: the kit's files under $PDK_ROOT state no
  operating maximum for nfet_01v8 to cite, which the architecture (section 2) asks for.
- `make budgets` prints the extracted unit's cost a transient step: 0.476 ms at commit c7e2704 (run 4 of
  "SKY130 varactor: design and characterisation record").
