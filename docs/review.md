# Review table

Each finding of the design review of the plan (ids O, L, B), of the
review of the sizing stage (ids S), of the reviews of the work orders
(ids W, X), each case of the second review of the plan (ids R2-1 to
R2-3) and the project's own findings (ids P), with the test or run that
shows it in this project. "Not built yet" means the part is not in the
repository; its row is in `signoff/pending` under `todo:`.

## Design review of the plan

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| O1 | a short in R3 or a resized M3 unit only scales VREF, so box TC cannot catch it | fault mis_sized_mirror of signoff/bandgap.toml (one of M1's four units twice as wide, through the sizes file; its build reruns the netlist writer), fails = spec:tc; hand figure in docs/bandgap.md, section 7: about 56 ppm/C at first order; the fault copy of sign-off run "signoff bandgap 2026-12-26 05:33 UTC" read 91.6 ppm/C at tt (88.8 to 95.3 at the five corners). A 25 % wider unit read only 28.5 ppm/C on an earlier netlist (the added PTAT term is nearly flat over temperature), which is why the fault doubles the unit. shorted_divider_tc and shorted_divider_vref are layout shorts | mis_sized_mirror built, caught by signoff's faults check in CI; the two layout faults not built yet (need kc_bandgap drawn) |
| O2 | the kit PNP's own collector ring hides a deleted segment of the array's ring | checks/rings.py on the streamed GDS (`make check-rings CELL=...`, every built cell in `make checks`): rings are found only outside the kit's device cells, so the PNP's own collector ring never counts; every tap figure with a hole must be closed in tap, li1 and met1, one net with one port label; every array inside one ring of the right kind; `tests/tcl/rings.test` (a C-shaped ring, a ring in two pieces, an array with no ring, a ring of the wrong kind, a ring closed in tap but not in metal, a missing file, a GDS without the cell); fault ring_segment_deleted (the PNP ring's top side erased) prints rings FAIL in CI | built; a flat-drawn device (no kit cell) is not seen by the check, a weakness not yet written as a case |
| O3 / B1 | supply current fitted at tt fails at ff, low R | sizing/gp.tcl holds the supply current at ff, low R, 100 C (supply_ff_100, <= 20 uA), every branch scaled by the leg current there from the corrected resistor body; `tests/sizing/gp_corners.test` gp_corners-1.2 (18.414 uA by hand with rho 0.85), 10.9 (0.1 % below the least current is infeasible), `tests/sizing/size.test` size-2.1; docs/sizing.md prints the supply at every corner (run "size" named there) | sizing built; supply current predicted 13.44 uA against 14.29 uA simulated at tt, 27 C (met, 10 %), run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12); the idd row is met on the schematic (19.75 uA at ff, 100 C); its extracted item waits for the layout (`bandgap:spec:idd`) |
| O4 | with area only as the objective, a tight offset never comes back infeasible | `tests/sizing/size.test`: size-1.2 (vrefos_max 0.2 mV with a_max 1000 um^2 comes back infeasible, exit 3, no sizes written, and the report names the groups mismatch and area as the conflict), size-1.3 (the same offset with a large area is optimal), size-1.5 and 1.6 (a tight noise limit with a tight supply limit is infeasible and names noise and supply; each alone is feasible); area <= a_max is a constraint of sizing/gp.tcl | built; passes in `make test-sizing` (on the made-up fit table of tests/cases/gp) |
| O5 | a model-against-itself case passes a wrong error measure | vamodel cases: 0.4 mV passes, 0.6 mV fails, unequal errors in both orders | not built yet |
| L1 | sizing at tt, 27 C cannot see VDDmin at sf/ss, 0 C | sizing/gp.tcl holds every headroom constraint at VDD = 1.3 V with the sf and ss, 0 C fits (one constraint a corner, so the worse binds) and the lower bound at ss and fs, 100 C, each saturation margin 2/(gm/I) + 4 kT/q; `tests/sizing/gp_corners.test` gp_corners-2.1 to 2.4 (each side by hand, both OTA types), 10.8 (vdd_min 0.1 % below the least is infeasible), 11.1 and 11.2 (the worse of sf and ss in both orders binds); docs/sizing.md prints each side and margin | sizing built; crossing run "crossing 2026-12-26 05:33 UTC" (`make crossing`, docs/bandgap.md section 13): at sf and ss, 0 C and ss, fs and ff, 100 C with VDD 1.3 V, VREF within 0.52 mV of its 1.8 V value, every unit of the OTA and M1..M3 in saturation (least margin 134.4 mV, A7 at sf, 0 C), pm 85.0 to 93.3 deg at 1.3 V; tests/tcl/crossing.test |
| L2 | the kit's res_xhigh_po is flat over temperature and noiseless in ngspice | `benches/kit.tcl` writes a corrected body from the installed kit's own card (tc1, tc2 rewritten about 27 C, noisy=1) and `kit::head` loads it ahead of the kit in every deck of the fits. `tests/sizing/kit.test`: kit-5.2 to kit-5.4 (R(0 C), R(100 C) within 0.5 % of the card's polynomial at two widths and at ss), kit-5.5 (R(27 C) within 0.1 % of the kit's body), kit-6.2 (noise within 5 % of sqrt(4kTR)), kit-5.6 and kit-6.3 (the kit's own body: flat within 0.1 %, noise below a tenth), kit-2.1 to kit-2.7 (a missing card, no tc1, a garbled card, missing files: each error names the file and the line); `tests/sizing/fit.test` fit-6.7 (the fitted sres is 4kT within 1 %) | built; passes in `make test-sizing`. The bandgap's benches load the linear form of the body (`kit::xhigh_po -voltage 0`: tc1, tc2, noise and mismatch kept, the expression's voltage terms left out); `tests/tcl/bodies.test` holds it to the whole expression by .op at tt, 0, 27 and 100 C (VREF within 0.2 mV), and `make body-compare` at the five corners (docs/bandgap.md, section 5) |
| L3 | a reference stuck at zero current passes most rows | benches/bandgap.tcl: every figure rests on VREF inside 0.4 to 0.8 V and the PTAT voltage across R1 at or above 20 mV (at every temperature of tc, at 1.8 V and the sweep's last point of vdd); `tests/tcl/bandgap_bench.test` bandgap_bench-5.1 to 5.6 (just inside and just past each guard limit), 3.7, 3.8, 7.5 to 7.7 (GATE_BUS of kc_bandgap_open tied to VDD voids vref, idd and tc on both guards), 7.10 (the copy without start-up voids the upward sweep); `tests/tcl/startup_bench.test` (the copy without start-up voids the startup bench at tt, 27 C, ss, 0 C and ff, 100 C: the transient from 0 V ends dead); noise, psrr and loop hold the guards at their .op too | built; passes in `make test-unit` |
| L5 | a plain deck cannot pick the corner's model parameters | vamodel command bench: unknown corner fails; model_err at all corners | not built yet |
| B2 | noise is not in the sizing, and the area objective shrinks the noisy devices | sizing/gp.tcl holds the output noise at 1 kHz <= 1.5 uV/rtHz at ss, 100 C and at sf, 0 and 100 C, every source (OTA input pair and load, M1, M2, M3, Q1, Q2, each resistor) times its gain from sizing/core.tcl; `tests/sizing/core.test` (each gain against a linear ngspice deck within 1e-6), `tests/sizing/gp_corners.test` gp_corners-5.1, 5.2 (each term by hand from core::gains), 10.2, 10.10 (just past the limit), 11.3, 11.4 (worse corner in both orders); noise models: `tests/sizing/fit_models.test` fit_models-2.1, 2.2, 3.1 (listed miss), 3.2 | sizing built; the noise bench (benches/bandgap.tcl noise, tests/tcl/noise_bench.test: one res_xhigh_po unit reads sqrt(4kTR) within 5 %) holds the noise row at every corner and 0, 27, 100 C; the sizing's noise predicted against it at tt, 27 C and ss, 100 C within 30 % (docs/bandgap.md sections 12 and 14); the PNPs' flicker noise, two thirds of the output power at sf, 0 C, is missing from the sizing (row P4) |
| B3 | `m` on kit devices inflates Monte Carlo sigma | `tests/tcl/units.test` (units-1.1: no m= or mult= in any cells/*.spice; units-1.3, 1.4: on a continuation line; units-2.x: garbled files fail); `tests/tcl/bandgap_netlist.test` holds both bandgap schematics to checks/units.tcl and checks/devices.tcl (no V, I, E, F, G, H, B or bare element, only the five allowed kit devices), `tests/tcl/devices.test` (a case of each offence fails) | built; passes in `make test-unit` |
| B4 | the 8 mV sigma(VREF) row is neither allocated nor margined | sizing/gp.tcl holds the root-sum-square of every mismatch term (OTA offset, M1, M2, M3, each divider resistor, R1, R3b, Q1 and Q2) <= 6.5 mV at tt, 27 C (sigma_vref); `tests/sizing/gp_corners.test` gp_corners-6.1 (each term by hand from core::gains and its sigma), 10.4 (binds just past its limit); docs/sizing.md prints sigma(VREF) by term | sizing built; sigma(VREF) predicted 6.50 mV against 7.14 mV over the 30 samples (ratio 1.098, within 30 %), run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12); the 300-sample run is not made (`todo:runs:mc300`) |
| B5 | the thesis's mirror rule takes the area and loads the gate bus | the fixed mirror sigma is gone: the mirror's terms are in the sigma(VREF) sum; the gate bus (cgg fits of M1..M3) enters the phase-margin budget and the start-up slew (v_slew C_gb / (0.5 I_2) <= 100 us at tt, ff and ss, 0 and 100 C); `tests/sizing/gp_corners.test` gp_corners-7.1, 8.1 (by hand), 10.5 (binds just past its limit); gp-1.4 (the thesis's numbers give 40,000 um^2, not 3,600) | sizing built; C_gb predicted within 1 % of the simulator's operating point at tt, 27 C and ff and ss, 0 and 100 C (docs/bandgap.md section 12); the pm and startup rows are met on the schematic; the start-up slew: the gate bus never falls the sizing's 1.2 V (it peaks at 1.49 to 1.80 V and settles at 0.67 to 0.91 V), so the prediction of a 1.2 V slew does not describe the drawn start-up (docs/bandgap.md section 15), a listed miss |

## Review of the sizing stage

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| S1 | the TC constraint used the PNP's slope at a fixed current; in the core the current goes as T/R(T), which makes it shallower by k/q + Vt abs(tc1) | sizing/fit.tcl fits dveb_dt_ptat along the law at the five corners and 0, 27, 50, 100 C; sizing/gp.tcl writes the first-order condition at 50 C with that slope at the current there, and the leg current with the same slope; `tests/sizing/fit_models.test` fit_models-4.1, 4.2; `tests/sizing/fit.test` fit-6.8; `tests/sizing/gp.test` gp-3.2 (I_L at 1 uA 2.3781 uA by hand, the fixed-current slope would give 2.2587); `tests/sizing/gp_corners.test` gp_corners-4.1, 4.2 (tc reads the rows at t_tc) | sizing built; VREF at 0 and 100 C less VREF at 27 C predicted -0.37 and -0.36 mV against +0.23 and -0.99 mV on the tc bench: a listed miss in shape, cause not traced, run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12); the tc row is met (26.14 ppm/C at fs) |
| S2 | the sigma(VREF) allocation gave the divider-ratio term no gain | each divider resistor enters sigma_vref as a voltage (alpha or beta VEB1) times its gain from sizing/core.tcl; the plan's form times gain_os overstates it by 1/beta, which docs/sizing.md (section 4) derives; `tests/sizing/gp_corners.test` gp_corners-6.1 (the terms by hand), `tests/sizing/core.test` (the gains against a linear deck) | sizing built; sigma(VREF) predicted against the 30 samples: 6.50 against 7.14 mV (met, 30 %), run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12) |
| S3 | gds fitted at VDS = VGS is 5 to 10 times low at the drain voltages a 1.3 V supply leaves | sizing/gp.tcl holds VREF(1.8 V) - VREF(1.3 V) = gain_os x 0.5 V / A_V <= 1 mV at sf and ss, 0 C and ff, 100 C with the gds_lo fits; fits: `tests/sizing/fit_models.test` fit_models-5.1 to 5.3; `tests/sizing/gp_corners.test` gp_corners-3.1 (by hand), 10.3 (binds just past its limit) | sizing built; VREF(1.8 V) - VREF(1.3 V) predicted 0.940 mV against 0.191 mV on the vdd bench at tt, 27 C: a listed miss on the safe side (gds_lo overstates the loss of OTA gain), run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12); the crossing run read at most 0.52 mV at its five corners |
| S4 | quantise and re-solve is infeasible for every choice while ptat, tc, vref and drain_match stay equalities | sizing/quantise.tcl turns tc, vref and drain_match into bands (TC ratio 0.6 %, VREF 1 %, M3's drain 30 mV) and chooses counts by a bounded enumeration; `tests/sizing/quantise.test` quantise-1.1, 1.2 (just inside and just past each edge of each band), 1.3 (the worst share in either order), 2.1 (a choice inside the bands is optimal in the re-solved program; one unit more of R3b or of R_ab is infeasible), 3.1 (a design no choice makes feasible comes back infeasible, exit 3, no sizes) | built; passes in `make test-sizing` |
| S5 | the phase-margin constraint had no corner and a fixed gate-bus capacitance (B5 too) | sizing/gp.tcl holds the budget of phase losses (second pole with A6's gate and the gate bus, the pole of R_z and A6's gate, the pair's input behind N3's and N4's impedances, load mirror) <= 0.52 rad with R_z gm_A6 within 1.1 to 1.7 at ff and ss, 0 and 100 C, with cgg fits and the MiM capacitance of each corner (kit::camimc); `tests/sizing/gp_corners.test` gp_corners-7.1 (each term by hand), 7.2 (the nulling bounds), 7.3 (the core's impedances by hand), 10.7 (just past the limit), 11.5, 11.6 (worse corner in both orders); `tests/sizing/core.test` core-5.1 (the core's loop transfer against the linear deck) | built; the loop bench (benches/bandgap.tcl loop: Tian probe, tests/tcl/loop_bench.test with a two-pole known case read within 0.03 deg and the probe turned round voiding) missed the pm row at 0 C with the first budget; the budget was mended twice (docs/bandgap.md section 11) and the pm row is met at every corner and 0, 27, 100 C (86.23 to 96.72 deg, run "signoff bandgap 2026-12-26 05:33 UTC"); the budget now predicts 14 to 31 deg less than the bench (a listed miss on the safe side), the unity-gain frequency within 16 % and C_gb within 1 %, run "predictions 2026-12-26 05:32 UTC" (docs/bandgap.md, section 12) |

Corner reads: a fit row that the worst-corner program needs and the table
lacks stops `sizing/gp.tcl` and `sizing/size.tcl` with its name
(`tests/sizing/size.test` size-4.7, `tests/sizing/gp_corners.test`
gp_corners-12.1 to 12.10), a garbled one with its line and row (size-4.8).
The program holds each constraint once at each of its corners, so the
worse corner binds; `tests/sizing/gp_corners.test` gp_corners-11.1 to 11.6
show it with unequal values in both orders.

## Review of the work orders for the schematic stage

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| W1 | a pending row under a stretch row fails the run | stretch rows keep only `todo:` rows in signoff/pending (startup_fast, missed on the 1 us ramp, and area, not drawn; psrr is met and has none); the bandgap run prints each stretch row as a note | holds in CI (signoff run of signoff/bandgap.toml) |
| W2 | the NMOS pair's tail is checked only where it has most room | sizing/gp.tcl holds the NMOS pair's VGS + Vsat of its tail under the tap at ss and fs, 100 C (hr_in_ss_100, hr_in_fs_100) and noise at sf, 0 and 100 C; `tests/sizing/gp_corners.test` gp_corners-2.4 (by hand); docs/sizing.md names the corner of each bound | sizing built; the crossing run's saturation table (docs/bandgap.md section 13, run "crossing 2026-12-26 05:33 UTC"): the NMOS pair's tail A5 keeps 142.9 mV at fs, 100 C and 158.3 mV at ss, 100 C at VDD 1.3 V |
| W3 | "start-up removed must void" does not make a dead reference for .op | the .op benches' dead case ties GATE_BUS of kc_bandgap_open to VDD (bandgap_bench-7.5 to 7.7); the copy without start-up (tests/faults/drop_startup.tcl) serves the upward VDD sweep (7.10) and the transient from 0 V (startup_bench tests) | built; passes in `make test-unit` |
| W4 | the start-up hazard list was too mild | forced offset of 4.5 times the input-referred budget, both signs, every corner, 0 and 100 C | built: the project row startup_hazard of signoff/bandgap.toml runs the startup bench with A1's offset forced to each sign of 4.5 x 6.5 mV / 5.803 = 5.0405 mV at every corner, 0 and 100 C, 1 ms ramp, in CI; `make startup-hazard` runs the 30 mismatch samples at every corner, 0 and 100 C, both ramps (docs/bandgap.md section 15) |
| W5 | mis_sized_mirror changed nothing that signoff simulates | the fault's build is `tclsh cells/kc_bandgap_spice.tcl`, which rewrites the committed netlists from the patched sizes file | built; the faults check of signoff/bandgap.toml |

## Review of the work orders for the layout stage

| id | finding, in short | test or run that shows it | state |
|---|---|---|---|
| X1 | under the default extraction every unit is the same instance, so ratio rows read exactly nominal | kc_res_pair, kc_bandgap_res, kc_pmos_mirror and both bandgap cells with `parasitics = "rc"`; fault res_strap_li1 must fail spec:res_ratio; the two MOS pattern faults must fail the centroid check | built for the resistors and the MOS arrays: kc_res_pair, kc_bandgap_res, kc_pmos_mirror and kc_nmos_diffpair are extracted with `parasitics = "rc"`; fault res_strap_li1 (string B strapped in li1, about 0.60 % by hand at tt) fails spec:res_ratio at 0.53 to 0.71 %; faults mos_mirror_side_by_side (N3 -19.215, N4 +2.745, N5 +21.960 um from the centre, as by hand) and mos_pair_side_by_side (15.664 um apart, as by hand) pass LVS and fail the centroid check (checks/centroid.py --mos, tests/tcl/centroid_mos.test); the bandgap cells are not drawn yet |
| X2 | the sized primitives' layouts and schematics came from different sources | their schematics written by cells/kc_bandgap_spice.tcl from the sizes file; LVS after a re-size | built for the resistors and Cc: cells/kc_bandgap_spice.tcl writes kc_bandgap_res.spice and kc_mim.spice from the sizes file beside the bandgap's netlists; a copy with R3b re-sized from 19 to 20 units passed LVS with 88 devices and failed it against the old schematic (L 277.4 against 292), a study run of 2026-12-26; the Makefile draws kc_bandgap_res, kc_mim, kc_pmos_mirror and kc_nmos_diffpair again when the sizes file or its writer changes |
| X3 | the CI budget was argued from a false premise and gated loosely | docs/bandgap.md, section 8: each bench's CPU time at each corner (one thread, `signoff sim` under one core), the projection of the bandgap run with every row extracted, the benches of the open issues, 30 samples and every fault copy (1650 CPU-s, 14 minutes on two cores against 30), and the clean-clone CI run on two cores; the known case of the two resistor bodies runs .op points at tt in CI (`tests/tcl/bodies.test`), all corners through `make body-compare` | cost table and projection built; the projection rests on decks written for it and a synthetic wire network, and is to be measured again once kc_bandgap is extracted |
| X4 | MB and MS5 do not belong to the mirror array | kc_pmos_mirror (kouri::mos_array) holds M1, M2 and M3 only, a palindromic row ABCABCBACBA with a dummy at each end, n-well ring; row mirror_ratio on its extracted netlist with wire resistance, each output drain held at the reference's drain voltage: 0.0179 % at every corner (limit 0.5 %), run signoff primitives of 2026-12-26; MB and MS5 stay for kc_bandgap's layout | built for the mirror; kc_bandgap's LVS waits for its layout |
| X5 | mis_sized_mirror cannot be drawn by an array of one unit width | kouri::mos_array takes a size for each unit: with the sizes file's adjustment of one of M1's units twice as wide, kc_pmos_mirror's layout changes with its schematic and LVS passes (11 devices, a study run of 2026-12-26) | built for kc_pmos_mirror; the faults check on the extracted bandgap waits for its layout |

## The project's own findings

| id | finding | test or run that shows it | state |
|---|---|---|---|
| P1 | tests that sat at a solver's or simulator's tolerance passed on one host and failed on another (size-2.1, solve-5.3) | each limit in tests/sizing now sits ten times the solver's stated tolerance or more away, with the reason in the case: size-2.1 and gp_corners-10.6 to 10.10 at 1 % past the least figure, gp_corners-10.2 to 10.5 at 10 % inside the loose figure, solve-5.1 and 5.2 at 1e-3 (ten times the 1e-4 that solve.py checks points to), the fit_models gds_lo case at reltol 1e-6. The retry of solve.py runs in solve-5.3 because the case's input caps the first attempt at 5 iterations (`first_iteration_limit`, refused when garbled: solve-6.22 to 6.28; 5.5 and 5.6 at 1 and 200). solve.py retries any first attempt that ends neither optimal, infeasible nor unbounded, at most twice, at 1e-6 with steps of 0.9 and then 0.99 of the way to the cone's edge (over 704 shuffled solves one or the other ended), numpy on one thread. Host differences were stood in for by shuffling each program's constraints and terms (up to 48 orders) | built; `make test-sizing` |
| P2 | most DC points of kc_bandgap needed gmin stepping, and a VDD sweep cost 150 s | the cause: ngspice's hsa behaviour, which the kit's initialisation sets, solves each .dc point as a fresh operating point; kit::spiceinit sets wnflag=1 in its place (docs/bandgap.md, section 4). The linear resistor body (section 5) and reltol 1e-5 for operating points and the temperature sweep; sizing/fit.tcl's PNP temperature sweep at reltol 1e-6, whose slopes then equal those under hsa to six digits (0.9 % off at the default). bandgap_bench-7.4 (the real cell's upward sweep at tt, 27 C, never stopped), 7.10 (the copy without start-up still voids when each point starts from the one below), bodies-3.1, `make body-compare`; sign-off run "signoff bandgap 2026-12-26 01:57 UTC": every DC row met at the five corners in 33 s on two cores | built |
| P3 | MS1 sat in a model bin that BSIM4's parameter check calls fatal at ss | MS1 drawn 18 um long; `checks/modelcheck.tcl` and `tests/tcl/modelcheck.test` (both bandgap schematics at five corners with the check on; the kit's W 0.42 um, L 20 um pfet and nfet at ss must fail) | built |
| P4 | the sizing counts only the PNPs' shot noise, while the kit's card gives them flicker noise that is two thirds of VREF's noise power at sf, 0 C | the noise bench's device table (docs/bandgap.md section 14): Q1 0.874 and Q2 0.604 uV/rtHz at sf, 0 C, flicker 99 %; the sizing's Q1 term 63 nV/rtHz at ss, 100 C against 412 on the bench | found; the sizing is not mended (no PNP flicker fit yet); the noise row is met with 13 % to spare |
| P5 | kc_bandgap has an unstable DC point near VREF 0.3 V that a plain .op can land on | with mismatch at ss and fs the .op of 3 of 30 samples landed there (1 % MS5); transients from it left for the live state within 50 us (two samples run); with MS5 at 2 % or 4 % other runs landed there instead (docs/bandgap.md section 15). The startup bench seeds its final .op from the transient's end; the other benches keep a plain .op, and their guards void a run that lands there | found; the vref bench over mismatch at ss and fs is not in CI, where the samples are at tt |
| P6 | usability, first use: kouri was hard to start with, accepted bad input silently, and pnp_array routed its two emitter nets unlike each other | kouri's public procs refuse bad input with an error that names the argument and the rule and leave Magic's cell list, edit cell and box as they were (`tests/magic/refusals.test`, one or more cases a refusal, each asserting the text and the unchanged state; `tests/magic/kouri.test`); docs/kouri.md, every example run by `tests/magic/usage.test`; pnp_array routes both nets on met2 with the same via stack at every unit and mirror-image spines (`tests/magic/pnp_route.test`: 3 x 3, 5 x 5, 4 x 4 with a 2 x 2 centre and 1 x 3 drawn, mirror symmetry per net and `make check-centroid` on each); pnp_dveb unchanged at the five corners (54.3873 to 54.4466 mV before and after) | built; refuse-10.2 (a subcell opened in place at its parent's origin is not told from its parent) is a listed miss |
| P7 | an interdigitated string pair can lose its common centroid while keeping its counts, which LVS passes | checks/centroid.py --strings: each string's centroid along the array in unit pitches from the array's centre; kc_res_pair holds it exactly (A and B at 0.0000); fault res_pattern_side_by_side (A at -2.0000, B at +1.0000 pitches, as by hand) prints centroid FAIL in CI; `tests/tcl/centroid_strings.test` | built; kc_bandgap_res's offsets are reported, not gated (docs/bandgap.md section 16) |
| P8 | a differential pair of 5 units a device in two rows cannot put either device's centroid at the array's centre along y | kc_nmos_diffpair rows `B A A D B B A` over `D A B D B A D` put A1's and A2's centroids together, 8.882 um below the array's centre; the centroid check holds it with --shared (centroids coincide) rather than at the centre; a linear gradient along either axis moves both alike | built; a curved gradient is not cancelled, and 8 of the 18 units are dummies |
| P9 | docs/bandgap.md section 1 gave VREF's output resistance as R3a parallel R3b, as if M3's drain N5 were a stiff node | section 1 reworded; no bench measures the output resistance | mended in the documents |

## Second review of the plan

The cases came from reading the plan; each was checked here as far as the
built parts allow.

| id | case, in our words | what was run | state |
|---|---|---|---|
| R2-1 | A start-up stage that releases on leg current can let go while only the dividers conduct (PNPs off, both taps equal), so the OTA's offset alone steers the loop. | The start-up as built releases on Q1's conduction (MS2 gated by N3). In the first sign-off run, two of 30 mismatch samples at tt still held VREF near 0.26 V with the PTAT voltage at 0.7 mV: at N3 near 0.52 V the PNPs all but stop, the dividers set N3 and N4 alike and mismatch chose the state. MS5 now feeds N3 some 60 nA, which raises TAP3 over TAP4 there; the next run's 30 samples all held. The startup bench runs the transient from 0 V over the hazard list (A1's offset forced to each sign of 5.0405 mV, every corner, 0 and 100 C) in CI and over 600 mismatch runs through `make startup-hazard`. | release rule built; the start-up transient over the hazard list (20 runs, in CI) and over 600 mismatch runs (`make startup-hazard`) started every time (docs/bandgap.md section 15) |
| R2-2 | LVS merges parallel units and the kit's mismatch ignores position, so an array whose centre unit is swapped with a corner unit keeps its 1:8 count and passes every check while losing its gradient cancellation; the planned fault (2:7) is caught by count alone and says nothing of placement. | Run "second-review case 2 probe" (2026-12-25, signoff 1.6c, `signoff run signoff/primitives.toml --only lvs,drc,spec` on a copy whose `kouri::pnp_net` puts E1 on unit (0, 0) and E2 on the centre): lvs passed (9 devices, 3 ports), drc passed, pnp_dveb read 54.387 mV at sf, the same as the clean design; the case held. Fix: the own centroid check `checks/centroid.py` (`make check-centroid`, run by `make test`) traces each unit's emitter to its port label in the GDS and requires coincident centroids; tests in `tests/tcl/centroid.test`. The swap is now the fault pnp_swapped_centroid of `signoff/primitives.toml`, which the check catches ('centroid FAIL'), beside pnp_out_of_centroid (2:7), which lvs catches. | fixed for PNP arrays; resistor strings and MOS arrays (interdigitation patterns) get their rule when `kouri::res_string` and `kouri::mos_array` are built |
| R2-3 | VREF is a divider tap fed by M3, a current source, so VREF is not a stiff node (docs/bandgap.md section 1); a model of VREF(T, VDD) alone shows an ideal source, and the unloaded model_err grid cannot see a small DC load moving VREF. | Nothing: the model and kc_bandgap are not built. The rule is in `docs/bandgap.md` (fitted output resistance per corner and temperature; model vs extracted netlist under a small DC load; resistance and permitted load in the datasheet). | not built yet; `todo:views:verilog_a`, `todo:views:datasheet` |
