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
| `kouri::res_string` | rows of res_xhigh_po units from Magic's generator in a pattern of net letters, end dummies, series straps, taps, a closed p-tap ring | built |
| `kouri::mim_cap` | an array of cap_mim_m3_1 units, top plates strapped to one net and bottom plates to another, a p-tap ring and a shield plane | built |
| `kouri::mos_array` | rows of nfet_01v8 or pfet_01v8 units in a pattern of device letters, dummies at the rails, gate, drain and source straps, a unit's own size where given, tap strips and a ring of the right kind | built |

Units are um on the 5 nm grid, origin at the lower left; every port is
labelled on metal in the top cell; one substrate net. A primitive returns a
dict of its terminals (net -> list of {layer x1 y1 x2 y2}). A bad argument
(a negative, off-grid or too small size, an option given twice or
misspelt, net names that differ only in case, a cell name that is taken)
stops with an error that names the argument and the rule, leaves no new
cell, and leaves the caller's edit cell as it was; so does every call on
success. The usage page is [docs/kouri.md](docs/kouri.md): loading the
package, an example of every proc with its result, options, return values
and device names.

The first block is `kc_bandgap`, the current-mode sub-1 V bandgap reference
of the thesis on sizing this circuit with a geometric program: its
schematic is built and held to the specification's DC rows, phase margin,
noise and start-up at all five corners (docs/bandgap.md); its layout is not drawn yet (see `signoff/pending`). The plan is in the architecture notes that come
with the project; the locked specification is `signoff/*.limits.toml`.

## Sizing from code

`sizing/` sizes kc_bandgap as the thesis did, with the kit of this
project: `fit.tcl` runs ngspice sweeps of nfet_01v8, pfet_01v8, one
pnp_05v5 unit and res_xhigh_po (one thread a run, one run folder each, up
to JOBS at once) at tt 27 C and the corners of the worst-corner program
(sf, ss and ff at 0 C; ff, ss, fs and sf at 100 C), the PNP and the
resistor also at all five corners and 0, 27, 50 and 100 C. It fits
monomials by least squares in log space (gm, gds, gds at the low drain
voltage of a 1.3 V supply, gm/I, VGS, Vth, total gate capacitance,
flicker and thermal noise; VEB and its slope at a fixed current and along
the core's bias law; sheet resistance and resistor noise) and reads the
Pelgrom coefficients from the kit's mismatch models. `gp.tcl` writes
the thesis's constraints 1 to 7, the circuit's equations and every
constraint of the specification at its worst corner (supply current at
ff, low R, 100 C; headroom at 1.3 V at sf and ss, 0 C and its lower bound
at ss and fs, 100 C; line regulation; the first-order TC at 50 C; output
noise; the sigma(VREF) allocation; a phase-margin budget; start-up slew)
as a geometric program (derivations in `sizing/derivations.md`), one
program for each drawn PNP array (3 x 3, 5 x 5, 7 x 7, with its area
measured by `make pnp-areas` into `sizing/pnp_arrays.tsv`) and each OTA
input type; `solve.py` solves it with CVXPY and Clarabel (in
`build/venv`, made from `sizing/requirements.txt`) and answers optimal or
infeasible, never a partial result; `size.tcl` drives them, refits any
device whose solved size or current leaves its fitted range at the
corners where the fit is used (a bounded number of rounds), names the
conflicting constraint groups of an infeasible program, and writes the
3 x 3 sizes to `sizing/solution.tcl` and the report `docs/sizing.md`.

`quantise.tcl` then draws the solution in layout units: every resistor a
count of one res_xhigh_po unit, M1 to M3 counts of one PMOS unit, OTA
devices in fingers. The counts come from a bounded enumeration held to
bands of the TC ratio, VREF and M3's drain, and the program is solved
again with each of the best choices fixed (docs/quantise.md).
`cells/kc_bandgap_spice.tcl` writes both schematics from the sizes file.
`predict.tcl` evaluates the program at the drawn sizes into
`sizing/predictions.tsv`, and `make predictions` holds each figure
against a simulation of the schematic (docs/bandgap.md, section 12).
`make crossing` runs the schematic at VDD = 1.3 V at the corners of the
headroom bounds, with a saturation table (section 13).

    make size          # sweeps, fits, six programs, refits; writes sizing/solution.tcl and docs/sizing.md
    make quantise      # layout counts, the program re-solved; writes cells/kc_bandgap.sizes.tcl and docs/quantise.md
    make netlists      # cells/kc_bandgap_open.spice and cells/kc_bandgap.spice from the sizes file
    make pnp-areas     # draws the three PNP arrays in Magic and writes sizing/pnp_arrays.tsv
    make predictions   # the program's figures at the drawn sizes against the schematic (about 30 s)
    make crossing      # VDD 1.3 V at sf, ss 0 C and ss, fs, ff 100 C: VREF, vdd_min, pm, saturation (about 30 s)
    make startup-hazard  # the start-up transient over 30 mismatch samples, five corners, 0 and 100 C, both ramps (JOBS at once)
    make test-sizing   # the sizing tests alone

## Models

In ngspice the kit's res_xhigh_po body is a resistor given by an
expression, so the card's tc1, tc2 and its thermal noise are never
applied: the body is flat over temperature and noiseless.
`benches/kit.tcl` writes, at each build and from the installed kit's own
card, a corrected body (the kit's expression, mismatch and heads; the
card's tc1, tc2 rewritten about 27 C; noisy=1) under a name of its own,
and redefines the five width subcircuits to call it. Its `kit::head`
writes the models part of every deck of the project: the corrected body
first (ngspice keeps the first definition of a subcircuit), then the
kit's combined library once, with high resistors and capacitors at ss and
low ones at ff as the locked corner table has them. The fits load the
whole expression. The bandgap's benches load a linear form of the same
body, without the expression's voltage and substrate terms, which is five
to ten times cheaper and did not land on false solutions;
`make body-compare` holds the two to each other on kc_bandgap
(docs/bandgap.md, section 5). Every run folder gets `kit::spiceinit`,
which leaves out ngspice's hsa behaviour so that a .dc sweep starts each
point from the one before (docs/bandgap.md, section 4).

    make models        # build/spice/kc_res_xhigh_po.spice
    make body-compare  # linear against whole body: tc and vdd_min at five corners (a few minutes)

## Cells

| cell | layout script | schematic | what |
|---|---|---|---|
| kc_pnp_cc3x3 | cells/kc_pnp_cc3x3.tcl | cells/kc_pnp_cc3x3.spice | 3 x 3 common-centroid PNP array, N = 8: Q1 the centre unit (E1), Q2 the eight around it (E2), guard ring at VSS |
| kc_ptap_ring | cells/kc_ptap_ring.tcl | cells/kc_ptap_ring.spice | p-tap ring at VSS around an NMOS capacitor whose only body tie it is |
| kc_nwell_ring | cells/kc_nwell_ring.tcl | cells/kc_nwell_ring.spice | n-tap ring in n-well at VDD around a PMOS capacitor whose only well tie it is |
| kc_res_pair | cells/kc_res_pair.tcl | cells/kc_res_pair.spice | two res_xhigh_po strings of 2 and 4 units interdigitated about one centre, end dummies, p-tap ring; extracted with wire resistance for the row res_ratio |
| kc_bandgap_res | cells/kc_bandgap_res.tcl | cells/kc_bandgap_res.spice (written by cells/kc_bandgap_spice.tcl) | the bandgap's whole resistor array from the sizes file, the schematic's nets as ports |
| kc_mim | cells/kc_mim.tcl | cells/kc_mim.spice (written by cells/kc_bandgap_spice.tcl) | the bandgap's Cc from the sizes file: 18 MiM units, CZ on the top plates, OTA_OUT on the bottom |
| kc_pmos_mirror | cells/kc_pmos_mirror.tcl | cells/kc_pmos_mirror.spice (written by cells/kc_bandgap_spice.tcl) | the bandgap's M1, M2, M3 in one palindromic row, dummies, n-well ring; extracted with wire resistance for the row mirror_ratio |
| kc_nmos_diffpair | cells/kc_nmos_diffpair.tcl | cells/kc_nmos_diffpair.spice (written by cells/kc_bandgap_spice.tcl) | the OTA's input pair A1, A2 in two rows with one shared centroid, dummies, p-tap ring |
| kc_bandgap_open | not drawn | cells/kc_bandgap_open.spice (written by cells/kc_bandgap_spice.tcl) | the bandgap reference with the OTA output (OTA_OUT) apart from the mirror gate bus (GATE_BUS) |
| kc_bandgap | not drawn | cells/kc_bandgap.spice (written by cells/kc_bandgap_spice.tcl) | the bandgap reference, VDD VSS VREF: kc_bandgap_open with OTA_OUT on GATE_BUS |

Every matched unit is its own instance in the schematic, never `m` or
`mult` (the kit draws mismatch once per instance); `checks/units.tcl`
checks it and the unit tests run it on every schematic; `checks/devices.tcl`
holds the bandgap's schematics to the five allowed kit devices with no
ideal element. `checks/modelcheck.tcl` runs one .op of a cell at a corner
with ngspice's BSIM4 parameter check on and fails on a fatal parameter, a
NaN or a missing result; the unit tests run it on both bandgap schematics
at the five corners. `checks/centroid.py`
(`make check-centroid CELL=... CENTRE=... OUTER=...`, kc_pnp_cc3x3 with E1
and E2 by default) checks on a built GDS that the nets of a matched array
share one centroid, which LVS cannot see; with `--strings` it holds each
resistor string's centroid in unit pitches from the array's centre, and
with `--mos` each MOS device's centroid by its drain net.
`checks/rings.py` (`make check-rings CELL=...`, every built cell in `make
checks`) holds every guard ring closed in tap, li1 and met1 and every
array inside one ring of the right kind.

## Use

    make          # main job: the corrected resistor body, sizing (make size, make quantise), the schematics, every layout from source, then signoff run on each configuration
    make test     # what CI runs: layouts and schematics from source, then signoff run in the background beside the unit tests (closing 'N passed, N failed')

Other targets: `make models`, `make body-compare`, `make size`, `make quantise`, `make netlists`, `make predictions`, `make crossing`, `make startup-hazard`, `make pnp-areas`, `make venv`, `make layout`, `make checks`, `make signoff`,
`make test-unit`, `make test-sizing`, `make pending`, `make clean`. `PDK_ROOT` must name the folder that holds sky130A. CI is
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
| signoff/bandgap.toml | kc_bandgap, kc_bandgap_open (schematics; no layout yet) | vref, idd, tc, vdd: command benches of benches/bandgap.tcl, the corrected resistor body ahead of the kit's models | mis_sized_mirror (one M1 unit twice as wide through the sizes file, must fail spec:tc) |

## Layout of the repository

    kouri/      Tcl package kouri (package require kouri inside Magic)
    cells/      NAME.tcl (layout script), NAME.spice (schematic); kc_bandgap.sizes.tcl (generated by
                sizing/quantise.tcl), kc_bandgap_spice.tcl (writes the bandgap's two schematics)
    benches/    ngspice decks; kit.tcl (corrected res_xhigh_po body, deck head); bandgap.tcl
                (the bandgap's command benches: vref, idd, tc, vdd, loop, noise, psrr); startup.tcl
                (the start-up transient); hazard.tcl (start-up over mismatch); bodies.tcl (linear against
                whole body); res.sp (R(A) / R(B) of kc_res_pair); mim.tcl (kc_mim's capacitance);
                predictions.tcl (predictions against simulation); crossing.tcl (VDD 1.3 V);
                runs.tcl (run folders, benches and .op runs shared by those three)
    checks/     own checks (units.tcl, devices.tcl, modelcheck.tcl, centroid.py)
    sizing/     fit.tcl, gp.tcl, core.tcl, posy.tcl, solve.py, size.tcl, quantise.tcl, predict.tcl, pnp_area.tcl,
                arrays.tcl, derivations.md, requirements.txt, solution.tcl (generated by size.tcl),
                predictions.tsv (generated by predict.tcl), pnp_arrays.tsv (generated by pnp_area.tcl)
    signoff/    NAME.toml, NAME.limits.toml (locked copies), pending
    scripts/    build_cell.tcl (Magic: cell script -> build/mag, build/gds)
    tests/      tcltest suites: tcl/ (tclsh), magic/ (inside Magic), sizing/ (tclsh, with the
                solver's venv); cases/ own inputs;
                fixtures/ files from elsewhere; faults/ deliberate test bugs; misses.txt
    docs/       design notes, the review table, sizing.md (generated by make size), quantise.md
                (generated by make quantise)
    build/      everything built (ignored)
