# SKY130 cross-coupled pair: design and sign-off record

The pair is the oscillator's active part, as in the paper's Section 4. Two nfet_01v8 devices, MA and MB,
have their drains on the tank nodes P and N and their sources on the tail node TAIL. Each gate is driven
from the opposite drain through a coupling MIM and is biased from VG through a res_xhigh_po resistor. The
gates therefore sit about VDD - VG below the drains, so the drains can swing above VDD while the devices
stay out of triode. `arlo_bank.primitives.cross_pair` draws the cell in klayout.db from the [cross_pair]
table of designs/lc_core/sky130.toml.

    P --[MA 20/0.15, gate GA]-- TAIL --[MB 20/0.15, gate GB]-- N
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

## Open points

- **Gate resistance.** Each 5 um finger is contacted at one end only, so a device's gate has about 130 ohm
  of poly (48 ohm per square, W / 3L per finger, four fingers in parallel), against 1 / gm of 154 ohm at
  tt. Its thermal noise is then comparable with the channel's. The phase-noise bench must weigh it, and
  narrower fingers with the straps outside the diffusion would lower it (design review P3).
- **The pair_cut fault.** The primitive's narrowest device is four fingers of 3.6 um (14.4 um), which still
  gives a start-up margin of 2.8 at ss (run B). A fault that cuts the width until start-up fails needs
  narrower fingers than the strap layout allows (design review P4).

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
