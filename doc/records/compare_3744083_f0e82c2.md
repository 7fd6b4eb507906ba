Written by tools/compare_values.py from doc/records/araso_values.csv (before) and doc/records/araso_values_f0e82c2.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| agc_stability | ff_hot range=0 | 0.01359 | 0.01184 | % |  |
| agc_stability | ff_hot range=1 | 3.513 | 3.511 | % |  |
| agc_stability | ss_cold range=0 | 0.01075 | 0.01068 | % |  |
| agc_stability | ss_cold range=1 | 0.009995 | 0.009421 | % |  |
| agc_stability | tt range=0 | 0.0107 | 0.01183 | % |  |
| agc_stability | tt range=1 | 0.01335 | 0.01627 | % |  |
| amplitude | ff_hot range=0 | 1.045 | 1.045 | % |  |
| amplitude | ff_hot range=1 | 1.137 | 1.137 | % |  |
| amplitude | ss_cold range=0 | 2.277 | 2.276 | % |  |
| amplitude | ss_cold range=1 | 2.618 | 2.618 | % |  |
| amplitude | tt range=0 | 0.316 | 0.3163 | % |  |
| amplitude | tt range=1 | 0.6973 | 0.6972 | % |  |
| amplitude_mismatch | tt range=1 sample 1 | 2.918 | 2.918 | % |  |
| amplitude_mismatch | tt range=1 sample 2 | 2.881 | 2.881 | % |  |
| amplitude_mismatch | tt range=1 sample 3 | 6.913 | 6.915 | % |  |
| amplitude_mismatch | tt range=1 sample 4 | 3.999 | 3.992 | % |  |
| amplitude_mismatch | tt range=1 sample 5 | 6.039 | 6.04 | % |  |
| amplitude_mismatch | tt range=1 sample 6 | 4.618 | 4.617 | % |  |
| amplitude_mismatch | tt range=1 sample 7 | 4.778 | 4.765 | % |  |
| amplitude_mismatch | tt range=1 sample 8 | 3.472 | 3.471 | % |  |
| disturbance_overshoot | ff_hot | 0.7206 | 0.7193 | % |  |
| disturbance_overshoot | ss_cold | 4.956 | 4.954 | % |  |
| disturbance_overshoot | tt | 0.2338 | 0.2342 | % |  |
| disturbance_settling | ff_hot | 19.31 | 19.31 | cycles |  |
| disturbance_settling | ss_cold | 15.62 | 15.62 | cycles |  |
| disturbance_settling | tt | 17.02 | 17.02 | cycles |  |
| drift_cold_pct | tt | 21.08 | 21.08 | % |  |
| drift_hot_pct | tt | -19.39 | -19.39 | % |  |
| en_low_output_cos | ff_hot | 0.0001381 | 0.0001381 | uA |  |
| en_low_output_cos | ss_cold | 6.538e-05 | 6.538e-05 | uA |  |
| en_low_output_cos | tt | 7.317e-05 | 7.319e-05 | uA |  |
| en_low_output_sin | ff_hot | 0.0001377 | 0.0001377 | uA |  |
| en_low_output_sin | ss_cold | 6.513e-05 | 6.512e-05 | uA |  |
| en_low_output_sin | tt | 7.288e-05 | 7.29e-05 | uA |  |
| en_low_supply | ff_hot | 0.07096 | 0.07101 | uA |  |
| en_low_supply | ss_cold | 0.04265 | 0.04265 | uA |  |
| en_low_supply | tt | 0.05063 | 0.05065 | uA |  |
| function | ff_hot range=0 | 0.02079 | 0.02196 | % |  |
| function | ff_hot range=1 | 0.05566 | 0.05906 | % |  |
| function | ss_cold range=0 | 0.02252 | 0.02168 | % |  |
| function | ss_cold range=1 | 0.04103 | 0.04474 | % |  |
| function | tt range=0 | 0.02238 | 0.02252 | % |  |
| function | tt range=1 | 0.02722 | 0.026 | % |  |
| function_typ | tt range=0 | 0.06839 | 0.07295 | % |  |
| function_typ | tt range=1 | 0.1128 | 0.1071 | % |  |
| linearity | ff_hot range=0 | 0.9262 | 0.9262 | % |  |
| linearity | ff_hot range=1 | 0.9135 | 0.9135 | % |  |
| linearity | ss_cold range=0 | 1.914 | 1.914 | % |  |
| linearity | ss_cold range=1 | 1.839 | 1.839 | % |  |
| linearity | tt range=0 | 1.362 | 1.362 | % |  |
| linearity | tt range=1 | 1.327 | 1.327 | % |  |
| linearity_slow_hot | ss_cold range=0 temp=85 | 0.7994 | 0.7994 | % |  |
| linearity_slow_hot | ss_cold range=1 temp=85 | 0.7905 | 0.7905 | % |  |
| linearity_typ | tt range=0 | 1.949 | 1.949 | % |  |
| linearity_typ | tt range=1 | 1.905 | 1.905 | % |  |
| model | ff_hot | 1.736 | 1.736 | % |  |
| model | ss_cold | 1.534 | 1.534 | % |  |
| model | tt | 1.488 | 1.511 | % |  |
| model_amplitude | ff_hot | 3.224 | 3.222 | % |  |
| model_amplitude | ss_cold | 0.8528 | 0.8566 | % |  |
| model_amplitude | tt | 1.605 | 1.607 | % |  |
| model_idd_off | ff_hot | 0.07096 | 0.07101 | uA |  |
| model_idd_off | ss_cold | 0.04265 | 0.04265 | uA |  |
| model_idd_off | tt | 0.05063 | 0.05065 | uA |  |
| model_idd_run | ff_hot | 309.6 | 309.6 | uA |  |
| model_idd_run | ss_cold | 302.5 | 302.5 | uA |  |
| model_idd_run | tt | 306.1 | 306.1 | uA |  |
| model_k_hi | ff_hot | 45.43 | 45.43 | kHz/uA |  |
| model_k_hi | ss_cold | 51.14 | 51.14 | kHz/uA |  |
| model_k_hi | tt | 48.62 | 48.62 | kHz/uA |  |
| model_k_lo | ff_hot | 9.157 | 9.157 | kHz/uA |  |
| model_k_lo | ss_cold | 10.17 | 10.17 | kHz/uA |  |
| model_k_lo | tt | 9.714 | 9.714 | kHz/uA |  |
| model_k_reach | ff_hot | 14.23 | 15.23 |  | yes |
| model_k_reach | ss_cold | 9.209 | 10.21 |  | yes |
| model_k_reach | tt | 11.24 | 12.24 |  | yes |
| model_ki_hi | ff_hot | 0.001494 | 0.001494 |  |  |
| model_ki_hi | ss_cold | 0.003238 | 0.003238 |  |  |
| model_ki_hi | tt | 0.00242 | 0.00242 |  |  |
| model_ki_lo | ff_hot | 0.001628 | 0.001628 |  |  |
| model_ki_lo | ss_cold | 0.003269 | 0.003269 |  |  |
| model_ki_lo | tt | 0.002554 | 0.002554 |  |  |
| model_kp | ff_hot | 0.06671 | 0.06671 |  |  |
| model_kp | ss_cold | 0.1458 | 0.1458 |  |  |
| model_kp | tt | 0.1033 | 0.1033 |  |  |
| model_preset_cos | ff_hot | 0.4098 | 0.4098 |  |  |
| model_preset_cos | ss_cold | 0.4002 | 0.4003 |  |  |
| model_preset_cos | tt | 0.4059 | 0.4061 |  |  |
| model_preset_sin | ff_hot | 0.03235 | 0.03223 |  | yes |
| model_preset_sin | ss_cold | 0.02749 | 0.02757 |  | yes |
| model_preset_sin | tt | 0.03094 | 0.03062 |  | yes |
| model_preset_time | ff_hot | 21.18 | 21.17 | us |  |
| model_preset_time | ss_cold | 29 | 29 | us |  |
| model_preset_time | tt | 24.9 | 24.89 | us |  |
| model_release | ff_hot | 32.47 | 32.47 | us |  |
| model_release | ss_cold | 40.08 | 40.08 | us |  |
| model_release | tt | 36.19 | 36.19 | us |  |
| model_supply_off | ff_hot | 2.484 | 2.484 | V |  |
| model_supply_off | ss_cold | 2.687 | 2.687 | V |  |
| model_supply_off | tt | 2.587 | 2.587 | V |  |
| model_supply_on | ff_hot | 2.581 | 2.581 | V |  |
| model_supply_on | ss_cold | 2.765 | 2.765 | V |  |
| model_supply_on | tt | 2.673 | 2.673 | V |  |
| model_trim_fit | ff_hot | 0.01 | 0.0104 | % |  |
| model_trim_fit | ss_cold | 0.0171 | 0.0169 | % |  |
| model_trim_fit | tt | 0.0103 | 0.0103 | % |  |
| power_up_overshoot | ff_hot range=0 | 0.01347 | 0.01208 | % |  |
| power_up_overshoot | ff_hot range=1 | 3.498 | 3.513 | % |  |
| power_up_overshoot | ss_cold range=0 | 0.01015 | 0.01073 | % |  |
| power_up_overshoot | ss_cold range=1 | 0.009894 | 0.008252 | % |  |
| power_up_overshoot | tt range=0 | 0.0106 | 0.01154 | % |  |
| power_up_overshoot | tt range=1 | 0.01195 | 0.01322 | % |  |
| power_up_slow_amplitude | ff_hot range=1 tramp=1m | 0.4698 | 0.4696 | % |  |
| power_up_slow_amplitude | ss_cold range=1 tramp=1m | 2.678 | 2.679 | % |  |
| power_up_slow_amplitude | tt range=1 tramp=1m | 0.7011 | 0.7011 | % |  |
| power_up_slow_startup | ff_hot range=1 tramp=1m | 0.8584 | 0.8577 | cycles |  |
| power_up_slow_startup | ss_cold range=1 tramp=1m | 0.9884 | 0.9853 | cycles |  |
| power_up_slow_startup | tt range=1 tramp=1m | 0.8717 | 0.8794 | cycles |  |
| power_up_startup | ff_hot range=0 | 5.496 | 5.496 | cycles |  |
| power_up_startup | ff_hot range=1 | 9.497 | 9.5 | cycles |  |
| power_up_startup | ss_cold range=0 | 4.035 | 4.035 | cycles |  |
| power_up_startup | ss_cold range=1 | 14.06 | 14.06 | cycles |  |
| power_up_startup | tt range=0 | 4.768 | 4.768 | cycles |  |
| power_up_startup | tt range=1 | 10.9 | 10.9 | cycles |  |
| pulse_restart_cycles | ff_hot | 9.569 | 9.569 | cycles |  |
| pulse_restart_cycles | ss_cold | 13.32 | 13.32 | cycles |  |
| pulse_restart_cycles | tt | 10.95 | 10.95 | cycles |  |
| pulse_restart_overshoot | ff_hot | 3.187 | 3.187 | % |  |
| pulse_restart_overshoot | ss_cold | 0.1897 | 0.1894 | % |  |
| pulse_restart_overshoot | tt | 0.04628 | 0.04792 | % |  |
| quadrature | ff_hot range=0 | 0.1343 | 0.1343 | deg |  |
| quadrature | ff_hot range=1 | 0.6177 | 0.6177 | deg |  |
| quadrature | ss_cold range=0 | 0.1219 | 0.1219 | deg |  |
| quadrature | ss_cold range=1 | 0.5795 | 0.5795 | deg |  |
| quadrature | tt range=0 | 0.1232 | 0.1232 | deg |  |
| quadrature | tt range=1 | 0.5867 | 0.5867 | deg |  |
| quadrature_mismatch | tt range=1 sample 1 | 0.2477 | 0.2475 | deg |  |
| quadrature_mismatch | tt range=1 sample 2 | 0.1623 | 0.1628 | deg | yes |
| quadrature_mismatch | tt range=1 sample 3 | 0.04408 | 0.044 | deg |  |
| quadrature_mismatch | tt range=1 sample 4 | 0.927 | 0.927 | deg |  |
| quadrature_mismatch | tt range=1 sample 5 | 0.1505 | 0.1503 | deg |  |
| quadrature_mismatch | tt range=1 sample 6 | 1.185 | 1.185 | deg |  |
| quadrature_mismatch | tt range=1 sample 7 | 0.8385 | 0.839 | deg |  |
| quadrature_mismatch | tt range=1 sample 8 | 0.143 | 0.1442 | deg | yes |
| range_switch_amplitude | ff_hot | 0.777 | 0.777 | % |  |
| range_switch_amplitude | ss_cold | 2.711 | 2.711 | % |  |
| range_switch_amplitude | tt | 0.5218 | 0.522 | % |  |
| range_switch_recovery | ff_hot | 1.731 | 1.731 | cycles |  |
| range_switch_recovery | ss_cold | 0.93 | 0.93 | cycles |  |
| range_switch_recovery | tt | 1.025 | 1.025 | cycles |  |
| startup | ff_hot range=0 | 5.51 | 5.51 | cycles |  |
| startup | ff_hot range=1 | 9.568 | 9.568 | cycles |  |
| startup | ss_cold range=0 | 4.036 | 4.036 | cycles |  |
| startup | ss_cold range=1 | 14.06 | 14.06 | cycles |  |
| startup | tt range=0 | 4.777 | 4.777 | cycles |  |
| startup | tt range=1 | 10.95 | 10.95 | cycles |  |
| supply | tt | 326.7 | 326.7 | uA |  |
| supply_ampdet | tt | 29.05 | 29.05 | uA |  |
| supply_amplitude | ff_hot | 0.5452 | 0.5454 | % |  |
| supply_amplitude | ss_cold | 1.749 | 1.746 | % |  |
| supply_amplitude | tt | 1.203 | 1.178 | % |  |
| supply_bias | tt | 72.88 | 72.88 | uA |  |
| supply_dip_amplitude | ff_hot phase=0 | 0.4655 | 0.4653 | % |  |
| supply_dip_amplitude | ff_hot phase=1 | 0.4653 | 0.4653 | % |  |
| supply_dip_amplitude | ff_hot phase=2 | 0.4655 | 0.4654 | % |  |
| supply_dip_amplitude | ss_cold phase=0 | 2.668 | 2.651 | % |  |
| supply_dip_amplitude | ss_cold phase=1 | 2.665 | 2.65 | % |  |
| supply_dip_amplitude | ss_cold phase=2 | 2.665 | 2.65 | % |  |
| supply_dip_amplitude | tt phase=0 | 0.694 | 0.6956 | % |  |
| supply_dip_amplitude | tt phase=1 | 0.6949 | 0.695 | % |  |
| supply_dip_amplitude | tt phase=2 | 0.6956 | 0.695 | % |  |
| supply_dip_recovery | ff_hot phase=0 | 9.433 | 9.432 | cycles |  |
| supply_dip_recovery | ff_hot phase=1 | 9.429 | 9.431 | cycles |  |
| supply_dip_recovery | ff_hot phase=2 | 9.429 | 9.433 | cycles |  |
| supply_dip_recovery | ss_cold phase=0 | 14.01 | 14.01 | cycles |  |
| supply_dip_recovery | ss_cold phase=1 | 14.01 | 14.01 | cycles |  |
| supply_dip_recovery | ss_cold phase=2 | 14.01 | 14.01 | cycles |  |
| supply_dip_recovery | tt phase=0 | 10.85 | 10.85 | cycles |  |
| supply_dip_recovery | tt phase=1 | 10.85 | 10.85 | cycles |  |
| supply_dip_recovery | tt phase=2 | 10.85 | 10.85 | cycles |  |
| supply_fbmul | tt | 4.069 | 4.069 | uA |  |
| supply_integrators | tt | 205.3 | 205.3 | uA |  |
| supply_invmirror | tt | 15.39 | 15.39 | uA |  |
| supply_sensitivity | ff_hot | 0.8755 | 0.8752 | % |  |
| supply_sensitivity | ss_cold | 1.032 | 1.032 | % |  |
| supply_sensitivity | tt | 0.9423 | 0.9423 | % |  |
| thd | ff_hot | -41.5 | -41.5 | dB |  |
| thd | ss_cold | -51.3 | -51.3 | dB |  |
| thd | tt | -48.01 | -48.01 | dB |  |
| thd_ends | ff_hot range=0 | -40.6625 |  | dB | not in the second run |
| thd_ends | ff_hot range=1 | -34.6409 |  | dB | not in the second run |
| thd_ends | ss_cold range=0 | -38.0089 |  | dB | not in the second run |
| thd_ends | ss_cold range=1 | -36.8961 |  | dB | not in the second run |
| thd_ends | tt range=0 | -42.4193 |  | dB | not in the second run |
| thd_ends | tt range=1 | -37.3193 |  | dB | not in the second run |
| thd_ends_fast_cold | ff_hot range=0 temp=-20 vdd=3.0 | -40.08 | -40.08 | dB |  |
| thd_ends_fast_cold | ff_hot range=1 temp=-20 vdd=3.0 | -38.95 | -38.95 | dB |  |
| thd_ends_fast_hot | ff_hot range=0 vdd=3.0 | -41.44 | -41.44 | dB |  |
| thd_ends_fast_hot | ff_hot range=1 vdd=3.0 | -34.97 | -34.97 | dB |  |
| thd_ends_slow_hot | ss_cold range=0 temp=85 | -39.49 | -39.49 | dB |  |
| thd_ends_slow_hot | ss_cold range=1 temp=85 | -34.49 | -34.49 | dB |  |
| thd_ends_typical_hot | tt range=0 temp=85 vdd=3.0 | -40.6 | -40.6 | dB |  |
| thd_ends_typical_hot | tt range=1 temp=85 vdd=3.0 | -34.62 | -34.62 | dB |  |
| thd_mismatch | tt sample 1 | -34.23 | -34.23 | dB |  |
| thd_mismatch | tt sample 2 | -39.69 | -39.69 | dB |  |
| thd_mismatch | tt sample 3 | -38.01 | -38.01 | dB |  |
| thd_mismatch | tt sample 4 | -36.59 | -36.59 | dB |  |
| thd_mismatch | tt sample 5 | -51.08 | -51.08 | dB |  |
| thd_mismatch | tt sample 6 | -34.87 | -34.87 | dB |  |
| thd_mismatch | tt sample 7 | -38.76 | -38.76 | dB |  |
| thd_mismatch | tt sample 8 | -36.36 | -36.35 | dB |  |
| thd_span | ff_hot range=0 | -41.65 | -41.65 | dB |  |
| thd_span | ff_hot range=1 | -35.67 | -35.67 | dB |  |
| thd_span | ss_cold range=0 | -39.02 | -39.02 | dB |  |
| thd_span | ss_cold range=1 | -37.81 | -37.81 | dB |  |
| thd_span | tt range=0 | -43.03 | -43.03 | dB |  |
| thd_span | tt range=1 | -37.56 | -37.56 | dB |  |
| thd_typ | tt | -48.01 | -48.01 | dB |  |
| trim | ff_hot | 0.6747 | 0.6767 | % |  |
| trim | ss_cold | 1.279 | 1.279 | % |  |
| trim | tt | 0.942 | 0.9427 | % |  |
| trim_before | ff_hot | 5.213 | 5.215 | % |  |
| trim_before | ss_cold | 6.981 | 6.981 | % |  |
| trim_before | tt | 1.553 | 1.553 | % |  |
| trim_fast_cold | ff_hot temp=-20 vdd=3.0 | 0.9183 | 0.918 | % |  |
| trim_slow_hot | ss_cold temp=85 | 0.7493 | 0.7493 | % |  |
| trim_span | ff_hot |  | 32.4366 | % | new row |
| trim_span | ss_cold |  | 32.4525 | % | new row |
| trim_span | tt |  | 32.461 | % | new row |
