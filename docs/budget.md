# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset -c 0,1`, and the table is renewed by every issue that adds a stage.

The compile, view, test and sign-off figures are from clones of commit 42de898, run with an empty HOME and CARGO_HOME inside the clone, as `.ci/run` runs them. The first stage includes downloading the crates and the Python packages. The extraction and characterisation figures are from the working tree of commit df5e26c, timed around `signoff extract signoff/opril.toml` and `opril char opril_inv_2 opril_tap opril_fill`. The whole-CI figures are from `.ci/run` on clones of commit 6ab8395.

| Stage | Budget on 8 cores | Command | 8 cores | 2 cores |
|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 35 s | 83 s |
| generate, solve, draw | 2 min | `make views` | 0.3 s | 0.3 s |
| unit tests and model test | (in the sign-off budget) | `make unit test-model` | 18 s | 20 s |
| extract and characterise | 10 min | `signoff extract` and `opril char`, 16 ngspice runs for two corners | 13 s | 25 s |
| block flow | 5 min | not built yet | | |
| signoff run | 20 min | `make signoff` | 16 s | 32 s |
| whole CI | 60 min | `.ci/run` | 95 s | 184 s |

On two cores the compile stage is the largest, at about 1.4 minutes, and the run stays well inside every budget. The DRC and abutment checks of `signoff run` take most of its time, and grow with the number of cells. Characterisation takes as long as its slowest run, the one at the largest input slew, on eight cores, and about twice that on two.
