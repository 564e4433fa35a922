# Review table

One row per finding of the design review of the architecture. Each row names the test or run that shows the fix, and its latest result, or the step of the architecture's order of work that will build it. Results come from the run of `make test` in the change that last touched the row.

| finding | fix shown by | latest result |
|---|---|---|
| R1. Implants and HVTP cannot be painted in Magic | signoff `drc` and `abutment` on every pair and flip of the row cells | pass for `axtune_einvn_1` and `axtune_tap_1`. The tap keeps its own implants only (second review, case 1), with its hints held one implant spacing off the well edge |
| R2. The sizing loop could not move far enough | sizing runs on `axtune_einvn_1` and `axtune_mux4_1`, a unit test of the search, runs with `AXTUNE_JOBS=1` and `4` | not built yet, step 5 (the sizing loop) |
| R3. Sleep leakage missed the well current | unit test on the kit's ebufn_2 vector, second simulation per three-state cell | not built yet, step 2 (characterisation) |
| R4. Three-state cells had no disable arcs | signoff `liberty` on einvn_1 and ebufn_2, one disable point against a second simulation | not built yet, step 2 (characterisation) |
| R5. The exhaustive Euler check could never finish | `tests/euler.test`: `euler-exhaustive-states-*` on two 13-edge mux4 networks, and `make unit` time in CI | pass; the and-or mux4 network takes 75,007 remembered states |
| R6. Folded fingers were not in the graph | unit test counting the diffusion breaks in the drawn ebufn_2 | not built yet, step 3 (ebufn_2) |
| R7. The column grid was finer than the li1 and poly rules | `tests/channel.test`: `channel-pad-*` (neighbouring pads staggered), `channel-vertical-*`; signoff `drc` on every cell | pass |
| R8. A slice could have asked for another layout of a cell | pin sides are read only from `cells/CELL/cell.tcl`; signoff `routed` | the generator reads no other source of sides; `routed` waits for step 4 (the slice) |
| R9. Extra corners would leave views that CI never rebuilds | `[[rebuilt]]` naming exactly the tt and ss Liberty files | not built yet, steps 2 and 6 |
| R10. The A0/S fault could be lost before logic saw it | signoff `faults` reporting the entry caught by `logic` | not built yet, step 2 (axtune_mux2_1) |
| R11. The CI budget held only on 8 cores | the stage table in the CI log | on the clean-clone `.ci/run` of the first cells (nproc 8): `make unit` 0.12 CPU-minutes, cell builds 0.03, `signoff run` 0.44 (14 s wall), all of `make test` 0.60. Characterisation is not built yet |
| R12. One spill net is not one spill track | `tests/channel.test`: `channel-spill-1` (two disjoint spills accepted), `channel-spill-2` and `-3` (overlapping spills refused) | pass |

The cases of the second review of the plan are entered in the note "Design review cases".
