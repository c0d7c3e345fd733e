# Test-mode ratios under mismatch

This record is written by tools/kspread.tcl (make kspread), which runs the testmode bench of signoff/rangmc.toml at tt with 10 fixed-seed mismatch samples through `signoff sim`, outside CI. It was made on 2026-12-23 from commit 954d1c3, and every figure comes from the schematic. A sample that printed no figure is listed as such and left out of the statistics. The sample folders are those of the previous run of this tool, read again with --reuse.

The samples are listed below, with the deviation from the committed K15 and K30.

| Sample | K15 | K30 | K15 deviation (%) | K30 deviation (%) |
|---|---|---|---|---|
| 1 | 0.856555 | 0.812732 | -1.64494 | -0.297897 |
| 2 | 0.879263 | 0.826154 | 0.962546 | 1.34874 |
| 3 | 0.889067 | 0.828257 | 2.08836 | 1.60673 |
| 4 | 0.8801 | 0.821766 | 1.05872 | 0.810361 |
| 5 | 0.859042 | 0.806007 | -1.35937 | -1.12287 |
| 6 | 0.871869 | 0.815827 | 0.113595 | 0.0817855 |
| 7 | 0.884017 | 0.825672 | 1.50849 | 1.28956 |
| 8 | 0.88003 | 0.822409 | 1.05071 | 0.889334 |
| 9 | 0.867294 | 0.814941 | -0.411765 | -0.0268448 |
| 10 | 0.863765 | 0.810047 | -0.81703 | -0.62724 |

The spread of each ratio is given below.

| Ratio | Samples with a value | Mean | Sigma | Sigma over mean (%) |
|---|---|---|---|---|
| K15 | 10 | 0.87310 | 0.01107 | 1.268 |
| K30 | 10 | 0.81838 | 0.00754 | 0.921 |
