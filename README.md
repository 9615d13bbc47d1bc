# arlo-bank

A Python library of layout primitives (klayout.db) and an array compiler, proved on a band-switched LC
oscillator core: the integrated half of a low-IF FM receiver's local oscillator, on SKY130 and (later)
SG13G2. The plan is the project's architecture; its open items are `signoff/pending`.

## The two commands

    make          # the main job, KIT=sky130 by default: set-up, views, committed views refreshed, sign-off
    make test     # what CI runs (.ci/run): set-up, unit tests, views and sign-off of each kit, open items

Both set up everything they use on a fresh machine of the project's kind: a Python venv (`.venv`) with the
project's imports (klayout, spicelib, numpy, matplotlib, pytest) from PyPI. `.ci/run` first installs the
Debian packages that the flow calls, if missing, then runs `make test`.

## Tools the project needs

The machine's image provides ngspice, Magic, Netgen, KLayout, the kits under `$PDK_ROOT`, and **`signoff`**,
the project's sign-off command (`signoff help`). `make signoff KIT=sky130` runs
`signoff run signoff/lc_core_sky130.toml`. Only a run whose last line is **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Other targets

    make views KIT=sky130          build/sky130/: gds/*.gds (never committed), spice/*.spice, lef/*.lef,
                                   sizing.spice (the .params that benches read)
    make install-views KIT=sky130  copy the built SPICE and LEF views to cells/sky130/ and lef/sky130/
                                   (committed; signoff's [[rebuilt]] holds them to the built ones)
    make unit                      the unit tests alone
    make budgets                   seconds per sign-off check (from report.json) and disk under build/

## Layout of the repository

    arlo_bank/kits/        one module a kit: layers, the rules the primitives use, devices, models
    arlo_bank/layout/      small helpers on klayout.db: boxes on the grid, cut arrays, via stacks, labels
    arlo_bank/primitives/  mos, mim, resistor, band_unit
    arlo_bank/netlist.py   Circuit (ports, devices, instances) to SPICE subcircuits
    arlo_bank/compiler/    the view writers (GDS, SPICE, LEF); the array compiler comes here
    arlo_bank/measure/     figures from simulation data (switch_q)
    designs/lc_core/       the sizes of each kit's design
    benches/               ngspice decks that signoff runs
    cells/, lef/           committed small views, generated
    signoff/               the configuration, the locked specification and the pending list
    tests/                 unit tests; tests/faults/ holds the planted faults (patches)
    docs/                  the review table and the design notes
