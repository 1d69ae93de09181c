# CI budget

The whole of CI must end within 60 minutes. Each stage is measured on a fresh clone, once with all eight cores and once held to two cores with `taskset`, and the table is renewed by every issue that adds a stage.

The figures below are from `.ci/run` on fresh clones with an empty HOME and RUSTUP_HOME unset. The first eight-core column is the run of commit bc3af50 and the second the run of commit 88a276b, and both passed. The two-core column is the run of commit aefa989, held to cores 0 and 1 with `taskset -c 0,1`, whose generator and cases are those of bc3af50 except that case_windows_refused was not yet listed as a miss, so that run stopped at the model test and its later stages were not measured. The runs of bc3af50 and aefa989 overlapped: the two-core run ended six minutes into the eight-core one, and until then it held cores 0 and 1. The run of 88a276b had the machine to itself. Each stage's time is read from the lines `== stage NAME at TIME` that the Makefile prints at the start of each stage, and the first row includes downloading the crates and the Python packages.

| Stage | Budget on 8 cores | Command | 8 cores, bc3af50 | 8 cores, 88a276b | 2 cores, aefa989 |
|---|---|---|---|---|---|
| install and compile | 4 min | `make .venv/bin/python target/release/opril` | 53 s | 108 s | 147 s |
| generate, solve, draw | 10 min | `make cells site` | 12 s | 29 s | 20 s |
| extract, characterise, Verilog | 10 min | `make extract char verilog` | 78 s | 180 s | 162 s |
| unit tests, benches and view checks | (in the sign-off budget) | `make unit` | 88 s | 171 s | 172 s |
| model test | (in the sign-off budget) | `make test-model` | 915 s | 1817 s | 1263 s, to its failure |
| DRC, abutment, LVS and LEF of the model cases | (in the sign-off budget) | `make cases` | 35 s | 55 s | not run |
| block flow | 5 min | not built yet | | | |
| signoff run | 20 min | `make signoff` | 151 s | 360 s | not run |
| whole CI | 60 min | `.ci/run` | 1332 s | 2720 s | not run to the end |

Between the two eight-core runs the generator and the cases did not change, yet the run of 88a276b took 2.4 times as long to generate the cells and twice as long for the model test, which puts its machine at about half the speed. The characteriser did more work in it, 40 ngspice runs of nine loads each for two corners, where bc3af50 made 36 runs of seven loads, because the tables gained a slew and two loads (`doc/cells.md`, Load index).

The faults check of `signoff run` took 133 s in the run of bc3af50 and 236 s in the run of 88a276b. Most of it is the corner fault's build, which characterises every cell again (`make characterise`). The solver fault runs the model test of opril_inv_2 alone in a few seconds. In the run of 88a276b the spec check took 123 s, most of it the between-points benches of opril_inv_2 and opril_buf_4 at both corners.

The library cells are routed whole from the guide's hint (`doc/generator.md`, Track solve), so the cells stage takes 12 to 29 s on eight cores. The model test takes about as long as its longest case, and the cases routed in windows are the longest (`doc/generator.md`, Windows): in the run of bc3af50 case_windows_refused took 880 s (seven rounds, a listed miss), case_chain_windows 266 s (two rounds) and case_tg_latch, above the window bound, 14 s, and in the run of 88a276b they took 1754 s, 578 s and 26 s. opril_dfrh_1's route stops at once with "undecided", because no cuts keep its windows below the bound, so its part of the stage is now the row's solve (83 s) where it was 153 s of route at commit 395e315. Before this change the eight-core figures of commit 395e315 were 220 s for the model test and 510 s for the whole of CI, and 232 s and 844 s on two cores.

For comparison, at commit cfa1ce5, which solved the model test one case at a time, `.ci/run` on a clean clone took 2201 s on eight cores and its faults check 893 s, as measured by the session that made that commit, because the solver fault ran the whole model test on a clean copy and again on the patched one. `make test` at that commit took 36 min on eight cores in a run of this issue's session while other jobs shared the machine.

A stage over budget is made cheaper by a better model or a smaller track limit, never by leaving a case out.
