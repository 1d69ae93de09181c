# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset`, and the table is renewed by every issue that adds a stage.

The figures below are from `.ci/run` on two fresh clones of commit 395e315, each with an empty HOME and RUSTUP_HOME unset, one after the other with no other job on the machine: first with all eight cores, then held to cores 0 and 1 with `taskset -c 0,1`. Each stage's time is read from the lines `== stage NAME at TIME` that the Makefile prints at the start of each stage, and the first row includes downloading the crates and the Python packages.

| Stage | Budget on 8 cores | Command | 8 cores | 2 cores |
|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 38 s | 100 s |
| generate, solve, draw | 10 min | `make cells site` | 10 s | 17 s |
| extract, characterise, Verilog | 10 min | `make extract char verilog`, 36 ngspice runs for two corners | 60 s | 135 s |
| unit tests, benches and view checks | (in the sign-off budget) | `make unit` | 39 s | 88 s |
| model test | (in the sign-off budget) | `make test-model` | 220 s | 232 s |
| DRC, abutment, LVS and LEF of the model cases | (in the sign-off budget) | `make cases` | 13 s | 30 s |
| block flow | 5 min | not built yet | | |
| signoff run | 20 min | `make signoff` | 130 s | 242 s |
| whole CI | 60 min | `.ci/run` | 510 s | 844 s |

The faults check of `signoff run` took 121 s on eight cores and 211 s on two. Most of it is the corner fault's build, which characterises every cell again (`make characterise`). The solver fault runs the model test of opril_inv_2 alone in a few seconds.

Each cell is routed from the guide's hint (`doc/generator.md`, Track solve), so the library cells' track solves take seconds and the cells stage 10 s on eight cores. The model test takes about as long as its longest case on eight cores. That case is opril_dfrh_1, whose row solve (56 s, stopped at the limit of 60 with the best row found) and route (153 s: the guide, the hint check and the whole model undecided at the track limit of 20, a listed miss) took most of the stage in the eight-core run. On two cores the other cases queue beside it and the stage takes 232 s, since every hinted solve takes seconds. The figures of commit 97162a5, before the guide ran on every cell, were 43 s for the cells, 203 s for the model test and 564 s for the whole of CI on eight cores, and 1061 s for the whole on two.

For comparison, at commit cfa1ce5, which solved the model test one case at a time, `.ci/run` on a clean clone took 2201 s on eight cores and its faults check 893 s, as measured by the session that made that commit, because the solver fault ran the whole model test on a clean copy and again on the patched one. `make test` at that commit took 36 min on eight cores in a run of this issue's session while other jobs shared the machine.

A stage over budget is made cheaper by a better model or a smaller track limit, never by leaving a case out.
