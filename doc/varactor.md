# Varactor: design and characterisation record

One varactor cell tunes each half-circuit. SKY130 uses a cap_var_lvt array, and SG13G2 an sg13_lv_nmos with its
source and drain tied. `arlo_bank.primitives.varactor.varactor_cell` draws both from the kit's tables. The
section "Both kits" puts their extracted ratios side by side.

## SKY130
The varactor cell gives one half-circuit its continuous tuning. A coupling MIM carries the tank node's
swing to the gate of a cap_var_lvt array (net VARG), whose n-well sits on VTUNE. A res_xhigh_po resistor
holds the gate at VBIAS. The gate's DC level is VBIAS = var_bias_ratio x VDD = 1.08 V, so the Vtune
window (0.3 to 1.5 V) sweeps the gate-well voltage from +0.78 V down to -0.42 V. That range spans the
steep part of the kit's C-V curve, which turns between about -0.2 and +0.7 V at tt and moves by about
0.2 V between ff and ss (run A). Tied straight to a tank node at VDD, the same device would see only the top of
its curve. C falls as VTUNE rises, so the oscillator's frequency rises with VTUNE.

    TANK --| cap_mim_m3_1, 6 plates 30 x 30 um |-- VARG --| cap_var_lvt, 480 gates of 5 / 0.3 um |-- VTUNE (well)
    VARG --[ res_xhigh_po_0p35, 1.6 um, about 10 kohm ]-- VBIAS

| port | metal | net |
|---|---|---|
| TANK | met3 | the MIM's bottom plate, to a tank node |
| VTUNE | met2 | the n-well and its taps |
| VBIAS | met1 | the far end of the gate's bias resistor |
| VSS | met1 | a substrate tap strip |

VARG is labelled on the gate bus (met1) with no pin, so benches can probe it on any extraction. The cell
is 158.42 by 65.22 um, 10332 um2 (signoff's lef check and area figure). Sizes come from the [varactor]
table of designs/lc_core/sky130.toml, drawn by `arlo_bank.primitives.varactor`.

The array has 8 rows of 60 gates over one n-well. Each gate crosses an n+ tap stripe, with a column of
tap contacts 0.25 um from the channel on either side (varac.4). Poly bars above and below each row join
the gates, and a met1 bus on the left joins the bars. A met2 strap over each row joins the tap stripes
to a met2 bus on the right. The gate bus climbs a via stack to met4, which covers all six MIM top plates.
The MIM's bottom plate is one met3 sheet, so its parasitic to the substrate sits on the tank node, where
it is simply more fixed capacitance.

### First calculation of the sizes

These sizes stand until the sizing step (the architecture, section 3) computes them from this cell's
table.

**Gate length and width.** Run A sweeps one gate at 200 MHz. A longer gate gives more ratio and less
Q, because the well's series resistance grows with l.

| w / l (um) | C at -0.5 V / +1.0 V, tt (fF) | ratio, tt | least Q, tt | least Q, ss 125 °C | least Q, ff -40 °C |
|---|---|---|---|---|---|
| 5 / 0.18 | 3.06 / 9.01 | 2.94 | 117 | 104 | 128 |
| 5 / 0.25 | 3.32 / 11.89 | 3.58 | 85 | 76 | 94 |
| 5 / 0.30 | 3.51 / 13.94 | 3.97 | 70 | 61 | 77 |
| 5 / 0.50 | 4.26 / 22.14 | 5.19 | 36 | 31 | 41 |

We took l = 0.3 um, where the device's own Q stays above 60 at every corner. Wider gates lose Q in the
poly (w = 20 um gives a least Q of 25 at tt), so each gate is 5 um wide.

**Count and coupling.** The second review found that ten band units close f_high at ss and f_low at ff
if the varactor gives at least 1.9 pF of cycle-averaged range per side at ss. The coupling MIM in series
eats into that range, and a larger MIM costs area. Run 6 put an ideal 11 pF capacitor in series with N
gates and drove it with 0.55 V at 200 MHz at ss. It gave 2.14 pF of cycle-averaged range for 400 gates and
2.44 pF for 500, and we took 480. The effective range is held by the project's row varactor_range,
described below.

**Bias resistor.** The resistor loads the gate node, and its noise moves the gate as VTUNE does. We chose
about 10 kohm as a first value between the two. The cell's least Q at the tank port (34.5 at tt, at
VTUNE = 1.5 V) comes from this resistor, since the device's own Q there is above 800 (run A). As a parallel loss at
the tank node, that is about 15 kohm against the tank's 2 kohm per side in band 0, so roughly 13 % more
loss in band 0 and less in band 10. The noise side is open (see "Open points").

### Characterisation

The cell is extracted with capacitance only (parasitics = "c"), as signoff's notes advise for varactors,
on which Magic's resistance extraction can fail. The wiring's resistance is therefore not in these figures.
Run 1 signs the cell off as far as it goes. drc passes in the kit's KLayout deck. Magic's full rules flag
all 480 channels as licon.16 (see "Departures"). lvs matches 3 devices and 4 ports, and pex finds 1078 fF
of wiring capacitance. The cv bench then runs on the extracted netlist at each corner. It measures the
small-signal C at TANK over the window, and the cycle-averaged C with half the target differential swing
(0.55 V) on TANK.

| corner | C at VTUNE = 0.3 V (fF) | C at VTUNE = 1.5 V (fF) | ratio | least Q | coupling, fitted (fF) | range at 0.55 V (fF) |
|---|---|---|---|---|---|---|
| tt | 4399.2 | 1771.4 | 2.483 | 34.5 | 11390 | 2586.9 |
| ss_hot | 4224.1 | 1685.7 | 2.506 | 35.1 | 12721 | 2446.5 |
| ff_cold | 4470.6 | 1852.5 | 2.413 | 33.1 | 10129 | 2573.8 |

The range at the target swing is the project's row varactor_range (at least 1.9 pF at every corner). It
passes with 2446.5 fF at ss_hot. At 4.4 pF the MIM-and-varactor branch takes about a fifth of the 23 pF per
side at f_low. In run 1's window data, C falls monotonically over the window at every corner. The steepest slope is
about 7.8 pF/V, between VTUNE = 0.70 and 1.00 V depending on the corner.

A hand calculation at tt from run 1's extracted netlist and run A's per-gate C gives the same small-signal
figures. The netlist holds 482 fF of wiring from TANK to VARG, which adds to the six plates' 10.91 pF and
matches the fitted coupling of 11.39 pF. It also holds 291 fF from VARG to the well and the substrate, and
85 fF from TANK to the substrate. At VTUNE = 0.3 V the gate-well voltage is 0.78 V. There, 480 gates of
13.85 fF (between run A's points at 0.75 and 0.80 V) and the 291 fF make 6.94 pF. In series with 11.39 pF,
plus the 85 fF, that gives 4.40 pF, against the bench's 4.399 pF. At VTUNE = 1.5 V, 480 gates of 3.52 fF
and the 291 fF make 1.98 pF. In series, plus the 85 fF, that gives 1.772 pF, against 1.771 pF.

### Cycle-averaged capacitance

The oscillator swings the tank node by about half the differential swing. Through the MIM, the gate
moves by most of that, so the varactor sweeps part of its curve every cycle. The cv bench measures the
port's small-signal C and the gate's share k = v(VARG)/v(TANK) while VBIAS is stepped by +-2 V at each
window end. A straight-line fit of C against k gives the coupling C and the port's own parasitic. The
varactor's C against its gate-well voltage then follows. From that curve, `arlo_bank.measure.cv` solves
the charge balance at VARG over one cycle of a sine on TANK. The gate's mean is held at VBIAS, because
the bias resistor carries no DC current. The fundamental of the port's charge, divided by the amplitude,
gives C_eff.

A second simulation checks one point (run 3). It drives the committed schematic at tt with a 1.0 V sine
on TANK at VTUNE = 1.5 V, runs 400 periods so that the gate's mean settles through the resistor, and takes
the fundamental of the current over the last ten periods. That gives 1658.2 fF. The cycle-averaged
calculation gives 1657.4 fF, and the small-signal C is 1461.5 fF. The test holds the two methods within
2 %, and checks that this point sits more than 5 % from the small-signal value.

designs/tables/sky130/varactor_cv.csv (run 2, `make tables KIT=sky130`) lists every corner for amplitudes
from 0 (small-signal) to 1.5 V on TANK. Some rows from it:

| corner | amplitude on TANK (V) | C at VTUNE = 0.3 V (fF) | C at VTUNE = 1.5 V (fF) | ratio | range (fF) |
|---|---|---|---|---|---|
| tt | 0 | 4399.2 | 1771.4 | 2.483 | 2627.8 |
| tt | 0.5 | 4376.5 | 1779.6 | 2.459 | 2596.9 |
| tt | 1.0 | 4226.6 | 1952.2 | 2.165 | 2274.4 |
| tt | 1.5 | 3976.0 | 2265.5 | 1.755 | 1710.5 |
| ss_hot | 0.5 | 4154.7 | 1688.2 | 2.461 | 2466.5 |
| ss_hot | 1.0 | 3864.8 | 1776.8 | 2.175 | 2088.0 |
| ff_cold | 0.5 | 4464.1 | 1877.8 | 2.377 | 2586.3 |
| ff_cold | 1.0 | 4419.3 | 2151.6 | 2.054 | 2267.7 |

At the target swing, the range stays within 4 % of its small-signal value (3.6 % short at ss_hot). Both window ends sit in the
flat parts of the curve, so a 0.55 V swing hardly reaches the steep part. The design review expected about
70 % of the range at 1 V of swing. This cell keeps 99 % at 1 V differential (0.5 V on TANK) and 87 % at
2 V differential (1.0 V on TANK), at tt.

### Simulation cost

ngspice's cost for cap_var_lvt grows with about the square of the number of instances. In run 5, one
transient step costs 2 ms with 48 separate instances, 49 ms with 240 (12 ms with KLU) and 255 ms with
Magic's 480. With that netlist, the cv bench took 5 minutes a corner. Identical devices in parallel are
exactly one instance with m = their count at a nominal corner. So `make views` asks `signoff extract` for
Magic's netlist and merges those devices (`arlo_bank.extraction`), keeping every wiring capacitor.
signoff simulates the merged netlist (the cell's `extracted`). tests/test_extraction.py holds the two
netlists' port admittance equal within 1e-6 at one AC point. Run 4 prints the cost a step of what signoff
simulates:

| netlist | ms a transient step | steps |
|---|---|---|
| band_unit, Magic "rc" | 0.476 | 1008 |
| varactor, Magic "c", gates merged | 0.064 | 40008 |

### Departures

- **Magic's licon.16 on every channel.** Magic's full rules treat a cap_var_lvt channel as a tap that
  must carry a contact. They flag all 480 channels, and a two-finger cap_var_lvt drawn by the kit's own
  Magic generator gets the same marker on both of its channels (run 8). The item stands on
  signoff/pending as a 'tool:' row. Magic's markers do not see a tap that really lacks its contacts. With
  every contact of the fifth row erased, Magic gives the same 480 markers on the channels and none on the
  61 bare tap regions, and the KLayout deck that signoff runs (sky130A_mr.drc) has no licon.16 (run 10).
  lvs still matches, since the bare row reaches VTUNE through the n-well, and the figures do not move.
  `make check-taps` stands in on the built GDS. It splits every tap of the cell at the poly that crosses
  it and requires a licon wholly inside each region, so a contact astride the tap's edge or on a gate does
  not count. On this cell it checks 489 regions, eight rows of 61 and the substrate tap (run 9). The fault
  varactor_tap_uncontacted erases that row's 854 contacts in the drawing, and the check reports each of
  its 61 regions by row and gap (run 10).
- **The varactor's third pin is the substrate.** Magic's ngspice extraction style names the substrate
  (pwell), not the well, as cap_var_lvt's third terminal, so the schematic does the same. The model puts
  only 0.15 fF on that pin.
- **The cell is simulated with its gates merged** (see "Simulation cost").

### Open points

- **Phase noise from the bias resistor.** The resistor's thermal noise (12.9 nV/rtHz at 10 kohm) reaches
  the gate in full at 10 kHz. At the steepest slope, 7.8 pF/V on about 11.5 pF per side in band 0, the
  oscillator's gain is about 80 MHz/V. That gives L(10 kHz) of about -83 dBc/Hz, or -89 dBc/Hz after
  division by two. This is a hand estimate, not a run, against the stretch row's -96 dBc/Hz. A smaller
  resistor costs Q, and a flatter C-V lowers the gain. One way to flatten it is to split the array into
  groups biased at staggered levels. The phase-noise and sizing steps take this up (design review V4).
- **Mismatch of merged gates.** A merged instance draws the model's mismatch once, with one gate's sigma,
  for all 480 gates. Mismatch samples on a merged netlist would therefore overstate the varactor's
  mismatch by about the square root of 480 (design review V3). Nominal corners are exact. The core's
  mismatch runs must settle this.

## SG13G2

The cell has the same ports and the same three parts, with SG13G2's devices. A cap_cmim couples the tank node
to the gate net VARG. The varactor is 200 sg13_lv_nmos gates with source and drain on VTUNE and the bulk on VSS.
An rppd string holds the gate at VBIAS = var_bias_ratio x VDD = 0.96 V. Over the Vtune window (0.2 to 1.0 V)
the gate-to-channel voltage runs from +0.76 V down to -0.04 V. The channel is inverted at the bottom of the
window and depleted at the top, and it turns between about 0.3 and 0.45 V (run 14). C falls as VTUNE rises,
as on SKY130.

    TANK --| cap_cmim, 4 plates 42.6 x 42.6 um |-- VARG --| sg13_lv_nmos, 200 gates of 5 / 0.5 um, D = S = VTUNE, B = VSS |
    VARG --[ rppd, 3 segments of 0.5 x 20 um, 30.9 kohm at tt ]-- VBIAS

| port | metal | net |
|---|---|---|
| TANK | Metal5 | the MIM's bottom plate, to a tank node |
| VTUNE | Metal2 | the gates' sources and drains |
| VBIAS | Metal1 | the far end of the gate's bias string |
| VSS | Metal1 | a substrate tap strip, and the array's row taps |

The array has 5 rows of 40 gates, each row one `arlo_bank.primitives.mos` of 40 fingers. A Metal2 strap
over each row joins its source and drain stripes to the VTUNE bus on the right. A p+ tap under each row
joins a Metal1 VSS bus, which runs down to the cell's tap strip. The gate bars join a Metal1 bus on the left.
That bus is 1.64 um wide, TopMetal1's least width (TM1.a), because it climbs a via stack to the TopMetal1
sheet over the four top plates. The cell is 130.38 by 89.73 um, 11699 um2 (run 11). Sizes come from the
[varactor] table of designs/lc_core/sg13g2.toml.

### First calculation of the sizes

**Gate length.** Run 14 puts one 5 um gate at 200 MHz with its gate at 0.96 V and steps its source and drain
over the window. Besides the kit's default model, which is quasi-static, it runs the kit's RF mode
(rfmode=1), which adds the channel's non-quasi-static charge and gate resistance. The default mode hardly
sees a gate's loss. The RF mode's least Q falls with the square of the length.

| l (um) | C at VTUNE = 0.2 / 1.0 V, tt (fF) | ratio, tt | least Q, tt | ratio, tt, RF mode | least Q, tt, RF mode | least Q, ss 125 °C, RF mode |
|---|---|---|---|---|---|---|
| 0.13 | 9.51 / 6.33 | 1.50 | 4060 | 1.91 | 986 | 1053 |
| 0.3 | 19.70 / 7.31 | 2.70 | 4336 | 3.34 | 286 | 263 |
| 0.5 | 31.75 / 8.40 | 3.78 | 4452 | 4.56 | 100 | 84 |
| 1.0 | 61.91 / 11.11 | 5.57 | 4564 | 6.40 | 22 | 18 |

We took l = 0.5 um, where the RF mode's least Q stays above 80 at every corner. At 1.0 um the ratio is
higher, but the gate's own loss would rival the tank's. Sign-off stays in the default mode, since neither
the kit's LVS deck nor klayout-pex writes rfmode (design review G6).

**Gate bias.** C is halfway between its ends at about 0.34 V of gate-to-channel voltage with the channel at
0.2 V, and at about 0.41 V with it at 1.0 V, where the body effect raises the threshold (run 14). With VBIAS =
0.96 V the steepest point falls between VTUNE = 0.60 and 0.65 V, mid-window, at every corner (run 16).
Each end then keeps at least 0.3 V of margin to the transition, enough for most of the gate's swing.

**Count and coupling.** The range row, varactor_range, asks for at least 1.9 pF of cycle-averaged range
per side (see "Characterisation"). At ss 125 °C run 14 gives 30.0 fF and 8.2 fF a gate at the window's ends.
For 200 gates that is 6.0 and 1.64 pF, which in series with 10.9 pF of coupling give 3.87 and 1.43 pF,
2.44 pF apart. That leaves about a quarter for wiring, swing and the crossings. The coupling is four
plates of 42.6 um (cap_cmim, about 1.5 fF/um2).

**Bias resistor.** The string loads the gate, and its noise reaches the gate in full below about 300 kHz.
At 30.9 kohm it appears at the tank node as about 40 kohm at the window's top end. That is about 5 % of
the tank's loss per side in band 0, where the tank is about 2 kohm per side (design review DR4). The cell's
Q is about 50 (see "Characterisation"). The noise side is open (see "Open points"). The string is drawn as
three segments of 20 um, each its own device (design review DR17). On the schematic at tt, the cell's Q at
VTUNE = 1.0 V is 55.1 with the string as one device, 55.5 with three segments and 57.8 with twelve (run 17).
Three segments thus understate Q by about 4 %, on the safe side. The string is short, and its body holds
about 6 fF, so the loss that DR17 found in long strings does not arise here.

### Characterisation

The cell is extracted with resistance (parasitics = "rc"). Signoff signs it off on klayout-pex's netlist,
which `make views` writes, so that netlist is what the benches below simulate. Run 11 gives the following.
drc passes in the kit's KLayout deck. lvs matches 5 devices and 4 ports. pex takes klayout-pex's netlist,
with 218.2 fF and 8804 resistors of wiring; Magic finds 261.7 fF and 359 resistors (run 20).
`make klayout-lvs` matches the kit's own LVS deck, and `make check-implants` finds the three rppd stripes
inside their implant.

The cv bench runs at each corner on the extracted netlist (runs 11 and 16).

| corner | C at VTUNE = 0.2 V (fF) | C at VTUNE = 1.0 V (fF) | ratio | least Q | coupling, fitted (fF) | range at 0.36 V (fF) |
|---|---|---|---|---|---|---|
| tt | 3973.8 | 1319.8 | 3.011 | 49.7 | 10925 | 2637.0 |
| ss_hot | 3948.6 | 1302.4 | 3.032 | 51.8 | 12016 | 2615.0 |
| ff_cold | 3959.7 | 1337.1 | 2.961 | 47.1 | 9836 | 2612.2 |

The range at half the 0.72 V target swing is the project's row varactor_range, at least 1.9 pF at every
corner. It passes with 2612.2 fF at ff_cold (run 11). The row is SKY130's, carried over. The SKY130 second
review derived it from ten band units that close f_high at ss and f_low at ff. SG13G2 has the same
frequency plan, and its band unit has the same MIM capacitance (1372.9 fF against about 1.37 pF), so the
row stands until the sizing step derives it for this kit. Q stays between 47 and 63 over the window at
every corner, set by the bias string, as on SKY130.

C falls monotonically over the window at every corner. The curve is steep: at tt it falls at up to
15.1 pF/V, between VTUNE = 0.60 and 0.65 V (11.4 pF/V at ss_hot, 17.7 pF/V at ff_cold). Most of the range
lies within 0.2 V of VTUNE. At tt the window's first 0.3 V carries 16 % of the range and its last 0.3 V
7 %. SKY130's steepest slope is 7.8 pF/V (design review G7).

The fitted coupling follows the cap_cmim corner: 9.84 pF at bcs and 12.02 pF at wcs, against the drawn
four plates' 10.9 pF at typ. The locked corners pair ss with wcs and ff with bcs, so the MIM's spread
and the gates' spread partly cancel there.

### Cycle-averaged capacitance

The method is SKY130's (see "Cycle-averaged capacitance" under SKY130). The second simulation repeats at one
point on SG13G2 (run 15). It drives the committed schematic at tt with a 0.6 V sine on TANK at VTUNE = 1.0 V.
The transient gives 1302.5 fF, against 1302.2 fF from the cycle-averaged calculation and 1150.2 fF
small-signal. 0.6 V is the smallest amplitude, in steps of 0.1 V, that moves C by more than 5 % at that end.
Over the transient the gate's mean sits 0.1 mV above VBIAS at that end, and 1.7 mV below it at VTUNE =
0.2 V. That offset is steady; its cause was not traced.

designs/tables/sg13g2/varactor_cv.csv (run 12) lists every corner for amplitudes from 0 to 1.5 V on TANK.
At the target swing (0.36 V on TANK) the range keeps at least 98.8 % of its small-signal value at every
corner. Both window ends lie at least 0.3 V from the transition, so the swing reaches the steep part only
above about 0.4 V on TANK. At 0.7 V the ratio has fallen to 2.42 to 2.48.

### Crossings

Run 16 ran the cv bench once at the locked corners and at the crossings that the band unit's record uses,
on klayout-pex's netlist. VBIAS scales with VDD, so at 1.08 V the gate rests at 0.864 V. The swing stays
0.36 V on TANK.

| crossing | run | C at 0.2 V (fF) | C at 1.0 V (fF) | ratio | least Q | range at 0.36 V (fF) | ratio at 0.3 V | ratio at 0.7 V |
|---|---|---|---|---|---|---|---|---|
| tt (27 °C, 1.2 V, typ) | `tt` | 3973.8 | 1319.8 | 3.011 | 49.69 | 2637.0 | 3.002 | 2.480 |
| ss_hot (125 °C, 1.2 V, wcs) | `ss_hot` | 3948.6 | 1302.4 | 3.032 | 51.81 | 2615.0 | 3.010 | 2.417 |
| ff_cold (-40 °C, 1.2 V, bcs) | `ff_cold` | 3959.7 | 1337.1 | 2.961 | 47.08 | 2612.2 | 2.956 | 2.459 |
| ss, -40 °C, 1.2 V, wcs | `ss_hot+temp=-40` | 4037.2 | 1311.1 | 3.079 | 50.91 | 2702.6 | 3.067 | 2.665 |
| ff, 125 °C, 1.08 V, bcs | `ff_cold+temp=125+vdd=1.08` | 3834.8 | 1325.6 | 2.893 | 47.78 | 2483.7 | 2.875 | 2.375 |
| ss, 125 °C, 1.08 V, wcs | `ss_hot+vdd=1.08` | 3880.1 | 1304.6 | 2.974 | 52.41 | 2542.9 | 2.956 | 2.551 |
| ss, 125 °C, 1.2 V, bcs | `ss_hot+res=bcs+cap=bcs` | 3689.9 | 1275.0 | 2.894 | 46.39 | 2390.4 | 2.877 | 2.365 |
| ff, -40 °C, 1.2 V, wcs | `ff_cold+res=wcs+cap=wcs` | 4260.1 | 1367.6 | 3.115 | 49.08 | 2878.1 | 3.108 | 2.517 |

No crossing misses varactor_range. The least range is 2390.4 fF, at ss 125 °C with the small (bcs) MIM,
26 % over the floor. The least ratio is 2.893, at ff 125 °C, 1.08 V. There the lower VBIAS moves the gate's
rest point 0.1 V toward the transition.

### Simulation cost

klayout-pex's netlist holds 8804 resistors and 9405 capacitors. On it, ngspice's own solver takes about 1 s
an AC point, so the cv bench took 7.4 min a corner. With KLU it takes about 25 s, and the two solvers'
admittances differ by at most 3.2e-6 of their value (run 19). The SG13G2 configuration therefore sets
`[spice] options = "klu"` for every bench (design review G8). Run 13 prints the cost a step of a transient
with the target swing on the extracted cell:

| netlist | ms a transient step | steps |
|---|---|---|
| SG13G2 varactor, klayout-pex "rc", KLU | 5.201 | 40008 |
| SKY130 varactor, Magic "c", gates merged | 0.059 | 40008 |
| SG13G2 band_unit, Magic "rc", KLU | 0.261 | 1008 |

A step of the SG13G2 cell costs about 88 times the SKY130 cell's, so the 400 periods of benches/cv_tran.sp
take 3.5 min. Most of the netlist's elements are the gates' poly and the stripes' wiring. The core's
transient benches hold two of these cells, and will need a reduced netlist of it. KLU also cut the band
unit's step from 0.367 to 0.261 ms on Magic's netlist, and from 0.839 to 0.456 ms on klayout-pex's.

### Departures

- **No tap check.** The SKY130 cell's taps are checked by `make check-taps`, because Magic's licon.16 marks
  every channel. On SG13G2 each source or drain stripe is a net of its own, and signoff's lvs finds one
  that has lost its contacts: it counts two sg13_lv_nmos and an unmatched net (run 21). The project's
  fault varactor_sd_uncontacted plants that case in CI. The SG13G2 varactor therefore holds no "varactor
  array" part for the tap check.
- **The sign-off model is quasi-static** (see "Gate length"; design review G6).
- **KLU** for every SG13G2 bench (see "Simulation cost").

### Open points

- **Phase noise and tuning gain.** At the steepest slope (15.1 pF/V at tt) on about 12 pF per side in
  band 0 at 230 MHz, the oscillator's gain is about 145 MHz/V. The bias string's thermal noise (22.6 nV/rtHz
  at 30.9 kohm) reaches the gate in full at 10 kHz. Each side has its own string; the two are
  uncorrelated, and each moves half the tank's capacitance. A hand estimate, not a run, gives L(10 kHz) of
  about -82 dBc/Hz after division by two, against the stretch row's -96 dBc/Hz. Counted as SKY130's record
  counts it, for one string, it is -79 dBc/Hz, 10 dB worse than SKY130's -89 dBc/Hz: the curve is twice as
  steep, and the gain sits on a smaller tank. The cycle-averaging at the target swing flattens the gain by
  an amount not yet measured. A smaller string costs Q. Groups of gates biased at staggered levels would
  flatten the curve. The phase-noise and kvco steps take this up (design review G7).
- **Mismatch.** The schematic holds the 200 gates as one device with ng = 200, and klayout-pex's netlist
  as one of ng = 40 with m = 5. A mismatch sample then draws one deviation for many gates, as the SKY130
  cell's merged gates do (design review V3).
- **The range row** is carried over from SKY130 until the sizing step derives it for SG13G2.

## Both kits

The extracted cell's ratio (C at the window's low end over C at its high end) at each corner, against the
amplitude on TANK. The tables are runs 2 and 12. Each table's first line names its command and commit:
`make tables KIT=sky130` and `make tables KIT=sg13g2` at commit baf64f2. Amplitude 0 is
small-signal. Rows at 0.9, 1.1, 1.3 and 1.4 V are left out here. The oscillator's operating point is half
the target swing on each node: 0.55 V on SKY130 and 0.36 V on SG13G2.

| amplitude on TANK (V) | SKY130 tt | SKY130 ss_hot | SKY130 ff_cold | SG13G2 tt | SG13G2 ss_hot | SG13G2 ff_cold |
|---|---|---|---|---|---|---|
| 0.0 | 2.483 | 2.506 | 2.413 | 3.011 | 3.032 | 2.961 |
| 0.1 | 2.483 | 2.505 | 2.413 | 3.010 | 3.030 | 2.961 |
| 0.2 | 2.481 | 2.500 | 2.410 | 3.007 | 3.025 | 2.959 |
| 0.3 | 2.477 | 2.492 | 2.405 | 3.002 | 3.010 | 2.956 |
| 0.4 | 2.470 | 2.480 | 2.396 | 2.979 | 2.954 | 2.943 |
| 0.5 | 2.459 | 2.461 | 2.377 | 2.877 | 2.809 | 2.851 |
| 0.6 | 2.439 | 2.432 | 2.343 | 2.685 | 2.611 | 2.658 |
| 0.7 | 2.404 | 2.391 | 2.288 | 2.481 | 2.417 | 2.459 |
| 0.8 | 2.344 | 2.335 | 2.215 | 2.294 | 2.244 | 2.283 |
| 1.0 | 2.165 | 2.175 | 2.054 | 2.000 | 1.971 | 1.997 |
| 1.2 | 1.975 | 1.991 | 1.905 | 1.804 | 1.784 | 1.802 |
| 1.5 | 1.755 | 1.767 | 1.721 | 1.615 | 1.602 | 1.615 |

SG13G2's ratio is higher at small swing: 3.0 against 2.5. Both of its ends sit in flat parts of its curve,
so the ratio holds up to about 0.4 V on TANK, then falls faster than SKY130's. At the table's amplitude
nearest each kit's operating point (0.3 V on SG13G2, 0.5 V on SKY130), the ratio is 2.96 to 3.01 on SG13G2
and 2.38 to 2.46 on SKY130.

## Runs

1. `signoff run signoff/lc_core_sky130.toml -v` at commit c7e2704: SIGNOFF OPEN, every failure on the
   pending list.
2. `make tables KIT=sky130` at commit c7e2704; made again at commits 4524661, b50df91 and eb278f3 with
   the same numbers, and at b92c07d, where [spice] options gained rshunt = 1e12 (design review DR12) and
   some entries moved by 0.1 fF, at most 0.006 %; and at e65ecb0, ada5fa2, 70189fa, 43b3bf8, e869e4b, 3f105ee, 35d8abb, f1d51b6, c9d036c, bc5159e, e1077b8, c23293c, 1469d05, 3f97e9b, e2ec3d2, 1e1fe64 and baf64f2 (by `make sizing`)
   with the same numbers. The table's first line names baf64f2.
3. `.venv/bin/python -m pytest -s tests/test_cv_second_simulation.py` at commit c7e2704.
4. `make budgets` after run 1, at commit c7e2704.
5. From a shell, `ngspice -b` on decks that are not committed: benches/cv_tran.sp for 20 periods on
   Magic's unmerged netlist, with `.lib .../sky130.lib.spice tt`, took 512 s over 2008 steps. The netlist
   equals, but for its comment lines, the build/extracted/varactor.spice that `make views` writes at commit
   c7e2704. Also 48 and 240 instances of one gate in parallel on a 10 pF coupling cap, 208 steps of 50 ps
   each, with and without `.options klu`.
6. From a shell: an ideal capacitor of 11 pF from a 0.55 V sine at 200 MHz (around 1.8 V) to N gates with
   m = N, the gate held at 1.08 V through 500 kohm, the well at 0.3 V and at 1.5 V, at ss 125 °C with
   `.lib .../sky130.lib.spice ss`. The current's fundamental was taken over 20 ns after 20 ns from the
   operating point, before the gate's mean had settled, so these are rough figures for choosing N.
7. Run A, from a shell: the deck below, at tt, ss (125 °C) and ff (-40 °C), with w and l
   set for each row of the table; each run prints C and Q at gate-well voltages from -0.5 to 1.0 V in steps of 0.05 V.

       * one cap_var_lvt gate at 200 MHz against its gate-well voltage
       .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
       .temp 27
       VX X 0 dc 0
       VW W 0 dc 0
       X1 G W W sky130_fd_pr__cap_var_lvt w=5 l=0.3
       VG G X dc 0 ac 1
       .control
       set num_threads=1
       let vv = vector(31)*0.05 - 0.5
       let k = 0
       while k < 31
         alter vx dc = vv[k]
         ac lin 1 200e6 200e6
         let y = -i(vg)/v(g)
         let c = imag(y)/(2*pi*200e6)
         let q = imag(y)/real(y)
         echo "row $&c $&q"
         destroy all
         let k = k + 1
       end
       .endc
       .end
8. From a shell: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` on
   the script below, which draws one cap_var_lvt with the kit's generator and runs Magic's full rules. It
   printed two licon.16 markers, with four varac.5 and twelve met1.6 markers that come from the
   generator's defaults.

       load top
       sky130::sky130_fd_pr__cap_var_lvt_draw [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] {nf 2 w 5 l 0.3}]
       select top cell top
       drc style drc(full)
       drc check
       drc catchup
       foreach {why boxes} [drc listall why] { puts "[llength $boxes] $why" }
       quit -noprompt

9. `bash .ci/run` on a clean clone at commit 092d4b0, which runs `make check-taps KIT=sky130` on the
   built varactor: 489 tap regions, each holding a licon. Then, in the same clone,
   `signoff run signoff/lc_core_sky130.toml --only faults -v`: varactor_tap_uncontacted passes (the
   command exited non-zero and printed "tap is not contacted").
10. On a clean clone at commit 092d4b0 with tests/faults/sky130/varactor_tap_uncontacted.patch applied:
    `make views KIT=sky130`, `signoff run signoff/lc_core_sky130.toml --only drc,lvs,pex,spec -v` and
    `make check-taps KIT=sky130`. drc, lvs, pex and spec give the same items and figures as run 9
    (Magic's 480 licon.16 markers, 1078.1 fF of wiring, varactor_range 2446.5 fF at ss_hot), and the check
    exits 1 with 61 lines of "tap is not contacted", all in row 5.
11. `bash .ci/run` on a clean clone at commit 71eb759, with an empty HOME. It runs
    `signoff run signoff/lc_core_sg13g2.toml` (SIGNOFF OPEN, every failure on the pending list),
    `make klayout-lvs KIT=sg13g2`, `make check-implants KIT=sg13g2` and `make kpex-rows KIT=sg13g2`.
12. `make tables KIT=sg13g2` at commits 4524661, b50df91 and eb278f3, with the numbers of the table's first
    build (commit 85a94fb), and at b92c07d, where [spice] options gained rshunt = 1e12 and some entries
    moved by 0.1 fF, at most 0.008 %; and at e65ecb0, ada5fa2, 70189fa, 43b3bf8, e869e4b, 35d8abb, f1d51b6, c9d036c, bc5159e, e1077b8, c23293c, 329dde4, 3f97e9b, ca23f8d, 1e1fe64 and baf64f2 with the
    same numbers. The table's first line names baf64f2.
13. `make budgets` in run 11.
14. Run B, from a shell: the deck below, at tt, ss (125 °C) and ff (-40 °C), for l = 0.13, 0.3, 0.5 and 1.0 um,
    with rfmode = 0 and 1. Each run prints C and Q with the source and drain at 0.2 to 1.0 V in steps of
    0.05 V. A second form of the deck holds the source and drain at 0.2 V and at 1.0 V and steps the gate from
    0 to 2.0 V. The C at halfway in "Gate bias" comes from that form at l = 0.5 um.

        * one sg13_lv_nmos gate as a varactor at 200 MHz
        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
        .temp 27
        VSD SD 0 dc 0.2
        X1 SD G SD 0 sg13_lv_nmos w=5u l=0.5u ng=1 rfmode=0
        VG G 0 dc 0.96 ac 1
        .control
        set num_threads=1
        let k = 0
        while k < 17
          let vt = 0.2 + k*0.05
          alter vsd dc = vt
          ac lin 1 200e6 200e6
          let y = -i(vg)/v(g)
          let c = imag(y)/(2*pi*200e6)*1e15
          let q = imag(y)/real(y)
          echo "row $&vt $&c $&q"
          destroy all
          let k = k + 1
        end
        .endc
        .end

15. `.venv/bin/python -m pytest -q -s tests/test_cv_second_simulation.py` at commit 8d04894. The gate's mean
    comes from a copy of benches/cv_tran.sp that also writes v(xdut.varg), run for 400, 800 and 1600 periods.
16. `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner C --bench benches/cv.sp --cell varactor
    --extracted [--vary ...]` at each row of the crossings table, then `.venv/bin/python -m arlo_bank.measure
    cv FOLDER --f-q 200e6 --vtune-lo 0.2 --vtune-hi 1.0`. They ran on a copy of the tree that equals commit
    85a94fb in every file that these runs read: the bench, the runner, the measure step, the sizes, the
    configuration, sizing.spice and the extracted netlist. Later commits change none of these.
17. From a shell: the schematic of the varactor cell at tt, with its bias string as one rppd of 60 um, three
    of 20 um and twelve of 5 um, VTUNE at 0.2, 0.6 and 1.0 V, VBIAS at 0.96 V, and an AC source of 1 V on
    TANK at 200 MHz. A second deck gives the string's DC resistance at each corner: 30.9 kohm at tt,
    34.6 kohm at ss_hot and 27.6 kohm at ff_cold.
18. (In run 11.) `make klayout-lvs KIT=sg13g2`: "varactor: match (1 cap_cmim, 3 rppd, 1 sg13_lv_nmos)".
    `make check-implants KIT=sg13g2`: "varactor: ok (3 poly resistor stripes enclosed by the P+ implant by
    the kit's rule)".
19. From a shell: run 16's tt deck with VBIAS swept by +-0.1 V in place of +-2 V, once with signoff's
    options and once with `klu` added to its `.option` line. It took 41.5 s with ngspice's own solver and
    2.3 s with KLU. Over its 39 AC points the two solvers' admittances differ by at most 3.2e-6 of their value.
20. `signoff run signoff/lc_core_sg13g2.toml --only pex,lvs -v` on a copy of the views of commit 85a94fb,
    with the varactor's `extracted` line removed, so that signoff uses Magic's netlist: 261.7 fF and
    359 resistors of wiring, and lvs matches.
21. In run 20's copy, every contact of one source-drain stripe (the eleventh in the third row) erased from
    the built GDS with a KLayout script, then `signoff run ... --only lvs -v`: lvs fails with "sg13_lv_nmos:
    2 in the layout, 1 in the schematic" and an unmatched net at the stripe. The fault
    varactor_sd_uncontacted plants the same case in the drawing, and gives the same failure.
