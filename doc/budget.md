# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset`, and the table is renewed by every issue that adds a stage.

The stage figures of the first three rows are from fresh clones of commit a962b29, the first with the routing grid and the CP-SAT models, each stage timed on its own with an empty HOME and CARGO_HOME inside the clone, as `.ci/run` runs them. The two clones were built at the same time, the two-core one held to cores 6 and 7, while other jobs shared the machine. The first stage includes downloading the crates and the Python packages.

| Stage | Budget on 8 cores | Command | 8 cores | 2 cores |
|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 71 s | 135 s |
| generate, solve, draw | 10 min | `make cells site` | 3 s | 2 s |
| extract, characterise, Verilog | 10 min | `make extract char verilog`, 16 ngspice runs for two corners | 17 s | 24 s |
| unit tests, benches, model test, DRC and LVS of its cases | (in the sign-off budget) | `make unit test-model cases` | see below | |
| block flow | 5 min | not built yet | | |
| signoff run | 20 min | `make signoff` | see below | |
| whole CI | 60 min | `.ci/run` | see below | |

`make test` at commit d1fc502 took 1296 s on the eight-core machine while other jobs shared it. Its longest parts were the model test, whose track solves of the cases and of opril_dfrh_1 each run to the track limit of 20 units of deterministic time (doc/generator.md gives each solve), and the faults check of `signoff run` (619 s), which runs the model test again on a clean copy before it plants the solver fault, and rebuilds the characteriser for the corner fault.

`.ci/run` on clean clones of commit b9200fc, before the routing grid, took 316 s on eight cores and 492 s held to two cores, with an empty HOME and RUSTUP_HOME unset. On a clean clone of commit 0fb53a4, with opril_buf_4, the tie cells and the access points, it took 2019 s on eight cores with an empty HOME, and its faults check took 823 s. The access points made each track solve of the model test take 40 to 120 s, and the faults check runs the whole model test again on a clean copy. That run was not repeated held to two cores. On a clean clone of commit 6ba5139, which added the guide, `.ci/run` took 2402 s on eight cores with an empty HOME and RUSTUP_HOME unset, and its faults check took 1037 s, while `opril widen` and runs of the guide shared the machine; it was not run held to two cores.

The solves of the model test run one cell or case at a time, each on one thread, so two cores take about as long as eight for that stage. A stage over budget is made cheaper by a better model or a smaller track limit, never by leaving a case out.
