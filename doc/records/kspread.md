# Test-mode ratios under mismatch

This record is written by tools/kspread.tcl (make kspread), which runs the testmode bench of signoff/rangmc.toml at tt with 10 fixed-seed mismatch samples through `signoff sim`, outside CI. It was made on 2026-12-24 from commit 39b6fc9, and every figure comes from the extracted gm and the schematics of the other cells. A sample that printed no figure is listed as such and left out of the statistics.

The samples are listed below, with the deviation from the committed K15 and K30.

| Sample | K15 | K30 | K15 deviation (%) | K30 deviation (%) |
|---|---|---|---|---|
| 1 | 0.870763 | 0.829264 | -0.0558949 | -0.158409 |
| 2 | 0.870156 | 0.831988 | -0.12553 | 0.16954 |
| 3 | 0.866592 | 0.829627 | -0.534677 | -0.114716 |
| 4 | 0.874901 | 0.835451 | 0.419032 | 0.586417 |
| 5 | 0.867319 | 0.82939 | -0.451216 | -0.143263 |
| 6 | 0.865954 | 0.825866 | -0.607895 | -0.567517 |
| 7 | 0.861318 | 0.824904 | -1.13993 | -0.683407 |
| 8 | 0.859945 | 0.823589 | -1.29759 | -0.841744 |
| 9 | 0.863249 | 0.827697 | -0.918379 | -0.3471 |
| 10 | 0.886817 | 0.840888 | 1.78673 | 1.24104 |

The spread of each ratio is given below.

| Ratio | Samples with a value | Mean | Sigma | Sigma over mean (%) |
|---|---|---|---|---|
| K15 | 10 | 0.86870 | 0.00780 | 0.898 |
| K30 | 10 | 0.82987 | 0.00519 | 0.626 |
