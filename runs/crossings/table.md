| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, full code through the logic, fbb code 15, steady window | at least -1 | 0.54369 | dBm | slow_passives_low | 0.54369 | 4.1408 | met on the schematic |
| Steady window less the trim's window | at least -0.2, at most 0.2 | -0.013683 | dB | fast_hot_low | -0.013683 | -0.0015742 | met on the schematic |
| Bottom-plate duty cycle of slice 0 | at least 45, at most 55 | 44.814 | % | fast_hot_low | 44.814 | 54.422 | missed on the schematic |
| Bottom-plate duty cycle of slice 15 | at least 45, at most 55 | 44.814 | % | fast_hot_low | 44.814 | 54.422 | missed on the schematic |
| LO buffer at full swing after the supply ramp, LO at -6 dBm | at most 200 | 22.429 | ns | slow_passives_low lo_dbm=-6 | 17.476 | 22.429 | met on the schematic |
| LO line duty cycle, LO at -6 dBm | at least 47, at most 53 | 47.104 | % | slow_passives_low lo_dbm=-6 | 47.104 | 50 | met on the schematic |
| pm_pwell | at least 55 | 72.317 | deg | slow_passives_low | 72.317 | 88.959 | met on the schematic |
| pm_nwell | at least 55 | 87.238 | deg | slow_passives_low | 87.238 | 95.097 | met on the schematic |
| settle_pwell | at most 2 | 1.6572 | us | fast_passives_high | 1.0325 | 1.6572 | met on the schematic |
| settle_nwell | at most 2 | 1.9138 | us | fast_passives_high | 1.2255 | 1.9138 | met on the schematic |
| pwell_error | at least -26.7, at most 26.7 | -2.2649 | mV | fast_hot_low | -2.2649 | -0.4803 | met on the schematic |
| nwell_error | at least -26.7, at most 26.7 | -11.542 | mV | fast_hot_low | -11.542 | -4.6232 | met on the schematic |
| pwell_peak_step | at most 0.45 | 0.39631 | V | slow_cold_high | 0.39197 | 0.39631 | met on the schematic |
| nwell_peak_step | at most 0.45 | 0.4058 | V | fast_passives_high | 0.39536 | 0.4058 | met on the schematic |
| pwell_peak_ramp | at most 0.45 | 0.42523 | V | fast_hot_low | 0.39511 | 0.42523 | met on the schematic |
| nwell_peak_ramp | at most 0.45 | 0.52023 | V | slow_passives_low | 0.40792 | 0.52023 | missed on the schematic |
| bias_startup | at most 2 | 0.82151 | us | slow_passives_low | 0.19449 | 0.82151 | met on the schematic |
| bias_current | at least 2.58, at most 6.02 | 3.0988 | uA | slow_cold_high | 3.0988 | 5.2189 | met on the schematic |
