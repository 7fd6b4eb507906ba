Written by tools/compare_values.py from doc/records/araso_values_b1bc842.csv (before) and doc/records/araso_values_140272a.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| agc_stability | ff_hot range=0 | 0.009124 | 0.01034 | % |  |
| agc_stability | ff_hot range=1 | 3.324 | 4.597 | % | yes |
| agc_stability | ss_cold range=0 | 0.01352 | 0.01498 | % |  |
| agc_stability | ss_cold range=1 | 0.01944 | 0.01834 | % |  |
| agc_stability | tt range=0 | 0.01453 | 0.01208 | % |  |
| agc_stability | tt range=1 | 0.0115 | 0.01271 | % |  |
| amplitude | ff_hot range=0 | 1.072 | 1.092 | % |  |
| amplitude | ff_hot range=1 | 1.19 | 1.218 | % |  |
| amplitude | ss_cold range=0 | 2.277 | 2.276 | % |  |
| amplitude | ss_cold range=1 | 2.601 | 2.633 | % |  |
| amplitude | tt range=0 | 0.3207 | 0.3515 | % |  |
| amplitude | tt range=1 | 0.6905 | 0.7143 | % |  |
| amplitude_mismatch | tt range=1 sample 1 | 1.64 | 3.526 | % | yes |
| amplitude_mismatch | tt range=1 sample 2 | 4.159 | 3.229 | % | yes |
| amplitude_mismatch | tt range=1 sample 3 | 5.864 | 1.393 | % | yes |
| amplitude_mismatch | tt range=1 sample 4 | 4.591 | 5.887 | % | yes |
| amplitude_mismatch | tt range=1 sample 5 | 5.051 | 1.158 | % | yes |
| amplitude_mismatch | tt range=1 sample 6 | 3.521 | 3.124 | % | yes |
| amplitude_mismatch | tt range=1 sample 7 | 1.718 | 2.112 | % | yes |
| amplitude_mismatch | tt range=1 sample 8 | 0.7669 | 3.24 | % | yes |
| disturbance_overshoot | ff_hot | 0.7266 | 0.7234 | % |  |
| disturbance_overshoot | ss_cold | 0.1323 | 0.1468 | % |  |
| disturbance_overshoot | tt | 0.2262 | 0.2377 | % |  |
| disturbance_settling | ff_hot | 19.25 | 19.91 | cycles | yes |
| disturbance_settling | ss_cold | 14.76 | 15.19 | cycles |  |
| disturbance_settling | tt | 16.28 | 16.92 | cycles | yes |
| drift_cold_pct | tt | 20.38 | 21.16 | % | yes |
| drift_hot_pct | tt | -19.46 | -19.49 | % |  |
| en_low_output_cos | ff_hot | 0.0001381 | 0.0001381 | uA |  |
| en_low_output_cos | ss_cold | 6.534e-05 | 6.535e-05 | uA |  |
| en_low_output_cos | tt | 7.313e-05 | 7.317e-05 | uA |  |
| en_low_output_sin | ff_hot | 0.0001377 | 0.0001377 | uA |  |
| en_low_output_sin | ss_cold | 6.511e-05 | 6.507e-05 | uA |  |
| en_low_output_sin | tt | 7.287e-05 | 7.285e-05 | uA |  |
| en_low_supply | ff_hot | 0.06347 | 0.064 | uA | yes |
| en_low_supply | ss_cold | 0.03901 | 0.03863 | uA | yes |
| en_low_supply | tt | 0.0455 | 0.04555 | uA |  |
| function | ff_hot range=0 | 0.01655 | 0.006559 | % |  |
| function | ff_hot range=1 | 0.06978 | 0.07022 | % |  |
| function | ss_cold range=0 | 0.02529 | 0.02665 | % |  |
| function | ss_cold range=1 | 0.03231 | 0.03307 | % |  |
| function | tt range=0 | 0.01743 | 0.02106 | % |  |
| function | tt range=1 | 0.02594 | 0.02262 | % |  |
| function_typ | tt range=0 | 0.08615 | 0.084 | % |  |
| function_typ | tt range=1 | 0.1128 | 0.1102 | % |  |
| linearity | ff_hot range=0 | 0.8197 | 0.7272 | % |  |
| linearity | ff_hot range=1 | 0.8118 | 0.7162 | % |  |
| linearity | ss_cold range=0 | 1.906 | 1.798 | % |  |
| linearity | ss_cold range=1 | 1.834 | 1.727 | % |  |
| linearity | tt range=0 | 1.316 | 1.207 | % |  |
| linearity | tt range=1 | 1.285 | 1.176 | % |  |
| linearity_typ | tt range=0 | 1.845 | 1.682 | % |  |
| linearity_typ | tt range=1 | 1.807 | 1.645 | % |  |
| model | ff_hot | 1.613 | 1.695 | % |  |
| model | ss_cold | 1.403 | 1.551 | % |  |
| model | tt | 1.401 | 1.355 | % |  |
| model_amplitude | ff_hot | 3.253 | 3.409 | % |  |
| model_amplitude | ss_cold | 0.813 | 0.8285 | % |  |
| model_amplitude | tt | 1.599 | 1.651 | % |  |
| model_idd_off | ff_hot | 0.06347 | 0.064 | uA | yes |
| model_idd_off | ss_cold | 0.03901 | 0.03863 | uA | yes |
| model_idd_off | tt | 0.0455 | 0.04555 | uA |  |
| model_idd_run | ff_hot | 301.3 | 301.9 | uA |  |
| model_idd_run | ss_cold | 293.9 | 296.2 | uA | yes |
| model_idd_run | tt | 297.2 | 299.3 | uA | yes |
| model_k_hi | ff_hot | 45.18 | 45.64 | kHz/uA | yes |
| model_k_hi | ss_cold | 50.27 | 51.3 | kHz/uA | yes |
| model_k_hi | tt | 48.26 | 48.8 | kHz/uA | yes |
| model_k_lo | ff_hot | 9.088 | 9.194 | kHz/uA | yes |
| model_k_lo | ss_cold | 9.978 | 10.2 | kHz/uA | yes |
| model_k_lo | tt | 9.628 | 9.745 | kHz/uA | yes |
| model_k_reach | ff_hot | 14.88 | 14.46 |  | yes |
| model_k_reach | ss_cold | 10.05 | 9.399 |  | yes |
| model_k_reach | tt | 11.9 | 11.41 |  | yes |
| model_ki_hi | ff_hot | 0.001494 | 0.001494 |  |  |
| model_ki_hi | ss_cold | 0.003238 | 0.003238 |  |  |
| model_ki_hi | tt | 0.00242 | 0.00242 |  |  |
| model_ki_lo | ff_hot | 0.001628 | 0.001628 |  |  |
| model_ki_lo | ss_cold | 0.003269 | 0.003269 |  |  |
| model_ki_lo | tt | 0.002554 | 0.002554 |  |  |
| model_kp | ff_hot | 0.06671 | 0.06671 |  |  |
| model_kp | ss_cold | 0.1458 | 0.1458 |  |  |
| model_kp | tt | 0.1033 | 0.1033 |  |  |
| model_preset_cos | ff_hot | 0.4104 | 0.4099 |  |  |
| model_preset_cos | ss_cold | 0.4013 | 0.4006 |  |  |
| model_preset_cos | tt | 0.4068 | 0.4061 |  |  |
| model_preset_sin | ff_hot | 0.03267 | 0.03247 |  | yes |
| model_preset_sin | ss_cold | 0.02821 | 0.02797 |  | yes |
| model_preset_sin | tt | 0.03145 | 0.03111 |  | yes |
| model_preset_time | ff_hot | 19.05 | 19.03 | us |  |
| model_preset_time | ss_cold | 26.88 | 26.87 | us |  |
| model_preset_time | tt | 22.75 | 22.74 | us |  |
| model_release | ff_hot | 30.27 | 30.27 | us |  |
| model_release | ss_cold | 38.02 | 38.02 | us |  |
| model_release | tt | 34.11 | 34.11 | us |  |
| model_trim_fit | ff_hot | 0.0101 | 0.0101 | % |  |
| model_trim_fit | ss_cold | 0.0171 | 0.0171 | % |  |
| model_trim_fit | tt | 0.0103 | 0.0103 | % |  |
| power_up_overshoot | ff_hot range=0 | 0.01429 | 0.00963 | % |  |
| power_up_overshoot | ff_hot range=1 | 3.321 | 4.606 | % | yes |
| power_up_overshoot | ss_cold range=0 | 0.01361 | 0.01458 | % |  |
| power_up_overshoot | ss_cold range=1 | 0.01831 | 0.01531 | % |  |
| power_up_overshoot | tt range=0 | 0.01443 | 0.01143 | % |  |
| power_up_overshoot | tt range=1 | 0.01367 | 0.01516 | % |  |
| power_up_startup | ff_hot range=0 | 5.384 | 5.401 | cycles |  |
| power_up_startup | ff_hot range=1 | 8.954 | 8.778 | cycles |  |
| power_up_startup | ss_cold range=0 | 3.895 | 3.934 | cycles |  |
| power_up_startup | ss_cold range=1 | 12.62 | 12.8 | cycles |  |
| power_up_startup | tt range=0 | 4.4 | 4.422 | cycles |  |
| power_up_startup | tt range=1 | 10.32 | 10.42 | cycles |  |
| pulse_restart_cycles | ff_hot | 9.438 | 9.267 | cycles |  |
| pulse_restart_cycles | ss_cold | 13.05 | 13.24 | cycles |  |
| pulse_restart_cycles | tt | 10.79 | 10.89 | cycles |  |
| pulse_restart_overshoot | ff_hot | 3 | 4.145 | % | yes |
| pulse_restart_overshoot | ss_cold | 0.1686 | 0.1513 | % |  |
| pulse_restart_overshoot | tt | 0.04045 | 0.01704 | % |  |
| quadrature | ff_hot range=0 | 0.1333 | 0.1344 | deg | yes |
| quadrature | ff_hot range=1 | 0.6136 | 0.6207 | deg | yes |
| quadrature | ss_cold range=0 | 0.1202 | 0.1222 | deg | yes |
| quadrature | ss_cold range=1 | 0.5698 | 0.5806 | deg | yes |
| quadrature | tt range=0 | 0.1224 | 0.1234 | deg | yes |
| quadrature | tt range=1 | 0.5814 | 0.5882 | deg | yes |
| quadrature_mismatch | tt range=1 sample 1 | 0.2911 | 0.3979 | deg | yes |
| quadrature_mismatch | tt range=1 sample 2 | 0.261 | 0.9504 | deg | yes |
| quadrature_mismatch | tt range=1 sample 3 | 0.9357 | 0.6316 | deg | yes |
| quadrature_mismatch | tt range=1 sample 4 | 0.09363 | 0.1443 | deg | yes |
| quadrature_mismatch | tt range=1 sample 5 | 0.9526 | 0.0985 | deg | yes |
| quadrature_mismatch | tt range=1 sample 6 | 1.245 | 1.201 | deg | yes |
| quadrature_mismatch | tt range=1 sample 7 | 0.6376 | 0.3294 | deg | yes |
| quadrature_mismatch | tt range=1 sample 8 | 0.2083 | 0.8302 | deg | yes |
| range_switch_amplitude | ff_hot | 0.6711 | 0.7092 | % |  |
| range_switch_amplitude | ss_cold | 2.601 | 2.685 | % |  |
| range_switch_amplitude | tt | 1.165 | 0.5237 | % | yes |
| range_switch_recovery | ff_hot | 2.029 | 0.9846 | cycles | yes |
| range_switch_recovery | ss_cold | 1.008 | 0.9309 | cycles |  |
| range_switch_recovery | tt | 6.772 | 1.026 | cycles | yes |
| startup | ff_hot range=0 | 5.481 | 5.499 | cycles |  |
| startup | ff_hot range=1 | 9.437 | 9.266 | cycles |  |
| startup | ss_cold range=0 | 3.979 | 4.021 | cycles |  |
| startup | ss_cold range=1 | 13.04 | 13.24 | cycles |  |
| startup | tt range=0 | 4.492 | 4.516 | cycles |  |
| startup | tt range=1 | 10.79 | 10.89 | cycles |  |
| supply | tt | 317.7 | 320 | uA | yes |
| supply_ampdet | tt | 29.02 | 29.06 | uA |  |
| supply_amplitude | ff_hot | 0.5502 | 0.5488 | % |  |
| supply_amplitude | ss_cold | 1.749 | 1.741 | % |  |
| supply_amplitude | tt | 1.185 | 1.185 | % |  |
| supply_bias | tt | 71.87 | 71.87 | uA |  |
| supply_fbmul | tt | 4.069 | 4.069 | uA |  |
| supply_integrators | tt | 197.4 | 199.6 | uA | yes |
| supply_invmirror | tt | 15.39 | 15.39 | uA |  |
| supply_sensitivity | ff_hot | 0.8613 | 0.8632 | % |  |
| supply_sensitivity | ss_cold | 1.054 | 1.041 | % |  |
| supply_sensitivity | tt | 0.948 | 0.9427 | % |  |
| thd | ff_hot | -40.74 | -40.47 | dB | yes |
| thd | ss_cold | -53.54 | -47.55 | dB | yes |
| thd | tt | -46.44 | -45.89 | dB | yes |
| thd_ends | ff_hot range=0 | -40.65 | -40.91 | dB | yes |
| thd_ends | ff_hot range=1 | -35.28 | -35.2 | dB |  |
| thd_ends | ss_cold range=0 | -38.37 | -37.33 | dB | yes |
| thd_ends | ss_cold range=1 | -37.77 | -36.56 | dB | yes |
| thd_ends | tt range=0 | -41.31 | -40.69 | dB | yes |
| thd_ends | tt range=1 | -37.88 | -38.18 | dB | yes |
| thd_ends_fast_cold | ff_hot range=0 temp=-20 vdd=3.0 | -39.15 | -38.01 | dB | yes |
| thd_ends_fast_cold | ff_hot range=1 temp=-20 vdd=3.0 | -39.17 | -37.75 | dB | yes |
| thd_ends_mismatch | ss_cold sample 1 |  | -25.7974 | dB | new row |
| thd_ends_mismatch | ss_cold sample 2 |  | -32.6088 | dB | new row |
| thd_ends_mismatch | ss_cold sample 3 |  | -29.8853 | dB | new row |
| thd_ends_mismatch | ss_cold sample 4 |  | -34.8957 | dB | new row |
| thd_ends_mismatch | ss_cold sample 5 |  | -31.6058 | dB | new row |
| thd_ends_mismatch | ss_cold sample 6 |  | -27.1871 | dB | new row |
| thd_ends_mismatch | ss_cold sample 7 |  | -27.7724 | dB | new row |
| thd_ends_mismatch | ss_cold sample 8 |  | -26.3102 | dB | new row |
| thd_ends_mismatch | tt sample 1 |  | -29.9333 | dB | new row |
| thd_ends_mismatch | tt sample 2 |  | -36.4048 | dB | new row |
| thd_ends_mismatch | tt sample 3 |  | -33.2889 | dB | new row |
| thd_ends_mismatch | tt sample 4 |  | -38.2047 | dB | new row |
| thd_ends_mismatch | tt sample 5 |  | -34.7342 | dB | new row |
| thd_ends_mismatch | tt sample 6 |  | -29.4025 | dB | new row |
| thd_ends_mismatch | tt sample 7 |  | -31.1438 | dB | new row |
| thd_ends_mismatch | tt sample 8 |  | -29.3788 | dB | new row |
| thd_ends_slow_hot | ss_cold range=0 temp=85 | -26.06 | -20.16 | dB | yes |
| thd_ends_slow_hot | ss_cold range=1 temp=85 | -25.36 | -19.73 | dB | yes |
| thd_mismatch | tt sample 1 |  | -39.669 | dB | new row |
| thd_mismatch | tt sample 2 |  | -43.1167 | dB | new row |
| thd_mismatch | tt sample 3 |  | -39.3098 | dB | new row |
| thd_mismatch | tt sample 4 |  | -41.2049 | dB | new row |
| thd_mismatch | tt sample 5 |  | -39.7846 | dB | new row |
| thd_mismatch | tt sample 6 |  | -32.8578 | dB | new row |
| thd_mismatch | tt sample 7 |  | -39.0235 | dB | new row |
| thd_mismatch | tt sample 8 |  | -32.4255 | dB | new row |
| thd_span | ff_hot range=0 | -40.37 | -40.84 | dB | yes |
| thd_span | ff_hot range=1 | -36.05 | -35.83 | dB | yes |
| thd_span | ss_cold range=0 | -38.99 | -38.06 | dB | yes |
| thd_span | ss_cold range=1 | -38.44 | -37.3 | dB | yes |
| thd_span | tt range=0 | -41.7 | -41.21 | dB | yes |
| thd_span | tt range=1 | -37.86 | -37.98 | dB |  |
| thd_typ | tt | -46.44 | -45.89 | dB | yes |
| trim | ff_hot | 0.725 | 0.958 | % | yes |
| trim | ss_cold | 1.288 | 1.769 | % | yes |
| trim | tt | 0.221 | 1.181 | % | yes |
| trim_before | ff_hot | 6.567 | 5.568 | % | yes |
| trim_before | ss_cold | 4.532 | 6.612 | % | yes |
| trim_before | tt | 0.006 | 1.23 | % | yes |
| trim_fast_cold | ff_hot temp=-20 vdd=3.0 | 1.581 | 0.51 | % | yes |
| trim_slow_hot | ss_cold temp=85 | 1.029 | 1.475 | % | yes |
