# Flow bench stopped under make test

The first CI run with the `flow` bench failed its three rows with "flow stopped with status 2". The flow's log ended with `No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc` and `Waiting for unfinished jobs`. The bench had gone through when started by `signoff sim` from a shell.

CI starts `signoff run` from `make -j4 test`, so the environment carried `MAKEFLAGS` with make's job server. The stock flow's make took it over and ran its steps in parallel, and the floorplan's constraint file was wanted before the step that writes it had run. Run by hand with `MAKEFLAGS=-j4` set, the bench failed the same way.

`scripts/flow.py` now starts the flow's make without `MAKEFLAGS`, `MFLAGS`, `MAKELEVEL` and `MAKEOVERRIDES`. With `MAKEFLAGS=-j4` set it went through and printed the earlier figures (0 violations, setup slack 3.949 ns, hold slack 0.166 ns).
