# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main at commit 266f007, on two cores of this machine, with an empty environment apart from PATH, the PDK variables and FLOW_HOME:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" FLOW_HOME="$FLOW_HOME" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 11 passed` (lock not applicable without the shared folder beside the clone), the tests in `1014 passed, 0 failed`, the kit drift check at +0.00 percent for every figure and corner, and the script in exit status 0. No other simulation ran on the machine during the run. Its stages are listed in the following table against the budget for two cores in HUSTL architecture, Section 15, beside the run of the slice bench landing at commit 6f25767.

| Stage                          | 266f007 (s) | 6f25767 (s) | Budget line                                  | Budget (s) |
|--------------------------------|-------------|-------------|----------------------------------------------|------------|
| install and tool checks        | 6           | 6           | install, tool checks, lock                   | 60         |
| lock and configuration         | 2           | 3           | install, tool checks, lock                   |            |
| netlist, paint, LEF, extract   | 26          | 24          | paint, LEF, extraction, LVS                  | 120        |
| LVS at the distinct vector     | 25          | 28          | paint, LEF, extraction, LVS                  |            |
| characterise, three corners    | 649         | 693         | characterisation, three corners              | 780        |
| kit build and bound runs       | 270         | -           | kit build and its three bound runs           | 300        |
| tests (`make -j2 test`)        | 157         | 174         | tests                                        | 120        |
| signoff run                    | 802         | 894         | signoff run (logic, arcs, select bench)      | 840        |
| slice figures (read, not run)  | 0           | 81          | signoff run (slice and race benches)         | 240        |
| total                          | 1937        | 1903        |                                              | 2460       |

The run takes 32.3 minutes of the 60-minute limit. The loop on the CI grid (8 minutes in the budget) is not built yet; at its line the total would be about 40 minutes.

The kit stage rebuilds the kit build at 75 percent through the flow (about 80 s on two cores), extracts and matches it, and runs the slice bench on it at tt, ss and ff (about 80, 120 and 75 s on one core each). An earlier run of the same stage at commit 5de7e1e, with the extraction agreement inside it and Q7 read 3.5 ns after the event, took 334 s on a machine that was running other simulations beside it; the agreement runs (the fo5 part of the slice bench twice at tt, about 30 s each) moved to the tests, which read their result.

The tests take 157 s against their 2-minute line: `tests/slice_bench.test` runs the slice bench at tt for its two comparisons (about 70 s on one core), and `make test` now runs the two agreement runs before the suites. `ci:budget_lines` stays on the pending list. `signoff run` now runs the slice bench at every corner for the rows `fo5_cascade_tt`, `_ss` and `_ff`, so its spec check (417 s of wall time) holds the select benches, the race bench and the slice bench; it ran beside the logic check (653 s) and the arcs check (755 s). CI no longer runs `signoff sim signoff/hustl.toml slice`, and prints the slice figures from the spec check's own bench logs instead.

The race bench at one corner simulates ten slices for 3.2 ns, and took between 4 and 6 minutes on one core of the loaded machine at the slice bench landing (`tclsh benches/race.tcl local CORNER build/extracted/hustl_slice.spice FOLDER`). The window search (`tclsh benches/race.tcl window`, two processes) took about 20 minutes and runs outside CI, as do the utilisation search (`make kit-search`, 3.5 minutes with three flows of two cores at once on eight cores) and the resistance study (`make study-resistance`, 10.6 minutes with two simulations at once).

The characterisation of each cell and corner, timed on one core at an earlier landing, is listed in the following table in seconds. Nothing in the leaf cells changed in this landing.

| Cell         | tt  | ss  | ff  |
|--------------|-----|-----|-----|
| hustl_latch  | 316 | 260 | 243 |
| hustl_mux5   | 167 | 141 | 144 |
| hustl_mux4   | 88  | 99  | 92  |
| hustl_mux3   | 59  | 55  | 58  |
| hustl_tagmux | 30  | 27  | 29  |
| hustl_tinv   | 26  | 24  | 22  |
| hustl_ginv   | 13  | 11  | 11  |
