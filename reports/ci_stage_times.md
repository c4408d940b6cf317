# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main at commit b9c6a24, with the shared folder beside it, on two cores of this machine, with an empty environment apart from PATH and the PDK variables:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 12 passed`, the tests in `519 passed, 0 failed`, and the script in exit status 0. Its stages are listed in the following table, against the budget for two cores in HUSTL architecture, Section 15.

| Stage                          | Seconds | Budget line                                      | Budget (s) |
|--------------------------------|---------|--------------------------------------------------|------------|
| install and tool checks        | 6       | tests and tool checks                            | 120        |
| lock and configuration         | 3       | tests and tool checks                            |            |
| netlist, paint, LEF, extract   | 15      | paint, LEF and extraction of every cell          | 180        |
| LVS at the distinct vector     | 15      | paint, LEF and extraction of every cell          |            |
| characterise, three corners    | 996     | characterisation, three corners                  | 900        |
| tests (`make -j2 test`)        | 129     | tests and tool checks                            |            |
| signoff run                    | 322     | signoff run                                      | 1500       |
| total                          | 1486    |                                                  | 3360       |

Seven cells are built. The whole run takes 24.8 minutes, under half of the 60-minute limit, but two stages are over their lines: characterisation by 96 s, and tests with the tool checks by 18 s (138 s against 120 s). Both stand on the pending list as `ci:budget_lines`, and the characteriser has to be made faster before the slice adds its cells.

The characterisation of each cell and corner was timed in a second clone on two other cores of the machine while the run above went on (`make -j2 views TCLSH=` a wrapper that runs tclsh under `/usr/bin/time`). The times are listed in the following table, in seconds of one core. Their sum is 1915 s, so the 996 s of the stage are close to the work divided over two cores, and the order in which the jobs start matters little.

| Cell         | tt  | ss  | ff  |
|--------------|-----|-----|-----|
| hustl_latch  | 316 | 260 | 243 |
| hustl_mux5   | 167 | 141 | 144 |
| hustl_mux4   | 88  | 99  | 92  |
| hustl_mux3   | 59  | 55  | 58  |
| hustl_tagmux | 30  | 27  | 29  |
| hustl_tinv   | 26  | 24  | 22  |
| hustl_ginv   | 13  | 11  | 11  |

The latch takes 43 percent of the stage in three ngspice sessions a corner, and the gangs 52 percent. The tests stage runs two suites at once (`tests/all.tcl -jobs 2`); it took 230 s with one suite at a time at commit 6a79a5a. Signoff's arcs check took 301 s of the 322 s, most of it replaying the gangs' `vectors` rows before each arc. With the full walk of every select change at every data pair in place of those rows, the arcs check of the four gangs alone ran for more than 11 minutes on eight cores without ending, and with the rows that show each arc once it took 92 s on eight cores (`signoff run` on a configuration of the four gangs, outside CI).
