# CI

`.ci/run` makes a virtual environment, installs the package with its test extras, checks that ngspice, sta, yosys and signoff are on the path and that `$PDK_ROOT` and `$FLOW_HOME` are set, and runs `make ci`. That target runs pytest, rebuilds the CI sample (sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 and sg13g2_inv_1 at tt_025C_1v20) from ngspice on cores 0 and 1 under its budget of 900 s, runs `signoff run` on `signoff/sky130hd.toml` and `signoff/ihp-sg13g2.toml`, and prints `signoff/pending`.

| run | cores | pytest | sample | whole `.ci/run` | verdict |
| --- | --- | --- | --- | --- | --- |
| clean clone, empty HOME, 2026-12-19, sky130 sample only | 8 (sample on 2) | 136 passed in 47 s | 68 ngspice runs, 388 s | 455 s | SIGNOFF OPEN |
| clean clone, empty HOME, 2026-12-20, both samples, whole run under `taskset -c 0,1` | 2 | 140 passed in 53 s | 95 ngspice runs, 702 s | 817 s for `make ci`, plus the install | SIGNOFF OPEN on both kits |

The sample uses 702 s of its 900 s budget. Against the first run, which rebuilt nand2_1 alone in 388 s, sg13g2_inv_1 adds about 300 s.

The clones had no `../shared` beside them, so `signoff` judged the lock not applicable there. In CI a copy of `shared/` stands beside the clone and the lock is compared.
