# Cross-coupled pair: design and sign-off record

The pair is the oscillator's active part, as in the paper's Section 4. Two nfet_01v8 devices, MA and MB,
have their drains on the tank nodes P and N and their sources on the tail node TAIL. Each gate is driven
from the opposite drain through a coupling MIM and is biased from VG through a res_xhigh_po resistor. The
gates therefore sit about VDD - VG below the drains, so the drains can swing above VDD while the devices
stay out of triode. `arlo_bank.primitives.cross_pair` draws the cell in klayout.db from the [cross_pair]
tables of designs/lc_core/sky130.toml and its plan. The runs below are of the first pair, four fingers a
device (20 um); sizing's second part widened it to eight (40 um), drawn below.

    P --[MA 40/0.15, gate GA]-- TAIL --[MB 40/0.15, gate GB]-- N
    N --| MIM 18x18 |-- GA --[res_xhigh_po_0p35, 6.8 um]-- VG
    P --| MIM 18x18 |-- GB --[res_xhigh_po_0p35, 6.8 um]-- VG

| port | metal | net |
|---|---|---|
| P, N | met3 | tank nodes: MA's and MB's drains, and the bottom plates of the MIMs to GB and GA |
| TAIL | met3 | both sources, to the tail mirror |
| VG | met1 | the far ends of both bias resistors |
| VSS | met1 | the guard ring |

GA and GB are labelled on the gate stacks (met1) with no pin, so benches can probe them on any
extraction. The cell is 52.46 by 26.025 um, 1365.3 um2 (signoff's lef check and area figure, run 1).

## Layout

Both devices share one diffusion of ten gates, 5 um wide. Each device has four fingers in two-finger units,
placed A B B A, so both devices have their centroid at the middle of the row. A dummy gate sits at each end.
Every unit has its drain stripe between its two fingers and TAIL stripes outside, so the sources alternate
with the drains along the row. MA's fingers rise to a poly bar above the diffusion, and MB's fall to one
below. Three met2 straps cross the row, P low, TAIL in the middle and N high, each with vias only on its
own stripes. P leaves to the right to the bottom plate of GB's MIM, N to the left to that of GA's MIM, and
TAIL drops down in met3 to its pin. Each gate bar leaves in met2 over the ring to a via stack beside its MIM.
The stack climbs to the MIM's top plate in met4 and carries the bias resistor's upper end in met1.

A closed p+ tap ring, 0.6 um wide, encloses the diffusion. It is contacted and strapped in met1 on all four
sides and is the cell's VSS. The MIMs and the resistors lie outside it. `arlo_bank.primitives.tap` draws
the ring. The same module also draws the plain substrate taps of the band unit and the varactor, which come
out as before. `cmp` finds their GDS from `make views KIT=sky130` equal byte for byte before the
change (7432d97) and after it (6044ac3).

`make check-ring KIT=sky130` reads the built GDS of every cell that holds a pair (the registry's pair cells, `arlo_bank.registry`).
It checks that each transistor diffusion (diffusion crossed by poly) lies inside a hole of one closed p+
substrate tap ring, that the ring carries contacts facing every side of the hole, and that a closed met1
ring runs over it. Where any of these fails, it prints a line containing "guard ring does not enclose"
with the cell and the place, and exits non-zero. A missing GDS or cell, a garbled file, a missing layer
or a cell with no transistor diffusion is reported as a check that cannot run (exit 2). On the built
cell it prints `check-ring: cross_pair: ok (1 diffusion inside one closed ring)` (run 7). The fault
guard_ring_deleted (tests/faults/sky130/guard_ring_deleted.patch) removes the ring from the drawing, and
the check then reports "no closed tap ring around it". tests/test_check_ring.py holds the check to small
layouts that it draws itself, for example a ring with one gap a contact wide, a ring around one device only,
a ring elsewhere and a ring in n-well.

## First calculation of the sizes

These sizes stand until the sizing step (the architecture, section 3) computes the pair from tank loss.

**Critical gm.** Between P and N the pair conducts -(gm k - gds) / 2, where k is the share of the opposite
drain's swing that reaches a gate through the coupling MIM. Per side that is twice as much. The tank's
parallel loss in band 10 is about 0.7 kohm per side at ss (the architecture's estimate), so start-up needs
gm k - gds above 1.43 mS per device. We size for a margin of about 3.5 at ss 125 °C, because a pair of
lower gm also gives a slower start and less swing at the band edges.

**Tail current and width.** The swing target of 1.1 V differential peak needs (4 / pi) I Rp = 1.1 V, or
I = 1.23 mA at 0.7 kohm, and we take 1.3 mA for band 10 (pair_itail in [bias]). At ss 125 °C, each
device then carries 0.65 mA. Run B sweeps one four-finger device at that current with its gate at
VG = 0.7 x VDD = 1.26 V:

| W (um) | gm (mS) | gds (mS) | cgg (fF) | source (V) | margin (gm k - gds) x 0.7 kohm |
|---|---|---|---|---|---|
| 8 | 2.75 | 0.147 | 6.3 | 0.211 | 1.74 |
| 12 | 3.76 | 0.178 | 9.1 | 0.289 | 2.39 |
| 14.4 | 4.36 | 0.169 | 10.9 | 0.314 | 2.80 |
| 16 | 4.72 | 0.165 | 12.0 | 0.327 | 3.04 |
| 20 | 5.43 | 0.163 | 14.8 | 0.350 | 3.52 |
| 24 | 5.69 | 0.199 | 17.5 | 0.383 | 3.67 |
| 32 | 6.23 | 0.243 | 22.8 | 0.418 | 3.99 |

We took W = 20 um at the shortest channel, 0.15 um, because gm grows slowly beyond it while the gate
capacitance keeps growing. Fingers of 5 um leave room for the three straps (the primitive needs at
least 3.6 um). VG at 0.7 x VDD leaves about 0.35 V on TAIL for the tail mirror.

**Coupling MIM.** The gate loads its MIM with about twice cgg (cgg and the Miller share of Cgd), or about
30 fF. An 18 um plate of about 0.65 pF gives k = 0.956. A larger plate raises k little and grows the cell.

**Bias resistor.** Each resistor loads its tank node through the MIM as k^2 / Rbias. At 50 kohm
(bias_l = 6.8 um, 49.9 kohm at tt) that is 3.7 % more loss in band 0 (2 kohm per side) and 1.3 % in band
10. With the MIM the resistor makes a high-pass at 4.7 MHz, so the gate leads the opposite drain by
1.6 degrees at 165 MHz.

## Sign-off

Run 1 signs the cell off as far as it goes: drc passes in the kit's KLayout deck and Magic's full rules,
lvs matches 6 devices and 5 ports, pex (parasitics = "rc") finds 98.49 fF and 90 resistors of wiring, and
lef and rebuilt pass. faults:guard_ring_deleted is caught, because the check exits non-zero and prints
"guard ring does not enclose".

The project's row pair_swing runs the pair alone on a lumped band-10 tank (benches/pair_tank.sp). Per side
it has the corner's l_tank and r_tank from VDD and c_pad, and band 10's array lumped as 22 pF and 2.2 kohm
(band10_c and band10_r in [bias]). With the inductor's loss that makes 0.70 kohm at 165.7 MHz. The tail is band 10's 1.3 mA from an ideal source, and the deck kicks the
tank by 1 mV from the operating point. The row holds the swing row's floor, and it passes with 1.134 V at
ss_hot. Run 3 gives the deck's other figures on the extracted cell:

| corner | swing (V) | f (MHz) | 10 to 100 mV (ns) | t90 (ns) | peak of P (V) | least TAIL (V) | peak Vds (V) | peak Vdg (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.138 | 165.68 | 24.5 | 140.7 | 2.368 | 0.369 | 1.645 | 1.651 |
| ss_hot | 1.134 | 165.65 | 30.5 | 158.8 | 2.366 | 0.338 | 1.676 | 1.649 |
| ff_cold | 1.141 | 165.71 | 18.1 | 116.6 | 2.369 | 0.429 | 1.598 | 1.651 |

The swing hardly moves between corners, because the tail current is switched fully from side to side and
the lumped tank does not change. The drains peak 0.57 V above VDD. A device's drain-source and drain-gate
voltages stay below 1.7 V, because the tail node rises while the other device conducts. t90 sits well inside
the start-up row's bound.

## Negative conductance

benches/pair_gm.sp drives P and N with 0.5 V each in opposite phase at f_q (200 MHz) on top of VDD, with
band 10's tail and VG as above. It prints the differential admittance's real part G and the operating
point's gm, gds and cgg of both devices. Device names are the schematic's, so the deck runs on the
schematic. benches/pair_y.sp, which pair_gm.sp includes, gives G on the extracted cell too (runs 2 and 4).

| corner | gm/2 (mS) | -G, schematic (mS) | -G, extracted (mS) | -2G / gm | gds (mS) | TAIL (V) |
|---|---|---|---|---|---|---|
| tt | 3.250 | 2.881 | 2.767 | 0.887 | 0.290 | 0.378 |
| ss_hot | 2.721 | 2.477 | 2.396 | 0.910 | 0.161 | 0.349 |
| ff_cold | 4.556 | 3.962 | 3.752 | 0.870 | 0.437 | 0.436 |

The hand figure at tt is (gm k - gds) / 2 - k^2 / (2 Rbias) = 2.954 mS with k = 0.956 and 50 kohm. That
is 2.5 % above the bench's 2.881 mS. tests/test_pair_gm.py holds the two within 6 % and -2G / gm between
0.8 and 1.0, so a factor of 2 or a pair that is not cross-coupled fails. The extracted cell gives 3.3 to 5.3 %
less, partly from the gate resistance (see "Open points").

The imaginary part is negative on the schematic, -32 fF at tt, because the gate's phase lead through the
high-pass turns part of gm into a negative capacitance. The extracted wiring adds about 38 fF.

**Start-up margin.** Per side, the pair gives twice -G against 1.43 mS of tank loss in band 10. At ss_hot
that is 3.47 on the schematic and 3.35 on the extracted cell. In band 0, the tail needs only 0.43 mA for
the same swing on 2 kohm per side, and at that current the schematic gives 1.186 mS, a margin of 4.7
(run 5).

tests/test_pair_tank.py checks the pair_tank figures at ss_hot on the schematic against a hand calculation
(run 6). The swing (4 / pi) I Rp, with Rp = 695.1 ohm from the inductor, the lumped loss and the bias
resistors at the running frequency, is 1.150 V against the bench's 1.136 V. The envelope's time for a
decade of growth is ln(10) x 2C / (2|G| - 1/Rp) with C = 23.05 pF and G from pair_y at the same frequency.
That gives 30.05 ns against the bench's 30.29 ns. The test holds them within 5 % and 15 %.

## Simulation cost

`make budgets` runs pair_tank at tt on the netlist that signoff simulated (Magic's "rc" extraction, every
finger a device) and prints 0.148 ms a transient step over 30023 steps (run 8). The pair is then a small
part of a core's step next to ten band units at 0.654 ms each.

## Departures

- **Dummies tied to TAIL.** The plan ties the dummies' gates off. signoff's lvs drops a dummy only when its
  gate, source and drain share one net. A dummy with its gate on VSS and both diffusions on TAIL is kept,
  and lvs then counts three nfets in the layout against two in the schematic. Each dummy's gate is therefore
  tied in li to its outer stripe, which is TAIL, so the dummy sits at Vgs = 0 and is off.
- **A lumped array in the pair's bench.** pair_tank.sp lumps band 10's array and varactor into band10_c
  and band10_r per side, from [bias]. These stand in for the array until the core's bands bench measures
  the real tank.

Sizing's second part sets the pair at eight fingers a device for a start-up margin of at least 3 in band 10
at ss_hot (3.84), band 10's tail at 1.489 mA, and its lumped tank at 28.63 pF and 2081 ohm per side ("Sizing
of the LC core on both kits", section "The pair and the tail"). On that tank band 10's swing at ss_hot is
1.0761 V on the schematic and 1.0747 V on the extracted pair (`make drive-check KIT=sky130` on the build of
commit 3613488).

## Open points

- **Gate resistance.** Each 5 um finger is contacted at one end only, so a device's gate has about 130 ohm
  of poly (48 ohm per square, W / 3L per finger, four fingers in parallel), against 1 / gm of 154 ohm at
  tt. Its thermal noise is then comparable with the channel's. The phase-noise bench must weigh it, and
  narrower fingers with the straps outside the diffusion would lower it (design review P2).
- **The pair_cut fault.** The primitive's narrowest device is four fingers of 3.6 um (14.4 um), which still
  gives a start-up margin of 2.8 at ss (run B). A fault that cuts the width until start-up fails needs
  narrower fingers than the strap layout allows (design review P3).

## Runs

All at commit 6044ac3.

1. `signoff run signoff/lc_core_sky130.toml -v`: SIGNOFF OPEN, every failure on the pending list.
2. `.venv/bin/python -m arlo_bank.sim run --kit sky130 --corner tt,ss_hot,ff_cold --bench benches/pair_gm.sp --cell cross_pair --workers 3`.
3. `signoff extract signoff/lc_core_sky130.toml cross_pair`, then
   `.venv/bin/python -m arlo_bank.sim run --kit sky130 --corner tt,ss_hot,ff_cold --bench benches/pair_tank.sp --cell cross_pair --extracted --workers 3`.
4. After run 3's extraction, the same with `--bench benches/pair_y.sp`.
5. Run 2 at ss_hot with `--at pair_itail=0.43e-3`.
6. `.venv/bin/python -m pytest -s tests/test_pair_gm.py tests/test_pair_tank.py`.
7. `make check-ring KIT=sky130` after `make views KIT=sky130`.
8. `make budgets` after run 1.

Run B, from a shell, is the deck below at ss 125 °C.

    * one nfet_01v8 of four fingers at half of band 10's tail, against its width
    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
    .temp 125
    .param wtot=20
    XM1 D G S 0 sky130_fd_pr__nfet_01v8 w={wtot} l=0.15 nf=4
    VD D 0 dc 1.8
    VG G 0 dc 1.26
    IS S 0 dc 0.65m
    .control
    set num_threads=1
    foreach w 8 12 14.4 16 20 24 32
      alterparam wtot=$w
      reset
      op
      let gm_ms = @m.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
      let gds_ms = @m.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e3
      let cgg_ff = @m.xm1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
      let vs = v(s)
      echo "w = $w"
      print gm_ms gds_ms cgg_ff vs
    end
    .endc
    .end

The margin column of run B's table is (gm x 0.956 - gds) x 0.7 kohm, worked out from the printed values.

## SG13G2

The SG13G2 pair has SKY130's circuit and drawing, built from IHP's devices. MA and MB are sg13_lv_nmos,
the coupling capacitors are cap_cmim plates between Metal5 (the bottom plate, on the drain) and TopMetal1
(the top plate, on the gate), and each gate's bias resistor is an rppd string. The same primitive draws it
from the [cross_pair] table of designs/lc_core/sg13g2.toml, with VG and the band-10 tail in its [bias] table.

    P --[MA 60/0.13, gate GA]-- TAIL --[MB 60/0.13, gate GB]-- N
    N --| cap_cmim 41x41 |-- GA --[rppd, 9 x 11 um]-- VG
    P --| cap_cmim 41x41 |-- GB --[rppd, 9 x 11 um]-- VG

| part | size |
|---|---|
| MA, MB, sg13_lv_nmos | W = 60 um each, 12 fingers of 5 um, L = 0.13 um |
| end dummies | one 5 um gate at each end of the row, on TAIL |
| coupling MIMs, cap_cmim, square | side 41 um, 2528 fF at tt |
| bias resistors, rppd 0.5 um wide, each | 9 segments of 11 um in series, 51.5 kohm at tt |
| VG (pair_vg_ratio) | 0.7 x VDD = 0.84 V |
| band 10's tail (pair_itail) | 0.85 mA |

| port | metal | net |
|---|---|---|
| P, N | Metal5 | tank nodes: MA's and MB's drains, and the bottom plates of the MIMs to GB and GA |
| TAIL | Metal3 | both sources, to the tail mirror |
| VG | Metal1 | the far ends of both bias strings |
| VSS | Metal1 | the guard ring |

### Layout

Each device has twelve fingers in six two-finger units, and the row of 24 gates runs A B B A three times
between the two dummies. The kit module supplies what differs from SKY130: the contacts of the gate bars,
stripes and ring (Cont and Metal1, no local interconnect), and the dummies' ties, which join each dummy's
poly pad to its outer TAIL stripe in Metal1. The drain straps climb from Metal2 to the Metal5 bottom plates
on their tabs. Each gate's via stack reaches TopMetal1, whose least width makes it 1.64 um square, so
the stack grows away from the drain straps: up from the top gate bar and down from the bottom one. A
bias string of nine segments is too wide for the gap between a plate and the ring. It hangs below its
MIM's bottom plate and runs outward from under the gate's stack, and the VG bus runs below both strings.
The two MIMs take most of the cell, which is 109.52 by 56.34 um (6170.4 um2, signoff's lef check and area
figure, run 17).

The schematic holds the two dummies as one device MD on TAIL, on both kits, because the kit's KLayout LVS
keeps a device whose gate, source and drain share a net (design review G9).

### Sign-off

Run 17 signs the cell off as far as it goes on klayout-pex's netlist, which signoff's pex takes: drc passes
in the kit's KLayout deck, lvs matches 23 devices and 5 ports, pex finds 101.4 fF and 1413 resistors of
wiring, and lef and rebuilt pass. The project's row pair_swing holds the swing row's floor, with 0.739 V
at ss_hot. `make klayout-lvs KIT=sg13g2` matches 2 cap_cmim, 18 rppd and 3 sg13_lv_nmos,
`make check-implants KIT=sg13g2` finds all 18 rppd stripes inside their implant, and `make check-ring
KIT=sg13g2` prints `check-ring: cross_pair: ok (1 diffusion inside one closed ring)`. The fault
guard_ring_deleted (tests/faults/sg13g2/guard_ring_deleted.patch) is caught: the check reports "no closed
tap ring around it" at the diffusion.

On SG13G2 the kit's Activ is both the devices' diffusion and the ring's tap, so the ring check splits Activ
at the p+ tap's edge (pSD, outside NWell). A piece that poly crosses is a device and the rest is tap
(design review G10). tests/test_check_ring_sg13g2.py holds the check to small layouts on SG13G2's layers,
for example a ring with a gap one contact wide, a ring around one device, a ring without pSD and device
Activ drawn as a ring.

Under the fault, the VSS label lies on no metal. klayout-pex then extracts no VSS net, and the cell's
netlist is written with VSS open and a comment that says so, so that the fault's build goes on to the
check.

### First calculation of the sizes

**Tank loss.** In band 10 all ten band units are on. The extracted unit's Q is 32.7 at ss_hot at 200 MHz
("Band unit: design and sign-off record", SG13G2). A series loss has a Q that goes as 1/f, so at 165 MHz
it is 39.6. Ten units of 1510 fF per side then load each tank node with Q / (w C) = 2.53 kohm. The
varactor's bias string adds about 40 kohm or more (the varactor's record, SG13G2, "First calculation of the
sizes"), which makes 2.38 kohm for the array and the varactor. The pair's bench lumps them as band10_r
= 2.2 kohm, SKY130's value, which is 8 % pessimistic here, and we size on it. The inductor gives
r_tank (1 + Q^2) = 1028 ohm per side at 165 MHz (Q = 24.7), so the tank is 0.70 kohm per side at
ss_hot with band10_r and 0.72 kohm with the units' own figure. At tt the units give 3.61 kohm.

**Critical gm.** As on SKY130, each side sees -(gm k - gds) from the pair, so start-up needs gm k - gds
above 1.43 mS per device. We size for a margin of about 3.4 at ss 125 °C and 1.2 V, close to SKY130's 3.5.

**Tail current.** The target of 0.72 V differential peak needs (4 / pi) I Rp = 0.72 V. With the pair's
own bias strings (below) the tank is 0.692 kohm, so I = 0.817 mA. We take 0.85 mA (pair_itail), which
predicts 0.749 V, 13 % above the swing row's floor.

**Width and length.** Run B sweeps one sg13_lv_nmos at ss 125 °C at half of that current, 0.425 mA, with
its gate at VG = 0.84 V and its drain at 1.2 V. The gate capacitance is PSP's cgg plus the overlap terms
cgsol and cgdol, because PSP's cgg holds the intrinsic gate only. An AC run of one device confirms the sum
(49.58 fF against 49.57 fF at W = 48 um, run B).

| fingers x width (um) | W (um) | gm (mS) | gds (mS) | gate C (fF) | source (V) | margin (gm x 0.95 - gds) x 0.70 kohm |
|---|---|---|---|---|---|---|
| 4 x 3.6 | 14.4 | 3.311 | 0.164 | 17.6 | 0.204 | 2.09 |
| 4 x 5 | 20 | 3.723 | 0.197 | 23.8 | 0.246 | 2.34 |
| 8 x 3.6 | 28.8 | 4.165 | 0.237 | 31.8 | 0.273 | 2.60 |
| 8 x 5 | 40 | 4.698 | 0.278 | 42.7 | 0.308 | 2.93 |
| 12 x 4 | 48 | 4.999 | 0.300 | 49.6 | 0.317 | 3.11 |
| 12 x 5 | 60 | 5.465 | 0.326 | 60.5 | 0.337 | 3.41 |
| 16 x 4 | 64 | 5.578 | 0.333 | 63.7 | 0.337 | 3.48 |
| 16 x 5 | 80 | 6.092 | 0.357 | 77.9 | 0.356 | 3.80 |

We took W = 60 um in 12 fingers of 5 um, at the shortest channel. At L = 0.18 um gm is 9 to 10 % lower
at every width. Sixteen fingers of 4 um give about the same margin with 5 % more gate capacitance, and
80 um adds 0.4 to the margin for 29 % more. Half of band 10's tail is 0.425 mA here against 0.65 mA on
SKY130, so the same margin takes three times SKY130's width.

**VG.** At VG = 0.7 x VDD, TAIL sits at 0.337 V at ss_hot (0.333 V at tt) and never falls below 0.329 V
in the running tank (run 12). That is the headroom for the tail mirror. A mirror leg whose diode sits near
0.36 V copies 0.85 mA within 1.5 % at 0.33 V, for example one of 160/0.5 um (0.837 mA), while one of
80/0.5 um gives 0.806 mA (run D). A higher VG gives TAIL more room and leaves the swing unchanged. At
0.75 x VDD, TAIL's least value rises by 52 mV at ss_hot (run 15). It costs saturation at the drain's
trough, however. There the conducting device has its gate about k x 0.37 V above VG and its drain about
0.37 V below VDD, so at 0.7 its gate-drain voltage is about 0.36 V. That is about 0.1 V under its
threshold, which PSP gives as 0.44 V at ff_cold and 0.47 V at ss_hot (run B). At 0.75 the margin is only a
few tens of mV.

**Coupling MIM.** Twice the gate capacitance is 129.5 fF at tt, so k = 0.95 needs about 2.46 pF. A
41 um plate gives 2528 fF at tt (k = 0.951), 2781 fF at ss_hot (0.958) and 2275 fF at ff_cold (0.942,
run E).

**Bias resistor.** Each string is 99 um of rppd, 51.5 kohm at tt, 57.6 kohm at ss_hot and 46.2 kohm at
ff_cold (run E). Through the MIM it loads its tank node with k^2 / Rbias = 17.6 uS at tt. That is 1.2 %
of band 10's loss, and 3.5 % of the inductor's loss alone at 230 MHz in band 0 (1995 ohm per side).
With the MIM and the gate it makes a high-pass at about 1.2 MHz. DR17's loss does not arise at this
length. With the string redrawn as one device or as 17 segments, pair_y's G moves by at most 0.06 % (run
16). We draw nine segments, because the primitive needs an odd count, so that each string ends at its top
and bottom, and DR17 asks for at least eight.

### Negative conductance

benches/pair_gm_sg13g2.sp is pair_gm.sp with SG13G2's device names. It prints G and the operating point
of both devices on the schematic (run 10), and pair_y.sp gives G on klayout-pex's netlist (run 11). The
hand figure is (gm k - gds) / 2 - k^2 / (2 Rbias), with k from the MIM and Rbias of the corner (run E).

| corner | gm/2 (mS) | -G, schematic (mS) | -G, extracted (mS) | hand (mS) | -2G / gm | gds (mS) | gate C (fF) | TAIL (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.982 | 2.707 | 2.667 | 2.668 | 0.908 | 0.321 | 64.8 | 0.333 |
| ss_hot | 2.733 | 2.478 | 2.444 | 2.448 | 0.907 | 0.326 | 60.5 | 0.337 |
| ff_cold | 3.141 | 2.849 | 2.805 | 2.799 | 0.907 | 0.301 | 70.1 | 0.344 |

The schematic lies 1.2 to 1.8 % above the hand figure, and the extracted cell 1.4 to 1.5 % below the
schematic. tests/test_pair_gm_sg13g2.py holds the schematic at tt within 5 % of the hand figure and
-2G / gm between 0.8 and 1.0, and checks that a hand figure with gm halved or doubled falls outside the
5 % (run 13). It measures the MIM and the bias string from the schematic's own lines and holds the MIM
within 1 % of the kit's card (1.5 fF/um2 and 40 aF/um of edge). The imaginary part is +62 fF on the
schematic at every corner, and the extracted wiring adds about 40 fF.

**Start-up margin.** Per side, the pair gives twice -G against 1.43 mS of tank loss in band 10. At ss_hot
that is 3.47 on the schematic and 3.42 on the extracted cell.

### Pair on a lumped tank

pair_tank.sp runs unchanged on SG13G2, with the corner's tank and band10_c and band10_r from [bias], on
klayout-pex's netlist (run 12).

| corner | swing (V) | f (MHz) | 10 to 100 mV (ns) | t90 (ns) | peak of P (V) | least TAIL (V) | peak Vds (V) | peak Vdg (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.741 | 165.16 | 30.2 | 141.2 | 1.570 | 0.329 | 1.004 | 1.083 |
| ss_hot | 0.739 | 165.17 | 30.5 | 147.3 | 1.569 | 0.334 | 1.009 | 1.084 |
| ff_cold | 0.741 | 165.16 | 24.6 | 135.1 | 1.570 | 0.340 | 0.986 | 1.081 |

The swing is 12 % above the swing row's floor at every corner, and 1.0 to 1.4 % under the hand figure of
about 0.75 V. The times of the 10 and 100 mV crossings move in steps of about one period (6 ns), so the decade
time is coarse. The hand figure ln(10) x 2C / (2|G| - 1/Rp), with C = 23.2 pF, gives 27.5 ns at tt and
31.0 ns at ss_hot. The peak Vds and Vdg stay at least 0.56 V under the gate-voltage bound that the band
unit's record cites from the SG13G2 Process Specification.

### Crossings

pair_y and pair_tank ran once at each crossing on klayout-pex's netlist (run 18), the locked corners first.
The margin is twice -G against the 1.43 mS of tank loss per side in band 10, which the lumped bench holds at
every corner.

| crossing | run | -G (mS) | margin | swing (V) | f (MHz) | t90 (ns) | peak of P (V) | least TAIL (V) | peak Vds (V) | peak Vdg (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (27 °C, 1.2 V, typ) | `tt` | 2.667 | 3.73 | 0.741 | 165.16 | 141.2 | 1.570 | 0.329 | 1.004 | 1.083 |
| ss_hot (125 °C, 1.2 V, wcs) | `ss_hot` | 2.444 | 3.42 | 0.739 | 165.17 | 147.3 | 1.569 | 0.334 | 1.009 | 1.084 |
| ff_cold (-40 °C, 1.2 V, bcs) | `ff_cold` | 2.805 | 3.93 | 0.741 | 165.16 | 135.1 | 1.570 | 0.340 | 0.986 | 1.081 |
| ss, -40 °C, 1.2 V, wcs | `ss_hot+temp=-40` | 2.995 | 4.19 | 0.744 | 165.17 | 129.1 | 1.571 | 0.244 | 1.071 | 1.088 |
| ff, 125 °C, 1.08 V, bcs | `ff_cold+temp=125+vdd=1.08` | 2.337 | 3.27 | 0.736 | 165.15 | 153.3 | 1.447 | 0.355 | 0.887 | 1.040 |
| ss, 125 °C, 1.08 V, wcs | `ss_hot+vdd=1.08` | 2.436 | 3.41 | 0.739 | 165.17 | 147.3 | 1.449 | 0.254 | 0.970 | 1.047 |
| ss, 125 °C, 1.2 V, bcs | `ss_hot+res=bcs+cap=bcs` | 2.419 | 3.39 | 0.738 | 165.19 | 147.3 | 1.568 | 0.333 | 1.011 | 1.079 |
| ff, -40 °C, 1.2 V, wcs | `ff_cold+res=wcs+cap=wcs` | 2.836 | 3.97 | 0.743 | 165.14 | 135.2 | 1.571 | 0.340 | 0.984 | 1.086 |

No crossing misses pair_swing, and the least margin is 3.27, at ff, 125 °C and 1.08 V. The least TAIL is
the tail mirror's headroom. It falls to 0.244 V at ss and -40 °C, where the threshold is highest, and to
0.254 V at ss_hot with 1.08 V, where VG is 0.7 x 1.08 V. The core's tail mirror must hold band 10's
current there (design review G11).

### Simulation cost

`make budgets` runs pair_tank at tt on the netlist that signoff simulated, klayout-pex's, and prints
1.427 ms a step over 30023 steps (run 19), against 0.146 ms on SKY130's Magic netlist. klayout-pex's netlist
holds 1413 resistors and 2734 capacitors, most of them on the two MIMs' plates and the bias strings, and
SG13G2's PSP model costs more a device than SKY130's BSIM4. In a core, this cell would cost about three
times the band unit's 0.44 ms on klayout-pex's netlist. The core's transient benches will need a reduced
netlist of the pair, as of the varactor (5.16 ms a step).

### Open points

- **band10_r.** The bench's lumped loss is SKY130's 2.2 kohm. SG13G2's units and varactor give about
  2.38 kohm at ss_hot, so band10_r stands until the core's bands bench measures the real tank.
- **The pair_cut fault.** The narrowest device that the primitive allows, four fingers of 3.6 um, still
  gives a margin of 2.09 at ss_hot (run B). As on SKY130, a fault that stops start-up needs a narrower
  device than the strap layout allows (design review P3).
- **Singular matrix at the operating point.** Every operating point of the cell, schematic or extracted,
  first prints "Warning: singular matrix" once, and ngspice then converges by gmin stepping. On the
  extracted cell the stepping also prints r3_cmc's "voltage is greater than specified by vmax". The figures
  do not depend on it, since the string as 1, 9 or 17 segments gives the same G (run 16). A check that
  fails on any warning line will fail on these decks.

### Runs

Runs 9 to 16 and 18 ran on the working tree after commit 8495627, which became commit b50df91 with the
files they read unchanged. Runs 17 and 19 are at commit 40459a6. All with ngspice 45.

9. `.venv/bin/python -m arlo_bank views --kit sg13g2 cross_pair`, which builds the layout, then
   `.venv/bin/python -m arlo_bank.checks ring --kit sg13g2`. The new build/sg13g2/spice/cross_pair.spice
   and lef were copied to cells/sg13g2 and lef/sg13g2.
10. `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner tt,ss_hot,ff_cold --bench benches/pair_gm_sg13g2.sp --cell cross_pair --workers 2`.
11. `.venv/bin/python -c "from pathlib import Path; from arlo_bank.cli import kpex_extracted; kpex_extracted('sg13g2', Path('.'), ['cross_pair'])"`
    after run 9, then `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner tt,ss_hot,ff_cold --bench benches/pair_y.sp --cell cross_pair --extracted --workers 2`.
12. After run 11's extraction, `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner tt,ss_hot,ff_cold --bench benches/pair_tank.sp --cell cross_pair --extracted --workers 2`.
13. `.venv/bin/python -m pytest -s tests/test_pair_gm_sg13g2.py`.
14. On a copy of the working tree, `.venv/bin/python -m arlo_bank views --kit sg13g2`, then
    `signoff run signoff/lc_core_sg13g2.toml --only drc,lvs -j 2 -v`,
    `.venv/bin/python -m arlo_bank.checks.klayout_lvs --kit sg13g2` and `.venv/bin/python -m arlo_bank.checks implants --kit sg13g2`.
15. `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner ss_hot,ff_cold --bench benches/pair_tank.sp --cell cross_pair --root COPY --at pair_vg_ratio=R --workers 2`
    on the schematic for R = 0.7, 0.75, 0.8, 0.85 and 0.9, where COPY holds signoff, benches, cells and designs of the
    working tree and build/sg13g2/sizing.spice. The swing stays between 0.740 and 0.742 V, and TAIL's least value at
    ss_hot is 0.337, 0.389, 0.441, 0.493 and 0.545 V.
16. As run 15 with `--bench benches/pair_y.sp --corner tt,ss_hot` and no --at, with COPY's cross_pair.spice holding
    each bias string as one rppd of 99 um or as 17 equal segments: -G is 2.7051 and 2.7065 mS at tt against the
    drawn 2.7066 mS, and 2.4766 and 2.4777 mS at ss_hot against 2.4778 mS.
17. `make views KIT=sg13g2`, then `signoff run signoff/lc_core_sg13g2.toml -v`: SIGNOFF OPEN, every failure on
    the pending list; then `make check-ring check-implants klayout-lvs KIT=sg13g2`.
18. After `make views KIT=sg13g2`, `.venv/bin/python -m arlo_bank.sim run --kit sg13g2 --corner C --bench benches/B.sp
    --cell cross_pair --extracted` for B = pair_y and pair_tank, at C = tt, ss_hot and ff_cold and with each
    crossing's `--vary` (the table's run column names the corner it makes).
19. `make budgets` after run 17.

Runs B, D and E are ngspice decks run from a shell with the kit's .spiceinit (the OSDI models),
`num_threads=1`, `ng_nomodcheck` and `norefvalue`. Run B is the deck below. Its AC check is the same device
at W = 48 um (12 fingers) with its source held at 0.317 V and 1 V of AC on its gate, at 200 MHz. Its
thresholds are PSP's vth of the chosen device (12 fingers of 5 um) at the same bias, at mos_ss and 125 °C
and at mos_ff and -40 °C.

    * one sg13_lv_nmos at half of band 10's tail, against its fingers, finger width and length
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
    .temp 125
    .param nf=4 wf=5 lg=0.13
    XM1 D G S 0 sg13_lv_nmos w={nf*wf*1u} l={lg*1u} ng={nf}
    VD D 0 dc 1.2
    VG G 0 dc 0.84
    IS S 0 dc 0.425m
    .control
    set num_threads=1
    foreach lg 0.13 0.18
      foreach nf 4 8 12 16
        foreach wf 3.6 4 5
          alterparam lg=$lg
          alterparam nf=$nf
          alterparam wf=$wf
          reset
          op
          let gm_ms = @n.xm1.nsg13_lv_nmos[gm] * 1e3
          let gds_ms = @n.xm1.nsg13_lv_nmos[gds] * 1e3
          let cgg_ff = (@n.xm1.nsg13_lv_nmos[cgg] + @n.xm1.nsg13_lv_nmos[cgsol] + @n.xm1.nsg13_lv_nmos[cgdol]) * 1e15
          let vs = v(s)
          echo "case l = $lg, fingers = $nf, finger width = $wf"
          print gm_ms gds_ms cgg_ff vs
        end
      end
    end
    .endc
    .end

Run D is a diode-connected sg13_lv_nmos of L = 0.5 um and 8 fingers fed 0.85 mA, with a copy whose drain is held at
0.33 V, at mos_ss and 125 °C, for W = 40, 80 and 160 um (0.779, 0.806 and 0.837 mA). Run E holds 1 V across
one bias string of the schematic (XRA0 to XRA8, VG grounded) for its DC resistance, and measures one 41 um
cap_cmim at 200 MHz, with res_typ and cap_typ at 27 °C, res_wcs and cap_wcs at 125 °C, and res_bcs and cap_bcs
at -40 °C.
