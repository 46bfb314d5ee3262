# Crossings records

`make crossings` runs crossings/scpa_crossings.toml, which holds the crossings of the specification's ranges and the rows of each block's shortest bench, and writes the files in this folder. They are generated and not edited by hand. `signoff.log` is signoff's report, `table.md` and `values.csv` its table of rows and figures. The present files come from the run of 2026-12-21, with the extraction of the drawn slice array (which the target writes first with `signoff extract`) and the schematic netlists of the other blocks. signoff's table says "on the schematic" for every row, since this configuration takes the extraction as a netlist.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| slow_cold_high | ss | 1.8 V | -40 C | high |
| fast_hot_low | ff | 1.4 V | 85 C | low |
| slow_passives_low | ss | 1.4 V | -40 C | low |
| fast_passives_high | ff | 1.8 V | 85 C | high |

Every row holds at every crossing. The n-well's forward bias during the supply ramps at slow_passives_low, which read 0.52 V before the n-well buffer's network got its changeover feed, reads 0.398 V (design notes, Body-bias path).
