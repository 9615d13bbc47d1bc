# Band unit sizing on SG13G2: the first calculation

The SG13G2 band unit is the SKY130 unit built from IHP's devices (the architecture, section 2). A cap_cmim
runs from P to switch node a (SWA), an sg13_lv_nmos switch from a to b is gated by the bit B, and a second
cap_cmim runs from b (SWB) to N. Each switch node has an rppd bias string to VOFF and an sg13_lv_nmos
pull-down to VSS gated by B. This note works out the first sizes by the method of "Band unit sizing on
SKY130: the first calculation", on the kit's models and the schematic. It leads to the sizes in
`[band_unit]` and `[bias]` of designs/lc_core/sg13g2.toml. The MIM's side is now in sg13g2.plan.toml, which
`make sizing` keeps at 30.2 um because the band plan holds every row with it ("Band plan: sizing of the
tank on both kits"):

| part | size |
|---|---|
| MIM, cap_cmim, square | side 30.2 um |
| switch, sg13_lv_nmos | W = 36 um: 10 fingers of 3.6 um; L = 0.13 um |
| pull-downs, sg13_lv_nmos, each | W/L = 0.5/0.13 um |
| bias resistors, rppd, each | 8 straight segments of 0.5 x 30 um in series (l = 240 um) |
| VOFF | 0.6 x VDD = 0.72 V |

**Runs.** Each figure names its run (A to I, with the decks at the end). All runs use ngspice 45 with
the kit's start-up file, which loads the PSP and R3 OSDI models, plus `num_threads=1`, `ng_nomodcheck`
and `norefvalue`. The models come from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`:

- tt, 27 °C: mos_tt, res_typ and cap_typ.
- ss_hot, 125 °C: mos_ss, res_wcs and cap_wcs.
- ff_cold, -40 °C: mos_ff, res_bcs and cap_bcs.

Every corner is at VDD = 1.2 V. The switch is also sized at ss_hot with a 1.08 V gate, the low-supply
crossing of the design review (DR16). Run A writes the model lines, and they match the sign-off tool's
own lines at all three corners. Every figure here comes from the schematic, so the layout's share of the
series resistance is an assumption (section 2). The extracted unit's figures are in "Band unit: design and
sign-off record" (SG13G2): the layout adds about 9.5 ohm, and Q at the low-supply crossing is 29.0.

## 1. Unit capacitance

The tank and the band plan are the same on both kits, so we keep SKY130's step of 1345 fF per unit per
side at tt. The kit's card is C = ca side^2 + cp 4 side, with ca = 1.5 fF/um^2 and cp = 40 aF/um, and
it has a 55 mohm series resistor. The cap corners scale ca by 1.1 (wcs) and 0.9 (bcs) and leave cp
alone. The temperature coefficient is 3.6 ppm/K. These match the SG13G2 Process Specification, section
2.12 (MIM Capacitor), which gives 1.35 to 1.65 fF/um^2 with a 1.5 fF/um^2 target, and 40 aF/um of
perimeter.

| side (run B, fF) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 30.0 um | 1354.8 | 1490.4 | 1219.5 |
| 30.2 um | 1372.9 | 1510.3 (+10.0 %) | 1235.8 (-10.0 %) |
| 30.25 um | 1377.4 | 1515.3 | 1239.9 |

An off unit adds 30.0 fF per side at tt (run F, section 3). A step is then 1342.9 fF at a side of
30.2 um and 1347.4 fF at 30.25 um. We take 30.2 um, 2.1 fF under 1345 fF. Ten steps give 13.43 pF,
against the 11.29 pF between the band plan's two ends. The off unit adds 35 % more than SKY130's
22.2 fF, mostly in its bias resistors.

## 2. Switch

**Ron.** Run C sets Vds = 10 mV, with source and body at 0 and L = 0.13 um.

| Ron x W (run C, ohm um) | tt | ss_hot | ff_cold |
|---|---|---|---|
| gate at 1.2 V | 639 | 813 | 571 |
| gate at 1.08 V | 751 | 959 | 662 |

The figure depends on the finger width, not on the count. W = 36 um in 10 fingers and 28.8 um in 8 give
the same value, and 40 um in 10 (4 um fingers) is 1 % lower. At ss_hot the 1.08 V gate raises Ron by
18.0 %. DR16 quotes 904 and 1080 ohm um (+19.5 %). Run C gives 902 and 1090 ohm um with a 0.1 V chord,
so DR16 used that chord. The switch_q bench sees the small-signal resistance, which the 10 mV chord
gives, and an on switch carries only about 15 mV at the target swing. We use the 10 mV figures.

**Limit.** As on SKY130, Q = 2/(w Ron Cmim). The switch is sized at ss_hot with a 1.08 V gate (DR16), at
f_q = 200 MHz, for the switch Q row's floor of 20. The on unit's capacitance there is 1510.2 fF per side
(run F), so the series resistance may total 52.7 ohm. On SKY130 the rc-extracted unit had 4.6 % more
on-capacitance than the model (1607 against 1536 fF at ss_hot). We allow 5 % here, which leaves 50.2 ohm.

**Layout resistance.** We assume that the layout adds 15 ohm, the top of SKY130's 13 to 15 ohm, until
klayout-pex with resistance measures it (DR7). The parts differ from SKY130's. The contacts (17 ohm
typical) and the Metal2 to Metal5 sheets (88 mohm/sq) cost little when many run in parallel (the process
specification, sections 2.13 and 2.14). Each switch node, however, reaches its plate through four via
levels (Via1 to Via4, 9 ohm typical and 20 ohm at most) and TopVia1 (2.2 ohm). With 12 vias at every
level the two stacks take about 6.4 ohm typical, and contacts, straps and plates must fit in the
remaining 8.6 ohm. The drawing should hold at least that many vias per level.

**Size.** At W = 36 um the schematic unit has 26.9 ohm in series at the crossing (run F), of which
26.6 ohm is the channel. With 15 ohm of layout, the channel may have 50.2 - 15 - 0.2 = 35.0 ohm, so
W >= 959/35.0 = 27.4 um. We draw W = 36 um in 10 fingers of 3.6 um. The count is even, and each finger
is wide enough for two Metal2 straps across it. With this size the floor is reached only at 23.3 ohm
of layout resistance, 55 % more than assumed. At 28.8 um (8 fingers) it would be reached at 16.7 ohm,
too close to the assumption.

| Q at 200 MHz, W = 36 um | tt | ss_hot | ss_hot, 1.08 V gate | ff_cold |
|---|---|---|---|---|
| formula (runs B, C) | 65.3 | 46.7 | 39.6 | 81.2 |
| schematic unit (run F) | 65.0 | 46.4 | 39.2 | 80.8 |
| predicted with 15 ohm of layout and 5 % more on-C | 33.6 | 26.6 | 24.0 | 39.6 |

The schematic unit gives 31.4 at the crossing at W = 28.8 um (run F). On SKY130, DR16's unit signed
off at 23.0 at ss_hot. Ours is predicted at 26.6, which falls to 24.0 at the crossing.

**Off-state capacitance.** With the bit off, a switch node sits at VOFF = 0.72 V. Run D measures the
36 um switch from either node with the other at AC ground. It gives 20.0 fF from the drain side and
21.0 fF from the source side at tt (the schematic's model places the two outer diffusions on the
source). The node also carries a pull-down drain (0.45 fF) and the bias string's share (7.36 fF). The
unit adds 30.0 fF per side at tt (run F), 29.95 fF at ss_hot and 30.2 fF at ff_cold. With all ten units
off in band 0, they take 0.30 pF of the 11.97 pF available per side at 230 MHz.

## 3. Bias resistors

**The length stops helping.** An rppd string is a distributed RC line. Once w R C is well above 1, its
input conductance tends to sqrt(w C'/(2 R')), with R' and C' per unit length, whatever the length. At 0.5
um the string has R' = 0.51 kohm/um (run E) and C' = 0.095 fF/um (run H, one device), which gives about
86 kohm at 230 MHz for a long string. A string of moderate length does a few percent better. A wider
string is worse, because C' grows faster than R' falls, so we keep the kit's minimum width of 0.5 um (the
SG13G2 Layout Rules, section 6.3, rule Rppd.a). At 200 MHz run H gives 438 kohm for one 960 um device and
94 kohm for sixteen segments, DR17's figures.

| 16 segments, 230 MHz (run H) | 160 um | 200 um | 240 um | 280 um | 320 um | 480 um | 960 um |
|---|---|---|---|---|---|---|---|
| Rp at tt (kohm) | 76.7 | 86.8 | 91.2 | 91.3 | 89.6 | 85.3 | 88.2 |
| Rp at ss_hot (kohm) | 84.0 | 93.6 | 96.7 | 95.8 | 93.6 | 90.3 | 93.7 |
| Rp at ff_cold (kohm) | 69.8 | 80.1 | 85.5 | 86.7 | 85.6 | 80.8 | 83.0 |
| C at tt (fF) | 5.50 | 6.53 | 7.35 | 7.91 | 8.22 | 8.29 | 8.36 |

**Both bounds.** The loss sets the shortest string. Rp falls quickly below 240 um (16 % less at 160 um)
and peaks between 240 and 280 um. The capacitance sets the longest string, since past the peak every
micron adds capacitance and gives back resistance. At 240 um Rp is within 1.4 % of its best at every
corner, and 280 um would add 0.56 fF for 0.1 % more Rp at tt. We take l = 240 um, drawn as eight segments
of 30 um. A segment is then about as long as the MIM's side. Run E gives the string's DC resistance.

| kohm (run E) | tt | ss_hot (res wcs) | ff_cold (res bcs) |
|---|---|---|---|
| one 0.5 x 30 um segment | 15.37 | 17.23 | 13.73 |
| string of eight | 123.0 | 137.8 | 109.8 |
| one l = 240 um device | 122.0 | 136.9 | 108.8 |

Unlike SKY130's bias resistor in ngspice, rppd has a temperature coefficient (170 ppm/K). Run E at tt and
125 °C gives 125.4 kohm, 1.9 % above 27 °C.

**Loss in band 0.** The tank's parallel resistance is Rp = (w l_tank)^2/r_tank = 1994 ohm per side at
230 MHz. Ten off units load each tank node. Run F takes each unit's per-side Rp from its differential
impedance, which includes the step through the MIM, and gives the fall of the tank's Rp as
Rp/(Rp + Rp_unit/10):

| schematic unit (run F) | tt | ss_hot | ff_cold |
|---|---|---|---|
| q_off at 200 MHz: drawn (8 x 30 um) | 3.557 | 3.836 | 3.294 |
| q_off: sixteen segments | 3.538 | 3.799 | 3.291 |
| q_off: each string as one device | 5.080 | 5.752 | 4.509 |
| c_off (fF): drawn / sixteen / one device | 29.98 / 30.18 / 32.91 | 29.95 / 30.15 / 33.05 | 30.16 / 30.35 / 32.93 |
| per-side Rp at 230 MHz (kohm): drawn / sixteen / one device | 96.4 / 95.0 / 127.5 | 102.3 / 100.4 / 142.6 | 90.4 / 89.5 / 114.3 |
| fall of the tank's Rp in band 0: drawn / sixteen / one device | 17.1 / 17.3 / 13.5 % | 16.3 / 16.6 / 12.3 % | 18.1 / 18.2 / 14.9 % |

The drawn eight segments stay within 1.0 % of sixteen in q_off. One device overstates q_off by 37 to
51 %, which is the error that DR17 warns of.

The loss does not close against SKY130's 3.4 to 4.5 %. Band 0's tank resistance falls by 16 to 18 %, and
no length or width of rppd does better. The tail needs about a fifth more current in band 0 than it would
without the bias strings. Band 0's Rp is still more than twice band 10's, so the tail's legs cover it,
but the sizing step must use this figure. The kit's rhigh (1360 ohm/sq) has the same capacitance per
area. Run I gives 217 kohm and 3.4 fF at 230 MHz for 120 um in sixteen segments, so it would roughly
halve the loss and take 4 fF off each node. The architecture names rppd, so this is noted, not adopted.

After the bit falls, the node settles to VOFF with R (Cmim + Cnode), about 170 ns at tt. The benches
start each band from its DC operating point.

## 4. VOFF and the device's bound

**The bound.** The SG13G2 Process Specification (Rev. 1.2), section 2.1 (NMOS), under section 2
(Process Control Parameters), states "VGS ≤ 1,65 V @ 125°C" for the thin-oxide NMOS. Sections 2.2 and
2.3 repeat it for the PMOS and the isolated NMOS. It is stated at 125 °C, the hottest corner, so we
apply it at every corner. The off switch's gate (at 0) and a switch node bound the same thin oxide, so
the node's peak is held under 1.65 V. The document gives no separate operating bound on drain to
source, and its BVDSSN013 (2.0 V minimum) is a breakdown figure. This 1.65 V replaces SKY130's 1.95 V
on SG13G2 (DR18).

**The node's swing.** Run G drives an off unit with 0.72 V differential peak at 230 MHz. This is the
swing target, 0.6 x VDD, scaled from SKY130's 1.1 V on 1.8 V and not sized here. Run G also covers the
low supply and DR18's own case.

| run G, 0.72 V differential | off node, lowest to highest (V) | follows the tank |
|---|---|---|
| tt, VOFF = 0.72 V | 0.366 to 1.074 | 98.0 % |
| ss_hot, VOFF = 0.72 V | 0.366 to 1.074 | 98.2 % |
| ff_cold, VOFF = 0.72 V | 0.366 to 1.073 | 97.8 % |
| ss_hot at VDD = 1.08 V, VOFF = 0.648 V | 0.294 to 1.002 | 98.2 % |
| ss_hot, voff_ratio = 1.0 (VOFF = 1.2 V) | 0.845 to 1.555 | 98.3 % |

At voff_ratio = 0.6 the node keeps 0.37 V above VSS and 0.58 V under the bound. The junctions stay
reverse-biased, and the off switch sees Vgs <= -0.37 V. The node stays above VSS up to 1.47 V
differential and under 1.65 V up to 1.89 V, which is twice the target. At the target swing, any VOFF
from 0.36 V up to VDD meets both bounds. The margins balance near 0.69 x VDD. We keep SKY130's ratio
of 0.6. It keeps one ratio on both kits and puts less current into VOFF with the bits on.

DR18's check does not hold at this swing. With voff_ratio = 1.0 at ss_hot the node peaks at 1.555 V,
95 mV under the bound, so unit_stress at the target swing passes. The row breaks only above 0.92 V
differential. DR18 expected a node at 1.56 V to break the row, but the kit's 1.65 V lets it pass.

**Load on VOFF.** With a unit on, its two strings draw VOFF/R from VOFF. In band 9 eighteen strings are
on. At ff_cold (109.8 kohm) that is 118 uA, against about 45 uA on SKY130. The architecture lets this
load move VOFF by a tenth of the off unit's trough margin, 37 mV, so VOFF's source needs 310 ohm or less.

## 5. Pull-downs

With the bit on, the pull-downs hold the switch nodes at VSS, so the switch sees Vgs = VDD. Run C gives
the 0.5/0.13 um device's Ron as 1.49 kohm at tt, 1.93 kohm at ss_hot, 2.33 kohm at ss_hot with a 1.08 V
gate and 1.30 kohm at ff_cold. With those values:

- a node sits VOFF Rpd/(Rpd + R) above VSS, which is 8.6 mV at tt and 10.8 mV at the crossing;
- the two pull-downs in series across the switch (2.6 kohm or more) change its 15.9 to 26.6 ohm by
  at most 1 %;
- after the bit rises a node settles with Rpd Cmim, 2.0 ns at tt and 3.5 ns at the crossing.

With the bit off, each drain adds 0.45 fF (run D), 1.5 % of the node. As on SKY130, a wider pull-down
would only add capacitance to every off node.

## 6. Sizes and predicted figures per corner

These are the sizes of the first table, on the schematic. All figures are at 200 MHz unless marked.

| figure | tt 27 °C | ss_hot 125 °C | ff_cold -40 °C | run |
|---|---|---|---|---|
| Cmim, 30.2 x 30.2 um (fF) | 1372.9 | 1510.3 | 1235.8 | B |
| Ron x W, L = 0.13, gate 1.2 V (ohm um) | 639 | 813 | 571 | C |
| Ron x W, gate 1.08 V (ohm um) | 751 | 959 | 662 | C |
| switch Ron, W = 36 um, gate 1.2 V (ohm) | 17.7 | 22.6 (26.6 at 1.08 V) | 15.9 | C |
| series R allowed by the floor, with 5 % more on-C (ohm) | 55.2 | 50.2 | 61.3 | F |
| q_on, formula / schematic unit | 65.3 / 65.0 | 46.7 / 46.4 (39.2 at 1.08 V) | 81.2 / 80.8 | B, C / F |
| q_on predicted, 15 ohm of layout | 33.6 | 26.6 (24.0 at 1.08 V) | 39.6 | F |
| c_on per side (fF) | 1372.9 | 1510.2 | 1235.8 | F |
| switch at a node, off, VOFF = 0.72 V, drain / source side (fF) | 20.0 / 21.0 | 20.3 / 21.4 | 19.8 / 20.7 | D |
| q_off / c_off per side (fF), as drawn | 3.557 / 29.98 | 3.836 / 29.95 | 3.294 / 30.16 | F |
| bias string, DC (kohm) | 123.0 | 137.8 | 109.8 | E |
| fall of the tank's Rp in band 0, 230 MHz | 17.1 % | 16.3 % | 18.1 % | F |
| pull-down Ron (kohm) | 1.49 | 1.93 | 1.30 | C |
| off node, 0.72 V differential at 230 MHz (V) | 0.366 to 1.074 | 0.366 to 1.074 | 0.366 to 1.073 | G |

## Decks

All runs go in one folder. `run.sh` makes the start-up file, writes and checks the model lines (run A)
and runs B to I. The placeholders CORNER, TEMP, VDD and RATIO are set by `sed`. Each run prints lines
that begin with its letter.

The runner:

```sh
export PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\n' >> .spiceinit
bash models.sh && /opt/eda/bin/python3 check_models.py
for d in mim ron cnode res length rhigh; do for c in tt:27 ss_hot:125 ff_cold:-40; do
  sed "s/CORNER/${c%:*}/;s/TEMP/${c#*:}/" $d.sp > run.sp; echo "$d $c"; ngspice -b run.sp 2>&1 | grep -E '^[A-I]: |rror|arning'; done; done
sed "s/CORNER/tt/;s/TEMP/125/" res.sp > run.sp; echo "res tt:125"; ngspice -b run.sp 2>&1 | grep -E '^[A-I]: |rror|arning'
for c in tt:27:1.2 ss_hot:125:1.2 ff_cold:-40:1.2 ss_hot:125:1.08; do IFS=: read n t v <<< "$c"
  sed "s/CORNER/$n/;s/TEMP/$t/;s/VDD/$v/g" unit.sp > run.sp; echo "unit $c"; ngspice -b run.sp 2>&1 | grep -E '^[A-I]: |rror|arning'; done
for c in tt:27:1.2:0.6 ss_hot:125:1.2:0.6 ff_cold:-40:1.2:0.6 ss_hot:125:1.08:0.6 ss_hot:125:1.2:1.0; do IFS=: read n t v r <<< "$c"
  sed "s/CORNER/$n/;s/TEMP/$t/;s/VDD/$v/;s/RATIO/$r/" swing.sp > run.sp; echo "swing $c"; ngspice -b run.sp 2>&1 | grep -E '^[A-I]: |rror|arning'; done
```

Run A, `models.sh`:

```sh
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
for c in tt:tt:typ:tt ss_hot:ss:wcs:ss ff_cold:ff:bcs:ff; do
  IFS=: read corner mos rc dio <<< "$c"
  printf '%s\n' ".lib $m/cornerMOSlv.lib mos_$mos" ".lib $m/cornerMOShv.lib mos_$mos" ".lib $m/cornerRES.lib res_$rc" \
    ".lib $m/cornerCAP.lib cap_$rc" ".lib $m/cornerHBT.lib hbt_typ" ".lib $m/cornerDIO.lib dio_$dio" \
    ".include $m/sg13g2_bondpad.lib" > lib_$corner.spice
done
```

Run A's check, `check_models.py`, run with the sign-off tool's Python (`/opt/eda/bin/python3`):

```python
import sys
from pathlib import Path
sys.path.insert(0, "/opt/signoff")
from signoff import spice
class Job:
    family = "ihp"
for name, process, passives in (("tt", "tt", "typ"), ("ss_hot", "ss", "wcs"), ("ff_cold", "ff", "bcs")):
    corner = spice.Corner(name, process, 1.2, 27, passives, passives)
    same = "\n".join(spice.models(Job, corner)) + "\n" == Path(f"lib_{name}.spice").read_text()
    print(f"A: {name} {'matches' if same else 'differs from'} the sign-off tool's model lines")
```

The bias strings, `bias.spice`:

```spice
* rppd bias resistors, w = 0.5 um: one device, eight and sixteen equal straight segments; seg in um
.subckt bias1 A B VSS seg=240
XR A B VSS rppd w=0.5u l={seg*1e-6}
.ends
.subckt bias8 A B VSS seg=30
XR0 A 1 VSS rppd w=0.5u l={seg*1e-6}
XR1 1 2 VSS rppd w=0.5u l={seg*1e-6}
XR2 2 3 VSS rppd w=0.5u l={seg*1e-6}
XR3 3 4 VSS rppd w=0.5u l={seg*1e-6}
XR4 4 5 VSS rppd w=0.5u l={seg*1e-6}
XR5 5 6 VSS rppd w=0.5u l={seg*1e-6}
XR6 6 7 VSS rppd w=0.5u l={seg*1e-6}
XR7 7 B VSS rppd w=0.5u l={seg*1e-6}
.ends
.subckt bias16 A B VSS seg=15
X0 A M VSS bias8 seg={seg}
X1 M B VSS bias8 seg={seg}
.ends
```

The unit less its bias strings, `core.spice`:

```spice
* band unit less its bias resistors: MIMs, switch and pull-downs; side and w in um
.subckt core P N B SWA SWB VSS side=30.2 w=36 ng=10
XCA SWA P cap_cmim w={side*1e-6} l={side*1e-6}
XCB SWB N cap_cmim w={side*1e-6} l={side*1e-6}
XMSW SWA B SWB VSS sg13_lv_nmos w={w*1e-6} l=0.13u ng={ng}
XMPDA SWA B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDB SWB B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
```

Run B, `mim.sp`:

```spice
* cap_cmim, square: C from the AC current at 200 MHz, 1 V across it
.include lib_CORNER.spice
.temp TEMP
X30 a 0 cap_cmim w=30u l=30u
X302 b 0 cap_cmim w=30.2u l=30.2u
X3025 c 0 cap_cmim w=30.25u l=30.25u
VA a 0 dc 0 ac 1
VB b 0 dc 0 ac 1
VC c 0 dc 0 ac 1
.ac lin 1 200e6 200e6
.control
run
let k = 1e15/(2*pi*200e6)
let c30 = k*imag(-i(va))
let c302 = k*imag(-i(vb))
let c3025 = k*imag(-i(vc))
echo "B: cmim_ff side30 $&c30 side30.2 $&c302 side30.25 $&c3025"
.endc
.end
```

Run C, `ron.sp`:

```spice
* Ron of sg13_lv_nmos, L = 0.13 um: Vds = 10 mV (and 0.1 V for one), source and body at 0, gate at 1.2 V and 1.08 V
.include lib_CORNER.spice
.temp TEMP
X288 d1 g 0 0 sg13_lv_nmos w=28.8u l=0.13u ng=8
X36 d2 g 0 0 sg13_lv_nmos w=36u l=0.13u ng=10
X40 d3 g 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
XPD d4 g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
X36c d5 g 0 0 sg13_lv_nmos w=36u l=0.13u ng=10
VG g 0 1.2
VD1 d1 0 0.01
VD2 d2 0 0.01
VD3 d3 0 0.01
VD4 d4 0 0.01
VD5 d5 0 0.1
.control
foreach vg 1.2 1.08
  alter vg dc=$vg
  op
  let rw288 = -0.01*28.8/i(vd1)
  let r36 = -0.01/i(vd2)
  let rw36 = 36*r36
  let rw40 = -0.01*40/i(vd3)
  let rpd = -0.01/i(vd4)
  let rw36c = -0.1*36/i(vd5)
  echo "C: vg $vg ronW_28.8 $&rw288 ronW_36 $&rw36 ronW_40 $&rw40 ron_36 $&r36 ron_pd $&rpd ronW_36_at_0.1V $&rw36c"
  destroy all
end
.endc
.end
```

Run D, `cnode.sp`:

```spice
* Off-state C at a switch node: B = 0, the node at VOFF = 0.6 x 1.2 V with 1 V AC at 200 MHz; the other switch
* node and the resistor's far end at VOFF (AC ground), body at 0; junctions as the model computes them (as=0)
.include lib_CORNER.spice
.include bias.spice
.temp TEMP
.param voff={0.6*1.2}
XD a1 0 b1 0 sg13_lv_nmos w=36u l=0.13u ng=10
XS b2 0 a2 0 sg13_lv_nmos w=36u l=0.13u ng=10
XPD a3 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XR a4 voff 0 bias8 seg=30
V1 a1 0 dc {voff} ac 1
V2 a2 0 dc {voff} ac 1
V3 a3 0 dc {voff} ac 1
V4 a4 0 dc {voff} ac 1
VB1 b1 0 {voff}
VB2 b2 0 {voff}
VOFF voff 0 {voff}
.ac lin 1 200e6 200e6
.control
run
let k = 1e15/(2*pi*200e6)
let cd = k*imag(-i(v1))
let cs = k*imag(-i(v2))
let cpd = k*imag(-i(v3))
let cr = k*imag(-i(v4))
echo "D: fF switch_drain $&cd switch_source $&cs pulldown $&cpd resistor $&cr"
.endc
.end
```

Run E, `res.sp`:

```spice
* rppd, w = 0.5 um: one 30 um segment, eight in series, one l = 240 um device;
* 10 mV across, the far end at VOFF = 0.6 x 1.2 V, bn at 0
.include lib_CORNER.spice
.include bias.spice
.temp TEMP
X1 a1 voff 0 bias1 seg=30
X8 a2 voff 0 bias8 seg=30
X240 a3 voff 0 bias1 seg=240
VOFF voff 0 0.72
V1 a1 0 0.73
V2 a2 0 0.73
V3 a3 0 0.73
.control
op
let r1 = -1e-3*0.01/i(v1)
let r8 = -1e-3*0.01/i(v2)
let r240 = -1e-3*0.01/i(v3)
echo "E: kohm segment $&r1 string8 $&r8 l240 $&r240"
.endc
.end
```

Run F, `unit.sp` (the definitions are those of the switch_q bench's measure step):

```spice
* One band unit between P and N, 1 V AC differential, bit on (B = vdd) then off (B = 0), at 200 and 230 MHz.
* I = (i(vn) - i(vp))/2, Z = (v(p) - v(n))/I, Q = -Im Z / Re Z, per-side C = -2/(w Im Z), per-side Rp = 1/Re(2/Z)
.include lib_CORNER.spice
.include bias.spice
.include core.spice
.temp TEMP
.param vdd=VDD

* W = 36 um: bias resistors in 8 segments (as drawn), as one device, in 16 segments; then W = 28.8 um
X1 P1 N1 B A1 B1 0 core
XRA1 A1 VOFF 0 bias8 seg=30
XRB1 B1 VOFF 0 bias8 seg=30
X2 P2 N2 B A2 B2 0 core
XRA2 A2 VOFF 0 bias1 seg=240
XRB2 B2 VOFF 0 bias1 seg=240
X3 P3 N3 B A3 B3 0 core
XRA3 A3 VOFF 0 bias16 seg=15
XRB3 B3 VOFF 0 bias16 seg=15
X4 P4 N4 B A4 B4 0 core w=28.8 ng=8
XRA4 A4 VOFF 0 bias8 seg=30
XRB4 B4 VOFF 0 bias8 seg=30

VP1 P1 0 dc {vdd} ac 0.5 0
VN1 N1 0 dc {vdd} ac 0.5 180
VP2 P2 0 dc {vdd} ac 0.5 0
VN2 N2 0 dc {vdd} ac 0.5 180
VP3 P3 0 dc {vdd} ac 0.5 0
VN3 N3 0 dc {vdd} ac 0.5 180
VP4 P4 0 dc {vdd} ac 0.5 0
VN4 N4 0 dc {vdd} ac 0.5 180
VB B 0 dc {vdd}
VOFF VOFF 0 dc {0.6*vdd}

.control
* tank's parallel resistance per side at 230 MHz, l_tank = 40 nH, r_tank = 1.676 ohm
let rtank = (2*pi*230e6*40e-9)^2/1.676
foreach vb VDD 0
  alter vb dc=$vb
  foreach f 200e6 230e6
    ac lin 1 $f $f
    let w = 2*pi*$f
    foreach k 1 2 3 4
      let z = (v(p$k)-v(n$k))/((i(vn$k)-i(vp$k))/2)
      let q = -imag(z)/real(z)
      let c = -2e15/(w*imag(z))
      let rp = 1/real(2/z)
      let loss = 100*rtank/(rtank + rp/10)
      let rpk = rp/1000
      echo "F: B=$vb f=$f unit$k q $&q c_ff $&c rp_side_kohm $&rpk loss_ten_pct $&loss"
    end
    destroy all
  end
end
.endc
.end
```

Run G, `swing.sp`:

```spice
* Off unit (B = 0), W = 36 um, side 30.2 um, VOFF = ratio x vdd, 0.72 V differential peak at 230 MHz on P, N: the switch nodes' swing
.include lib_CORNER.spice
.include bias.spice
.include core.spice
.temp TEMP
.param vdd=VDD swing=0.72 ratio=RATIO
X1 P N 0 SWA SWB 0 core
XRA SWA VOFF 0 bias8 seg=30
XRB SWB VOFF 0 bias8 seg=30
VP P 0 sin({vdd} {swing/2} 230e6)
VN N 0 sin({vdd} {-swing/2} 230e6)
VOFF VOFF 0 {ratio*vdd}
.tran 10p 40n 20n
.control
run
meas tran amax max v(swa)
meas tran amin min v(swa)
meas tran bmax max v(swb)
meas tran bmin min v(swb)
meas tran app pp v(swa)
let follow = app/0.72
echo "G: swa max $&amax min $&amin swb max $&bmax min $&bmin follow $&follow"
.endc
.end
```

Run H, `length.sp`:

```spice
* rppd, w = 0.5 um: the node's parallel R and C against total length, 8 and 16 segments, far end at VOFF (AC ground)
.include lib_CORNER.spice
.include bias.spice
.temp TEMP
* cases 1 to 12: 8 and 16 segments at 160, 200, 240, 280, 320 and 480 um; 13, 14: one device and 16
* segments at 960 um; 15: one device at 240 um; 16, 17: one device and 16 segments at 120 um
X8_160 a1 voff 0 bias8 seg=20
X16_160 a2 voff 0 bias16 seg=10
X8_200 a3 voff 0 bias8 seg=25
X16_200 a4 voff 0 bias16 seg=12.5
X8_240 a5 voff 0 bias8 seg=30
X16_240 a6 voff 0 bias16 seg=15
X8_280 a7 voff 0 bias8 seg=35
X16_280 a8 voff 0 bias16 seg=17.5
X8_320 a9 voff 0 bias8 seg=40
X16_320 a10 voff 0 bias16 seg=20
X8_480 a11 voff 0 bias8 seg=60
X16_480 a12 voff 0 bias16 seg=30
X1_960 a13 voff 0 bias1 seg=960
X16_960 a14 voff 0 bias16 seg=60
X1_240 a15 voff 0 bias1 seg=240
X1_120 a16 voff 0 bias1 seg=120
X16_120 a17 voff 0 bias16 seg=7.5
VOFF voff 0 0.72
V1 a1 0 dc 0.72 ac 1
V2 a2 0 dc 0.72 ac 1
V3 a3 0 dc 0.72 ac 1
V4 a4 0 dc 0.72 ac 1
V5 a5 0 dc 0.72 ac 1
V6 a6 0 dc 0.72 ac 1
V7 a7 0 dc 0.72 ac 1
V8 a8 0 dc 0.72 ac 1
V9 a9 0 dc 0.72 ac 1
V10 a10 0 dc 0.72 ac 1
V11 a11 0 dc 0.72 ac 1
V12 a12 0 dc 0.72 ac 1
V13 a13 0 dc 0.72 ac 1
V14 a14 0 dc 0.72 ac 1
V15 a15 0 dc 0.72 ac 1
V16 a16 0 dc 0.72 ac 1
V17 a17 0 dc 0.72 ac 1
.control
foreach f 200e6 230e6
  ac lin 1 $f $f
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let y = -i(v$k)
    let rpk = 1e-3/real(y)
    let c = 1e15*imag(y)/(2*pi*$f)
    echo "H: f=$f case$k rp_kohm $&rpk c_ff $&c"
  end
  destroy all
end
.endc
.end
```

Run I, `rhigh.sp`:

```spice
* rhigh against rppd, w = 0.5 um, sixteen equal segments: the node's parallel R and C at 230 MHz
.include lib_CORNER.spice
.include bias.spice
.temp TEMP
.subckt high8 A B VSS seg=7.5
XR0 A 1 VSS rhigh w=0.5u l={seg*1e-6}
XR1 1 2 VSS rhigh w=0.5u l={seg*1e-6}
XR2 2 3 VSS rhigh w=0.5u l={seg*1e-6}
XR3 3 4 VSS rhigh w=0.5u l={seg*1e-6}
XR4 4 5 VSS rhigh w=0.5u l={seg*1e-6}
XR5 5 6 VSS rhigh w=0.5u l={seg*1e-6}
XR6 6 7 VSS rhigh w=0.5u l={seg*1e-6}
XR7 7 B VSS rhigh w=0.5u l={seg*1e-6}
.ends
.subckt high16 A B VSS seg=7.5
X0 A M VSS high8 seg={seg}
X1 M B VSS high8 seg={seg}
.ends
* cases 1 to 3: rhigh at 80, 120 and 240 um; 4: rppd at 240 um
XH80 a1 voff 0 high16 seg=5
XH120 a2 voff 0 high16 seg=7.5
XH240 a3 voff 0 high16 seg=15
XP240 a4 voff 0 bias16 seg=15
VOFF voff 0 0.72
V1 a1 0 dc 0.72 ac 1
V2 a2 0 dc 0.72 ac 1
V3 a3 0 dc 0.72 ac 1
V4 a4 0 dc 0.72 ac 1
.control
ac lin 1 230e6 230e6
foreach k 1 2 3 4
  let y = -i(v$k)
  let rpk = 1e-3/real(y)
  let c = 1e15*imag(y)/(2*pi*230e6)
  echo "I: case$k rp_kohm $&rpk c_ff $&c"
end
.endc
.end
```
