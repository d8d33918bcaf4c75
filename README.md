# kouri-cells

A Tcl library of Magic layout primitives for matched analog structures on
SKY130 (the sky130A kit under `$PDK_ROOT`), and the blocks built from them.
Designers of low-noise receiver front ends redraw the same mirrors and PNP
arrays for every block; here each structure is drawn by one call:

| proc | draws | state |
|---|---|---|
| `kouri::pnp_array` | rows x cols PNP units (pnp_05v5_W3p40L3p40 from Magic's device generator), the centre block on one emitter net and the rest on a second, bases and collectors at the tie net, a closed p-tap guard ring outside the units | built |
| `kouri::ptap_ring` | closed p-tap ring (tap, p+ implant, li1, met1) around any inner box, joined to a named net | built |
| `kouri::nwell_ring` | closed n-tap ring in n-well around any inner box, joined to a named net; the well may fill the box | built |
| `kouri::device`, `rect`, `via_stack`, `strap`, `label_port` | placing generator devices, via stacks, straps and port labels on metal | built |
| `kouri::res_string`, `kouri::mos_array`, `kouri::mim_cap` | resistor strings, mirror and differential-pair arrays, MiM capacitors | not built yet |

Units are um on the 5 nm grid, origin at the lower left; every port is
labelled on metal in the top cell; one substrate net. A primitive returns a
dict of its terminals (net -> list of {layer x1 y1 x2 y2}). A bad argument
(negative or off-grid width, a centre that does not fit, an unknown net)
stops with an error and leaves no half-drawn cell.

The first block is `kc_bandgap`, the current-mode sub-1 V bandgap reference
of the thesis on sizing this circuit with a geometric program (not built
yet; see `signoff/pending`). The plan is in the architecture notes that come
with the project; the locked specification is `signoff/*.limits.toml`.

## Cells

| cell | layout script | schematic | what |
|---|---|---|---|
| kc_pnp_cc3x3 | cells/kc_pnp_cc3x3.tcl | cells/kc_pnp_cc3x3.spice | 3 x 3 common-centroid PNP array, N = 8: Q1 the centre unit (E1), Q2 the eight around it (E2), guard ring at VSS |
| kc_ptap_ring | cells/kc_ptap_ring.tcl | cells/kc_ptap_ring.spice | p-tap ring at VSS around an NMOS capacitor whose only body tie it is |
| kc_nwell_ring | cells/kc_nwell_ring.tcl | cells/kc_nwell_ring.spice | n-tap ring in n-well at VDD around a PMOS capacitor whose only well tie it is |

Every matched unit is its own instance in the schematic, never `m` or
`mult` (the kit draws mismatch once per instance); `checks/units.tcl`
checks it and the unit tests run it on every schematic. `checks/centroid.py`
(`make check-centroid`) checks on the built GDS that the nets of a matched
array share one centroid, which LVS cannot see.

## Use

    make          # main job: every layout from source, then signoff run on each configuration
    make test     # what CI runs: layouts, unit tests (closing 'N passed, N failed'), signoff run

Other targets: `make layout`, `make checks`, `make signoff`, `make test-unit`, `make pending`,
`make clean`. `PDK_ROOT` must name the folder that holds sky130A. CI is
`.ci/run`: it installs the Debian packages it uses, then runs `make test`.

## Sign-off

The project needs the installed command `signoff` (kind `analog`, kit
`sky130`); it is the project's sign-off and the project never re-implements
or wraps what it checks. Only a last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`
with its reason; that file also lists, under the project's own key `todo:`,
every row, cell, bench, view and fault of the specification not built yet.

| configuration | cells | benches | faults |
|---|---|---|---|
| signoff/primitives.toml | kc_ptap_ring, kc_nwell_ring, kc_pnp_cc3x3 | pnp (pnp.dveb_mv) | pnp_out_of_centroid (2:7, must fail lvs), pnp_swapped_centroid (1:8 with Q1 in a corner, must fail the centroid check) |

## Layout of the repository

    kouri/      Tcl package kouri (package require kouri inside Magic)
    cells/      NAME.tcl (layout script), NAME.spice (hand-written schematic)
    benches/    ngspice decks
    checks/     own checks (units.tcl, centroid.py)
    signoff/    NAME.toml, NAME.limits.toml (locked copies), pending
    scripts/    build_cell.tcl (Magic: cell script -> build/mag, build/gds)
    tests/      tcltest suites: tcl/ (tclsh), magic/ (inside Magic); cases/ own inputs;
                fixtures/ files from elsewhere; faults/ deliberate test bugs; misses.txt
    docs/       design notes and the review table
    build/      everything built (ignored)
