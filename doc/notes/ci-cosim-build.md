# CI: co-simulation library rebuilt beside pytest

The first clean-clone `.ci/run` with pytest beside the sign-off jobs (commit accefe3) stopped after 3.5 minutes. The sign-off sub-make rebuilt `build/cosim` while the co-simulation tests rebuilt the same folder, and Verilator lost its dependency file halfway (`opening dependency file verilator_shim.d: No such file`).

## Cause

`benches/cosim/build.sh` empties its output folder first, and both the tests' fixture and the `signoff` target's `cosim` prerequisite built into `build/cosim`.

## Fix

The tests build their library in a temporary folder of their own, and `make test` builds `build/cosim` once before it starts pytest and the sign-off jobs (`signoff-jobs`, which has no `cosim` prerequisite). The clean-clone runs of bd35127 and 05232ba passed with this.
