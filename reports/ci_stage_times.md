# CI stage times

The stage times below were printed by `.ci/run` in a fresh clone of main at commit f993f29, on two cores of this machine, with an empty environment apart from PATH and the PDK variables:

```
env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" CI=true HOME=/nonexistent \
    taskset -c 0,1 bash .ci/run
```

The run ended in `SIGNOFF PASS hustl: 11 passed` (lock not applicable without the shared folder beside the clone), the tests in `737 passed, 0 failed`, and the script in exit status 0. Its stages are listed in the following table, against the budget for two cores in HUSTL architecture, Section 15, beside an earlier run of this landing at commit 763011b, made while other work ran on the other cores of the machine.

| Stage                          | f993f29 (s) | 763011b (s) | Budget line                                 | Budget (s) |
|--------------------------------|-------------|-------------|---------------------------------------------|------------|
| install and tool checks        | 6           | 6           | tests and tool checks                       | 120        |
| lock and configuration         | 2           | 3           | tests and tool checks                       |            |
| netlist, paint, LEF, extract   | 32          | 32          | paint, LEF and extraction of every cell     | 180        |
| LVS at the distinct vector     | 33          | 36          | paint, LEF and extraction of every cell     |            |
| characterise, three corners    | 768         | 1024        | characterisation, three corners             | 900        |
| tests (`make -j2 test`)        | 112         | 127         | tests and tool checks                       |            |
| signoff run                    | 807         | 844         | signoff run                                 | 1500       |
| total                          | 1760        | 2072        |                                             | 3360       |

Nine cells are built, the slice and the word cell among them. The run at f993f29 takes 29.3 minutes of the 60-minute limit, which leaves 30.7 minutes for the kit build and its bound runs (5 minutes in the budget), the loop on the CI grid (6 minutes) and the slice and race benches. In it every stage meets its line, the tests with the tool checks exactly (120 s). At 763011b characterisation took 1024 s and the tests with the tool checks 136 s, both over their lines, so the stages swing by a quarter with the load on the machine, and `ci:budget_lines` stays on the pending list. The slice cells are not characterised, so the characterisation stage is that of the seven leaf cells, which did not change in this landing.

The slice cells add 17 s to netlisting, painting and extraction, 19 s to the LVS at the distinct vector and 477 s to the signoff run (807 s at f993f29 against 330 s at commit 1a7bed0, both on an otherwise idle machine). Signoff runs the logic and arcs checks at once on the two cores: logic took 684 s and arcs 754 s of wall time at f993f29, against 303 s for arcs alone before. The logic check of the two slice cells alone, run on two other cores of the machine with the same lists (`taskset -c 2,3 signoff run` on a configuration that holds only hustl_slice and hustl_slice_x3, `--only logic`, in the clone of the run at 763011b), passed 37 of 37 items in 461 s of wall time and 751 s of processor time. That is 7.7 minutes against the 12 minutes that the slice issue allows this check, so the lists were not shortened.

The lists are 44 rows for hustl_slice and 14 for hustl_slice_x3, each row 1.3 ns (`step_ns`, 1.25 times the slowest settling of any row at ss on the extracted slice), so 57.2 ns of the slice and 18.2 ns of the three-slice word are simulated at each of tt, ss and ff. The settling bench (`tclsh benches/slice_settle.tcl`, `benches/slice_settle.txt`) ran all 58 rows, 145 ns, of the extracted slice at ss on one ngspice thread in 212 s, about 1.5 s per simulated nanosecond of one slice, against the plan's estimate of 9 s.

The characterisation of each cell and corner, timed on one core at the last landing, is listed in the following table in seconds. Nothing in the leaf cells changed in this landing.

| Cell         | tt  | ss  | ff  |
|--------------|-----|-----|-----|
| hustl_latch  | 316 | 260 | 243 |
| hustl_mux5   | 167 | 141 | 144 |
| hustl_mux4   | 88  | 99  | 92  |
| hustl_mux3   | 59  | 55  | 58  |
| hustl_tagmux | 30  | 27  | 29  |
| hustl_tinv   | 26  | 24  | 22  |
| hustl_ginv   | 13  | 11  | 11  |
