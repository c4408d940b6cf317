# CI stage times

The stage times below were printed by `.ci/run` in fresh clones of main at commits b074e8a (the select and tag lead as the pulse window's condition), 31c638f (the datasheet's pulse-window conditions) and 4b37c40 (the bit pitch from the width vector, 10 tracks, with tap tracks), on two cores of this machine, with an empty environment apart from PATH, the PDK variables and FLOW_HOME:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" FLOW_HOME="$FLOW_HOME" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run at 4b37c40 ended in `SIGNOFF PASS hustl: 11 passed` (lock not applicable without the shared folder beside the clone), the tests in `1320 passed, 0 failed`, the kit drift check at +0.00 percent for every figure and corner, and the script in exit status 0. No other simulation ran on the machine during the run. Its stages are listed in the following table against the budget for two cores in HUSTL architecture, Section 15, beside the runs of the kit build landing at commits 934e0b6 and 266f007 (the 4.08 um drawing).

| Stage                          | b074e8a (s) | 31c638f (s) | 4b37c40 (s) | 934e0b6 (s) | 266f007 (s) | Budget line                                  | Budget (s) |
|--------------------------------|-------------|-------------|-------------|-------------|-------------|----------------------------------------------|------------|
| install and tool checks        | 4           | 2           | 8           | 5           | 6           | install, tool checks, lock                   | 60         |
| lock and configuration         | 2           | 0           | 3           | 2           | 2           | install, tool checks, lock                   |            |
| netlist, paint, LEF, extract   | 14          | 10          | 29          | 21          | 26          | paint, LEF, extraction, LVS                  | 120        |
| LVS at the distinct vector     | 14          | 9           | 31          | 22          | 25          | paint, LEF, extraction, LVS                  |            |
| characterise, three corners    | 344         | 256         | 842         | 602         | 649         | characterisation, three corners              | 780        |
| kit build and bound runs       | 158         | 116         | 321         | 270         | 270         | kit build and its three bound runs           | 300        |
| tests (`make -j2 test`)        | 129         | 87          | 277         | 165         | 157         | tests                                        | 120        |
| signoff run                    | 566         | 405         | 1177        | 909         | 802         | signoff run (logic, arcs, select bench)      | 840        |
| slice figures (read, not run)  | 0           | 0           | 0           | 0           | 0           | signoff run (slice and race benches)         | 240        |
| total                          | 1231        | 886         | 2688        | 1996        | 1937        |                                              | 2460       |

The run at b074e8a (a change to the datasheet's and the design review's words only, the same drawing and build) took 1231 s (20.5 minutes, `real` of `time`) with the same command on two cores of this machine in the next session, in a clone placed beside the folder that holds the locked limits, and ended in `SIGNOFF PASS hustl: 12 passed`: beside that clone the locked limits were found, so the lock check ran and passed (2 of 2 items) where the earlier runs had it not applicable. The tests printed `1320 passed, 0 failed`, the kit drift check +0.00 percent at every figure and corner, and the slice figures were those of the runs below. The tests took 129 s against their 120 s line; every other stage was within its line. In signoff run the logic check took 476 s and the arcs check 543 s. No other simulation ran on the machine.

The run at 31c638f (a change to the datasheet's words only, the same drawing and build) took 886 s (14.8 minutes) with the same command on two cores of this machine in a later session, ended in `SIGNOFF PASS hustl: 11 passed`, `1320 passed, 0 failed` and the kit drift check at +0.00 percent, and printed the same slice figures; every stage was within its line. Each stage of more than 5 s ran 2.8 to 3.4 times faster than at 4b37c40 (signoff run's logic check 345 s and arcs check 390 s); no other simulation ran on the machine, and the cause of the difference was not isolated. The paragraph below is of the run at 4b37c40.

The run at 4b37c40 takes 44.8 minutes of the 60-minute limit. The loop on the CI grid (8 minutes in the budget) is not built yet; at its line the total would be about 53 minutes. Four stages are over their lines, and `ci:budget_lines` stays on the pending list: characterisation (842 s against 780 s), the kit stage (321 s against 300 s), the tests (277 s against 120 s) and signoff run (1177 s against the 1080 s of its two lines). The causes were not isolated. The tests now hold `tests/paint_stretch.test`, whose 21 Magic runs take about 74 s on one core, and the painters' fit and NPC tests; in signoff run the logic check took 1120 s and the arcs check 1134 s of wall time side by side, against 653 s and 755 s at 266f007. An earlier run on the same two cores at commit e42f432, stopped by three stale area tests, took 890 s to characterise and 385 s for the kit stage while tests ran on other cores of the machine; those times are not counted here.

The kit stage rebuilds the kit build at 75 percent through the flow, extracts and matches it, and runs the slice bench on it at tt, ss and ff. The kit build is unchanged by this landing.

The race bench at one corner simulates ten slices for 3.2 ns, and took between 4 and 6 minutes on one core of the loaded machine at the slice bench landing (`tclsh benches/race.tcl local CORNER build/extracted/hustl_slice.spice FOLDER`). The window search (`tclsh benches/race.tcl window`, two processes) took about 20 minutes and runs outside CI, as do the utilisation search (`make kit-search`, 3.5 minutes with three flows of two cores at once on eight cores) and the resistance study (`make study-resistance`, 10.6 minutes with two simulations at once).

The characterisation of each cell and corner, timed on one core at an earlier landing on the 4.08 um drawing, is listed in the following table in seconds. At pitch 10 the gangs' own cost lines in the CI run at 4b37c40 give 149, 116 and 132 s for hustl_mux5 at tt, ss and ff, 73, 61 and 116 s for hustl_mux4, 47, 35 and 63 s for hustl_mux3, and 23, 24 and 32 s for hustl_tagmux; the latch, hustl_tinv and hustl_ginv print no cost line and were not timed again.

| Cell         | tt  | ss  | ff  |
|--------------|-----|-----|-----|
| hustl_latch  | 316 | 260 | 243 |
| hustl_mux5   | 167 | 141 | 144 |
| hustl_mux4   | 88  | 99  | 92  |
| hustl_mux3   | 59  | 55  | 58  |
| hustl_tagmux | 30  | 27  | 29  |
| hustl_tinv   | 26  | 24  | 22  |
| hustl_ginv   | 13  | 11  | 11  |
