# Review table

Each finding of the design review of the plan (ids O, L, B), of the
review of the sizing stage (ids S) and each case of the second review of
the plan (ids R2-1 to R2-3), with the test or run that shows it in this
project. "Not built yet" means the part is not in the
repository; its row is in `signoff/pending` under `todo:`.

## Design review of the plan

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| O1 | a short in R3 or a resized M3 unit only scales VREF, so box TC cannot catch it | faults mis_sized_mirror, shorted_divider_tc, shorted_divider_vref, each with its hand figure | not built yet (needs kc_bandgap) |
| O2 | the kit PNP's own collector ring hides a deleted segment of the array's ring | the ring check, fault ring_segment_deleted, a C-shaped ring case that must fail | not built yet |
| O3 / B1 | supply current fitted at tt fails at ff, low R | idd row at all corners; worst-corner current in the sizing report | not built yet: sizing/gp.tcl holds the current at tt (i_max 17 uA); the ff fits exist in the fit table; `todo:sizing:worst_current` |
| O4 | with area only as the objective, a tight offset never comes back infeasible | `tests/sizing/size.test`: size-1.2 (vrefos_max 0.2 mV with a_max 1000 um^2 comes back infeasible, exit 3, nothing written), size-1.3 (the same offset with a large area is optimal), size-1.1 (loose limits optimal); area <= a_max is a constraint of sizing/gp.tcl | built; passes in `make test-sizing` (on the made-up fit table of tests/cases/gp) |
| O5 | a model-against-itself case passes a wrong error measure | vamodel cases: 0.4 mV passes, 0.6 mV fails, unequal errors in both orders | not built yet |
| L1 | sizing at tt, 27 C cannot see VDDmin at sf/ss, 0 C | crossing run (sf, 0 C, 1.3 V) in the sizing report; vdd_min row | not built yet: headroom constraints written at tt (cm_in, hr_stage2); sf and ss, 0 C fits exist; `todo:sizing:worst_headroom`, `todo:sizing:crossing_run` |
| L2 | the kit's res_xhigh_po is flat over temperature and noiseless in ngspice | `benches/kit.tcl` writes a corrected body from the installed kit's own card (tc1, tc2 rewritten about 27 C, noisy=1) and `kit::head` loads it ahead of the kit in every deck of the fits. `tests/sizing/kit.test`: kit-5.2 to kit-5.4 (R(0 C), R(100 C) within 0.5 % of the card's polynomial at two widths and at ss), kit-5.5 (R(27 C) within 0.1 % of the kit's body), kit-6.2 (noise within 5 % of sqrt(4kTR)), kit-5.6 and kit-6.3 (the kit's own body: flat within 0.1 %, noise below a tenth), kit-2.1 to kit-2.7 (a missing card, no tc1, a garbled card, missing files: each error names the file and the line); `tests/sizing/fit.test` fit-6.7 (the fitted sres is 4kT within 1 %) | built; passes in `make test-sizing`. The bandgap's benches (command benches with this head ahead of $SIGNOFF_HEADER) are not written yet |
| L3 | a reference stuck at zero current passes most rows | sanity window and current floor in every bench; cases with the start-up stage removed must void | not built yet |
| L5 | a plain deck cannot pick the corner's model parameters | vamodel command bench: unknown corner fails; model_err at all corners | not built yet |
| B2 | noise is not in the sizing, and the area objective shrinks the noisy devices | noise models: `tests/sizing/fit_models.test` fit_models-2.1, 2.2 (the fitted 1 kHz noise within 5 % of a separate .noise run, nfet and pfet), fit_models-3.1, 3.2 (the thermal term's gamma within 0.5 .. 1.5: the nfet reads 1.61 and is a listed miss in tests/misses.txt); sfl and sth are fitted at tt 27 C, ss 100 C, sf 0 C and sf 100 C, the resistor's noise (sres) from the corrected body at every corner; the report prints them at the solution | noise models built; no noise constraint in sizing/gp.tcl yet (`todo:sizing:noise`) |
| B3 | `m` on kit devices inflates Monte Carlo sigma | `tests/tcl/units.test` (units-1.1: no m= or mult= in any cells/*.spice; units-1.3, 1.4: m= and mult= on a continuation line are caught; units-2.x: garbled files fail) | built; passes in `make test-unit` |
| B4 | the 8 mV sigma(VREF) row is neither allocated nor margined | predicted vs 300-sample sigma in the sizing report | not built yet: only the OTA's offset term is bounded; `todo:sizing:sigma_allocation` |
| B5 | the thesis's mirror rule takes the area and loads the gate bus | pm and startup rows; gate-bus C in the sizing report | not built yet: the mirror area uses the fitted gm/I (gp-1.4 shows the thesis's numbers give 40,000 um^2, not 3,600); `todo:sizing:mirror_and_gate_bus` |

## Review of the sizing stage

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| S1 | the TC constraint used the PNP's slope at a fixed current; in the core the current goes as T/R(T), which makes it shallower by k/q + Vt abs(tc1) | sizing/fit.tcl fits dveb_dt_ptat, each unit fed I_Q (T/T0) R(T0)/R(T) through a corrected resistor unit, at the five corners and 0, 27, 50, 100 C; sizing/gp.tcl's tc and leg constraints use it. `tests/sizing/fit_models.test` fit_models-4.1 (the difference at 1 uA within 20 % of 150 uV/K), 4.2 (the law's slope is the smaller); `tests/sizing/fit.test` fit-6.8 (the same on the fixtures); `tests/sizing/gp.test` gp-3.2 (h from the law's slope, 2.3731, not the fixed-current 2.2587) | built for the program at tt 27 C; the condition at 50 C and each corner comes with the worst-corner program (`todo:sizing:worst_current`, `todo:sizing:worst_headroom`) |
| S2 | the sigma(VREF) allocation gave the divider-ratio term no gain | predicted sigma against the 30 samples of the vref bench; a unit case of the term by hand | not built yet (`todo:sizing:sigma_allocation`) |
| S3 | gds fitted at VDS = VGS is 5 to 10 times low at the drain voltages a 1.3 V supply leaves | sizing/fit.tcl fits gds_lo at VDS = 2/(gm/I) + 4 kT/q at sf and ss 0 C, ff, ss and fs 100 C (and every fit corner); `tests/sizing/fit_models.test` fit_models-5.1 (vds_lo within 1 % of its formula from the same sweep, gds_lo above gds), 5.2 and 5.3 (the fitted gds_lo within 10 % of a second run's dI/dV at that drain voltage, nfet and pfet); the report compares gds and gds_lo of M1 and A6 at those corners | fits built; no line-regulation constraint yet (`todo:sizing:worst_headroom`) |
| S4 | quantise and re-solve is infeasible for every choice while ptat, tc, vref and drain_match stay equalities | unit cases: a count choice inside each band is feasible, one just outside is not | not built yet (`todo:sizing:quantise`) |
| S5 | the phase-margin constraint had no corner and a fixed gate-bus capacitance (B5 too) | sizing/fit.tcl fits cgg, the simulator's intrinsic cgg plus the overlaps, at every fit corner; `tests/sizing/fit_models.test` fit_models-1.1, 1.2 (W = L = 10 um within 25 % of (2/3) Cox W L + overlaps, nfet and pfet), 1.3 (a doubled or halved value misses); the report prints the gate bus at tt 27 C, ff and ss at 0 and 100 C | fits built; not in the phase-margin or start-up constraints yet (`todo:sizing:mirror_and_gate_bus`) |

Corner reads: a fit row that the worst-corner program needs and the table
lacks stops `sizing/size.tcl` with its name (`tests/sizing/size.test`
size-4.7), a garbled one with its line and row (size-4.8); the worst
corner is picked by `fit::worst`, tested with unequal values in both
orders (`tests/sizing/fit.test` fit-3.10 to 3.13).

## Review of the work orders for the schematic stage

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| W1 | a pending row under a stretch row fails the run | stretch rows psrr, startup_fast and area stand only as `todo:` rows in signoff/pending | holds today (no bandgap configuration yet) |
| W2 | the NMOS pair's tail is checked only where it has most room | sf 100 C and fs 100 C fits exist (sizing/fit.tcl's corners); lower common-mode bound at ss and fs 100 C and the crossing run's saturation table | fits built; constraint and run not built yet (`todo:sizing:worst_headroom`, `todo:sizing:crossing_run`) |
| W3 | "start-up removed must void" does not make a dead reference for .op | dead-state cases tie GATE_BUS of kc_bandgap_open to VDD | not built yet (`todo:benches:bandgap`) |
| W4 | the start-up hazard list was too mild | forced offset of 4.5 times the input-referred budget, both signs, every corner, 0 and 100 C | not built yet (`todo:runs:startup_mismatch`) |
| W5 | mis_sized_mirror changed nothing that signoff simulates | the fault's build reruns the netlist writer | not built yet (`todo:faults:mis_sized_mirror`) |

## Second review of the plan

The cases came from reading the plan; each was checked here as far as the
built parts allow.

| id | case, in our words | what was run | state |
|---|---|---|---|
| R2-1 | A start-up stage that releases on leg current can let go while only the dividers conduct (PNPs off, both taps equal), so the OTA's offset alone steers the loop and an adverse sign holds VREF near 150 mV. The corner rows run without mismatch and the mismatch row is an .op, so every row can pass with such parts. | Nothing: kc_bandgap is not built. The rule is in `docs/bandgap.md` (release only once the PNPs conduct; start-up transient over mismatch samples and forced offset of both signs at 0 and 100 C). | not built yet; `todo:runs:startup_mismatch` |
| R2-2 | LVS merges parallel units and the kit's mismatch ignores position, so an array whose centre unit is swapped with a corner unit keeps its 1:8 count and passes every check while losing its gradient cancellation; the planned fault (2:7) is caught by count alone and says nothing of placement. | Run "second-review case 2 probe" (2026-12-25, signoff 1.6c, `signoff run signoff/primitives.toml --only lvs,drc,spec` on a copy whose `kouri::pnp_net` puts E1 on unit (0, 0) and E2 on the centre): lvs passed (9 devices, 3 ports), drc passed, pnp_dveb read 54.387 mV at sf, the same as the clean design; the case held. Fix: the own centroid check `checks/centroid.py` (`make check-centroid`, run by `make test`) traces each unit's emitter to its port label in the GDS and requires coincident centroids; tests in `tests/tcl/centroid.test`. The swap is now the fault pnp_swapped_centroid of `signoff/primitives.toml`, which the check catches ('centroid FAIL'), beside pnp_out_of_centroid (2:7), which lvs catches. | fixed for PNP arrays; resistor strings and MOS arrays (interdigitation patterns) get their rule when `kouri::res_string` and `kouri::mos_array` are built |
| R2-3 | VREF is a divider tap fed by M3, so its output resistance is some 35 to 150 kOhm; a model of VREF(T, VDD) alone shows an ideal source, and the unloaded model_err grid cannot see a 1 uA load dropping VREF by tens of mV. | Nothing: the model and kc_bandgap are not built. The rule is in `docs/bandgap.md` (fitted output resistance per corner and temperature; model vs extracted netlist under a small DC load; resistance and permitted load in the datasheet). | not built yet; `todo:views:verilog_a`, `todo:views:datasheet` |
