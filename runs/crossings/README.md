# Crossings records

`make crossings` runs crossings/scpa_crossings.toml, which holds the crossings of the specification's ranges and the rows of each block's shortest bench, and writes the files in this folder. They are generated and not edited by hand. `signoff.log` is signoff's report, `table.md` and `values.csv` its table of rows and figures. The present files come from the run of 2026-12-21, with the extraction of the drawn slice array (which the target writes first with `signoff extract`) and the schematic netlists of the other blocks. signoff's table says "on the schematic" for every row, since this configuration takes the extraction as a netlist.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| slow_cold_high | ss | 1.8 V | -40 C | high |
| fast_hot_low | ff | 1.4 V | 85 C | low |
| slow_passives_low | ss | 1.4 V | -40 C | low |
| fast_passives_high | ff | 1.8 V | 85 C | high |

The configuration runs the carrier's output power and plate duty, the LO buffer's start-up and duty, and the well rows, and each of these holds at every crossing in this run. It runs no efficiency row. The efficiency rows fail at some crossings of the ranges: se_code16 at ss, 1.4 V and 85 C, and se_peak at 1.4 V and 85 C at ss, tt and ff and at ff, 1.4 V and -40 C. No bench of the project runs these yet, so they have no figure here. The n-well's forward bias during the supply ramps at slow_passives_low, which read 0.52 V before the n-well buffer's network got its changeover feed, reads 0.398 V (design notes, Body-bias path).
