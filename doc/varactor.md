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

@@SG13G2@@

## Runs

1. `signoff run signoff/lc_core_sky130.toml -v` at commit c7e2704: SIGNOFF OPEN, every failure on the
   pending list.
2. `make tables KIT=sky130` at commit c7e2704.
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
