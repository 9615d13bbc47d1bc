Design review table
===================

This table lists every finding on arlo-bank with its failing case, severity, the fix (or the reason
there is none), the test or run that covers it, and its state. The sources are the three rounds of the
design review of the plan (DR1 to DR18), the layout-mutation draw of the second round (M1), the second
review's cases filed as an issue (SR1 to SR4), the findings made while the SKY130 varactor (V1 to V6) and
the SKY130 cross-coupled pair (P1 to P3), the SG13G2 band unit (G1 to G5), the SG13G2 varactor (G6 to G8)
the SG13G2 cross-coupled pair (G9 to G11) and the band array (A1 to A8) were built, the
layout-fault draw on the signed-off cells at commit 08f6b85 (M2), and the fault draws on the pair and the
arrays with the klayout-pex run on SG13G2's array at commit 62e504b (K1 to K4), and the review of the sizing
step (DR19 to DR21, DR23) with A9 and S1. Severity follows the design review. High means a row or fault could sign off wrongly,
or CI could not land. Medium means a design would pass with less margin than it shows, or a test would fail a
correct design. "Open" means the part concerned is not built yet, and its item stands in signoff/pending.

Design review, first round
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR1
     - limits
     - high
     - A dead oscillator passes the start-up row: a decaying kick gives t90 = 0.
     - t90 against a settled final amplitude at or above the swing floor, else the run's length.
     - measure tests on decaying, growing and settling envelopes; the pair_cut fault
     - open: the start-up bench is not built (pending: startup, pair_cut)
   * - DR2
     - ordinary, limits
     - high
     - On SG13G2 nothing rebuilds the klayout-pex netlist, so faults meet a stale netlist.
     - ``make views KIT=sg13g2`` runs klayout-pex into each cell's ``extracted`` path.
     - SG13G2 faults in CI; a test that a patched size changes the extracted netlist
     - part: ``make views KIT=sg13g2`` writes klayout-pex's netlist of every cell, and
       tests/test_kpex_rows.py applies switch_shrunk to a copy, finds a new netlist and its switch_q row
       failing at ss_hot. Signoff refuses that netlist (G1), so the signed-off faults run on Magic's
       netlist, which signoff extracts again for each fault. On SKY130, ``make views`` rebuilds the
       varactor's merged netlist that signoff simulates.
   * - DR3
     - ordinary, limits
     - high
     - Benches that probe unlabelled nets or devices by name void their runs under a layout fault.
     - Benches probe ports and labelled nets only.
     - the unit_open fault caught by band_overlap
     - part: band_unit labels SWA and SWB, the varactor labels VARG, and switch_q, unit_stress, cv and
       cv_tran probe only those and ports. band_array labels SWA9 and SWB9 (the last unit in thermometer
       order) in its top cell, and array_q probes ports only: on the unit_open copy it prints every figure
       (the band array's record, Faults). The bands bench is not built, so faults:unit_open stays pending.
   * - DR4
     - ordinary, limits, budget
     - high
     - One fixed tail current gives band 0 three times band 10's swing.
     - Tail legs switched by the band bits; a stress bench with goals at the rated voltages.
     - sizing's swing per band; the stress bench and goals
     - open: the pair, the tail and sizing are not built
   * - DR5
     - ordinary, limits
     - high
     - Off units' nodes held at VSS swing below ground, and the off switch conducts.
     - Off nodes held at a bias level through high-value resistors, pulled to VSS when on.
     - a test on the band unit's netlist; the bands bench in band 0 at ff
     - part: tests/test_primitives.py finds the DC paths by netlist and by an operating point; the rows
       off_node_low_a and off_node_low_b hold the off nodes' trough above VSS on the extracted unit.
       The bands bench is not built.
   * - DR6
     - ordinary, limits, budget
     - high
     - Sizing from the small-signal C-V over-states the varactor's range under a 1 V swing.
     - The cv bench measures the cycle-averaged C at each swing, and the band plan reads it at the per-side
       amplitude. Each band at each corner and window end takes its own swing, (4 / pi) I(k) Rp, iterated
       with the plan to a fixed point.
     - benches/cv.sp and designs/tables/<kit>/varactor_cv.csv (``make tables``); one point against a
       transient in tests/test_cv_second_simulation.py; ``make varactor-check`` on the extracted varactor;
       the row varactor_range; tests/test_sizing.py (every band at the target, the fixed point in a stated
       count of rounds, a failure with each round's move)
     - part: the plan takes each band's own swing ("Sizing of the LC core on both kits", section "The
       swing per band"). The 1 % test of the band edges against the bands bench waits for the core
       (pending: f_low, f_high, band_overlap).
   * - DR7
     - ordinary
     - high
     - A switch sized for Q = 20 at tt misses at ss, and C-only extraction over-states Q.
     - Size the switch at ss with capacitors high; extract band_unit with "rc".
     - the switch_q row at every corner on the rc-extracted unit; the switch_shrunk fault
     - met on the band unit ("SKY130 band unit: design and sign-off record")
   * - DR8
     - ordinary
     - medium
     - A plain deck can't read the sizing TOML, so a bias value would be retyped.
     - ``make views`` writes build/<kit>/sizing.spice from the design's [bias] table.
     - tests/test_views.py: sizing.spice equals the TOML's values, a bad value is refused
     - met for what is built: voff_ratio, swing_target_v and var_bias_ratio
   * - DR9
     - budget
     - high
     - Simulation alone would take about 99 min of CI on 2 cores.
     - Short bands points, start-up at 1 us, merged fingers, budgets from measured ms per step.
     - ``make budgets`` (seconds per check, ms per transient step); the budget table
     - part: both are printed by ``make test``. The core's benches are not built.
   * - DR10
     - budget
     - medium
     - Saving every vector fills the disk and memory.
     - Decks save only what the measure reads and destroy each plot.
     - disk under build/ printed by ``make test``
     - part: switch_q saves four vectors, cv three, unit_stress and cv_tran two. The core is not built.

Design review, second round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR11
     - budget
     - high
     - Magic's "rc" netlists make a SKY130 sign-off take about two hours.
     - The array and the core are signed off on the project's own extracted netlists, held to Magic's.
     - ms per step of both netlists and the budget table
     - part: ``arlo_bank.extraction`` merges identical parallel devices, and the varactor is signed off on
       its merged netlist (V2). band_array is signed off on its reduced netlist (``arlo_bank.reduction``):
       2.79 ms a transient step against 12.3 ms for Magic's full rc netlist (0.227, ``make bench-array``),
       and within 0.0005 % in C and 0.11 % in Q of Magic's on array_q at every corner
       (tests/test_array_reduction.py at tt; the band array's record, Reduced netlist). The budget table
       (Sign-off budget) puts SKY130's planned runs at about 124 minutes on 2 cores against 25: not met.
       A merge of fingers keeps the mismatch spread (V3).
   * - DR12
     - limits
     - high
     - Under unit_open a plate has no DC path, so the operating point is singular and the run is void.
     - [spice] options rshunt = 1e12.
     - the array's Q run on the patched copy prints figures, not an error
     - part: [spice] options sets rshunt=1e12 on both kits. At 0ae4579, when signoff still extracted the array
       itself, array_q on the unit_open copy printed every figure at all three corners, with the opened
       plate's step at 215 fF against 1437 fF at tt (the band array's record, Faults). Since the array is
       signed off on its reduced netlist, ``make views`` writes no netlist for a layout that signoff extract
       refuses, so on the unit_open copy array_q has no netlist to run: faults:unit_open will need one.
   * - DR13
     - mode change
     - medium
     - A VOFF source above about 12 kohm forward-biases the last off unit in band 9.
     - Sizing bounds VOFF's source resistance; the stress bench runs bands 0, 1, 9 and 10.
     - stress bench in band 9 at ff_cold with the real VOFF generator; the plan's VOFF bound
       (a hand calculation in tests/test_sizing_drive.py, tests/test_sizing.py on the recorded tables)
     - part: the plan bounds VOFF's source at 740 ohm on SKY130 and 210 ohm on SG13G2, from band 9 at
       ff_cold (45.4 and 116.5 uA against a tenth of the last off unit's trough margin), and writes it to
       the plan ("Sizing of the LC core on both kits", section "The bias generators"). band_array labels
       SWA9 and SWB9 in its top cell. The core, its VOFF generator and the stress bench are not built.
   * - DR14
     - ordinary
     - medium
     - A sizing test held the AC resonance to the cycle-averaged band edges, and fails a correct plan.
     - The AC resonance is held to the small-signal prediction, the cycle-averaged edges to the bands bench.
     - ``make tank-check`` on both kits (every band edge within 1 % at tt, measured within 0.09 %), the
       stretch rows tank_f_low, tank_f_high and tank_overlap at every corner, tests/test_tank.py
     - part: the AC check is built. The hold of the cycle-averaged edges waits for the bands bench
       (pending: f_low, f_high, band_overlap).
   * - DR15
     - limits
     - medium
     - A 0.5 ohm bus per side gives the array Q = 18.7 at ss_hot.
     - The array step states a bus budget of 0.3 ohm per side, or widens the switch.
     - the array's Q at k = 10 at ss_hot with the bus resistance printed
     - met on SKY130: the buses are centre-fed met5 sheets over each half of the column. array_q prints
       bus_r_ohm, 0.10 ohm per side effective at ss_hot, and a least Q of 21.98 there, at k = 10 (the band
       array's record, Figures). The switch was not widened.
   * - M1
     - limits
     - high
     - The P+ implant deleted over a bias resistor is caught by no check (one draw of twelve mutations):
       drc, lvs, pex and spec give the same result as without it.
     - ``make check-implants``: psdm encloses each poly resistor's poly, body and heads, by rpm.4's
       0.11 um, in every cell that holds one. The kit's decks still don't check it (a 'tool:' row).
     - the fault bias_implant_deleted (``signoff run ... --only faults``); tests/test_check_implant.py
     - fixed in the project; the kit's gap stands as pending checks:sky130:rpm.4

Design review, third round (SG13G2)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR16
     - limits
     - high
     - sg13_lv_nmos's Ron rises 19.5 % at 1.08 V, so a unit signed at Q = 23 gives 20.2 there.
     - The SG13G2 switch is sized at ss 125 °C, passives wcs, 1.08 V gate.
     - switch_q at that crossing
     - fixed: the switch (36 um) was first sized at that crossing with 15 ohm of layout allowed ("Sizing of
       the LC core on both kits", section "The band unit's first calculation"). On the extracted unit
       switch_q there gives 29.0 on both klayout-pex's and Magic's netlists (the band unit's record, SG13G2
       crossings, run 11); 32.7 at ss_hot is signed off. At 10 mV across the switch Ron rises 18.0 %, not
       19.5 %, which is the 0.1 V figure. Sizing now keeps the switch where Q in the array at the worst
       configured corner holds 22 (31.7 at ss_hot); the 1.08 V crossing is not a configured corner, and its
       29.0 stays 45 % over the floor.
   * - DR17
     - ordinary
     - high
     - One 960 um rppd puts its body capacitance at its ends, and the swing row could sign off 13 % high.
     - Bias resistors drawn in at least eight segments; q_off and c_off printed.
     - q_off with one device against sixteen segments
     - fixed: each bias resistor is eight rppd segments of 0.5 by 30 um, each its own device in the
       schematic and the layout. tests/test_bias_segments_sg13g2.py at commit d191933 gives q_off at tt of
       3.557 as drawn, 3.538 with sixteen segments and 5.080 as one device, and holds the drawn count within
       10 % of sixteen. switch_q prints q_off and c_off_ff at every corner. The varactor's 31 kohm string
       is three 20 um segments; its cell's Q at tt is 55.1 as one device, 55.5 as drawn and 57.8 as twelve
       segments (the varactor's record, SG13G2, run 17), so three understate Q by about 4 %.
   * - DR18
     - limits
     - medium
     - SKY130's 1.95 V peak bound copied to SG13G2 passes an off node at 1.56 V on a 1.2 V device.
     - The SG13G2 bound is cited from the kit's process specification.
     - unit_stress with voff_ratio = 1.0 at ss_hot breaks the row
     - part: the rows off_node_high_a and _b are binding at 1.65 V, sg13_lv_nmos's "VGS ≤ 1,65 V @ 125°C"
       in the SG13G2 Process Specification, Rev. 1.2, section 2.1 (NMOS). The covering case does not
       hold: with voff_ratio = 1.0 at ss_hot the node peaks at 1.551 V on klayout-pex's netlist and
       1.549 V on Magic's (run 11 of the band unit's record), under 1.65 V as under 1.95 V. It stands
       as miss:sg13g2:dr18_voff_at_vdd on signoff/pending.

Findings made while building the SG13G2 band unit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - G1
     - tool
     - high
     - Signoff refuses klayout-pex's netlist of band_unit: 53.7 fF of wiring, under half of Magic's
       111.7 fF. Magic books the rppd strings' body capacitance as wiring (54.4 fF) and marks each rppd
       postsim=1, with which the kit's model still holds 2.56 of a segment's 2.96 fF, so Magic's netlist
       counts the bodies about twice.
     - None in the project: the unit is signed off on Magic's rc netlist, and ``make kpex-rows`` measures
       the binding rows at every corner on klayout-pex's netlist. Both give Q within 0.3 %.
     - ``make kpex-rows KIT=sg13g2`` in ``make test``; tests/test_kpex_rows.py (switch_shrunk fails on its
       fresh netlist)
     - open: the 'tool:' row brief:sg13g2:kpex_band_unit
   * - G2
     - limits
     - medium
     - Ten off units' rppd strings lower band 0's tank resistance by 16 to 18 %, against 3.4 to 4.5 % on
       SKY130. Past about 240 um a 0.5 um rppd string adds capacitance and no parallel resistance at 230 MHz,
       and 0.5 um is the kit's least width.
     - The sizing step takes the figure into each band's tail current: the array's Q(k), from array_q on
       the extracted array, holds the off units' strings. The kit's rhigh would about halve the loss; the
       architecture names rppd, so it is not adopted here.
     - "Sizing of the LC core on both kits", sections "The pair and the tail" and "The band unit's first
       calculation"; tests/test_sizing.py on the recorded tables
     - fixed: band 0's Rp at ss_hot is 1260 ohm and its tail 0.449 mA, against 0.900 mA in band 10
   * - G3
     - ordinary
     - medium
     - An off unit adds 57.7 fF per side at tt on klayout-pex's netlist (63.0 fF on Magic's), against
       30.0 fF on the schematic. The band plan's step took about 30 fF, so f_high would come out low.
     - The band plan takes C(k) from array_q on the extracted array at every corner, which holds each off
       unit's capacitance, and the least N takes C_off from the extracted unit (band_unit.csv).
     - the band_array and band_unit tables of ``make tables KIT=sg13g2``; tests/test_sizing.py
     - fixed
   * - G4
     - ordinary
     - medium
     - One TopVia1 per spine put 2.25 ohm in series on each side (klayout-pex); Q at ss_hot was 28.0.
     - A two-by-two TopVia1 array under a 2.1 um spine and its TopMetal1 bar.
     - spec:switch_q, 32.7 at ss_hot (the band unit's record, run 6)
     - fixed
   * - G5
     - tool
     - low
     - The kit's KLayout LVS deck adds a MOS's fingers into its total W and does not compare ng, so a
       wrong finger count with the same total W matches.
     - None in the project; signoff's own LVS compares the same W.
     - tests/test_klayout_lvs.py (a changed W and a removed device fail)
     - open: not covered

Findings made while building the SG13G2 varactor
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - G6
     - ordinary
     - medium
     - Sign-off simulates sg13_lv_nmos in the kit's default mode, which is quasi-static. In the kit's RF
       mode (rfmode=1: non-quasi-static channel, gate resistance) one 5 / 0.5 um gate's least Q over the
       window falls from 4452 to 100 at tt (84 at ss 125 °C). Its C at the window's ends moves by +9 % and
       -10 %, so its ratio goes from 3.78 to 4.56. Neither the kit's LVS deck nor klayout-pex writes
       rfmode, and klayout-pex already extracts the gate poly's resistance.
     - The gate length is 0.5 um, where the RF mode's least Q stays at 84 or more; at 1.0 um it is 18. The
       signed-off figures stay in the default mode, and the record states the spread.
     - the varactor's record, SG13G2, run 14
     - open: brief:sizing
   * - G7
     - limits
     - medium
     - The source-drain-tied NMOS turns from inversion to depletion within about 0.2 V of VTUNE. At tt,
       the port's C falls at up to 15.1 pF/V, between VTUNE = 0.60 and 0.65 V; that is 11.4 pF/V at ss_hot
       and 17.7 pF/V at ff_cold, against 7.8 pF/V on SKY130. With the 31 kohm bias resistor's noise at the
       gate, a hand estimate at that slope gives about -82 dBc/Hz at 10 kHz after division by two, against
       the stretch row's -96 dBc/Hz.
     - None yet. The options are a smaller bias resistor, which costs Q, or groups of gates at staggered
       bias levels, which flatten the curve (as SKY130's V4).
     - the varactor's record, SG13G2, "Open points" (a hand estimate, not a run)
     - open: brief:sg13g2:phase_noise, brief:sg13g2:kvco_monotonic
   * - G8
     - budget
     - medium
     - klayout-pex's netlist of the varactor holds 8804 resistors and 9405 capacitors. With ngspice's
       default solver one AC point takes about 1 s, so the cv bench takes 7.4 min a corner and the table
       about 22 min of CI.
     - The SG13G2 configuration sets ``[spice] options = "klu"``. The cv bench now takes about 25 s a
       corner, and the two solvers' admittances differ by at most 3.2e-6 of their value.
     - the varactor's record, SG13G2, run 19; ``make budgets``
     - fixed

Findings made while building the SG13G2 cross-coupled pair
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - G9
     - ordinary
     - high
     - The kit's KLayout LVS deck keeps a device whose gate, source and drain share one net. The pair's
       two end dummies, which signoff's lvs drops (P1), are read as a third sg13_lv_nmos, and
       ``make klayout-lvs`` fails a correct pair with "3 sg13_lv_nmos in layout, 2 in schematic".
     - The schematic holds the dummies as they are drawn, one device MD of two 5 um gates with gate,
       source and drain on TAIL, on both kits. signoff's lvs drops them on both sides.
     - ``make klayout-lvs KIT=sg13g2``; signoff's lvs on cross_pair on both kits
     - fixed
   * - G10
     - errors
     - medium
     - On SG13G2 the kit's Activ is both the devices' diffusion and the taps' layer. A ring check that takes
       every Activ ring for a tap ring would accept device Activ drawn as a ring, and one that takes every
       Activ crossed by poly for a device would count a tap ring that poly crosses as a device.
     - ``make check-ring`` splits Activ at the p+ substrate tap's edge (pSD, outside NWell). Pieces that
       poly crosses are devices and the rest is tap.
     - tests/test_check_ring_sg13g2.py (device Activ shaped as a ring, a ring crossed by poly, a ring
       without pSD); the fault guard_ring_deleted on SG13G2
     - fixed
   * - G11
     - limits
     - medium
     - At VG = 0.7 x VDD the pair's TAIL sits at 0.337 V at ss_hot and falls to 0.329 V in the running
       tank, on a 1.2 V supply. A tail mirror leg that needs more than that leaves saturation and cuts
       band 10's current, and with it the swing.
     - The plan prints TAIL's DC level at each band's current (0.330 V at ss_hot in band 10, 0.900 mA) and
       leaves the legs' devices to the core. A 160/0.5 um leg copies 0.837 mA at 0.33 V at ss 125 °C (the
       pair's record, SG13G2, run D), so band 10 needs about 172/0.5 um in all at that density. A higher VG
       gives TAIL more room but costs the pair's saturation at the drain's trough.
     - the core's tail and its bands bench
     - open: the core's schematic (pending: swing, tail_current)

Second review, cases filed as an issue
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - SR1
     - limits
     - high
     - A core that never starts prints t90 = 1 us, which meets the start-up row.
     - Accept the 1 us run only where it settles at or above the floor, else run 3.5 us.
     - the start-up bench's measure tests
     - open: in the startup row's pending reason
   * - SR2
     - limits
     - high
     - The swing and start-up rows miss the tank wiring's resistance when only band_unit has "rc".
     - band_array and lc_core extracted with "rc".
     - the swing row on the rc-extracted core
     - part: band_array is signed off with "rc", and array_q holds its Q with the buses' resistance. The
       core is not built, so the swing row stays pending.
   * - SR3
     - limits
     - high
     - Off-unit nodes held at VDD peak at 2.34 V at ss_hot.
     - Off nodes biased at VOFF = 0.6 x VDD.
     - ``signoff sim ... unit_stress --corner ss_hot --at voff_ratio=1.0``; rows off_node_low_a and _b
     - fixed
   * - SR4
     - ordinary
     - high
     - Starting the tank with .ic loads the inductors and falsifies swing and start-up.
     - Start from the operating point with a differential current source that falls to zero at t = 0.
     - the bands and start-up benches
     - open: in the bands rows' pending reasons

Findings made while building the SKY130 varactor
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - V1
     - tool
     - high
     - Magic's full rules flag every cap_var_lvt channel as an uncontacted tap (licon.16), also on the
       kit's own Magic generator's varactor, so no varactor can pass signoff's drc.
     - None in the project: the rule is the kit's. A 'tool:' row on signoff/pending.
     - ``make check-taps`` on the built GDS stands in (M2); tests/test_check_taps.py
     - open (tool)
   * - V2
     - budget
     - high
     - ngspice's cost grows with about the square of the number of cap_var_lvt instances: 255 ms a step
       and 5 min a corner for the cv bench with Magic's 480.
     - ``make views`` merges identical parallel devices of Magic's netlist into one instance with m;
       signoff simulates that netlist.
     - tests/test_extraction.py: equal port admittance merged and unmerged; ``make budgets``
     - fixed for the varactor: 0.064 ms a step
   * - V3
     - limits
     - medium
     - A merged instance draws the model's mismatch once with one gate's sigma, so mismatch samples on a
       merged netlist overstate the varactor's mismatch about 22 times.
     - ``make views`` writes ``m=N mult=N`` wherever it merges N devices of a model whose mismatch the kit
       divides by sqrt(mult) (nfet_01v8, cap_mim_m3_1, res_xhigh_po), which signoff's lvs takes. The reduction
       merges fingers into one device of their total width and nf. Neither is possible for cap_var_lvt, which
       divides by vm, and vm also multiplies its capacitance. The signed-off band unit and band array merge
       no device.
     - tests/test_mismatch_merge.py: one band unit's C_on and Q_on spread over 120 samples (30 until the
       switch grew to 12 fingers, where one draw read a sound merge at 1.44), merged both ways, within a
       factor of 1.3 of the unmerged netlist; all fingers as one instance with m alone give 3.28 at ten
       and 3.53 at twelve and are refused (the band array's record, Mismatch). tests/test_extraction.py
       for mult.
     - part: fixed for the switch, the MIMs and the bias resistors. Open for the varactor, whose 480 gates
       still draw one sample: the core's mismatch runs (band_overlap_mc) need its gates unmerged
   * - V4
     - ordinary
     - medium
     - The gate bias resistor's noise moves the gate as VTUNE does. At the steepest 80 MHz/V, 10 kohm
       gives about -89 dBc/Hz at 10 kHz after division (hand estimate), against the -96 dBc/Hz stretch row.
     - Not yet chosen: a smaller resistor costs Q; a C-V flattened by staggered bias groups lowers the gain.
     - the phase-noise bench
     - open: sizing and the phase-noise bench
   * - V5
     - ordinary
     - medium
     - Magic's ngspice extraction names the substrate as cap_var_lvt's third pin, so a schematic with the
       well there fails lvs.
     - The schematic puts VSS on the third pin.
     - signoff's lvs on the varactor
     - fixed
   * - V6
     - ordinary
     - medium
     - The plan expects the varactor to keep about 70 % of its range at 1 V of swing. This cell keeps 99 %
       at 1 V differential and 87 % at 2 V at tt, because the window's ends sit in the curve's flat parts.
       Sizing from the plan's figure would over-size the varactor.
     - Sizing reads the measured table, not the plan's figure.
     - designs/tables/sky130/varactor_cv.csv
     - met for the varactor; sizing is not built

Findings made while building the SKY130 cross-coupled pair
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - P1
     - plan
     - medium
     - The plan ties the dummies' gates off. signoff's lvs drops a dummy only when its gate, source and
       drain share one net, so a dummy with its gate on VSS and both diffusions on TAIL is kept and lvs
       counts three nfets against two.
     - Each dummy's gate is tied to its outer stripe (TAIL), so it is off at Vgs = 0 and lvs drops it.
       Since G9 the schematic holds the two dummies too (one device MD on TAIL), and signoff's lvs drops
       them on both sides.
     - signoff's lvs on cross_pair
     - fixed
   * - P2
     - ordinary
     - medium
     - The pair's 5 um fingers are contacted at one end, so each device has about 130 ohm of gate poly
       against 1 / gm of 154 ohm at tt. Its thermal noise is comparable with the channel's.
     - Not yet chosen: narrower fingers with the straps outside the diffusion, or gates contacted at
       both ends.
     - the phase-noise bench
     - open: sizing and the phase-noise bench
   * - P3
     - limits
     - medium
     - The fault pair_cut cuts the pair's width until start-up fails at ss. The primitive's narrowest
       device (four fingers of 3.6 um, so that three straps fit) still has a start-up margin of 2.8 at
       ss, so no width that it can draw makes the fault.
     - Not yet chosen: the pair_cut issue must let the primitive draw narrower fingers, with the straps
       outside the diffusion. The same holds on SG13G2, where the narrowest device (four fingers of 3.6 um)
       gives a margin of 2.09 at ss_hot (the pair's record, SG13G2, run B).
     - faults:pair_cut
     - open: comes with the core's start-up bench

Findings made while building the band array
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - A1
     - ordinary
     - high
     - The array's bit lines all rose from the bottom edge, twelve to a unit's lane. With the switch_shrunk
       fault's narrower unit the outer lines missed its gate bar, so the fault's build failed, which is no
       catch, and any narrower switch could not have been arrayed.
     - The lower half's units are reached from the bottom edge and the upper half's from the top, so seven
       slots serve ten bits.
     - faults:switch_shrunk in ``signoff run``; tests/test_array.py
     - fixed
   * - A2
     - ordinary
     - medium
     - The first order function filled sites in a fixed list and refused counts that another order centres,
       for example 6, 2 and 1 on 3 x 3.
     - Groups take mirrored pairs; an odd group takes the centre site, or half a pair whose other half the
       next odd group takes. Every split of 3 x 3, 2 x 3, 1 x 6, 2 x 4 and 3 x 4 into up to five groups is
       now placed.
     - tests/test_order.py
     - fixed
   * - A3
     - limits
     - medium
     - The buses' share of the loss, read as Re Z(10) - Re Z(unit) / 10, gave 0.02 ohm per side, because the
       wiring's loss-free capacitance to ground lowers Re Z; from the array's and the unit's admittance it is
       about 0.16 ohm.
     - bus_r_ohm is taken from the Q at k = 10 against the unit's Q, as the row sees it (0.10 ohm at ss_hot),
       and the record says it is effective.
     - tests/test_measure_array.py (synthetic data with a 0.1 ohm bus per side)
     - fixed
   * - A4
     - plan
     - medium
     - In the array each unit's SWA couples about 110 fF to the P bus and its risers, against 58 fF inside the
       unit alone, so a band step is 1437 fF per side at tt where C_on - C_off of the unit gives 1384 fF.
       Sizing from the unit's figures alone would misplace every band by about 4 % of a step.
     - The band plan takes the step and C(0) from array_q on the extracted array, at every corner.
     - tests/test_array_second_calculation.py (the wiring read from the netlists); the band_array table of
       ``make tables``; ``make tank-check``, where the array's C(k) in the tank meets the plan within 0.09 %
     - fixed
   * - A5
     - limits
     - medium
     - unit_open fails array_q only at ss_hot (least Q 17.99). At tt and ff_cold the array's Q stays above 20
       and only the stretch row array_step_spread moves (6.71 at tt).
     - None in the array: the fault's binding catch is the bands bench's band_overlap row, as locked.
     - faults:unit_open_lvs; faults:unit_open when the bands bench exists
     - open: the bands bench is not built
   * - A6
     - budget
     - medium
     - klayout-pex was stopped by the project's own 600 s time-out on SG13G2's band_array, so
       ``make views KIT=sg13g2`` could not write its netlist. Run to the end it takes 17 min 13 s (K1), over
       the views' budget of 3 min.
     - The registry marks band_array as not extracted by klayout-pex; its drawing is signed off on Magic's rc
       netlist, and its klayout-pex netlist comes with the SG13G2 budget step.
     - ``make views KIT=sg13g2``; tests/test_registry.py
     - open: the pending row brief:sg13g2:kpex
   * - A7
     - tool
     - high
     - The kit's KLayout LVS deck failed a correct SG13G2 band_array twice. It purges devices whose
       terminals share one net from the layout only, so the 52 dummy MIMs are missing on one side, and it
       reads the top cell's probe names SWA9 and SWB9 as extra pins of band_unit.
     - ``make klayout-lvs`` hands the deck a schematic without such devices, as the deck treats the layout,
       and a GDS without the top cell's texts that name no port.
     - tests/test_klayout_lvs.py, with an opened riser still caught
     - fixed in the project check
   * - A8
     - tool
     - low
     - Two of Magic's rc extractions of the same band_array GDS attach some device terminals to different
       nodes of the resistor network, so array_q's Q differs in its fourth digit between runs (21.971 and
       21.983 at ss_hot).
     - The tables of Magic's rc extractions (band_array, band_unit, cross_pair) are written under
       build/<kit>/figures/ and never committed, and the plan keeps each size while its margins hold
       (DR20).
     - tests/test_repeat.py; signoff's [[rebuilt]] of the committed tables and plans on both kits
     - fixed

Layout-fault draw on the signed-off cells
-----------------------------------------

The draw made 26 random mutations of the built GDS of cross_pair, varactor and band_unit at commit 08f6b85,
and five targeted probes beside them. Each faulted build was extracted again and run through
``signoff run ... --only drc,lvs,pex,spec``, ``make check-ring`` and ``make check-implants``. Every harmful
random mutation and four of the probes were caught. M2 is the fifth probe. The draw is taken from the
issue that filed it and was not repeated here; M2 itself was reproduced (the varactor's design record,
runs 9 and 10).

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - M2
     - limits
     - high
     - Every licon of the varactor's fifth tap row erased (854 contacts, 61 tap regions) is caught by
       nothing. Magic's licon.16 gives the same 480 markers, all on channels (V1), the KLayout deck that
       signoff runs has no licon.16, lvs still matches through the n-well, and the cell is extracted with
       capacitance only.
     - ``make check-taps``: in every cell that holds a varactor array, each tap region beside or between
       the gates holds a licon wholly inside it, read from the built GDS. It replaces V1's unit test,
       which read the drawing function only.
     - the fault varactor_tap_uncontacted (``signoff run ... --only faults``); tests/test_check_taps.py
     - fixed in the project; Magic's licon.16 stands as pending lc_core_sky130:drc:varactor/licon.16

Fault draws on the pair and the arrays, and klayout-pex on the SG13G2 array
---------------------------------------------------------------------------

The draws made 32 random mutations of the built GDS at commit 62e504b (seed 81223 on SG13G2's cross_pair,
81224 on SKY130's band_array, 81225 on SG13G2's band_array), each extracted again as ``make views`` does and
run through drc, lvs, pex, spec and the project's layout checks. They hit 22 harmful defects and all 22 were
caught. The draws are taken from the issue that filed them and were not repeated here. K1's two klayout-pex
runs and K4's case were repeated (the band array's record, runs 15 to 17).

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - K1
     - errors
     - medium
     - The 'tool:' row brief:sg13g2:kpex said that klayout-pex "ran over five minutes on the array without
       finishing". Run without a limit and with the project's options it finishes SG13G2's band_array in
       17 min 13 s (702 MB; 12 min 17 s and 705 MB when repeated here), most of it spent sharing the 52
       dummy MIMs' VSS top plates' capacitance out over the resistor network's nodes, and with
       ``--exclude-net VSS`` in 2 min 27 s (1 min 47 s here). Both netlists pass signoff's lvs and pex. A
       slow run of another tool is no fault of signoff.
     - The 'tool:' row keeps only its band_unit part, as brief:sg13g2:kpex_band_unit. The array's
       klayout-pex netlist stands on the project's own row brief:sg13g2:kpex with these facts, until the
       SG13G2 budget step extracts it.
     - signoff/pending; ``signoff lock``
     - open: the pending row brief:sg13g2:kpex
   * - K2
     - errors
     - medium
     - The ports of klayout-pex's netlist were read from the schematic file's first .subckt. band_array's
       file holds band_unit's first, so the array's netlist would carry P N B VOFF VSS, with B on no net and
       B0 to B9 made inner nets.
     - The ports come from the cell's own .subckt, found by name. A file without it, or with it twice, is
       refused.
     - tests/test_pex.py (the cell first, the cell last, missing, twice, and the committed band_array)
     - fixed
   * - K3
     - limits
     - medium
     - pex.py stopped klayout-pex after 600 s of wall time, so one commit could give a netlist on one machine
       and none on a slower one.
     - The limit is now a hang guard of 7200 s, about seven times the longest measured run. Its message says
       that it stopped a hung run and that this is no verdict on the layout. The KLayout LVS check's guard
       of 600 s a cell (about 5 s measured) says the same.
     - tests/test_pex.py and tests/test_klayout_lvs.py (a guard of 1 s and 0.5 s)
     - fixed
   * - K4
     - errors
     - low
     - One unit's MIM CA shrunk 0.1 um on one side in SG13G2's band_array (so in all ten units) was caught
       only by ``make klayout-lvs``, which said "the deck found no match (match) and named no difference".
       The top circuit's pair reads as matched, and the check read reasons from that pair only.
     - Reasons are read from every circuit pair, a subcircuit's first and named by it ("in band_unit:
       cap_cmim CA: A 909.02 um2 in layout, 912.04 um2 in schematic"). A log that says match while a
       subcircuit's pair does not is refused.
     - tests/test_klayout_lvs.py (CA shrunk in the array's layout, the switch widened in its schematic)
     - fixed

Review of the sizing step
-------------------------

DR19, DR20, DR21 and DR23 are from the reviews of the sizing step's two parts. A9 was found while the SG13G2
array's tables were made, and S1 while the drive was sized.

.. list-table::
   :header-rows: 1
   :widths: 5 10 7 26 20 20 12

   * - finding
     - kind
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR19
     - planned faults
     - high
     - switch_shrunk edited switch_nf in designs/lc_core/<kit>.toml with mim_side as context. Once the MIM
       moves into the plan file, the patch applies with fuzz and then fails. Its fixed cut from 10 to 8
       fingers (Q 23.0 to 18.96) would leave a switch above about 24.3 still over 20.
     - Both kits' switch_shrunk patches are cut again against designs/lc_core/<kit>.toml, which no longer holds
       mim_side, and apply without fuzz. The cut re-derived from the sized switch comes with the switch's
       sizing.
     - ``signoff run ... --only faults`` in CI on both kits; tests/test_faults.py (each patch applies
       without offset or fuzz); tests/test_sizing.py (each patch's cut is sizing's fault count)
     - fixed: switch_nf lives in the plan, and each switch_shrunk patch cuts the plan's switch to the largest
       even count at which sizing's model puts Q alone at ss_hot 1.0 under 20: SKY130 12 to 6 fingers
       (model 16.0; signoff's switch_q 14.71 at ss_hot in ``signoff run ... --only faults`` at commit
       3613488), SG13G2 10 to 4 (model 15.9; 15.52 in the same run at commit 3f97e9b).
   * - DR20
     - ordinary
     - high
     - Magic's rc extraction attaches terminals to different nodes from run to run (array_q 21.971 and
       21.983 at ss_hot), so Q columns in committed tables, and sizes derived from them, would fail
       [[rebuilt]] on an unchanged commit. ``setarch -R`` makes one environment repeatable, but CI's
       environment (another path, an empty HOME) still moved the array's Q in its second decimal and its C by
       up to 1.5e-3 fF.
     - Every ``signoff extract`` of the project runs under ``setarch -R``. The tables of Magic's rc
       extractions go to build/<kit>/figures/ and are not committed. Only varactor_cv, varactor_q, switch,
       mim and the plan are committed. Each size of the plan, the fixed MIM's too, stays as built while its
       margins hold, and each figure of the drive while it holds within a stated slack.
     - tests/test_repeat.py (five clean runs on SKY130, the committed tables and the plan compared);
       tests/test_sizing.py (the fixed MIM kept while its margins hold); five runs on SG13G2 recorded in
       sizing's record; signoff's [[rebuilt]] in CI on both kits
     - fixed
   * - DR21
     - ordinary
     - high
     - A bias generator's source resistance lengthens its node's settling: a 43 kohm divider feeding both
       varactor gates on SKY130 settles in about 1.7 us against the node's 0.25 us, and a bands bench that
       extrapolates with the architecture's 145 ns and 220 ns would judge a drifting segment settled. The
       extracted cells' own time constants are already longer: 250 ns at the varactor's gate and 893 ns at
       an off switch node on SKY130 at ss_hot, 615 ns at SG13G2's varactor gate.
     - bias_z reads each bias port's R and C on the extracted cells; the plan bounds each generator to
       lengthen its node's time constant by at most 10 % (VBIAS 490 and 1300 ohm, VG 2100 and 2300 ohm on
       SKY130 and SG13G2; VOFF by its DC load, 740 and 210 ohm) and writes the time constants it found.
     - tests/test_sizing_drive.py (a hand calculation of the bound, 145 ns from 10 kohm and 14.5 pF);
       tests/test_pair_sweep_bias_z.py (bias_z against the kit's resistor values)
     - open: the generators and the bands bench come with the core (pending: f_low, f_high, swing)
   * - DR23
     - ordinary
     - medium
     - The varactor table's amplitude is per side. Read at the differential 1.1 V instead of 0.55 V, the
       window's high end gives 2018.5 fF against 1784.1 fF on SKY130 at tt.
     - The plan reads the table at half of swing_target_v. ``make varactor-check`` holds its C at the
       window end that the swing moves most to cv_tran on the extracted varactor at that amplitude, within
       2 % (0.00 % on SKY130, +0.12 % on SG13G2).
     - ``make varactor-check`` on both kits; tests/test_sizing_tables.py (the differential swing is
       refused); tests/test_sizing.py (the amplitude is half the swing)
     - part: the plan's amplitude against half the measured swing waits for the bands bench
   * - A9
     - limits
     - medium
     - SG13G2's band_array reads Q 19.52 at tt, 19.07 at ss_hot and 18.75 at ff_cold with one unit on, on
       Magic's rc netlist, under the project's row of 20. The nine off units' rppd bias strings load the
       tank (the unit's off-state Q is 8.3 at tt). With two units on the Q is 23.7 or more.
     - The array_q row stands on SG13G2 as a stretch row. The bias strings are sized with the switch in
       sizing's second part (G2), and Magic's netlist counts their body capacitance about twice
       (brief:sg13g2:kpex_band_unit).
     - the array_q bench in signoff/lc_core_sg13g2.toml, printed in every CI run; the band_array table of
       ``make tables KIT=sg13g2``
     - part: sizing's tail carries the strings' loss (G2). The strings stay 240 um, since no rppd length
       or width does better, so Q with one unit on stays under 20 and the row a stretch row on SG13G2.
   * - S1
     - limits
     - medium
     - With one tail current per band at every corner, SKY130's ff_cold swings up to 1.52 V where ss_hot
       swings 1.10 V, and a pair device's drain stands up to 2.06 V over its gate (VDD - VG plus the
       whole swing), over the 1.95 V that the off_node_high rows print as a stretch bound not yet cited
       from the kit. SG13G2 stays at 1.33 V against its cited 1.65 V.
     - None in the plan, which prints the peak per band. A tail that tracks the corner (a PTAT or
       swing-regulated reference) would close it; it is not built.
     - "Sizing of the LC core on both kits", section "The swing per band" (build/<kit>/plan_margins.txt of
       every make sizing)
     - open: SKY130's device bound is not cited, and the core's stress bench is not built
