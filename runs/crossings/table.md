| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, full code through the logic, fbb code 15, steady window | at least -1 | -0.11314 | dBm | slow_passives_low | -0.11314 | 4.1712 | met on the schematic |
| Steady window less the trim's window | at least -0.2, at most 0.2 | 0.0081249 | dB | slow_passives_low | -0.0025197 | 0.0081249 | met on the schematic |
| Bottom-plate duty cycle of slice 0 | at least 45, at most 55 | 53.621 | % | slow_cold_high | 48.417 | 53.621 | met on the schematic |
| Bottom-plate duty cycle of slice 15 | at least 45, at most 55 | 53.621 | % | slow_cold_high | 48.303 | 53.621 | met on the schematic |
| LO buffer at full swing after the supply ramp, LO at -6 dBm | at most 200 | 19.135 | ns | slow_passives_low lo_dbm=-6 | 17.466 | 19.135 | met on the schematic |
| LO line duty cycle, LO at -6 dBm | at least 47, at most 53 | 47.561 | % | slow_passives_low lo_dbm=-6 | 47.561 | 50.305 | met on the schematic |
| pm_pwell | at least 55 | 71.557 | deg | slow_passives_low | 71.557 | 88.268 | met on the schematic |
| pm_nwell | at least 55 | 86.262 | deg | slow_passives_low | 86.262 | 95.109 | met on the schematic |
| settle_pwell | at most 2 | 1.653 | us | fast_passives_high | 1.0112 | 1.653 | met on the schematic |
| settle_nwell | at most 2 | 1.9079 | us | fast_passives_high | 1.1477 | 1.9079 | met on the schematic |
| pwell_error | at least -26.7, at most 26.7 | -2.2649 | mV | fast_hot_low | -2.2649 | -0.4802 | met on the schematic |
| nwell_error | at least -26.7, at most 26.7 | -11.41 | mV | fast_hot_low | -11.41 | -4.4102 | met on the schematic |
| pwell_peak_step | at most 0.45 | 0.39632 | V | slow_cold_high | 0.39208 | 0.39632 | met on the schematic |
| nwell_peak_step | at most 0.45 | 0.40579 | V | fast_passives_high | 0.39482 | 0.40579 | met on the schematic |
| pwell_peak_ramp | at most 0.45 | 0.43194 | V | fast_hot_low | 0.39511 | 0.43194 | met on the schematic |
| nwell_peak_ramp | at most 0.45 | 0.41318 | V | fast_passives_high | 0.39807 | 0.41318 | met on the schematic |
| bias_startup | at most 2 | 0.82047 | us | slow_passives_low | 0.19029 | 0.82047 | met on the schematic |
| bias_current | at least 2.58, at most 6.02 | 3.0988 | uA | slow_cold_high | 3.0988 | 5.2189 | met on the schematic |
