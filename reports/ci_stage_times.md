# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main with the shared folder beside it, on two cores of this machine, with an empty environment apart from PATH and the PDK variables:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 11 passed` and exit status 0. Its stages are listed in the following table, against the budget for two cores in HUSTL architecture, Section 15.

| Stage                          | Seconds | Budget line                                      | Budget (s) |
|--------------------------------|---------|--------------------------------------------------|------------|
| install and tool checks        | 5       | tests and tool checks                            | 120        |
| lock and configuration         | 2       | tests and tool checks                            |            |
| netlist, paint, LEF, extract   | 5       | paint, LEF and extraction of every cell          | 180        |
| characterise, three corners    | 48      | characterisation, three corners                  | 900        |
| tests (`make -j2 test`)        | 40      | tests and tool checks                            |            |
| signoff run                    | 21      | signoff run                                      | 1500       |
| total                          | 121     |                                                  | 3360       |

The tests stage holds the Magic painting of every limit case (`tests/paint_magic.test`) and the disable-arc cross-check, which runs ngspice once. Only two cells are built so far, so every line is far inside its budget. The latch, the multiplexers, the slice and the kit build will take the rest.
