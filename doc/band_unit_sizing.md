# Band unit sizing on SKY130: the first calculation

This note works out the sizes of the differential band unit (the architecture, section 2): MIM from P
to switch node a (SWA), an nfet_01v8 switch from a to b gated by the bit B, MIM from b (SWB) to N. Each
switch node has a res_xhigh_po bias resistor to VOFF and an nfet_01v8 pull-down to VSS gated by B.
Every number comes from a short ngspice run on the kit's models and is then compared with the
rc-extracted unit. The note stands until the sizing step (the architecture, section 3, step 2) computes
these sizes. It leads to the sizes in `[band_unit]` and `[bias]` of designs/lc_core/sky130.toml. The MIM's
side is now in sky130.plan.toml, which `make sizing` keeps at 26 um because the band plan holds every row
with it ("Band plan: sizing of the tank on both kits"):

| part | size |
|---|---|
| MIM, cap_mim_m3_1, square | side 26 um |
| switch, nfet_01v8 | W = 36 um: 10 fingers of 3.6 um, drawn as two halves of 5; L = 0.15 um |
| pull-downs, nfet_01v8, each | W/L = 0.5/0.15 um |
| bias resistors, res_xhigh_po_0p35, each | 4 segments of 17 um in series (l = 68 um) |
| VOFF | 0.6 x VDD = 1.08 V |

**Runs.** Each figure names its run (A to H; the decks are at the end). They were made on the sizes and
layout of commit fd3171f (runs H on copies of that tree with the switch at 28 and at 36 um). All runs use ngspice 45 with
the sign-off tool's start-up settings (`ngbehavior=hsa`). The models come from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`:

- tt, 27 °C: section tt.
- ss_hot, 125 °C: section ss, with `res_nom`/`cap_nom` (and `res_typical__cap_typical`) replaced by
  `res_high`/`cap_high`.
- ff_cold, -40 °C: section ff, with the passives replaced by `low` in the same way.

This is the text that the sign-off tool's model header builds for these corners. The kit pairs its
passive corners only with typical transistors, so the tool swaps them in. Run A writes this text, and
it matches the tool's own output line for line at all three corners.

## 1. Unit capacitance

The band plan (the architecture, section 2) needs, per side:

- 23.26 pF at the f_low row's ceiling of 165 MHz;
- 11.97 pF at the f_high row's floor of 230 MHz;
- ten units, first estimated at 1.3 to 1.45 pF each.

The kit's card gives C = ca (side + dw)^2, with ca = 2 fF/um^2 and dw = 0.15 um at nominal. The
estimate therefore allows sides from 25.35 to 26.78 um, and 26 um lies near the middle.

Run B (26 x 26 um) gives 1367.6 fF at tt, 1536.0 fF at ss_hot (+12.3 %) and 1208.4 fF at ff_cold
(-11.6 %). The card has no temperature term.

With the bit on, a unit adds its MIM per side, because the switch's midpoint is the differential virtual
ground. With the bit off, it adds about its switch node's capacitance (section 2 below). One step is
therefore 1367.6 - 22.2 = 1345 fF at tt on the schematic (run F), and ten steps give 13.45 pF. The
band plan's two ends are 11.29 pF apart. The varactor's share and the band overlap are left to the
sizing step (the architecture, section 3, step 1).

## 2. Switch

**Q.** With the bit on, the unit between P and N is MIM, switch and MIM in series, so the series R is
Ron and the series C is Cmim/2. Then Q = 1/(w Ron Cmim/2) = 2/(w Ron Cmim). The pull-downs (2 Rpd,
about 4 kohm, across the switch) and the bias resistors change this by about 1 % (run F against the
formula).

**Ron.** Run C sets Vgs = 1.8 V and Vds = 10 mV, with source and body at 0 and L = 0.15 um. Ron x W
is 770 ohm um at tt 27 °C, 1091 ohm um at ss 125 °C (1.42 times tt) and 575 ohm um at ff -40 °C.
These are the values at W = 28 um in 8 fingers. At W = 36 um in 10 fingers they are 769, 1087 and
570 ohm um.

**Limit.** The switch is sized at ss_hot (the design review, DR7) and at the corner's f_q of 200 MHz.
There the switch Q row's floor of 20 allows Ron up to 2/(20 w Cmim):

- 51.8 ohm with the model's MIM (run B);
- 49.5 ohm with the rc-extracted unit's on-capacitance of 1607 fF (run H).

**First size.** The first size keeps the top of DR7's allowance, 20 %, for contact, via and plate
resistance. The channel may then have 51.8/1.2 = 43.2 ohm, so W >= 1091/43.2 = 25.3 um. It was first
drawn at W = 28 um (8 x 3.5 um). Q predicted by the formula (runs B and C) is 42.3 at tt, 26.6 at
ss_hot and 64.1 at ff_cold. The schematic unit (run F) gives 42.8, 26.9 and 65.0.

**Extraction.** On the rc-extracted unit at W = 28 um, run H gives Q = 26.3 at tt, 18.5 at ss_hot and
35.4 at ff_cold. This is under the floor at ss_hot. The series R follows from R = 2/(w Q C_on):

- At ss_hot it is 53.5 ohm, against 38.6 ohm on the schematic. The layout therefore adds 14.9 ohm,
  39 % of the schematic value at ss_hot. It is a larger share at the other corners, since it stays
  near 15 ohm while the channel's Ron falls.
- At W = 36 um the layout adds 13.1 ohm.

At ss_hot the schematic over-states Q by 45 to 50 %. DR7 expects 5 to 20 %.

**Final size.** The total allowed at ss_hot is 49.5 ohm. With 13 to 15 ohm of layout resistance, the
channel may have 34.6 to 36.4 ohm, so W >= 30 to 31.5 um. The final size is W = 36 um
(10 x 3.6 um):

| W = 36 um | tt | ss_hot | ff_cold |
|---|---|---|---|
| formula (runs B, C) | 54.5 | 34.3 | 83.1 |
| schematic unit (run F) | 55.0 | 34.6 | 84.1 |
| rc-extracted (run H) | 32.3 | 23.0 | 43.3 |

At ss_hot the extracted Q is 15 % above the floor. In the same run H, the switch_shrunk fault
(W = 28.8 um) gives 18.96 at ss_hot.

**Off-state capacitance.** With the bit off (B = 0), a switch node sits at VOFF = 1.08 V. Run D
measures the 36 um switch with the other node at AC ground, counting junction (the drawn stripes' area
and perimeter) plus gate overlap: 21.0 fF at tt, 22.7 fF at ss_hot and 19.2 fF at ff_cold. The 28 um
switch gives 16.6, 18.0 and 15.2 fF. The node also carries:

- a pull-down drain, 0.40 fF;
- the bias resistor's poly-to-substrate share, 1.09 fF.

In series with the MIM, this is what an off unit adds per side: 22.2 fF at tt on the schematic
(run F) and 54.4 fF on the rc-extracted unit (run H, which adds routing and plate fringe). This matters
because all ten units are off in band 0, which sets f_high. At tt, extracted, the ten units take
0.54 pF of the 11.97 pF available per side at 230 MHz. Going from 28 to 36 um costs 64 fF per side
(run H: 54.4 against 48.0 fF), which is about 0.27 %, or 0.6 MHz, of f_high.

## 3. Bias resistors and VOFF

**Why VOFF is not VDD.** An off node follows its tank node through the MIM. Run G drives an off unit
with 1.1 V differential peak at 230 MHz and finds the node follows at 98.4 % on the schematic. The
design review (DR5) takes about 97 %.

Take the full 0.55 V per side as the bound. A node held at VDD would then peak at 1.8 + 0.55 =
2.35 V, with the off switch's gate at 0. That is 2.35 V gate-to-drain, above the nfet_01v8's 1.8 V
rating plus 10 % (1.98 V). The kit's documents under `$PDK_ROOT/sky130A` give no operating maximum for
nfet_01v8. A text search there finds only the xschem device library's description "1.8V standard
N-type Fet". So the 10 % figure does not come from the kit, and the stress goals (the architecture,
section 2) still need a cited source.

**At VOFF = 1.08 V.** At every corner, run G gives a node swinging between 0.54 V and 1.62 V. As a
result:

- the off switch sees at most 1.62 V gate-to-drain;
- its junctions stay reverse-biased by at least 0.54 V (DR5);
- Vgs <= -0.54 V keeps it off.

The node stays below 1.8 V up to 2 (1.8 - 1.08)/0.984 = 1.46 V differential, and above VSS up to
2.2 V. At 1.1 V of swing, any VOFF from about 0.55 to 1.25 V meets both bounds. VOFF = 0.9 V would
balance the two margins, at 0.7 fF more per node (run D at VOFF = 0.9 V: 21.7 against 21.0 fF).

The architecture (section 2) still holds the nodes at VDD. `voff_ratio = 0.6` departs from it for the
reason above.

**Resistance (run E).**

| kohm | tt | ss_hot (res high) | ff_cold (res low) |
|---|---|---|---|
| one 0.35 x 17 um segment | 125.1 | 143.8 | 106.3 |
| string of four | 500.4 | 575.3 | 425.4 |
| one l = 68 um device, as netlisted | 501.1 | 576.2 | 425.9 |

The netlisted device has two heads instead of eight, a 0.13 % difference. Run E at tt and 125 °C gives
500.3 kohm. With these cards, ngspice 45 applies no temperature coefficient to the xhigh_po body, so
only the res corner moves the value.

**Loading.** When the unit is off, each switch node has R to VOFF, which is AC ground. Seen from the
tank node through the MIM, this becomes R/k^2 with k = 0.984 (run G).

- The tank's parallel resistance in band 0 is Rp = (w L)^2/r_tank = 1995 ohm per side at 230 MHz,
  from the corner's l_tank and r_tank (the architecture, section 2, says about 2 kohm).
- Ten off units put R/10 in parallel with it.
- Rp then falls by Rp/(Rp + R/10): 3.8 % at tt, 3.4 % at ss_hot and 4.5 % at ff_cold. With the 1/k^2
  factor the figures are 3.7, 3.3 and 4.3 %.

The loss falls in proportion to R.

After the bit falls, the node reaches VOFF with tau = R (Cmim + Cnode), about 0.7 us at tt. The benches
start each band from its DC operating point.

## 4. Pull-downs

With the bit on, the pull-downs hold the switch nodes at VSS, so the switch has Vgs = VDD. They only
hold DC:

- The only DC current into the node is the bias resistor's, about 2 uA.
- The signal current flows through the switch between a and b, not to VSS.

Run C gives the 0.5/0.15 um device's Ron as 1.96 kohm at tt, 2.98 kohm at ss_hot and 1.41 kohm at
ff_cold. With that Ron:

- the node sits 1.08 V x Rpd/(Rpd + R) = 4.2 mV (tt) to 5.6 mV (ss_hot) above VSS;
- the two pull-downs in series across the switch (at least 2.8 kohm) change its 15.8 to 30.2 ohm by
  about 1 %;
- after the bit rises, the node settles with Rpd Cmim = 2.7 ns at tt and 4.6 ns at ss_hot.

With the bit off, the pull-downs are off, and each drain adds 0.40 fF (run D), 2 % of the node. A wider
pull-down would add junction capacitance to every off node and so lower f_high, for no gain.

## 5. Sizes and predicted figures per corner

Sizes as in the first table. All figures are at 200 MHz unless marked.

| figure | tt 27 °C | ss_hot 125 °C | ff_cold -40 °C | run |
|---|---|---|---|---|
| Cmim, 26 x 26 um (fF) | 1367.6 | 1536.0 | 1208.4 | B |
| Ron x W, L = 0.15 (ohm um) | 770 | 1091 | 575 | C |
| switch Ron, W = 36 um (ohm) | 21.4 | 30.2 | 15.8 | C |
| Ron allowed by the floor, model Cmim (ohm) | 58.2 | 51.8 | 65.9 | B |
| Q, formula / schematic unit | 54.5 / 55.0 | 34.3 / 34.6 | 83.1 / 84.1 | B, C / F |
| Q, rc-extracted, W = 36 um (W = 28 um) | 32.3 (26.3) | 23.0 (18.5) | 43.3 (35.4) | H |
| on C per side, rc-extracted (fF) | 1438.6 | 1607.0 | 1279.4 | H |
| switch at a node, off, VOFF = 1.08 V (fF) | 21.0 | 22.7 | 19.2 | D |
| off C per side, schematic / rc-extracted (fF) | 22.2 / 54.4 | 24.1 / 56.3 | 20.3 / 52.5 | F / H |
| bias resistor (kohm) | 500.4 | 575.3 | 425.4 | E |
| loss of Rp in band 0, ten units off | 3.8 % | 3.4 % | 4.5 % | E |
| pull-down Ron (kohm) | 1.96 | 2.98 | 1.41 | C |
| off node, 1.1 V differential at 230 MHz (V) | 0.54 to 1.62 | 0.54 to 1.62 | 0.54 to 1.62 | G |

## Decks

Run A writes the model headers, and runs B to G loop over the corners. All are run in one folder with
a `.spiceinit` holding `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`:

```sh
python3 models.py
for d in mim ron cnode res unit swing; do for c in tt:27 ss_hot:125 ff_cold:-40; do
  sed "s/CORNER/${c%:*}/;s/TEMP/${c#*:}/" $d.sp > run.sp; ngspice -b run.sp; done; done
```

Run E's temperature check uses `c=tt:125`. Run D at 0.9 V replaces the `.param voff` line with
`.param voff=0.9`.

Run A, `models.py`:

```python
import os, re
from pathlib import Path
lib = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
def section(path, name):
    for line in re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1].split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line
for corner, process, rc in (("tt", "tt", None), ("ss_hot", "ss", "high"), ("ff_cold", "ff", "low")):
    text = "\n".join(section(lib, process))
    if rc:
        text = text.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
        text = text.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
    Path(f"lib_{corner}.spice").write_text(text + "\n")
```

Run B, `mim.sp`:

```spice
* cap_mim_m3_1 26 x 26 um: C from the AC current at 200 MHz, 1 V across it
.include lib_CORNER.spice
.temp TEMP
XC a 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
VA a 0 dc 0 ac 1
.ac lin 1 200e6 200e6
.control
run
let c_ff = 1e15*imag(-i(va))/(2*pi*200e6)
echo "cmim_ff $&c_ff"
.endc
.end
```

Run C, `ron.sp`:

```spice
* Ron of nfet_01v8, L = 0.15: Vgs = 1.8 V, Vds = 10 mV, source and body at 0
.include lib_CORNER.spice
.temp TEMP
X28 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8
X36 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10
XPD d3 g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
VG g 0 1.8
VD1 d1 0 0.01
VD2 d2 0 0.01
VD3 d3 0 0.01
.control
op
let r28 = -0.01/i(vd1)
let r36 = -0.01/i(vd2)
let rpd = -0.01/i(vd3)
let rw28 = 28*r28
let rw36 = 36*r36
echo "ron28 $&r28 ronW28 $&rw28 ron36 $&r36 ronW36 $&rw36 ron_pd $&rpd"
.endc
.end
```

Run D, `cnode.sp`:

```spice
* Off-state C at a switch node: B = 0, node at VOFF = 0.6 x 1.8 V with 1 V AC at 200 MHz, the other
* switch node at VOFF (AC ground), body at 0; junction ad/pd as the netlister writes them from the drawing
.include lib_CORNER.spice
.temp TEMP
.param voff={0.6*1.8}
X28 a1 0 b1 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=6.3 pd=38.6 as=6.3 ps=38.6
X36 a2 0 b2 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=7.776 pd=47.52 as=7.776 ps=47.52
XPD a3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.18 pd=1.72 as=0.18 ps=1.72
XR a4 voff 0 sky130_fd_pr__res_xhigh_po_0p35 l=68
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
let c28 = k*imag(-i(v1))
let c36 = k*imag(-i(v2))
let cpd = k*imag(-i(v3))
let cr = k*imag(-i(v4))
echo "fF switch28 $&c28 switch36 $&c36 pulldown $&cpd resistor $&cr"
.endc
.end
```

Run E, `res.sp`:

```spice
* res_xhigh_po_0p35: one 17 um segment, four in series, one l = 68 um device (as netlisted);
* 10 mV across, the far end at VOFF = 0.6 x 1.8 V, sub at 0
.include lib_CORNER.spice
.temp TEMP
X1 a1 voff 0 sky130_fd_pr__res_xhigh_po_0p35 l=17
X2 a2 m1 0 sky130_fd_pr__res_xhigh_po_0p35 l=17
X3 m1 m2 0 sky130_fd_pr__res_xhigh_po_0p35 l=17
X4 m2 m3 0 sky130_fd_pr__res_xhigh_po_0p35 l=17
X5 m3 voff 0 sky130_fd_pr__res_xhigh_po_0p35 l=17
X6 a3 voff 0 sky130_fd_pr__res_xhigh_po_0p35 l=68
VOFF voff 0 1.08
V1 a1 voff 0.01
V2 a2 voff 0.01
V3 a3 voff 0.01
.control
op
let r1 = -0.01/i(v1)
let r4 = -0.01/i(v2)
let r68 = -0.01/i(v3)
echo "ohm segment $&r1 string4 $&r4 l68 $&r68"
.endc
.end
```

Run F, `unit.sp` (the definitions are those of the switch_q bench's measure step):

```spice
* One band unit between P and N at 200 MHz, 1 V AC differential; bit on (B = 1.8 V), then off (B = 0).
* I = (i(vn) - i(vp))/2, Z = (v(p) - v(n))/I, Q = -Im Z / Re Z, per-side C = -2/(w Im Z)
.include lib_CORNER.spice
.temp TEMP
.subckt unit P N B VOFF VSS wsw=28 nfsw=8 adsw=6.3 pdsw=38.6
XCA SWA P sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCB SWB N sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XMSW SWA B SWB VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={nfsw} ad={adsw} as={adsw} pd={pdsw} ps={pdsw}
XMPDA SWA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
XMPDB SWB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
XRA SWA VOFF VSS sky130_fd_pr__res_xhigh_po_0p35 l=68
XRB SWB VOFF VSS sky130_fd_pr__res_xhigh_po_0p35 l=68
.ends
X28 P1 N1 B VOFF 0 unit wsw=28 nfsw=8 adsw=6.3 pdsw=38.6
X36 P2 N2 B VOFF 0 unit wsw=36 nfsw=10 adsw=7.776 pdsw=47.52
VP1 P1 0 dc 1.8 ac 0.5 0
VN1 N1 0 dc 1.8 ac 0.5 180
VP2 P2 0 dc 1.8 ac 0.5 0
VN2 N2 0 dc 1.8 ac 0.5 180
VB B 0 dc 1.8
VOFF VOFF 0 dc {0.6*1.8}
.ac lin 1 200e6 200e6
.control
foreach vb 1.8 0
  alter vb dc=$vb
  run
  let w = 2*pi*200e6
  let z1 = (v(p1)-v(n1))/((i(vn1)-i(vp1))/2)
  let z2 = (v(p2)-v(n2))/((i(vn2)-i(vp2))/2)
  let q1 = -imag(z1)/real(z1)
  let q2 = -imag(z2)/real(z2)
  let c1 = -2e15/(w*imag(z1))
  let c2 = -2e15/(w*imag(z2))
  echo "B=$vb W28 q $&q1 c_ff $&c1 | W36 q $&q2 c_ff $&c2"
  destroy all
end
.endc
.end
```

Run G, `swing.sp`:

```spice
* Off unit (B = 0), W = 36 um, 1.1 V differential peak at 230 MHz on P, N: the switch node's peaks
.include lib_CORNER.spice
.temp TEMP
XCA SWA P sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCB SWB N sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XMSW SWA 0 SWB 0 sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=10 ad=7.776 as=7.776 pd=47.52 ps=47.52
XMPDA SWA 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
XMPDB SWB 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
XRA SWA VOFF 0 sky130_fd_pr__res_xhigh_po_0p35 l=68
XRB SWB VOFF 0 sky130_fd_pr__res_xhigh_po_0p35 l=68
VP P 0 sin(1.8 0.55 230e6)
VN N 0 sin(1.8 -0.55 230e6)
VOFF VOFF 0 {0.6*1.8}
.tran 10p 40n 20n
.control
run
meas tran vmax max v(swa)
meas tran vmin min v(swa)
meas tran vpp pp v(swa)
let follow = vpp/1.1
echo "swa max $&vmax min $&vmin follow $&follow"
.endc
.end
```

Run H is the sign-off's switch_q row on the rc-extracted band_unit, run as
`make views KIT=sky130 && signoff run signoff/lc_core_sky130.toml` (the same as
`make signoff KIT=sky130`). It was run on two scratch copies of the tree: one with the sizes above
(W = 36 um), and one with `switch_w_finger = 3.5` and `switch_nf = 8` (W = 28 um). The figures are the
q_on, c_on_ff and c_off_ff that `python -m arlo_bank.measure switch_q` prints for each corner.
