# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main at commit 6f25767, on two cores of this machine, with an empty environment apart from PATH and the PDK variables:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 11 passed` (lock not applicable without the shared folder beside the clone), the tests in `824 passed, 0 failed`, and the script in exit status 0. Its stages are listed in the following table against the budget for two cores in HUSTL architecture, Section 15, beside the run of the slice landing at commit f993f29.

| Stage                          | 6f25767 (s) | f993f29 (s) | Budget line                                  | Budget (s) |
|--------------------------------|-------------|-------------|----------------------------------------------|------------|
| install and tool checks        | 6           | 6           | install, tool checks, lock                   | 60         |
| lock and configuration         | 3           | 2           | install, tool checks, lock                   |            |
| netlist, paint, LEF, extract   | 24          | 32          | paint, LEF, extraction, LVS                  | 120        |
| LVS at the distinct vector     | 28          | 33          | paint, LEF, extraction, LVS                  |            |
| characterise, three corners    | 693         | 768         | characterisation, three corners              | 780        |
| tests (`make -j2 test`)        | 174         | 112         | tests                                        | 120        |
| signoff run                    | 894         | 807         | signoff run (logic, arcs, select bench)      | 840        |
| slice bench, three corners     | 81          | -           | signoff run (slice and race benches)         | 240        |
| total                          | 1903        | 1760        |                                              | 2940       |

The run takes 31.7 minutes of the 60-minute limit. The kit build with its bound runs (5 minutes in the budget) and the loop on the CI grid (8 minutes) are not built yet; at their lines the total would be about 45 minutes.

The tests take 174 s against their 2-minute line, because `tests/slice_bench.test` runs the slice bench at tt for its two comparisons (about 70 s on one core), so `ci:budget_lines` stays on the pending list. Inside the signoff run, the spec check (the four select benches and the race bench at three corners) took 447 s of wall time and ran beside the logic check (802 s) and the arcs check (862 s). The signoff run grew by 87 s against f993f29, and the signoff run with the slice bench stage, 975 s, stays under its two lines together (1080 s). `signoff run` does not run the slice bench, because no row uses it ("not run, as no row uses them: slice"), so CI prints its figures with `signoff sim signoff/hustl.toml slice`, which ran the three corners in 81 s.

The race bench at one corner simulates ten slices for 3.2 ns, and took between 4 and 6 minutes on one core of the loaded machine while this landing was made (`tclsh benches/race.tcl local CORNER build/extracted/hustl_slice.spice FOLDER`). The window search (`tclsh benches/race.tcl window`, two processes) took about 20 minutes and runs outside CI.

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
