Written by tools/compare_values.py from doc/records/araso_values_140272a.csv (before) and doc/records/araso_values_3c8d4d0.csv (after). Bands: 0.2 dB, 0.2 points of a percentage, 0.5 cycle, 0.2% of the value in any other unit.

| row | where | before | after | unit | past the band |
|---|---|---|---|---|---|
| agc_stability | ff_hot range=0 | 0.01034 | 0.01061 | % |  |
| agc_stability | ff_hot range=1 | 4.597 | 4.57 | % |  |
| agc_stability | ss_cold range=0 | 0.01498 | 0.01471 | % |  |
| agc_stability | ss_cold range=1 | 0.01834 | 0.01845 | % |  |
| agc_stability | tt range=0 | 0.01208 | 0.01231 | % |  |
| agc_stability | tt range=1 | 0.01271 | 0.01476 | % |  |
| amplitude | ff_hot range=0 | 1.092 | 1.092 | % |  |
| amplitude | ff_hot range=1 | 1.218 | 1.218 | % |  |
| amplitude | ss_cold range=0 | 2.276 | 2.276 | % |  |
| amplitude | ss_cold range=1 | 2.633 | 2.632 | % |  |
| amplitude | tt range=0 | 0.3515 | 0.3522 | % |  |
| amplitude | tt range=1 | 0.7143 | 0.715 | % |  |
| amplitude_mismatch | tt range=1 sample 1 | 3.526 | 2.932 | % | yes |
| amplitude_mismatch | tt range=1 sample 2 | 3.229 | 8.159 | % | yes |
| amplitude_mismatch | tt range=1 sample 3 | 1.393 | 2.363 | % | yes |
| amplitude_mismatch | tt range=1 sample 4 | 5.887 | 0.4464 | % | yes |
| amplitude_mismatch | tt range=1 sample 5 | 1.158 | 3.999 | % | yes |
| amplitude_mismatch | tt range=1 sample 6 | 3.124 | 6.075 | % | yes |
| amplitude_mismatch | tt range=1 sample 7 | 2.112 | 4.502 | % | yes |
| amplitude_mismatch | tt range=1 sample 8 | 3.24 | 3.345 | % |  |
| disturbance_overshoot | ff_hot | 0.7234 | 0.7332 | % |  |
| disturbance_overshoot | ss_cold | 0.1468 | 0.135 | % |  |
| disturbance_overshoot | tt | 0.2377 | 0.2216 | % |  |
| disturbance_settling | ff_hot | 19.91 | 19.22 | cycles | yes |
| disturbance_settling | ss_cold | 15.19 | 15.57 | cycles |  |
| disturbance_settling | tt | 16.92 | 16.99 | cycles |  |
| drift_cold_pct | tt | 21.16 | 21.16 | % |  |
| drift_hot_pct | tt | -19.49 | -19.49 | % |  |
| en_low_output_cos | ff_hot | 0.0001381 | 0.0001381 | uA |  |
| en_low_output_cos | ss_cold | 6.535e-05 | 6.534e-05 | uA |  |
| en_low_output_cos | tt | 7.317e-05 | 7.319e-05 | uA |  |
| en_low_output_sin | ff_hot | 0.0001377 | 0.0001377 | uA |  |
| en_low_output_sin | ss_cold | 6.507e-05 | 6.509e-05 | uA |  |
| en_low_output_sin | tt | 7.285e-05 | 7.288e-05 | uA |  |
| en_low_supply | ff_hot | 0.064 | 0.06415 | uA | yes |
| en_low_supply | ss_cold | 0.03863 | 0.03871 | uA | yes |
| en_low_supply | tt | 0.04555 | 0.04562 | uA |  |
| function | ff_hot range=0 | 0.006559 | 0.007925 | % |  |
| function | ff_hot range=1 | 0.07022 | 0.07504 | % |  |
| function | ss_cold range=0 | 0.02665 | 0.02707 | % |  |
| function | ss_cold range=1 | 0.03307 | 0.03288 | % |  |
| function | tt range=0 | 0.02106 | 0.02186 | % |  |
| function | tt range=1 | 0.02262 | 0.02469 | % |  |
| function_typ | tt range=0 | 0.084 | 0.06209 | % |  |
| function_typ | tt range=1 | 0.1102 | 0.09679 | % |  |
| linearity | ff_hot range=0 | 0.7272 | 0.7272 | % |  |
| linearity | ff_hot range=1 | 0.7162 | 0.7162 | % |  |
| linearity | ss_cold range=0 | 1.798 | 1.798 | % |  |
| linearity | ss_cold range=1 | 1.727 | 1.727 | % |  |
| linearity | tt range=0 | 1.207 | 1.207 | % |  |
| linearity | tt range=1 | 1.176 | 1.176 | % |  |
| linearity_typ | tt range=0 | 1.682 | 1.682 | % |  |
| linearity_typ | tt range=1 | 1.645 | 1.645 | % |  |
| model | ff_hot | 1.695 | 1.695 | % |  |
| model | ss_cold | 1.551 | 1.551 | % |  |
| model | tt | 1.355 | 1.355 | % |  |
| model_amplitude | ff_hot | 3.409 | 3.334 | % |  |
| model_amplitude | ss_cold | 0.8285 | 0.8804 | % |  |
| model_amplitude | tt | 1.651 | 1.652 | % |  |
| model_idd_off | ff_hot | 0.064 | 0.06415 | uA | yes |
| model_idd_off | ss_cold | 0.03863 | 0.03871 | uA | yes |
| model_idd_off | tt | 0.04555 | 0.04562 | uA |  |
| model_idd_run | ff_hot | 301.9 | 303 | uA | yes |
| model_idd_run | ss_cold | 296.2 | 296.9 | uA | yes |
| model_idd_run | tt | 299.3 | 300.3 | uA | yes |
| model_k_hi | ff_hot | 45.64 | 45.64 | kHz/uA |  |
| model_k_hi | ss_cold | 51.3 | 51.3 | kHz/uA |  |
| model_k_hi | tt | 48.8 | 48.8 | kHz/uA |  |
| model_k_lo | ff_hot | 9.194 | 9.194 | kHz/uA |  |
| model_k_lo | ss_cold | 10.2 | 10.2 | kHz/uA |  |
| model_k_lo | tt | 9.745 | 9.745 | kHz/uA |  |
| model_k_reach | ff_hot | 14.46 | 14.46 |  |  |
| model_k_reach | ss_cold | 9.399 | 9.399 |  |  |
| model_k_reach | tt | 11.41 | 11.41 |  |  |
| model_ki_hi | ff_hot | 0.001494 | 0.001494 |  |  |
| model_ki_hi | ss_cold | 0.003238 | 0.003238 |  |  |
| model_ki_hi | tt | 0.00242 | 0.00242 |  |  |
| model_ki_lo | ff_hot | 0.001628 | 0.001628 |  |  |
| model_ki_lo | ss_cold | 0.003269 | 0.003269 |  |  |
| model_ki_lo | tt | 0.002554 | 0.002554 |  |  |
| model_kp | ff_hot | 0.06671 | 0.06671 |  |  |
| model_kp | ss_cold | 0.1458 | 0.1458 |  |  |
| model_kp | tt | 0.1033 | 0.1033 |  |  |
| model_preset_cos | ff_hot | 0.4099 | 0.4099 |  |  |
| model_preset_cos | ss_cold | 0.4006 | 0.4004 |  |  |
| model_preset_cos | tt | 0.4061 | 0.406 |  |  |
| model_preset_sin | ff_hot | 0.03247 | 0.03257 |  | yes |
| model_preset_sin | ss_cold | 0.02797 | 0.02771 |  | yes |
| model_preset_sin | tt | 0.03111 | 0.03098 |  | yes |
| model_preset_time | ff_hot | 19.03 | 21.07 | us | yes |
| model_preset_time | ss_cold | 26.87 | 29 | us | yes |
| model_preset_time | tt | 22.74 | 24.9 | us | yes |
| model_release | ff_hot | 30.27 | 32.47 | us | yes |
| model_release | ss_cold | 38.02 | 40.08 | us | yes |
| model_release | tt | 34.11 | 36.19 | us | yes |
| model_supply_off | ff_hot |  | 2.484 | V | new row |
| model_supply_off | ss_cold |  | 2.687 | V | new row |
| model_supply_off | tt |  | 2.587 | V | new row |
| model_supply_on | ff_hot |  | 2.581 | V | new row |
| model_supply_on | ss_cold |  | 2.765 | V | new row |
| model_supply_on | tt |  | 2.673 | V | new row |
| model_trim_fit | ff_hot | 0.0101 | 0.01 | % |  |
| model_trim_fit | ss_cold | 0.0171 | 0.0171 | % |  |
| model_trim_fit | tt | 0.0103 | 0.0103 | % |  |
| power_up_overshoot | ff_hot range=0 | 0.00963 | 0.009006 | % |  |
| power_up_overshoot | ff_hot range=1 | 4.606 | 4.573 | % |  |
| power_up_overshoot | ss_cold range=0 | 0.01458 | 0.01531 | % |  |
| power_up_overshoot | ss_cold range=1 | 0.01531 | 0.0151 | % |  |
| power_up_overshoot | tt range=0 | 0.01143 | 0.0123 | % |  |
| power_up_overshoot | tt range=1 | 0.01516 | 0.01558 | % |  |
| power_up_slow_amplitude | ff_hot range=1 tramp=1m |  | 0.474798 | % | new row |
| power_up_slow_amplitude | ss_cold range=1 tramp=1m |  | 2.67421 | % | new row |
| power_up_slow_amplitude | tt range=1 tramp=1m |  | 0.708142 | % | new row |
| power_up_slow_startup | ff_hot range=1 tramp=1m |  | 0.592188 | cycles | new row |
| power_up_slow_startup | ss_cold range=1 tramp=1m |  | 0.96931 | cycles | new row |
| power_up_slow_startup | tt range=1 tramp=1m |  | 0.734888 | cycles | new row |
| power_up_startup | ff_hot range=0 | 5.401 | 5.503 | cycles |  |
| power_up_startup | ff_hot range=1 | 8.778 | 9.288 | cycles | yes |
| power_up_startup | ss_cold range=0 | 3.934 | 4.04 | cycles |  |
| power_up_startup | ss_cold range=1 | 12.8 | 13.34 | cycles | yes |
| power_up_startup | tt range=0 | 4.422 | 4.525 | cycles |  |
| power_up_startup | tt range=1 | 10.42 | 10.94 | cycles | yes |
| pulse_restart_cycles | ff_hot | 9.267 | 9.36 | cycles |  |
| pulse_restart_cycles | ss_cold | 13.24 | 13.34 | cycles |  |
| pulse_restart_cycles | tt | 10.89 | 10.98 | cycles |  |
| pulse_restart_overshoot | ff_hot | 4.145 | 4.143 | % |  |
| pulse_restart_overshoot | ss_cold | 0.1513 | 0.1626 | % |  |
| pulse_restart_overshoot | tt | 0.01704 | 0.01804 | % |  |
| quadrature | ff_hot range=0 | 0.1344 | 0.1344 | deg |  |
| quadrature | ff_hot range=1 | 0.6207 | 0.6207 | deg |  |
| quadrature | ss_cold range=0 | 0.1222 | 0.1222 | deg |  |
| quadrature | ss_cold range=1 | 0.5806 | 0.5806 | deg |  |
| quadrature | tt range=0 | 0.1234 | 0.1234 | deg |  |
| quadrature | tt range=1 | 0.5882 | 0.5882 | deg |  |
| quadrature_mismatch | tt range=1 sample 1 | 0.3979 | 1.028 | deg | yes |
| quadrature_mismatch | tt range=1 sample 2 | 0.9504 | 0.5716 | deg | yes |
| quadrature_mismatch | tt range=1 sample 3 | 0.6316 | 0.09853 | deg | yes |
| quadrature_mismatch | tt range=1 sample 4 | 0.1443 | 0.08532 | deg | yes |
| quadrature_mismatch | tt range=1 sample 5 | 0.0985 | 0.8474 | deg | yes |
| quadrature_mismatch | tt range=1 sample 6 | 1.201 | 0.8533 | deg | yes |
| quadrature_mismatch | tt range=1 sample 7 | 0.3294 | 0.9218 | deg | yes |
| quadrature_mismatch | tt range=1 sample 8 | 0.8302 | 1.292 | deg | yes |
| range_switch_amplitude | ff_hot | 0.7092 | 0.6858 | % |  |
| range_switch_amplitude | ss_cold | 2.685 | 2.627 | % |  |
| range_switch_amplitude | tt | 0.5237 | 0.5932 | % |  |
| range_switch_recovery | ff_hot | 0.9846 | 1.748 | cycles | yes |
| range_switch_recovery | ss_cold | 0.9309 | 0.9385 | cycles |  |
| range_switch_recovery | tt | 1.026 | 1.036 | cycles |  |
| startup | ff_hot range=0 | 5.499 | 5.517 | cycles |  |
| startup | ff_hot range=1 | 9.266 | 9.359 | cycles |  |
| startup | ss_cold range=0 | 4.021 | 4.041 | cycles |  |
| startup | ss_cold range=1 | 13.24 | 13.34 | cycles |  |
| startup | tt range=0 | 4.516 | 4.534 | cycles |  |
| startup | tt range=1 | 10.89 | 10.98 | cycles |  |
| supply | tt | 320 | 320.9 | uA | yes |
| supply_ampdet | tt | 29.06 | 29.06 | uA |  |
| supply_amplitude | ff_hot | 0.5488 | 0.5467 | % |  |
| supply_amplitude | ss_cold | 1.741 | 1.742 | % |  |
| supply_amplitude | tt | 1.185 | 1.18 | % |  |
| supply_bias | tt | 71.87 | 72.88 | uA | yes |
| supply_dip_amplitude | ff_hot phase=0 |  | 0.480457 | % | new row |
| supply_dip_amplitude | ff_hot phase=1 |  | 0.480287 | % | new row |
| supply_dip_amplitude | ff_hot phase=2 |  | 0.480041 | % | new row |
| supply_dip_amplitude | ss_cold phase=0 |  | 2.67142 | % | new row |
| supply_dip_amplitude | ss_cold phase=1 |  | 2.67127 | % | new row |
| supply_dip_amplitude | ss_cold phase=2 |  | 2.6717 | % | new row |
| supply_dip_amplitude | tt phase=0 |  | 0.707872 | % | new row |
| supply_dip_amplitude | tt phase=1 |  | 0.707596 | % | new row |
| supply_dip_amplitude | tt phase=2 |  | 0.708064 | % | new row |
| supply_dip_recovery | ff_hot phase=0 |  | 9.22026 | cycles | new row |
| supply_dip_recovery | ff_hot phase=1 |  | 9.22382 | cycles | new row |
| supply_dip_recovery | ff_hot phase=2 |  | 9.22027 | cycles | new row |
| supply_dip_recovery | ss_cold phase=0 |  | 13.2875 | cycles | new row |
| supply_dip_recovery | ss_cold phase=1 |  | 13.2878 | cycles | new row |
| supply_dip_recovery | ss_cold phase=2 |  | 13.2871 | cycles | new row |
| supply_dip_recovery | tt phase=0 |  | 10.8828 | cycles | new row |
| supply_dip_recovery | tt phase=1 |  | 10.8832 | cycles | new row |
| supply_dip_recovery | tt phase=2 |  | 10.8827 | cycles | new row |
| supply_fbmul | tt | 4.069 | 4.069 | uA |  |
| supply_integrators | tt | 199.6 | 199.5 | uA |  |
| supply_invmirror | tt | 15.39 | 15.39 | uA |  |
| supply_sensitivity | ff_hot | 0.8632 | 0.8632 | % |  |
| supply_sensitivity | ss_cold | 1.041 | 1.041 | % |  |
| supply_sensitivity | tt | 0.9427 | 0.9427 | % |  |
| thd | ff_hot | -40.47 | -40.47 | dB |  |
| thd | ss_cold | -47.55 | -47.55 | dB |  |
| thd | tt | -45.89 | -45.89 | dB |  |
| thd_ends | ff_hot range=0 | -40.91 | -40.91 | dB |  |
| thd_ends | ff_hot range=1 | -35.2 | -35.2 | dB |  |
| thd_ends | ss_cold range=0 | -37.33 | -37.33 | dB |  |
| thd_ends | ss_cold range=1 | -36.56 | -36.56 | dB |  |
| thd_ends | tt range=0 | -40.69 | -40.69 | dB |  |
| thd_ends | tt range=1 | -38.18 | -38.18 | dB |  |
| thd_ends_fast_cold | ff_hot range=0 temp=-20 vdd=3.0 | -38.01 | -38.01 | dB |  |
| thd_ends_fast_cold | ff_hot range=1 temp=-20 vdd=3.0 | -37.75 | -37.75 | dB |  |
| thd_ends_mismatch | ss_cold sample 1 | -25.7974 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 2 | -32.6088 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 3 | -29.8853 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 4 | -34.8957 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 5 | -31.6058 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 6 | -27.1871 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 7 | -27.7724 |  | dB | not in the second run |
| thd_ends_mismatch | ss_cold sample 8 | -26.3102 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 1 | -29.9333 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 2 | -36.4048 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 3 | -33.2889 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 4 | -38.2047 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 5 | -34.7342 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 6 | -29.4025 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 7 | -31.1438 |  | dB | not in the second run |
| thd_ends_mismatch | tt sample 8 | -29.3788 |  | dB | not in the second run |
| thd_ends_slow_hot | ss_cold range=0 temp=85 | -20.16 | -20.16 | dB |  |
| thd_ends_slow_hot | ss_cold range=1 temp=85 | -19.73 | -19.73 | dB |  |
| thd_mismatch | tt sample 1 | -39.67 | -47.23 | dB | yes |
| thd_mismatch | tt sample 2 | -43.12 | -31.15 | dB | yes |
| thd_mismatch | tt sample 3 | -39.31 | -37.44 | dB | yes |
| thd_mismatch | tt sample 4 | -41.2 | -40.68 | dB | yes |
| thd_mismatch | tt sample 5 | -39.78 | -37.49 | dB | yes |
| thd_mismatch | tt sample 6 | -32.86 | -40.82 | dB | yes |
| thd_mismatch | tt sample 7 | -39.02 | -42.48 | dB | yes |
| thd_mismatch | tt sample 8 | -32.43 | -37.39 | dB | yes |
| thd_span | ff_hot range=0 | -40.84 | -40.84 | dB |  |
| thd_span | ff_hot range=1 | -35.83 | -35.83 | dB |  |
| thd_span | ss_cold range=0 | -38.06 | -38.06 | dB |  |
| thd_span | ss_cold range=1 | -37.3 | -37.3 | dB |  |
| thd_span | tt range=0 | -41.21 | -41.21 | dB |  |
| thd_span | tt range=1 | -37.98 | -37.98 | dB |  |
| thd_typ | tt | -45.89 | -45.89 | dB |  |
| trim | ff_hot | 0.958 | 0.958 | % |  |
| trim | ss_cold | 1.769 | 1.769 | % |  |
| trim | tt | 1.181 | 1.181 | % |  |
| trim_before | ff_hot | 5.568 | 5.568 | % |  |
| trim_before | ss_cold | 6.612 | 6.612 | % |  |
| trim_before | tt | 1.23 | 1.23 | % |  |
| trim_fast_cold | ff_hot temp=-20 vdd=3.0 | 0.51 | 0.51 | % |  |
| trim_slow_hot | ss_cold temp=85 | 1.475 | 1.475 | % |  |
