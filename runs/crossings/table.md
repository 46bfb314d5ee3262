| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, full code through the logic, fbb code 15, steady window | at least -1 | -0.11149 | dBm | slow_passives_low | -0.11149 | 4.1712 | met on the schematic |
| Steady window less the trim's window | at least -0.2, at most 0.2 | 0.0079436 | dB | slow_passives_low | -0.0025201 | 0.0079436 | met on the schematic |
| Bottom-plate duty cycle of slice 0 | at least 45, at most 55 | 53.621 | % | slow_cold_high | 48.417 | 53.621 | met on the schematic |
| Bottom-plate duty cycle of slice 15 | at least 45, at most 55 | 53.621 | % | slow_cold_high | 48.303 | 53.621 | met on the schematic |
| LO buffer at full swing after the supply ramp, LO at -6 dBm | at most 200 | 19.135 | ns | slow_passives_low lo_dbm=-6 | 17.466 | 19.135 | met on the schematic |
| LO line duty cycle, LO at -6 dBm | at least 47, at most 53 | 47.561 | % | slow_passives_low lo_dbm=-6 | 47.561 | 50.305 | met on the schematic |
| pm_pwell | at least 55 | 71.557 | deg | slow_passives_low | 71.557 | 88.268 | met on the schematic |
| pm_nwell | at least 55 | 87.05 | deg | slow_passives_low | 87.05 | 95.115 | met on the schematic |
| settle_pwell | at most 2 | 1.6528 | us | fast_passives_high | 1.0336 | 1.6528 | met on the schematic |
| settle_nwell | at most 2 | 1.9093 | us | fast_passives_high | 1.2343 | 1.9093 | met on the schematic |
| pwell_error | at least -26.7, at most 26.7 | -2.2649 | mV | fast_hot_low | -2.2649 | -0.4803 | met on the schematic |
| nwell_error | at least -26.7, at most 26.7 | -11.542 | mV | fast_hot_low | -11.542 | -4.6232 | met on the schematic |
| pwell_peak_step | at most 0.45 | 0.39632 | V | slow_cold_high | 0.39216 | 0.39632 | met on the schematic |
| nwell_peak_step | at most 0.45 | 0.40588 | V | fast_passives_high | 0.39573 | 0.40588 | met on the schematic |
| pwell_peak_ramp | at most 0.45 | 0.43198 | V | fast_hot_low | 0.39511 | 0.43198 | met on the schematic |
| nwell_peak_ramp | at most 0.45 | 0.51991 | V | slow_passives_low | 0.40831 | 0.51991 | missed on the schematic |
| bias_startup | at most 2 | 0.82071 | us | slow_passives_low | 0.19029 | 0.82071 | met on the schematic |
| bias_current | at least 2.58, at most 6.02 | 3.0988 | uA | slow_cold_high | 3.0988 | 5.2189 | met on the schematic |
