Written by tools/compare_values.py from doc/records/araso_values_3c8d4d0.csv (before) and doc/records/araso_values.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| agc_stability | ff_hot range=0 | 0.01061 | 0.01359 | % |  |
| agc_stability | ff_hot range=1 | 4.57 | 3.513 | % | yes |
| agc_stability | ss_cold range=0 | 0.01471 | 0.01075 | % |  |
| agc_stability | ss_cold range=1 | 0.01845 | 0.009995 | % |  |
| agc_stability | tt range=0 | 0.01231 | 0.0107 | % |  |
| agc_stability | tt range=1 | 0.01476 | 0.01335 | % |  |
| amplitude | ff_hot range=0 | 1.092 | 1.045 | % |  |
| amplitude | ff_hot range=1 | 1.218 | 1.137 | % |  |
| amplitude | ss_cold range=0 | 2.276 | 2.277 | % |  |
| amplitude | ss_cold range=1 | 2.632 | 2.618 | % |  |
| amplitude | tt range=0 | 0.3522 | 0.316 | % |  |
| amplitude | tt range=1 | 0.715 | 0.6973 | % |  |
| amplitude_mismatch | tt range=1 sample 1 | 2.932 | 2.918 | % |  |
| amplitude_mismatch | tt range=1 sample 2 | 8.159 | 2.881 | % | yes |
| amplitude_mismatch | tt range=1 sample 3 | 2.363 | 6.913 | % | yes |
| amplitude_mismatch | tt range=1 sample 4 | 0.4464 | 3.999 | % | yes |
| amplitude_mismatch | tt range=1 sample 5 | 3.999 | 6.039 | % | yes |
| amplitude_mismatch | tt range=1 sample 6 | 6.075 | 4.618 | % | yes |
| amplitude_mismatch | tt range=1 sample 7 | 4.502 | 4.778 | % | yes |
| amplitude_mismatch | tt range=1 sample 8 | 3.345 | 3.472 | % |  |
| disturbance_overshoot | ff_hot | 0.7332 | 0.7206 | % |  |
| disturbance_overshoot | ss_cold | 0.135 | 4.956 | % | yes |
| disturbance_overshoot | tt | 0.2216 | 0.2338 | % |  |
| disturbance_settling | ff_hot | 19.22 | 19.31 | cycles |  |
| disturbance_settling | ss_cold | 15.57 | 15.62 | cycles |  |
| disturbance_settling | tt | 16.99 | 17.02 | cycles |  |
| drift_cold_pct | tt | 21.16 | 21.08 | % |  |
| drift_hot_pct | tt | -19.49 | -19.39 | % |  |
| en_low_output_cos | ff_hot | 0.0001381 | 0.0001381 | uA |  |
| en_low_output_cos | ss_cold | 6.534e-05 | 6.538e-05 | uA |  |
| en_low_output_cos | tt | 7.319e-05 | 7.317e-05 | uA |  |
| en_low_output_sin | ff_hot | 0.0001377 | 0.0001377 | uA |  |
| en_low_output_sin | ss_cold | 6.509e-05 | 6.513e-05 | uA |  |
| en_low_output_sin | tt | 7.288e-05 | 7.288e-05 | uA |  |
| en_low_supply | ff_hot | 0.06415 | 0.07096 | uA | yes |
| en_low_supply | ss_cold | 0.03871 | 0.04265 | uA | yes |
| en_low_supply | tt | 0.04562 | 0.05063 | uA | yes |
| function | ff_hot range=0 | 0.007925 | 0.02079 | % |  |
| function | ff_hot range=1 | 0.07504 | 0.05566 | % |  |
| function | ss_cold range=0 | 0.02707 | 0.02252 | % |  |
| function | ss_cold range=1 | 0.03288 | 0.04103 | % |  |
| function | tt range=0 | 0.02186 | 0.02238 | % |  |
| function | tt range=1 | 0.02469 | 0.02722 | % |  |
| function_typ | tt range=0 | 0.06209 | 0.06839 | % |  |
| function_typ | tt range=1 | 0.09679 | 0.1128 | % |  |
| linearity | ff_hot range=0 | 0.7272 | 0.9262 | % |  |
| linearity | ff_hot range=1 | 0.7162 | 0.9135 | % |  |
| linearity | ss_cold range=0 | 1.798 | 1.914 | % |  |
| linearity | ss_cold range=1 | 1.727 | 1.839 | % |  |
| linearity | tt range=0 | 1.207 | 1.362 | % |  |
| linearity | tt range=1 | 1.176 | 1.327 | % |  |
| linearity_slow_hot | ss_cold range=0 temp=85 |  | 0.799443 | % | new row |
| linearity_slow_hot | ss_cold range=1 temp=85 |  | 0.790547 | % | new row |
| linearity_typ | tt range=0 | 1.682 | 1.949 | % | yes |
| linearity_typ | tt range=1 | 1.645 | 1.905 | % | yes |
| model | ff_hot | 1.695 | 1.736 | % |  |
| model | ss_cold | 1.551 | 1.534 | % |  |
| model | tt | 1.355 | 1.488 | % |  |
| model_amplitude | ff_hot | 3.334 | 3.224 | % |  |
| model_amplitude | ss_cold | 0.8804 | 0.8528 | % |  |
| model_amplitude | tt | 1.652 | 1.605 | % |  |
| model_idd_off | ff_hot | 0.06415 | 0.07096 | uA | yes |
| model_idd_off | ss_cold | 0.03871 | 0.04265 | uA | yes |
| model_idd_off | tt | 0.04562 | 0.05063 | uA | yes |
| model_idd_run | ff_hot | 303 | 309.6 | uA | yes |
| model_idd_run | ss_cold | 296.9 | 302.5 | uA | yes |
| model_idd_run | tt | 300.3 | 306.1 | uA | yes |
| model_k_hi | ff_hot | 45.64 | 45.43 | kHz/uA | yes |
| model_k_hi | ss_cold | 51.3 | 51.14 | kHz/uA | yes |
| model_k_hi | tt | 48.8 | 48.62 | kHz/uA | yes |
| model_k_lo | ff_hot | 9.194 | 9.157 | kHz/uA | yes |
| model_k_lo | ss_cold | 10.2 | 10.17 | kHz/uA | yes |
| model_k_lo | tt | 9.745 | 9.714 | kHz/uA | yes |
| model_k_reach | ff_hot | 14.46 | 14.23 |  | yes |
| model_k_reach | ss_cold | 9.399 | 9.209 |  | yes |
| model_k_reach | tt | 11.41 | 11.24 |  | yes |
| model_ki_hi | ff_hot | 0.001494 | 0.001494 |  |  |
| model_ki_hi | ss_cold | 0.003238 | 0.003238 |  |  |
| model_ki_hi | tt | 0.00242 | 0.00242 |  |  |
| model_ki_lo | ff_hot | 0.001628 | 0.001628 |  |  |
| model_ki_lo | ss_cold | 0.003269 | 0.003269 |  |  |
| model_ki_lo | tt | 0.002554 | 0.002554 |  |  |
| model_kp | ff_hot | 0.06671 | 0.06671 |  |  |
| model_kp | ss_cold | 0.1458 | 0.1458 |  |  |
| model_kp | tt | 0.1033 | 0.1033 |  |  |
| model_preset_cos | ff_hot | 0.4099 | 0.4098 |  |  |
| model_preset_cos | ss_cold | 0.4004 | 0.4002 |  |  |
| model_preset_cos | tt | 0.406 | 0.4059 |  |  |
| model_preset_sin | ff_hot | 0.03257 | 0.03235 |  | yes |
| model_preset_sin | ss_cold | 0.02771 | 0.02749 |  | yes |
| model_preset_sin | tt | 0.03098 | 0.03094 |  |  |
| model_preset_time | ff_hot | 21.07 | 21.18 | us | yes |
| model_preset_time | ss_cold | 29 | 29 | us |  |
| model_preset_time | tt | 24.9 | 24.9 | us |  |
| model_release | ff_hot | 32.47 | 32.47 | us |  |
| model_release | ss_cold | 40.08 | 40.08 | us |  |
| model_release | tt | 36.19 | 36.19 | us |  |
| model_supply_off | ff_hot | 2.484 | 2.484 | V |  |
| model_supply_off | ss_cold | 2.687 | 2.687 | V |  |
| model_supply_off | tt | 2.587 | 2.587 | V |  |
| model_supply_on | ff_hot | 2.581 | 2.581 | V |  |
| model_supply_on | ss_cold | 2.765 | 2.765 | V |  |
| model_supply_on | tt | 2.673 | 2.673 | V |  |
| model_trim_fit | ff_hot | 0.01 | 0.01 | % |  |
| model_trim_fit | ss_cold | 0.0171 | 0.0171 | % |  |
| model_trim_fit | tt | 0.0103 | 0.0103 | % |  |
| power_up_overshoot | ff_hot range=0 | 0.009006 | 0.01347 | % |  |
| power_up_overshoot | ff_hot range=1 | 4.573 | 3.498 | % | yes |
| power_up_overshoot | ss_cold range=0 | 0.01531 | 0.01015 | % |  |
| power_up_overshoot | ss_cold range=1 | 0.0151 | 0.009894 | % |  |
| power_up_overshoot | tt range=0 | 0.0123 | 0.0106 | % |  |
| power_up_overshoot | tt range=1 | 0.01558 | 0.01195 | % |  |
| power_up_slow_amplitude | ff_hot range=1 tramp=1m | 0.4748 | 0.4698 | % |  |
| power_up_slow_amplitude | ss_cold range=1 tramp=1m | 2.674 | 2.678 | % |  |
| power_up_slow_amplitude | tt range=1 tramp=1m | 0.7081 | 0.7011 | % |  |
| power_up_slow_startup | ff_hot range=1 tramp=1m | 0.5922 | 0.8584 | cycles |  |
| power_up_slow_startup | ss_cold range=1 tramp=1m | 0.9693 | 0.9884 | cycles |  |
| power_up_slow_startup | tt range=1 tramp=1m | 0.7349 | 0.8717 | cycles |  |
| power_up_startup | ff_hot range=0 | 5.503 | 5.496 | cycles |  |
| power_up_startup | ff_hot range=1 | 9.288 | 9.497 | cycles |  |
| power_up_startup | ss_cold range=0 | 4.04 | 4.035 | cycles |  |
| power_up_startup | ss_cold range=1 | 13.34 | 14.06 | cycles | yes |
| power_up_startup | tt range=0 | 4.525 | 4.768 | cycles |  |
| power_up_startup | tt range=1 | 10.94 | 10.9 | cycles |  |
| pulse_restart_cycles | ff_hot | 9.36 | 9.569 | cycles |  |
| pulse_restart_cycles | ss_cold | 13.34 | 13.32 | cycles |  |
| pulse_restart_cycles | tt | 10.98 | 10.95 | cycles |  |
| pulse_restart_overshoot | ff_hot | 4.143 | 3.187 | % | yes |
| pulse_restart_overshoot | ss_cold | 0.1626 | 0.1897 | % |  |
| pulse_restart_overshoot | tt | 0.01804 | 0.04628 | % |  |
| quadrature | ff_hot range=0 | 0.1344 | 0.1343 | deg |  |
| quadrature | ff_hot range=1 | 0.6207 | 0.6177 | deg | yes |
| quadrature | ss_cold range=0 | 0.1222 | 0.1219 | deg | yes |
| quadrature | ss_cold range=1 | 0.5806 | 0.5795 | deg |  |
| quadrature | tt range=0 | 0.1234 | 0.1232 | deg |  |
| quadrature | tt range=1 | 0.5882 | 0.5867 | deg | yes |
| quadrature_mismatch | tt range=1 sample 1 | 1.028 | 0.2477 | deg | yes |
| quadrature_mismatch | tt range=1 sample 2 | 0.5716 | 0.1623 | deg | yes |
| quadrature_mismatch | tt range=1 sample 3 | 0.09853 | 0.04408 | deg | yes |
| quadrature_mismatch | tt range=1 sample 4 | 0.08532 | 0.927 | deg | yes |
| quadrature_mismatch | tt range=1 sample 5 | 0.8474 | 0.1505 | deg | yes |
| quadrature_mismatch | tt range=1 sample 6 | 0.8533 | 1.185 | deg | yes |
| quadrature_mismatch | tt range=1 sample 7 | 0.9218 | 0.8385 | deg | yes |
| quadrature_mismatch | tt range=1 sample 8 | 1.292 | 0.143 | deg | yes |
| range_switch_amplitude | ff_hot | 0.6858 | 0.777 | % |  |
| range_switch_amplitude | ss_cold | 2.627 | 2.711 | % |  |
| range_switch_amplitude | tt | 0.5932 | 0.5218 | % |  |
| range_switch_recovery | ff_hot | 1.748 | 1.731 | cycles |  |
| range_switch_recovery | ss_cold | 0.9385 | 0.93 | cycles |  |
| range_switch_recovery | tt | 1.036 | 1.025 | cycles |  |
| startup | ff_hot range=0 | 5.517 | 5.51 | cycles |  |
| startup | ff_hot range=1 | 9.359 | 9.568 | cycles |  |
| startup | ss_cold range=0 | 4.041 | 4.036 | cycles |  |
| startup | ss_cold range=1 | 13.34 | 14.06 | cycles | yes |
| startup | tt range=0 | 4.534 | 4.777 | cycles |  |
| startup | tt range=1 | 10.98 | 10.95 | cycles |  |
| supply | tt | 320.9 | 326.7 | uA | yes |
| supply_ampdet | tt | 29.06 | 29.05 | uA |  |
| supply_amplitude | ff_hot | 0.5467 | 0.5452 | % |  |
| supply_amplitude | ss_cold | 1.742 | 1.749 | % |  |
| supply_amplitude | tt | 1.18 | 1.203 | % |  |
| supply_bias | tt | 72.88 | 72.88 | uA |  |
| supply_dip_amplitude | ff_hot phase=0 | 0.4805 | 0.4655 | % |  |
| supply_dip_amplitude | ff_hot phase=1 | 0.4803 | 0.4653 | % |  |
| supply_dip_amplitude | ff_hot phase=2 | 0.48 | 0.4655 | % |  |
| supply_dip_amplitude | ss_cold phase=0 | 2.671 | 2.668 | % |  |
| supply_dip_amplitude | ss_cold phase=1 | 2.671 | 2.665 | % |  |
| supply_dip_amplitude | ss_cold phase=2 | 2.672 | 2.665 | % |  |
| supply_dip_amplitude | tt phase=0 | 0.7079 | 0.694 | % |  |
| supply_dip_amplitude | tt phase=1 | 0.7076 | 0.6949 | % |  |
| supply_dip_amplitude | tt phase=2 | 0.7081 | 0.6956 | % |  |
| supply_dip_recovery | ff_hot phase=0 | 9.22 | 9.433 | cycles |  |
| supply_dip_recovery | ff_hot phase=1 | 9.224 | 9.429 | cycles |  |
| supply_dip_recovery | ff_hot phase=2 | 9.22 | 9.429 | cycles |  |
| supply_dip_recovery | ss_cold phase=0 | 13.29 | 14.01 | cycles | yes |
| supply_dip_recovery | ss_cold phase=1 | 13.29 | 14.01 | cycles | yes |
| supply_dip_recovery | ss_cold phase=2 | 13.29 | 14.01 | cycles | yes |
| supply_dip_recovery | tt phase=0 | 10.88 | 10.85 | cycles |  |
| supply_dip_recovery | tt phase=1 | 10.88 | 10.85 | cycles |  |
| supply_dip_recovery | tt phase=2 | 10.88 | 10.85 | cycles |  |
| supply_fbmul | tt | 4.069 | 4.069 | uA |  |
| supply_integrators | tt | 199.5 | 205.3 | uA | yes |
| supply_invmirror | tt | 15.39 | 15.39 | uA |  |
| supply_sensitivity | ff_hot | 0.8632 | 0.8755 | % |  |
| supply_sensitivity | ss_cold | 1.041 | 1.032 | % |  |
| supply_sensitivity | tt | 0.9427 | 0.9423 | % |  |
| thd | ff_hot | -40.47 | -41.5 | dB | yes |
| thd | ss_cold | -47.55 | -51.3 | dB | yes |
| thd | tt | -45.89 | -48.01 | dB | yes |
| thd_ends | ff_hot range=0 | -40.91 | -40.66 | dB | yes |
| thd_ends | ff_hot range=1 | -35.2 | -34.64 | dB | yes |
| thd_ends | ss_cold range=0 | -37.33 | -38.01 | dB | yes |
| thd_ends | ss_cold range=1 | -36.56 | -36.9 | dB | yes |
| thd_ends | tt range=0 | -40.69 | -42.42 | dB | yes |
| thd_ends | tt range=1 | -38.18 | -37.32 | dB | yes |
| thd_ends_fast_cold | ff_hot range=0 temp=-20 vdd=3.0 | -38.01 | -40.08 | dB | yes |
| thd_ends_fast_cold | ff_hot range=1 temp=-20 vdd=3.0 | -37.75 | -38.95 | dB | yes |
| thd_ends_fast_hot | ff_hot range=0 vdd=3.0 |  | -41.4447 | dB | new row |
| thd_ends_fast_hot | ff_hot range=1 vdd=3.0 |  | -34.9747 | dB | new row |
| thd_ends_slow_hot | ss_cold range=0 temp=85 | -20.16 | -39.49 | dB | yes |
| thd_ends_slow_hot | ss_cold range=1 temp=85 | -19.73 | -34.49 | dB | yes |
| thd_ends_typical_hot | tt range=0 temp=85 vdd=3.0 |  | -40.603 | dB | new row |
| thd_ends_typical_hot | tt range=1 temp=85 vdd=3.0 |  | -34.6227 | dB | new row |
| thd_mismatch | tt sample 1 | -47.23 | -34.23 | dB | yes |
| thd_mismatch | tt sample 2 | -31.15 | -39.69 | dB | yes |
| thd_mismatch | tt sample 3 | -37.44 | -38.01 | dB | yes |
| thd_mismatch | tt sample 4 | -40.68 | -36.59 | dB | yes |
| thd_mismatch | tt sample 5 | -37.49 | -51.08 | dB | yes |
| thd_mismatch | tt sample 6 | -40.82 | -34.87 | dB | yes |
| thd_mismatch | tt sample 7 | -42.48 | -38.76 | dB | yes |
| thd_mismatch | tt sample 8 | -37.39 | -36.36 | dB | yes |
| thd_span | ff_hot range=0 | -40.84 | -41.65 | dB | yes |
| thd_span | ff_hot range=1 | -35.83 | -35.67 | dB |  |
| thd_span | ss_cold range=0 | -38.06 | -39.02 | dB | yes |
| thd_span | ss_cold range=1 | -37.3 | -37.81 | dB | yes |
| thd_span | tt range=0 | -41.21 | -43.03 | dB | yes |
| thd_span | tt range=1 | -37.98 | -37.56 | dB | yes |
| thd_typ | tt | -45.89 | -48.01 | dB | yes |
| trim | ff_hot | 0.958 | 0.6747 | % | yes |
| trim | ss_cold | 1.769 | 1.279 | % | yes |
| trim | tt | 1.181 | 0.942 | % | yes |
| trim_before | ff_hot | 5.568 | 5.213 | % | yes |
| trim_before | ss_cold | 6.612 | 6.981 | % | yes |
| trim_before | tt | 1.23 | 1.553 | % | yes |
| trim_fast_cold | ff_hot temp=-20 vdd=3.0 | 0.51 | 0.9183 | % | yes |
| trim_slow_hot | ss_cold temp=85 | 1.475 | 0.7493 | % | yes |

Written by tools/compare_values.py from doc/records/integrator_values_3c8d4d0.csv (before) and doc/records/integrator_values.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| excess_phase | ff_hot | 0.6148 | 0.4377 | deg | yes |
| excess_phase | ss_cold | 1.271 | 1.446 | deg | yes |
| excess_phase | tt | 0.2522 | 0.4306 | deg | yes |
