# Review table

Each finding of the design review of the plan (ids O, L, B) and each case
of the second review of the plan (ids R2-1 to R2-3), with the test or run
that shows it in this project. "Not built yet" means the part is not in the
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
| L2 | the kit's res_xhigh_po is flat over temperature and noiseless in ngspice | corrected body with known cases R(0 C), R(100 C), sqrt(4kTR) | not built yet |
| L3 | a reference stuck at zero current passes most rows | sanity window and current floor in every bench; cases with the start-up stage removed must void | not built yet |
| L5 | a plain deck cannot pick the corner's model parameters | vamodel command bench: unknown corner fails; model_err at all corners | not built yet |
| B2 | noise is not in the sizing, and the area objective shrinks the noisy devices | predicted vs simulated noise in the sizing report | not built yet: flicker and thermal coefficients are fitted (sfl, sth); no noise constraint; `todo:sizing:noise` |
| B3 | `m` on kit devices inflates Monte Carlo sigma | `tests/tcl/units.test` (units-1.1: no m= or mult= in any cells/*.spice; units-1.3, 1.4: m= and mult= on a continuation line are caught; units-2.x: garbled files fail) | built; passes in `make test-unit` |
| B4 | the 8 mV sigma(VREF) row is neither allocated nor margined | predicted vs 300-sample sigma in the sizing report | not built yet: only the OTA's offset term is bounded; `todo:sizing:sigma_allocation` |
| B5 | the thesis's mirror rule takes the area and loads the gate bus | pm and startup rows; gate-bus C in the sizing report | not built yet: the mirror area uses the fitted gm/I (gp-1.4 shows the thesis's numbers give 40,000 um^2, not 3,600); `todo:sizing:mirror_and_gate_bus` |

## Second review of the plan

The cases came from reading the plan; each was checked here as far as the
built parts allow.

| id | case, in our words | what was run | state |
|---|---|---|---|
| R2-1 | A start-up stage that releases on leg current can let go while only the dividers conduct (PNPs off, both taps equal), so the OTA's offset alone steers the loop and an adverse sign holds VREF near 150 mV. The corner rows run without mismatch and the mismatch row is an .op, so every row can pass with such parts. | Nothing: kc_bandgap is not built. The rule is in `docs/bandgap.md` (release only once the PNPs conduct; start-up transient over mismatch samples and forced offset of both signs at 0 and 100 C). | not built yet; `todo:runs:startup_mismatch` |
| R2-2 | LVS merges parallel units and the kit's mismatch ignores position, so an array whose centre unit is swapped with a corner unit keeps its 1:8 count and passes every check while losing its gradient cancellation; the planned fault (2:7) is caught by count alone and says nothing of placement. | Run "second-review case 2 probe" (2026-12-25, signoff 1.6c, `signoff run signoff/primitives.toml --only lvs,drc,spec` on a copy whose `kouri::pnp_net` puts E1 on unit (0, 0) and E2 on the centre): lvs passed (9 devices, 3 ports), drc passed, pnp_dveb read 54.387 mV at sf, the same as the clean design; the case held. Fix: the own centroid check `checks/centroid.py` (`make check-centroid`, run by `make test`) traces each unit's emitter to its port label in the GDS and requires coincident centroids; tests in `tests/tcl/centroid.test`. The swap is now the fault pnp_swapped_centroid of `signoff/primitives.toml`, which the check catches ('centroid FAIL'), beside pnp_out_of_centroid (2:7), which lvs catches. | fixed for PNP arrays; resistor strings and MOS arrays (interdigitation patterns) get their rule when `kouri::res_string` and `kouri::mos_array` are built |
| R2-3 | VREF is a divider tap fed by M3, so its output resistance is some 35 to 150 kOhm; a model of VREF(T, VDD) alone shows an ideal source, and the unloaded model_err grid cannot see a 1 uA load dropping VREF by tens of mV. | Nothing: the model and kc_bandgap are not built. The rule is in `docs/bandgap.md` (fitted output resistance per corner and temperature; model vs extracted netlist under a small DC load; resistance and permitted load in the datasheet). | not built yet; `todo:views:verilog_a`, `todo:views:datasheet` |
