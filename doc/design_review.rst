# Review table

Each finding of the design review of the plan (DR1 to DR10) and of the second review of the plan (SR1 to
SR4, the cases filed as an issue on 2026-12-23), the test or run that covers it, and its state. "Open" means
the part that the finding concerns is not built yet; its item stands in signoff/pending.

## Design review

| # | finding, in short | covered by | state |
|---|---|---|---|
| DR1 | a dead oscillator passes the start-up row with t90 = 0 | measure tests on a decaying, a still-growing and a settling envelope; the pair_cut fault | open: the start-up bench and its measure are not built (pending: startup, pair_cut) |
| DR2 | SG13G2's klayout-pex netlist not rebuilt, so faults meet a stale netlist | SG13G2 faults in CI; a test that a patched size changes the extracted netlist | open: SG13G2 is not begun (pending: brief:sg13g2:kpex) |
| DR3 | benches that probe unlabelled nets or devices by name void their runs under a layout fault | the unit_open fault caught by band_overlap | part: band_unit labels its switch nodes SWA and SWB in its top cell, and benches/unit_stress.sp probes only those and ports; benches/switch_q.sp probes only ports. The bands bench and unit_open are not built (pending) |
| DR4 | one fixed tail current gives band 0 three times band 10's swing | sizing's swing per band; the stress bench and goals | open: the pair, the tail and sizing are not built |
| DR5 | off units' nodes held at VSS swing below ground | a test on the band unit's netlist; the bands bench in band 0 at ff | part: tests/test_primitives.py finds a DC path from SWA and SWB to VOFF with the bit off and to VSS with it on, by the netlist and by an operating point of the committed schematic; the rows off_node_low_a and off_node_low_b (signoff, benches/unit_stress.sp) hold the off nodes' trough above VSS on the extracted unit at every corner. The bands bench is not built |
| DR6 | the small-signal C-V over-states the varactor's range | sizing test against the bands bench on the schematic at tt | open: the varactor, its C-V bench and sizing are not built |
| DR7 | a switch sized for Q = 20 at tt misses at ss, and C-only extraction over-states Q | switch_q row at all corners on the rc-extracted unit; the switch_shrunk fault | met on the band unit: band_unit is extracted with parasitics = "rc"; switch_q passes at tt, ss_hot and ff_cold; switch_shrunk is caught by spec:switch_q (the run is in "SKY130 band unit: design and sign-off record", its sign-off record) |
| DR8 | a plain deck can't read the sizing TOML, so a bias value would be retyped | a test that sizing.spice equals the TOML's values | met for what is built: `make views` writes build/&lt;kit&gt;/sizing.spice from designs/lc_core/&lt;kit&gt;.toml [bias] (voff_ratio, swing_target_v), included through [spice] include; tests/test_views.py writes it from the TOML and refuses a bad value |
| DR9 | simulation would take about 99 min of CI | seconds per check from report.json printed by `make test` | part: `make test` prints the seconds of each check (arlo_bank.report); the core's benches are not built |
| DR10 | saving every vector fills the disk and memory | disk under build/ printed by `make test` | part: switch_q saves four vectors and destroys each plot, unit_stress saves two; `make test` prints the disk under build/ |

## Second review (cases filed as an issue)

| # | case, in short | shortest run or reading | state |
|---|---|---|---|
| SR1 | a core that never starts prints t90 = 1 us (the 1 us run's length), which meets the start-up row's limit | reading: the start-up rule accepts a 1 us run that has settled below the floor | open, not built yet: the start-up bench must accept the 1 us run only where it settles at or above the swing floor, run 3.5 us otherwise, and print 3.5 us where it still does not; written into the startup row's pending reason |
| SR2 | the core's swing and start-up rows miss the tank wiring's resistance when only band_unit has "rc" | reading: the P and N buses exist only in band_array and lc_core | open, not built yet: band_array and lc_core are to be extracted with parasitics = "rc" and every binding row measured on that netlist; written into the swing row's pending reason |
| SR3 | off-unit nodes held at VDD overstress every off switch | signoff sim signoff/lc_core_sky130.toml unit_stress (extracted unit, 1.1 V differential peak at f_q, bit off): with voff_ratio = 1.0 the node peaks at 2.34 V at ss_hot; with 0.6 at 1.61 to 1.62 V, trough 0.55 V, at every corner | fixed: the band unit biases its off nodes at VOFF = 0.6 x VDD through res_xhigh_po resistors; the rows off_node_low_a/b bind, off_node_high_a/b are printed (stretch) until the bound is cited from the kit's documents |
| SR4 | starting the tank with .ic loads the inductors and falsifies swing and start-up | reading: no bands or start-up bench exists yet | open, not built yet: those benches are to start from the operating point with a differential current source between P and N that falls to zero at t = 0, and fail a bands point whose envelope has not settled; written into the pending reasons of the bands rows |
