# arlo-bank

A Python library of layout primitives (klayout.db) and an array compiler, proved on a band-switched LC
oscillator core: the integrated half of a low-IF FM receiver's local oscillator, on SKY130 and SG13G2. The
plan is the project's architecture; its open items are `signoff/pending`.

## The two commands

    make          # the main job, KIT=sky130 by default: set-up, the band plan, committed views refreshed, sign-off
    make test     # what CI runs (.ci/run): set-up, unit tests, views, sign-off and layout checks of each kit, open items

Both set up everything they use on a fresh machine of the project's kind: a Python venv (`.venv`) with the
project's imports (klayout, spicelib, numpy, matplotlib, pytest, docutils) from PyPI, and for SG13G2 a second
venv (`.kpex-venv`) with klayout-pex 0.11.1, filled by uv (with the system's certificates). klayout-pex needs Python 3.12, which the project's
3.11 is not, so its venv is made with the machine's `/root/.pyenv/versions/3.12.1/bin/python` (`make
KPEX_PYTHON=...` names another). `.ci/run` first installs the Debian packages that the flow calls, if missing,
then runs `make test`.

## Tools the project needs

The machine's image provides ngspice, Magic, Netgen, KLayout, the kits under `$PDK_ROOT`, and **`signoff`**,
the project's sign-off command (`signoff help`). `make signoff KIT=sky130` runs
`signoff run signoff/lc_core_sky130.toml`, and `KIT=sg13g2` runs `signoff/lc_core_sg13g2.toml`. Only a run whose last line is **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Other targets

    make views KIT=sky130          build/sky130/: gds/*.gds (never committed), spice/*.spice, lef/*.lef of every
                                   cell (band_unit, varactor, cross_pair and band_array, the bank of ten units),
                                   sizing.spice (the .params that benches read), and extracted/*.spice
                                   (Magic's netlist through `signoff extract`: the varactor's with parallel
                                   devices merged, band_array's reduced by arlo_bank.reduction)
    make views KIT=sg13g2          the same under build/sg13g2/, where extracted/*.spice is klayout-pex's netlist
                                   of every cell but band_array, with resistance, fingers merged (arlo_bank.pex)
    make install-views KIT=sky130  copy the built SPICE and LEF views to cells/sky130/ and lef/sky130/
                                   (committed; signoff's [[rebuilt]] holds them to the built ones)
    make tables KIT=sky130         characterisation tables for sizing, from the extracted cells at every
                                   corner: varactor_cv, varactor_q, switch and mim copied to designs/tables/sky130/
                                   (committed, held by [[rebuilt]]), and band_array, band_unit, pair_sweep and bias under
                                   build/sky130/figures/ (Magic's rc extraction moves their last digits from
                                   one environment to another, so they are not committed); the first line
                                   names the last commit to change the table's inputs (the list is
                                   TABLE_INPUTS in arlo_bank/sim/tables.py), so a change to those is
                                   committed first and the table after it, built from a clean tree
    make sizing KIT=sky130         the plan (doc/sizing.md): the band plan, the switch, the pair, the tail
                                   per band and the bias bounds; views, tables and plan again until the
                                   plan is the one its cells were built at, then the plan written to
                                   designs/lc_core/sky130.plan.toml and its committed tables to
                                   designs/tables/sky130/ (both held by [[rebuilt]]); it fails after [plan]
                                   rounds without a fixed point
    make varactor-check KIT=sky130 the plan's varactor C at the per-side amplitude against cv_tran on the
                                   extracted varactor at tt, within 2 %
    make drive-check KIT=sky130    the plan's critical gm against the pair's operating point within 5 %, and
                                   band 10's swing on pair_tank against (4/pi) I Rp within 10 %
    make check-ring KIT=sky130     every cell that holds the cross-coupled pair (build/<kit>/gds/, on both kits): a
                                   closed, contacted p+ tap ring with a closed metal-1 strap encloses its diffusion;
                                   prints "guard ring does not enclose" and exits non-zero where it does not
    make check-implants KIT=sky130 every cell that holds a poly resistor: psdm encloses each resistor's poly,
                                   body and heads, by rpm.4's 0.11 um; prints "implant does not enclose" and
                                   exits non-zero where it does not (the kit's decks and Magic don't check it)
    make check-taps KIT=sky130     every cell that holds a varactor array: each tap region beside or between
                                   its gates holds a licon wholly inside it (licon.16); prints "tap is not
                                   contacted" and exits non-zero where one does not (Magic's licon.16 flags
                                   every channel, so it stands on pending as a tool row)
    make klayout-lvs KIT=sg13g2    the kit's KLayout LVS deck on every cell, its GDS against its SPICE view;
                                   a line a cell, non-zero on any mismatch and when it can't run
    make kpex-rows KIT=sg13g2      the binding rows of the cells that signoff signs off on Magic's netlist
                                   (band_unit), at every corner on klayout-pex's netlists, which signoff
                                   refuses for them (the 'tool:' row brief:sg13g2:kpex_band_unit); the
                                   varactor is signed off on klayout-pex's netlist itself
    make unit                      the unit tests alone
    make budgets                   seconds per sign-off check (from report.json), ms per transient step of
                                   the simulated netlists, and disk under build/

    make bench-array               printed, not timed: seconds to order, tile and write a 16 x 16 array with the
                                   weighted groups 1, 1, 2 ... 128 and the ten-unit band array, and ms a transient
                                   step of band_array, Magic's rc extraction against its schematic
    make floorplan KIT=sky130      doc/band_array_floorplan.png: the built band_array with each unit's place in
                                   switching order; it refuses a GDS that a fresh build does not match

A bench can also be run on its own at any corner, on the schematic or the extracted netlist, with the deck
composed as signoff composes it:

    .venv/bin/python -m arlo_bank.sim run --kit sky130 --corner tt,ss_hot --bench benches/cv.sp --cell varactor --extracted

It prints each run's folder and the values that the deck printed; `--at NAME=VALUE` sets a .param last,
`--vary KEY=VALUE` changes the corner's process, vdd, temp, res or cap (a crossing, in a folder of its own),
and `--netlist CELL=PATH` takes that extracted netlist, such as klayout-pex's build/sg13g2/extracted/ on SG13G2.

## Layout of the repository

    arlo_bank/kits/        one module a kit: layers, the rules the primitives use, devices, models
    arlo_bank/layout/      small helpers on klayout.db: boxes on the grid, cut arrays, via stacks, labels
    arlo_bank/primitives/  mos, mim, resistor, tap and guard_ring, band_unit, varactor, cross_pair
    arlo_bank/checks/      layout checks on the built GDS (check-ring, check-implants, check-taps), the kit's
                           KLayout LVS deck (klayout_lvs) and the rows on klayout-pex's netlists (kpex_rows)
    arlo_bank/registry.py  the cells each kit builds, which are merged after extraction, and which parts
                           (pair, poly resistor, cap_var_lvt varactor array) the layout checks look for
    arlo_bank/netlist.py   Circuit (ports, devices, instances) to SPICE subcircuits
    arlo_bank/extraction.py  identical parallel devices of an extracted netlist merged into one with m (and mult,
                           where the kit's model scales its mismatch by mult)
    arlo_bank/reduction.py   an extracted netlist reduced to what a cell's figures need (AC-ground nets joined,
                           dummies dropped, fingers with shared nodes merged)
    arlo_bank/pex.py       klayout-pex's netlist of a cell as its extracted view
    arlo_bank/compiler/    the array compiler (common-centroid order, tiling with a ring of dummies, routed
                           buses and lines; band_array, the band bank) and the view writers (GDS, SPICE, LEF)
    arlo_bank/views/       pictures drawn from the built views (the band array's floorplan)
    arlo_bank/measure/     figures from simulation data (switch_q, cv, array_q, pair_sweep, bias_z)
    arlo_bank/sim/         ngspice runs through spicelib at the locked corners, and CSV tables
    arlo_bank/flow.py      a kit's views: drawing, extraction (Magic under setarch -R) and installation
    arlo_bank/sizing/      the design files, the characterisation tables, the band plan, the paper's
                           figures recomputed, and the plan's second calculations
    designs/lc_core/       each kit's design: <kit>.toml, its choices (grid, finger lengths, targets,
                           margins), and <kit>.plan.toml, written by make sizing; a key lives in one of them
    designs/tables/        characterisation tables (generated by make tables and make sizing)
    benches/               ngspice decks that signoff and the runner run
    cells/, lef/           committed small views, generated
    signoff/               the configuration, the locked specification and the pending list
    tests/                 unit tests; tests/faults/ holds the planted faults (patches)
    doc/                   the design notes and the review table (doc/design_review.rst)
