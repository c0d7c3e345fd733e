# Corner crossings of rangmc

This record is written by tools/crossings.tcl (make crossings), which runs the benches window, buffer, vcm, startup, tune, function, testmode of tools/crossings.toml at the corners below with `signoff sim`, outside CI. It was made on 2026-12-23 from commit bc7a8e1, and every figure comes from the schematic.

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
| slow | function_tt | met on the schematic: -0.591049 dB (at least -1, at most 1) at slow |
| slow | function | met on the schematic: -0.591049 dB (at least -1, at most 1) at slow |
| slow | tune_low | met on the schematic: 4.71027 MHz (at most 15) at slow temp=27 vdd=3.0; 6 values from 4.2419 to 4.7103 |
| slow | tune_high | met on the schematic: 35.5898 MHz (at least 30) at slow temp=125 vdd=3.0; 6 values from 35.59 to 36.059 |
| slow | test_ratio_15 | met on the schematic: 0.65747 % (at least -5, at most 5) at slow |
| slow | test_ratio_30 | met on the schematic: 2.11962 % (at least -5, at most 5) at slow |
| slow | test_k15_typical | missed on the schematic: 0.65747 % (at least -0.5, at most 0.5) at slow |
| slow | test_k30_typical | missed on the schematic: 2.11962 % (at least -0.5, at most 0.5) at slow |
| slow | buffer_pole | met on the schematic: 153.218 MHz (at least 150) at slow temp=125; 3 values from 153.22 to 207.66 |
| slow | window_gm | met on the schematic: 35.6421 mV (at least 0) at slow temp=-40 vdd=3.0; 6 values from 35.642 to 240.26 |
| slow | window_gmbuf | met on the schematic: 58.7808 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 58.781 to 391.32 |
| slow | window_gm_stack | met on the schematic: 16.0297 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 16.03 to 90.126 |
| slow | window_gmbuf_stack | met on the schematic: 78.6548 mV (at least 0) at slow temp=125 vdd=3.0; 6 values from 78.655 to 99.159 |
| slow | vcm_load | met on the schematic: 6.44089 mV (at most 10) at slow temp=125; 3 values from 4.835 to 6.4409 |
| slow | startup_sink | met on the schematic: 120.052 uA (at least 20) at slow temp=-40; 3 values from 120.05 to 168.21 |
| slow | pulldown_off | met on the schematic: 9.64692e-06 uA (at most 1) at slow temp=125; 3 values from 1.279e-11 to 9.6469e-06 |
| slow | test_v3_15 | met on the schematic: 193.117 mV (at most 300) at slow |
| slow | test_v3_30 | met on the schematic: 226.439 mV (at most 300) at slow |
| slow | test_edges_15 | met on the schematic: 13 (at least 10) at slow |
| slow | test_edges_30 | met on the schematic: 25 (at least 10) at slow |
| fast_low | function_tt | met on the schematic: -0.843325 dB (at least -1, at most 1) at fast_low |
| fast_low | function | met on the schematic: -0.843325 dB (at least -1, at most 1) at fast_low |
| fast_low | tune_low | met on the schematic: 4.99828 MHz (at most 15) at fast_low temp=27 vdd=3.0; 6 values from 4.2842 to 4.9983 |
| fast_low | tune_high | met on the schematic: 52.9611 MHz (at least 30) at fast_low temp=125 vdd=3.0; 6 values from 52.961 to 54.108 |
| fast_low | test_ratio_15 | met on the schematic: -0.689762 % (at least -5, at most 5) at fast_low |
| fast_low | test_ratio_30 | met on the schematic: -3.29971 % (at least -5, at most 5) at fast_low |
| fast_low | test_k15_typical | missed on the schematic: -0.689762 % (at least -0.5, at most 0.5) at fast_low |
| fast_low | test_k30_typical | missed on the schematic: -3.29971 % (at least -0.5, at most 0.5) at fast_low |
| fast_low | buffer_pole | met on the schematic: 185.159 MHz (at least 150) at fast_low temp=125; 3 values from 185.16 to 266.16 |
| fast_low | window_gm | met on the schematic: 16.7125 mV (at least 0) at fast_low temp=-40 vdd=3.0; 6 values from 16.712 to 214.72 |
| fast_low | window_gmbuf | met on the schematic: 0.64398 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 0.64398 to 355.08 |
| fast_low | window_gm_stack | met on the schematic: 16.8752 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 16.875 to 87.813 |
| fast_low | window_gmbuf_stack | met on the schematic: 43.7231 mV (at least 0) at fast_low temp=125 vdd=3.0; 6 values from 43.723 to 66.804 |
| fast_low | vcm_load | met on the schematic: 6.11237 mV (at most 10) at fast_low temp=125; 3 values from 4.5854 to 6.1124 |
| fast_low | startup_sink | met on the schematic: 213.868 uA (at least 20) at fast_low temp=-40; 3 values from 213.87 to 231.44 |
| fast_low | pulldown_off | met on the schematic: 8.81391e-05 uA (at most 1) at fast_low temp=125; 3 values from 4.5596e-10 to 8.8139e-05 |
| fast_low | test_v3_15 | met on the schematic: 123.305 mV (at most 300) at fast_low |
| fast_low | test_v3_30 | met on the schematic: 176.058 mV (at most 300) at fast_low |
| fast_low | test_edges_15 | met on the schematic: 13 (at least 10) at fast_low |
| fast_low | test_edges_30 | met on the schematic: 24 (at least 10) at fast_low |
| ss_low_rc | function_tt | met on the schematic: -0.571551 dB (at least -1, at most 1) at ss_low_rc |
| ss_low_rc | function | met on the schematic: -0.571551 dB (at least -1, at most 1) at ss_low_rc |
| ss_low_rc | tune_low | met on the schematic: 6.44523 MHz (at most 15) at ss_low_rc temp=27 vdd=3.0; 6 values from 5.8129 to 6.4452 |
| ss_low_rc | tune_high | met on the schematic: 52.843 MHz (at least 30) at ss_low_rc temp=125 vdd=3.0; 6 values from 52.843 to 54.321 |
| ss_low_rc | test_ratio_15 | met on the schematic: -2.18228 % (at least -5, at most 5) at ss_low_rc |
| ss_low_rc | test_ratio_30 | met on the schematic: -2.43837 % (at least -5, at most 5) at ss_low_rc |
| ss_low_rc | test_k15_typical | missed on the schematic: -2.18228 % (at least -0.5, at most 0.5) at ss_low_rc |
| ss_low_rc | test_k30_typical | missed on the schematic: -2.43837 % (at least -0.5, at most 0.5) at ss_low_rc |
| ss_low_rc | buffer_pole | met on the schematic: 176.03 MHz (at least 150) at ss_low_rc temp=125; 3 values from 176.03 to 248.43 |
| ss_low_rc | window_gm | missed on the schematic: -76.4375 mV (at least 0) at ss_low_rc temp=-40 vdd=3.0; 6 values from -76.438 to 111.43, 3 outside |
| ss_low_rc | window_gmbuf | missed on the schematic: -100.914 mV (at least 0) at ss_low_rc temp=-40 vdd=3.0; 6 values from -100.91 to 188.75, 3 outside |
| ss_low_rc | window_gm_stack | missed on the schematic: -7.55186 mV (at least 0) at ss_low_rc temp=125 vdd=3.0; 6 values from -7.5519 to 60.02, 2 outside |
| ss_low_rc | window_gmbuf_stack | met on the schematic: 46.6423 mV (at least 0) at ss_low_rc temp=125 vdd=3.0; 6 values from 46.642 to 68.637 |
| ss_low_rc | vcm_load | met on the schematic: 6.42527 mV (at most 10) at ss_low_rc temp=125; 3 values from 4.8225 to 6.4253 |
| ss_low_rc | startup_sink | met on the schematic: 206.712 uA (at least 20) at ss_low_rc temp=125; 3 values from 206.71 to 230.85 |
| ss_low_rc | pulldown_off | met on the schematic: 3.8934e-05 uA (at most 1) at ss_low_rc temp=125; 3 values from 1.4506e-10 to 3.8934e-05 |
| ss_low_rc | test_v3_15 | met on the schematic: 152.346 mV (at most 300) at ss_low_rc |
| ss_low_rc | test_v3_30 | met on the schematic: 187.469 mV (at most 300) at ss_low_rc |
| ss_low_rc | test_edges_15 | met on the schematic: 12 (at least 10) at ss_low_rc |
| ss_low_rc | test_edges_30 | met on the schematic: 23 (at least 10) at ss_low_rc |
| ff_high_rc | function_tt | missed on the schematic: -1.01859 dB (at least -1, at most 1) at ff_high_rc |
| ff_high_rc | function | missed on the schematic: -1.01859 dB (at least -1, at most 1) at ff_high_rc |
| ff_high_rc | tune_low | met on the schematic: 3.71074 MHz (at most 15) at ff_high_rc temp=125 vdd=3.0; 6 values from 3.1224 to 3.7107 |
| ff_high_rc | tune_high | met on the schematic: 35.2851 MHz (at least 30) at ff_high_rc temp=125 vdd=3.0; 6 values from 35.285 to 35.758 |
| ff_high_rc | test_ratio_15 | met on the schematic: 3.22189 % (at least -5, at most 5) at ff_high_rc |
| ff_high_rc | test_ratio_30 | met on the schematic: 2.37018 % (at least -5, at most 5) at ff_high_rc |
| ff_high_rc | test_k15_typical | missed on the schematic: 3.22189 % (at least -0.5, at most 0.5) at ff_high_rc |
| ff_high_rc | test_k30_typical | missed on the schematic: 2.37018 % (at least -0.5, at most 0.5) at ff_high_rc |
| ff_high_rc | buffer_pole | met on the schematic: 162.96 MHz (at least 150) at ff_high_rc temp=125; 3 values from 162.96 to 226.29 |
| ff_high_rc | window_gm | met on the schematic: 126.948 mV (at least 0) at ff_high_rc temp=-40 vdd=3.0; 6 values from 126.95 to 350.82 |
| ff_high_rc | window_gmbuf | met on the schematic: 152.507 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 152.51 to 540.2 |
| ff_high_rc | window_gm_stack | met on the schematic: 16.7183 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 16.718 to 117.72 |
| ff_high_rc | window_gmbuf_stack | met on the schematic: 75.9949 mV (at least 0) at ff_high_rc temp=125 vdd=3.0; 6 values from 75.995 to 96.928 |
| ff_high_rc | vcm_load | met on the schematic: 6.01217 mV (at most 10) at ff_high_rc temp=125; 3 values from 4.5342 to 6.0122 |
| ff_high_rc | startup_sink | missed on the schematic: -361.018 uA (at least 20) at ff_high_rc temp=-40; 3 values from -361.02 to 26.282, 2 outside |
| ff_high_rc | pulldown_off | met on the schematic: 1.08916e-06 uA (at most 1) at ff_high_rc temp=125; 3 values from 7.9765e-14 to 1.0892e-06 |
| ff_high_rc | test_v3_15 | met on the schematic: 186.301 mV (at most 300) at ff_high_rc |
| ff_high_rc | test_v3_30 | met on the schematic: 234.594 mV (at most 300) at ff_high_rc |
| ff_high_rc | test_edges_15 | met on the schematic: 13 (at least 10) at ff_high_rc |
| ff_high_rc | test_edges_30 | met on the schematic: 25 (at least 10) at ff_high_rc |
