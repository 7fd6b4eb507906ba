Written by tools/compare_values.py from doc/records/araso_values_529ff83.csv (before) and doc/records/araso_values_b1bc842.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| agc_stability | ff_hot range=0 | 0.005554 | 0.009124 | % |  |
| agc_stability | ff_hot range=1 | 6.713 | 3.324 | % | yes |
| agc_stability | ss_cold range=0 | 0.007731 | 0.01352 | % |  |
| agc_stability | ss_cold range=1 | 0.00629 | 0.01944 | % |  |
| agc_stability | tt range=0 | 0.0008795 | 0.01453 | % |  |
| agc_stability | tt range=1 | 2.641 | 0.0115 | % | yes |
| amplitude | ff_hot range=0 | 1.07 | 1.072 | % |  |
| amplitude | ff_hot range=1 | 1.167 | 1.19 | % |  |
| amplitude | ss_cold range=0 | 2.288 | 2.277 | % |  |
| amplitude | ss_cold range=1 | 2.682 | 2.601 | % |  |
| amplitude | tt range=0 | 0.2861 | 0.3207 | % |  |
| amplitude | tt range=1 | 0.72 | 0.6905 | % |  |
| amplitude_mismatch | tt range=1 sample 1 | 4.946 | 1.64 | % | yes |
| amplitude_mismatch | tt range=1 sample 2 | 4.056 | 4.159 | % |  |
| amplitude_mismatch | tt range=1 sample 3 | 6.569 | 5.864 | % | yes |
| amplitude_mismatch | tt range=1 sample 4 | 5.667 | 4.591 | % | yes |
| amplitude_mismatch | tt range=1 sample 5 | 1.042 | 5.051 | % | yes |
| amplitude_mismatch | tt range=1 sample 6 | 2.098 | 3.521 | % | yes |
| amplitude_mismatch | tt range=1 sample 7 | 4.653 | 1.718 | % | yes |
| amplitude_mismatch | tt range=1 sample 8 | 2.202 | 0.7669 | % | yes |
| disturbance_overshoot | ff_hot |  | 0.726576 | % | new row |
| disturbance_overshoot | ss_cold |  | 0.132309 | % | new row |
| disturbance_overshoot | tt |  | 0.226236 | % | new row |
| disturbance_settling | ff_hot |  | 19.25 | cycles | new row |
| disturbance_settling | ss_cold |  | 14.7561 | cycles | new row |
| disturbance_settling | tt |  | 16.2793 | cycles | new row |
| drift_cold_pct | tt |  | 20.3837 | % | new row |
| drift_hot_pct | tt |  | -19.4554 | % | new row |
| en_low_output_cos | ff_hot | 14.65 | 0.0001381 | uA | yes |
| en_low_output_cos | ss_cold | 14.38 | 6.534e-05 | uA | yes |
| en_low_output_cos | tt | 14.51 | 7.313e-05 | uA | yes |
| en_low_output_sin | ff_hot | 10.7 | 0.0001377 | uA | yes |
| en_low_output_sin | ss_cold | 10.49 | 6.511e-05 | uA | yes |
| en_low_output_sin | tt | 10.59 | 7.287e-05 | uA | yes |
| en_low_supply | ff_hot | 90.67 | 0.06347 | uA | yes |
| en_low_supply | ss_cold | 88.93 | 0.03901 | uA | yes |
| en_low_supply | tt | 89.74 | 0.0455 | uA | yes |
| function | ff_hot range=0 | 0.01657 | 0.01655 | % |  |
| function | ff_hot range=1 | 0.01815 | 0.06978 | % |  |
| function | ss_cold range=0 | 0.02058 | 0.02529 | % |  |
| function | ss_cold range=1 | 0.0221 | 0.03231 | % |  |
| function | tt range=0 | 0.01338 | 0.01743 | % |  |
| function | tt range=1 | 0.005794 | 0.02594 | % |  |
| function_typ | tt range=0 | 0.02092 | 0.08615 | % |  |
| function_typ | tt range=1 | 0.02031 | 0.1128 | % |  |
| linearity | ff_hot range=0 | 0.9283 | 0.8197 | % |  |
| linearity | ff_hot range=1 | 0.9647 | 0.8118 | % |  |
| linearity | ss_cold range=0 | 2.207 | 1.906 | % | yes |
| linearity | ss_cold range=1 | 2.226 | 1.834 | % | yes |
| linearity | tt range=0 | 1.519 | 1.316 | % | yes |
| linearity | tt range=1 | 1.549 | 1.285 | % | yes |
| linearity_typ | tt range=0 | 2.142 | 1.845 | % | yes |
| linearity_typ | tt range=1 | 2.191 | 1.807 | % | yes |
| model | ff_hot | 1.473 | 1.613 | % |  |
| model | ss_cold | 1.465 | 1.403 | % |  |
| model | tt | 1.314 | 1.401 | % |  |
| model_amplitude | ff_hot | 3.46 | 3.253 | % | yes |
| model_amplitude | ss_cold | 1.133 | 0.813 | % | yes |
| model_amplitude | tt | 1.886 | 1.599 | % | yes |
| model_idd_off | ff_hot |  | 0.06347 | uA | new row |
| model_idd_off | ss_cold |  | 0.03901 | uA | new row |
| model_idd_off | tt |  | 0.0455 | uA | new row |
| model_idd_run | ff_hot |  | 301.3 | uA | new row |
| model_idd_run | ss_cold |  | 293.9 | uA | new row |
| model_idd_run | tt |  | 297.2 | uA | new row |
| model_k_hi | ff_hot | 44.94 | 45.18 | kHz/uA | yes |
| model_k_hi | ss_cold | 50.19 | 50.27 | kHz/uA |  |
| model_k_hi | tt | 48.15 | 48.26 | kHz/uA | yes |
| model_k_lo | ff_hot | 9.052 | 9.088 | kHz/uA | yes |
| model_k_lo | ss_cold | 9.987 | 9.978 | kHz/uA |  |
| model_k_lo | tt | 9.626 | 9.628 | kHz/uA |  |
| model_k_reach | ff_hot | 15.34 | 14.88 |  | yes |
| model_k_reach | ss_cold | 10.3 | 10.05 |  | yes |
| model_k_reach | tt | 12.21 | 11.9 |  | yes |
| model_ki_hi | ff_hot | 0.001494 | 0.001494 |  |  |
| model_ki_hi | ss_cold | 0.003238 | 0.003238 |  |  |
| model_ki_hi | tt | 0.00242 | 0.00242 |  |  |
| model_ki_lo | ff_hot | 0.001628 | 0.001628 |  |  |
| model_ki_lo | ss_cold | 0.003269 | 0.003269 |  |  |
| model_ki_lo | tt | 0.002554 | 0.002554 |  |  |
| model_kp | ff_hot | 0.06671 | 0.06671 |  |  |
| model_kp | ss_cold | 0.1458 | 0.1458 |  |  |
| model_kp | tt | 0.1033 | 0.1033 |  |  |
| model_preset_cos | ff_hot |  | 0.4104 |  | new row |
| model_preset_cos | ss_cold |  | 0.4013 |  | new row |
| model_preset_cos | tt |  | 0.4068 |  | new row |
| model_preset_sin | ff_hot |  | 0.03267 |  | new row |
| model_preset_sin | ss_cold |  | 0.02821 |  | new row |
| model_preset_sin | tt |  | 0.03145 |  | new row |
| model_preset_time | ff_hot |  | 19.05 | us | new row |
| model_preset_time | ss_cold |  | 26.88 | us | new row |
| model_preset_time | tt |  | 22.75 | us | new row |
| model_release | ff_hot |  | 30.27 | us | new row |
| model_release | ss_cold |  | 38.02 | us | new row |
| model_release | tt |  | 34.11 | us | new row |
| model_trim_fit | ff_hot |  | 0.0101 | % | new row |
| model_trim_fit | ss_cold |  | 0.0171 | % | new row |
| model_trim_fit | tt |  | 0.0103 | % | new row |
| power_up_overshoot | ff_hot range=0 | 0.005267 | 0.01429 | % |  |
| power_up_overshoot | ff_hot range=1 | 7.01 | 3.321 | % | yes |
| power_up_overshoot | ss_cold range=0 | 0.007612 | 0.01361 | % |  |
| power_up_overshoot | ss_cold range=1 | 0.2318 | 0.01831 | % | yes |
| power_up_overshoot | tt range=0 | 0.01073 | 0.01443 | % |  |
| power_up_overshoot | tt range=1 | 2.912 | 0.01367 | % | yes |
| power_up_startup | ff_hot range=0 | 6.105 | 5.384 | cycles | yes |
| power_up_startup | ff_hot range=1 | 13.82 | 8.954 | cycles | yes |
| power_up_startup | ss_cold range=0 | 3.865 | 3.895 | cycles |  |
| power_up_startup | ss_cold range=1 | 11.21 | 12.62 | cycles | yes |
| power_up_startup | tt range=0 | 4.374 | 4.4 | cycles |  |
| power_up_startup | tt range=1 | 9.184 | 10.32 | cycles | yes |
| pulse_restart_cycles | ff_hot |  | 9.43839 | cycles | new row |
| pulse_restart_cycles | ss_cold |  | 13.0465 | cycles | new row |
| pulse_restart_cycles | tt |  | 10.7884 | cycles | new row |
| pulse_restart_overshoot | ff_hot |  | 3.00049 | % | new row |
| pulse_restart_overshoot | ss_cold |  | 0.168566 | % | new row |
| pulse_restart_overshoot | tt |  | 0.0404525 | % | new row |
| quadrature | ff_hot range=0 | 0.1328 | 0.1333 | deg | yes |
| quadrature | ff_hot range=1 | 0.6111 | 0.6136 | deg | yes |
| quadrature | ss_cold range=0 | 0.1209 | 0.1202 | deg | yes |
| quadrature | ss_cold range=1 | 0.573 | 0.5698 | deg | yes |
| quadrature | tt range=0 | 0.1231 | 0.1224 | deg | yes |
| quadrature | tt range=1 | 0.5837 | 0.5814 | deg | yes |
| quadrature_mismatch | tt range=1 sample 1 | 1.137 | 0.2911 | deg | yes |
| quadrature_mismatch | tt range=1 sample 2 | 1.066 | 0.261 | deg | yes |
| quadrature_mismatch | tt range=1 sample 3 | 0.2003 | 0.9357 | deg | yes |
| quadrature_mismatch | tt range=1 sample 4 | 1.517 | 0.09363 | deg | yes |
| quadrature_mismatch | tt range=1 sample 5 | 0.1922 | 0.9526 | deg | yes |
| quadrature_mismatch | tt range=1 sample 6 | 0.4388 | 1.245 | deg | yes |
| quadrature_mismatch | tt range=1 sample 7 | 0.6584 | 0.6376 | deg | yes |
| quadrature_mismatch | tt range=1 sample 8 | 1.139 | 0.2083 | deg | yes |
| range_switch_amplitude | ff_hot | 0.9392 | 0.6711 | % | yes |
| range_switch_amplitude | ss_cold | 2.469 | 2.601 | % |  |
| range_switch_amplitude | tt | 0.4179 | 1.165 | % | yes |
| range_switch_recovery | ff_hot | 2.711 | 2.029 | cycles | yes |
| range_switch_recovery | ss_cold | 1.928 | 1.008 | cycles | yes |
| range_switch_recovery | tt | 0.9728 | 6.772 | cycles | yes |
| startup | ff_hot range=0 | 6.509 | 5.481 | cycles | yes |
| startup | ff_hot range=1 | 9.638 | 9.437 | cycles |  |
| startup | ss_cold range=0 | 4.558 | 3.979 | cycles | yes |
| startup | ss_cold range=1 | 4.672 | 13.04 | cycles | yes |
| startup | tt range=0 | 4.548 | 4.492 | cycles |  |
| startup | tt range=1 | 4.585 | 10.79 | cycles | yes |
| supply | tt | 317.9 | 317.7 | uA |  |
| supply_ampdet | tt | 29.05 | 29.02 | uA |  |
| supply_amplitude | ff_hot | 0.5515 | 0.5502 | % |  |
| supply_amplitude | ss_cold | 1.754 | 1.749 | % |  |
| supply_amplitude | tt | 1.183 | 1.185 | % |  |
| supply_bias | tt | 71.89 | 71.87 | uA |  |
| supply_fbmul | tt | 4.067 | 4.069 | uA |  |
| supply_integrators | tt | 197.5 | 197.4 | uA |  |
| supply_invmirror | tt | 15.39 | 15.39 | uA |  |
| supply_sensitivity | ff_hot | 0.9801 | 0.8613 | % |  |
| supply_sensitivity | ss_cold | 1.187 | 1.054 | % |  |
| supply_sensitivity | tt | 1.076 | 0.948 | % |  |
| thd | ff_hot | -41.42 | -40.74 | dB | yes |
| thd | ss_cold | -53.71 | -53.54 | dB |  |
| thd | tt | -46.45 | -46.44 | dB |  |
| thd_ends | ff_hot range=0 |  | -40.649 | dB | new row |
| thd_ends | ff_hot range=1 |  | -35.2788 | dB | new row |
| thd_ends | ss_cold range=0 |  | -38.3692 | dB | new row |
| thd_ends | ss_cold range=1 |  | -37.7721 | dB | new row |
| thd_ends | tt range=0 |  | -41.3092 | dB | new row |
| thd_ends | tt range=1 |  | -37.8766 | dB | new row |
| thd_ends_fast_cold | ff_hot range=0 temp=-20 vdd=3.0 |  | -39.1455 | dB | new row |
| thd_ends_fast_cold | ff_hot range=1 temp=-20 vdd=3.0 |  | -39.1681 | dB | new row |
| thd_ends_slow_hot | ss_cold range=0 temp=85 |  | -26.0553 | dB | new row |
| thd_ends_slow_hot | ss_cold range=1 temp=85 |  | -25.3559 | dB | new row |
| thd_span | ff_hot range=0 | -36.45 | -40.37 | dB | yes |
| thd_span | ff_hot range=1 | -36.59 | -36.05 | dB | yes |
| thd_span | ss_cold range=0 | -36.51 | -38.99 | dB | yes |
| thd_span | ss_cold range=1 | -36.43 | -38.44 | dB | yes |
| thd_span | tt range=0 | -38.05 | -41.7 | dB | yes |
| thd_span | tt range=1 | -37.52 | -37.86 | dB | yes |
| thd_typ | tt | -46.45 | -46.44 | dB |  |
| trim | ff_hot | 0.6793 | 0.725 | % |  |
| trim | ss_cold | 1.796 | 1.288 | % | yes |
| trim | tt | 0.785 | 0.221 | % | yes |
| trim_before | ff_hot | 7.655 | 6.567 | % | yes |
| trim_before | ss_cold | 3.891 | 4.532 | % | yes |
| trim_before | tt | 0.702 | 0.006 | % | yes |
| trim_fast_cold | ff_hot temp=-20 vdd=3.0 | 0.3903 | 1.581 | % | yes |
| trim_slow_hot | ss_cold temp=85 | 1.473 | 1.029 | % | yes |

Written by tools/compare_values.py from doc/records/integrator_values_529ff83.csv (before) and doc/records/integrator_values.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| excess_phase | ff_hot | 0.8895 | 0.4424 | deg | yes |
| excess_phase | ss_cold | 0.6357 | 1.404 | deg | yes |
| excess_phase | tt | 0.3768 | 0.41 | deg | yes |
