# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset -c 0,1`, and the table is renewed by every issue that adds a stage.

The stage figures are from fresh clones of commit 54e69b6, each stage timed on its own with an empty HOME and CARGO_HOME inside the clone, as `.ci/run` runs them. The first stage includes downloading the crates and the Python packages. The whole-CI figures are from `.ci/run` on clones of the same commit.

| Stage | Budget on 8 cores | Command | 8 cores | 2 cores |
|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 36 s | 77 s |
| generate, solve, draw | 2 min | `make cells site` | 1 s | 0 s |
| extract, characterise, Verilog | 10 min | `make extract char verilog`, 16 ngspice runs for two corners | 12 s | 21 s |
| unit tests, benches and model test | (in the sign-off budget) | `make unit test-model` | 134 s | 155 s |
| block flow | 5 min | not built yet | | |
| signoff run | 20 min | `make signoff` | 97 s | 118 s |
| whole CI | 60 min | `.ci/run` | 292 s | 394 s |

`.ci/run` on clean clones of commit b9200fc, which added the LEF read test, the corner tests of the characteriser and a second fault to `signoff run`, took 316 s on eight cores and 492 s held to two cores, with an empty HOME and RUSTUP_HOME unset. Its build step (`make`) took 58 s and 128 s, and its test step (`make test`) 258 s and 363 s. Other jobs shared the eight-core machine during both runs, so these figures are high.

The model test takes the largest share of its stage, because the flip-flop's track model runs to the solver's resource limit of 100000000 and stops undecided, and the fault of `signoff run` runs the model test again. On two cores the whole run stays well inside every budget.
