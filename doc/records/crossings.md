# Corner crossings of rangmc

This record is written by tools/crossings.tcl (make crossings), which runs the benches window, buffer, vcm, startup, tune, function, testmode of tools/crossings.toml at the corners below with `signoff sim`, outside CI. It was made on 2026-12-24 from commit 39b6fc9, and every figure comes from the extracted gm and the schematics of the other cells.

The crossings are listed below.

| Corner | Process, supply, temperature, passives |
|---|---|
| slow | ss, 3.0 V, -40 C, res and cap wcs |
| fast_low | ff, 3.0 V, 125 C, res and cap bcs |
| ss_low_rc | ss, 3.0 V, -40 C, res and cap bcs |
| ff_high_rc | ff, 3.6 V, 125 C, res and cap wcs |

The rows at each crossing are listed below, as signoff printed them.

| Corner | Row | Result |
|---|---|---|
| slow | function_tt | met on the schematic: -0.604248 dB (at least -1, at most 1) at slow |
| slow | function | met on the schematic: -0.604248 dB (at least -1, at most 1) at slow |
| slow | tune_low | met on the schematic: 4.35222 MHz (at most 15) at slow temp=27 vdd=3.0; 6 values from 3.9276 to 4.3522 |
| slow | tune_high | met on the schematic: 31.0796 MHz (at least 30) at slow temp=125 vdd=3.0; 6 values from 31.08 to 31.692 |
| slow | test_ratio_15 | met on the schematic: 0.559986 % (at least -5, at most 5) at slow |
| slow | test_ratio_30 | met on the schematic: 1.25124 % (at least -5, at most 5) at slow |
| slow | test_k15_typical | missed on the schematic: 0.559986 % (at least -0.5, at most 0.5) at slow |
| slow | test_k30_typical | missed on the schematic: 1.25124 % (at least -0.5, at most 0.5) at slow |
| slow | buffer_pole | met on the schematic: 153.202 MHz (at least 150) at slow temp=125; 3 values from 153.2 to 207.66 |
| slow | window_gm | met on the schematic: 39.3184 mV (at least 0) at slow temp=-40 vdd=3.0; 6 values from 39.318 to 244.14 |
| slow | window_gmbuf | met on the schematic: 58.8274 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 58.827 to 391.29 |
| slow | window_gm_stack | met on the schematic: 22.0982 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 22.098 to 86.657 |
| slow | window_gmbuf_stack | met on the schematic: 78.7011 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 78.701 to 99.194 |
| slow | vcm_load | met on the schematic: 6.42075 mV (at most 10) at slow temp=125; 3 values from 4.823 to 6.4207 |
| slow | startup_sink | met on the schematic: 101.109 uA (at least 20) at slow temp=-40; 3 values from 101.11 to 160.42 |
| slow | pulldown_off | met on the schematic: 9.42468e-06 uA (at most 1) at slow temp=125; 3 values from 1.2377e-11 to 9.4247e-06 |
| slow | test_v3_15 | met on the schematic: 206.391 mV (at most 300) at slow |
| slow | test_v3_30 | met on the schematic: 241.958 mV (at most 300) at slow |
| slow | test_edges_15 | met on the schematic: 13 (at least 10) at slow |
| slow | test_edges_30 | met on the schematic: 26 (at least 10) at slow |
| slow | function_residual | met on the schematic: 0.0318862 % (at most 1) at slow |
| slow | function_vcm_load | met on the schematic: 27.8167 mV (at most 200) at slow |
| fast_low | function_tt | met on the schematic: -0.860597 dB (at least -1, at most 1) at fast_low |
| fast_low | function | met on the schematic: -0.860597 dB (at least -1, at most 1) at fast_low |
| fast_low | tune_low | met on the schematic: 4.59876 MHz (at most 15) at fast_low temp=125 vdd=3.0; 6 values from 3.9364 to 4.5988 |
| fast_low | tune_high | met on the schematic: 46.4604 MHz (at least 30) at fast_low temp=-40 vdd=3.0; 6 values from 46.46 to 46.873 |
| fast_low | test_ratio_15 | met on the schematic: -0.894638 % (at least -5, at most 5) at fast_low |
| fast_low | test_ratio_30 | met on the schematic: -3.48348 % (at least -5, at most 5) at fast_low |
| fast_low | test_k15_typical | missed on the schematic: -0.894638 % (at least -0.5, at most 0.5) at fast_low |
| fast_low | test_k30_typical | missed on the schematic: -3.48348 % (at least -0.5, at most 0.5) at fast_low |
| fast_low | buffer_pole | met on the schematic: 185.12 MHz (at least 150) at fast_low temp=125; 3 values from 185.12 to 266.12 |
| fast_low | window_gm | met on the schematic: 23.0485 mV (at least 0) at fast_low temp=-40 vdd=3.0; 6 values from 23.049 to 221.01 |
| fast_low | window_gmbuf | met on the schematic: 0.682505 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 0.68251 to 355.05 |
| fast_low | window_gm_stack | met on the schematic: 19.0448 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 19.045 to 84.058 |
| fast_low | window_gmbuf_stack | met on the schematic: 43.7616 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 43.762 to 66.834 |
| fast_low | vcm_load | met on the schematic: 6.08563 mV (at most 10) at fast_low temp=125; 3 values from 4.5742 to 6.0856 |
| fast_low | startup_sink | met on the schematic: 219.752 uA (at least 20) at fast_low temp=-40; 3 values from 219.75 to 231.28 |
| fast_low | pulldown_off | met on the schematic: 8.4989e-05 uA (at most 1) at fast_low temp=125; 3 values from 4.3119e-10 to 8.4989e-05 |
| fast_low | test_v3_15 | met on the schematic: 134.061 mV (at most 300) at fast_low |
| fast_low | test_v3_30 | met on the schematic: 189.929 mV (at most 300) at fast_low |
| fast_low | test_edges_15 | met on the schematic: 13 (at least 10) at fast_low |
| fast_low | test_edges_30 | met on the schematic: 24 (at least 10) at fast_low |
| fast_low | function_residual | met on the schematic: 0.0553924 % (at most 1) at fast_low |
| fast_low | function_vcm_load | met on the schematic: 6.5179 mV (at most 200) at fast_low |
| ss_low_rc | function_tt | met on the schematic: -0.583458 dB (at least -1, at most 1) at ss_low_rc |
| ss_low_rc | function | met on the schematic: -0.583458 dB (at least -1, at most 1) at ss_low_rc |
| ss_low_rc | tune_low | met on the schematic: 5.88513 MHz (at most 15) at ss_low_rc temp=27 vdd=3.0; 6 values from 5.3267 to 5.8851 |
| ss_low_rc | tune_high | met on the schematic: 46.5883 MHz (at least 30) at ss_low_rc temp=125 vdd=3.0; 6 values from 46.588 to 47.159 |
| ss_low_rc | test_ratio_15 | met on the schematic: -2.76256 % (at least -5, at most 5) at ss_low_rc |
| ss_low_rc | test_ratio_30 | met on the schematic: -3.22038 % (at least -5, at most 5) at ss_low_rc |
| ss_low_rc | test_k15_typical | missed on the schematic: -2.76256 % (at least -0.5, at most 0.5) at ss_low_rc |
| ss_low_rc | test_k30_typical | missed on the schematic: -3.22038 % (at least -0.5, at most 0.5) at ss_low_rc |
| ss_low_rc | buffer_pole | met on the schematic: 176.002 MHz (at least 150) at ss_low_rc temp=125; 3 values from 176 to 248.41 |
| ss_low_rc | window_gm | missed on the schematic: -69.1189 mV (at least 0) at ss_low_rc temp=-40 vdd=3.0; 6 values from -69.119 to 117.47, 3 outside |
| ss_low_rc | window_gmbuf | missed on the schematic: -100.927 mV (at least 0) at ss_low_rc temp=-40 vdd=3.0; 6 values from -100.93 to 188.72, 3 outside |
| ss_low_rc | window_gm_stack | missed on the schematic: -5.32835 mV (at least 0) at ss_low_rc temp=125 vdd=3.0; 6 values from -5.3284 to 56.909, 1 outside |
| ss_low_rc | window_gmbuf_stack | met on the schematic: 46.6839 mV (at least 0) at ss_low_rc temp=125 vdd=3.0; 6 values from 46.684 to 68.67 |
| ss_low_rc | vcm_load | met on the schematic: 6.40345 mV (at most 10) at ss_low_rc temp=125; 3 values from 4.8103 to 6.4035 |
| ss_low_rc | startup_sink | met on the schematic: 201.594 uA (at least 20) at ss_low_rc temp=125; 3 values from 201.59 to 226.67 |
| ss_low_rc | pulldown_off | met on the schematic: 3.74564e-05 uA (at most 1) at ss_low_rc temp=125; 3 values from 1.3487e-10 to 3.7456e-05 |
| ss_low_rc | test_v3_15 | met on the schematic: 164.491 mV (at most 300) at ss_low_rc |
| ss_low_rc | test_v3_30 | met on the schematic: 201.646 mV (at most 300) at ss_low_rc |
| ss_low_rc | test_edges_15 | met on the schematic: 13 (at least 10) at ss_low_rc |
| ss_low_rc | test_edges_30 | met on the schematic: 24 (at least 10) at ss_low_rc |
| ss_low_rc | function_residual | met on the schematic: 0.0377418 % (at most 1) at ss_low_rc |
| ss_low_rc | function_vcm_load | met on the schematic: 13.5226 mV (at most 200) at ss_low_rc |
| ff_high_rc | function_tt | missed on the schematic: -1.04206 dB (at least -1, at most 1) at ff_high_rc |
| ff_high_rc | function | missed on the schematic: -1.04206 dB (at least -1, at most 1) at ff_high_rc |
| ff_high_rc | tune_low | met on the schematic: 3.44883 MHz (at most 15) at ff_high_rc temp=125 vdd=3.0; 6 values from 2.904 to 3.4488 |
| ff_high_rc | tune_high | met on the schematic: 30.6513 MHz (at least 30) at ff_high_rc temp=125 vdd=3.0; 6 values from 30.651 to 31.368 |
| ff_high_rc | test_ratio_15 | met on the schematic: 4.61662 % (at least -5, at most 5) at ff_high_rc |
| ff_high_rc | test_ratio_30 | met on the schematic: 4.36802 % (at least -5, at most 5) at ff_high_rc |
| ff_high_rc | test_k15_typical | missed on the schematic: 4.61662 % (at least -0.5, at most 0.5) at ff_high_rc |
| ff_high_rc | test_k30_typical | missed on the schematic: 4.36802 % (at least -0.5, at most 0.5) at ff_high_rc |
| ff_high_rc | buffer_pole | met on the schematic: 162.929 MHz (at least 150) at ff_high_rc temp=125; 3 values from 162.93 to 226.24 |
| ff_high_rc | window_gm | met on the schematic: 130.904 mV (at least 0) at ff_high_rc temp=-40 vdd=3.0; 6 values from 130.9 to 355.17 |
| ff_high_rc | window_gmbuf | met on the schematic: 152.552 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 152.55 to 540.17 |
| ff_high_rc | window_gm_stack | met on the schematic: 23.6442 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 23.644 to 113.56 |
| ff_high_rc | window_gmbuf_stack | met on the schematic: 76.0365 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 76.037 to 96.96 |
| ff_high_rc | vcm_load | met on the schematic: 5.99333 mV (at most 10) at ff_high_rc temp=125; 3 values from 4.5192 to 5.9933 |
| ff_high_rc | startup_sink | missed on the schematic: -361.018 uA (at least 20) at ff_high_rc temp=-40; 3 values from -361.02 to 26.282, 2 outside |
| ff_high_rc | pulldown_off | met on the schematic: 1.07033e-06 uA (at most 1) at ff_high_rc temp=125; 3 values from 7.8461e-14 to 1.0703e-06 |
| ff_high_rc | test_v3_15 | met on the schematic: 198.106 mV (at most 300) at ff_high_rc |
| ff_high_rc | test_v3_30 | met on the schematic: 248.266 mV (at most 300) at ff_high_rc |
| ff_high_rc | test_edges_15 | met on the schematic: 14 (at least 10) at ff_high_rc |
| ff_high_rc | test_edges_30 | met on the schematic: 26 (at least 10) at ff_high_rc |
| ff_high_rc | function_residual | met on the schematic: 0.0540918 % (at most 1) at ff_high_rc |
| ff_high_rc | function_vcm_load | met on the schematic: 22.8226 mV (at most 200) at ff_high_rc |
