# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset`, and the table is renewed by every issue that adds a stage.

The figures below are from `.ci/run` on two fresh clones of commit 97162a5, each with an empty HOME and RUSTUP_HOME unset, one after the other with no other job on the machine: first with all eight cores, then held to cores 0 and 1 with `taskset -c 0,1`. Each stage's time is read from the lines `== stage NAME at TIME` that the Makefile prints at the start of each stage, and the first row includes downloading the crates and the Python packages.

| Stage | Budget on 8 cores | Command | 8 cores | 2 cores |
|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 39 s | 100 s |
| generate, solve, draw | 10 min | `make cells site` | 43 s | 68 s |
| extract, characterise, Verilog | 10 min | `make extract char verilog`, 36 ngspice runs for two corners | 74 s | 148 s |
| unit tests, benches and view checks | (in the sign-off budget) | `make unit` | 56 s | 93 s |
| model test | (in the sign-off budget) | `make test-model` | 203 s | 399 s |
| DRC, abutment, LVS and LEF of the model cases | (in the sign-off budget) | `make cases` | 16 s | 25 s |
| block flow | 5 min | not built yet | | |
| signoff run | 20 min | `make signoff` | 133 s | 228 s |
| whole CI | 60 min | `.ci/run` | 564 s | 1061 s |

The faults check of `signoff run` took 121 s on eight cores and 196 s on two. Most of it is the corner fault's build, which characterises every cell again (`make characterise`). The solver fault runs the model test of opril_inv_2 alone in a few seconds.

The model test takes about as long as its longest case on eight cores. That case is opril_dfrh_1, whose 15 stage solves, row solve (85 s, stopped at the limit of 60 with the best row found) and track solve (103 s, undecided at the track limit of 20, a listed miss) took 200 s in the eight-core run. On two cores the cases queue, and the stage takes the sum of their solves over two. The characterisation got longer with the load index of each cell's kit counterpart, because opril_buf_4's decks now run to 1.2 pF.

For comparison, at commit cfa1ce5, which solved the model test one case at a time, `.ci/run` on a clean clone took 2201 s on eight cores and its faults check 893 s, as measured by the session that made that commit, because the solver fault ran the whole model test on a clean copy and again on the patched one. `make test` at that commit took 36 min on eight cores in a run of this issue's session while other jobs shared the machine.

A stage over budget is made cheaper by a better model or a smaller track limit, never by leaving a case out.
