# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main at commit a2ff2b2, with the shared folder beside it, on two cores of this machine, with an empty environment apart from PATH and the PDK variables:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 11 passed`, the tests in `255 passed, 0 failed`, and the script in exit status 0. Its stages are listed in the following table, against the budget for two cores in HUSTL architecture, Section 15.

| Stage                          | Seconds | Budget line                                      | Budget (s) |
|--------------------------------|---------|--------------------------------------------------|------------|
| install and tool checks        | 5       | tests and tool checks                            | 120        |
| lock and configuration         | 2       | tests and tool checks                            |            |
| netlist, paint, LEF, extract   | 7       | paint, LEF and extraction of every cell          | 180        |
| characterise, three corners    | 366     | characterisation, three corners                  | 900        |
| tests (`make -j2 test`)        | 79      | tests and tool checks                            |            |
| signoff run                    | 34      | signoff run                                      | 1500       |
| total                          | 493     |                                                  | 3360       |

Three cells are built, and hustl_latch takes most of the characterisation stage. Each of its corners runs three ngspice sessions: the delay and energy grid (about 40 s on one core at tt), the constraint searches whose edges are 0.12 ns or faster (about 80 s) and those with a 1.5 ns edge (about 70 s). An earlier run on two cores (commit e8dc515), with all the searches in one session and brackets twice as wide for slow edges, took 797 s for this stage, which left too little of the 900 s line for the four multiplexer cells that come next. The tests stage holds the Magic painting of every limit case, the disable-arc cross-check and the latch heavy-load check, which run ngspice once each.
