# puna-slice

puna-slice is a 2.44 GHz switched-capacitor power amplifier (SCPA) macro on SKY130 for a battery-powered IoT radio. It is a 5-bit polar RF-DAC: the LO carries the phase, and a 5-bit amplitude code enables 0 to 31 of 31 equal slices, each of which drives the bottom plate of one unit MIM capacitor. The common top plate feeds an off-core series inductor and matching network into 50 ohms. The switch inverters of the slices are trimmed by forward body bias: their NMOS sit in a p-well inside a deep n-well, and a 4-bit resistor-string DAC with two well buffers sets the p-well and the n-well. The macro runs from one supply of 1.4 to 1.8 V over -40 to 85 C.

The datasheet, doc/datasheet.rst, gives the ports, the operating conditions, every row of the specification at every corner with its source, and the main curves. The main figures are below, from the sign-off run of 2026-12-23 (`signoff run signoff/scpa.toml`), with the slice array extracted and the other blocks as schematic netlists.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Peak output power, trimmed (dBm) | >= -1 at slow | 4.36 | 0.70 | 3.86 | extracted |
| Peak system efficiency, trimmed (%) | >= 15 | 16.84 | 14.98 (missed) | 14.45 (missed, also at crossings) | extracted |
| Trim gain over body-bias code 0 (points) | >= 1 at slow | 0.07 | 4.41 | -0.18 | extracted |
| System efficiency at code 16 (%) | >= 6 | 7.65 | 6.83 (5.18 at 85 C, missed) | 6.56 | extracted |
| Supply power at full code (mW) | <= 15 at tt | 16.19 (missed) | 7.84 | 16.84 | extracted |
| Well buffer phase margin, worst well (deg) | >= 55 | 81.2 | 82.8 | 76.7 | schematic buffers, extracted load |
| AM-PM over all codes, worst of 5 samples (deg) | <= 8 | 10.17 (missed) | 43.50 (missed) | 4.26 | model |
| AM-PM over all codes on the loaded core, nominal (deg) | <= 8, project row | 10.95 (missed) | 44.02 (missed) | 4.22 | extracted |
| Model less transistors, peak output power (dB) | within 0.5 | 0.002 | 0.005 | 0.002 | model, extracted |
| Decoder setup and hold slack at 20 MHz (ns) | >= 0 | | 20.88, 0.36 | 23.81, 0.14 | OpenROAD flow |

Supply power at tt, peak efficiency at slow and fast, AM-PM at tt and slow on the model and on the transistors, and both efficiency rows at ss, 85 C and 1.4 V stand on the pending list after three recorded attempts (design notes, Drawn array, One-slice sizing, Slices and LO path, AM-PM on transistors, LO buffer at rest and hot). The standing current without an LO misses the project's own row and stands there too (design notes, Open).

```
 vref 0.4 V   fbb[3:0]
    |            |
 +--v------------v--+  vdac  +---------------+  vpw (p-well in DNW)
 | fbb_dac          |------->| well_buffer_p |----------------------------+
 +------------------+        +---------------+                            |
          | fbb_on   well_bias     | vpw        +---------------+         |
          +------------------------+----------->| well_buffer_n |-- vnw --+
                                                +---------------+         |
                                                                          v
 lo_in --> lo_buffer --lo--> slice_array: 31 x (NAND -> driver -> switch inverter -> Cu) --> rf_out
                               ^ en[30:0]                        (off core) Ls -> Cm/Lm -> 50 ohm
 code[4:0], clk, rst_n --> scpa_decoder (SystemVerilog, sky130_fd_sc_hd)
```

## Ports of scpa_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V, one supply for the whole macro |
| lo_in | input | 2.44 GHz LO, AC coupled inside |
| rf_out | output | Common top plate of the capacitor array |
| code[4:0] | input | Amplitude code, binary, sampled on the rising edge of clk |
| clk | input | 20 MHz |
| rst_n | input | Asynchronous reset, active low, turns every slice off |
| fbb[3:0] | input | Body-bias code, static, set by trim; 0 ties the wells to their rails and powers the buffers down |
| vref | input | 0.4 V reference of the DAC string |

Supply inductance and decoupling belong to the SoC and are left out of every bench.

## Results

The figures below come from the sign-off runs of 2026-12-22 (`signoff run signoff/scpa.toml` and `signoff run signoff/slice_array.toml`, the configurations that `make check` runs). The slice array is drawn, and every row of the macro runs on its extraction (capacitance only), with the other blocks as schematic netlists. Corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high R and C) and fast (ff, 1.8 V, 85 C, low R and C). The LO is 0 dBm available behind 50 ohms unless stated, and the output network is the lumped fixture with Q = 15. The datasheet lists every row at every corner.

### Output power and efficiency (trim bench, extracted array)

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Peak output power, trimmed (dBm) | >= -1 | 4.35 | 0.70 | 3.86 |
| Peak system efficiency, trimmed (%) | >= 15 | 16.89 | 15.01 | 14.51 (missed) |
| Trim gain over code 0 (points) | >= 1, slow only | 0.07 | 4.41 | -0.18 |
| System efficiency at code 16 (%) | >= 6 | 7.69 | 6.86 | 6.60 |
| Supply power at full code (mW) | <= 15, tt only | 16.19 (missed) | 7.84 | 16.84 |
| Body-bias code kept by the trim | 15, project row | 15 | 15 | 15 |

Peak efficiency also misses at crossings of the ranges, and the efficiency at code 16 at one of them. At ss, 85 C and 1.4 V the steady bench reads 12.76% at full code and 5.42% at code 16, about 200 ns after the enables (rows se_peak_hot and se_code16_hot, both missed; Well buffers and start-up).

Power by block at the trimmed code, full code (trim bench):

| Block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| Slice array (switches, NANDs, drivers) | 12.74 | 6.08 | 13.22 |
| LO buffer | 3.28 | 1.69 | 3.41 |
| DAC, well bias and well buffers | 0.099 | 0.054 | 0.125 |
| Decoder at 20 MHz (own run) | 0.010 | 0.006 | 0.012 |

The NAND and driver PMOS sit on vnw with the switch PMOS, so the trim buys at the slow corner the speed that the slice would otherwise buy with width at every corner. The LO buffer, at 3.28 mW against the 2.5 mW that supply_power needs, and the drivers that hold the array alone at code 0 set the power at tt.

### Whole circuit and mismatch

The carrier loads code 31 through the decoder with body-bias code 15 and measures LO periods 106 to 114. It gives 4.35, 0.69 and 3.86 dBm at tt, slow and fast, within 0.01 dB of the trim's window (periods 45 to 53) at every corner and at 27 C and 1.4 V on each process, with the bottom-plate duty at 48.1 to 52.5%. Under mismatch at the slow corner (the AM-PM bench's loaded core run, five samples) the core gives 0.37 to 0.64 dBm, the weakest of the 31 plates holds 0.91 to 0.94 of the median and the LO line runs at 47.6 to 50.0% duty. On a second draw of five samples (`--seed 11`) the output is -0.12 dBm at worst, the weakest plate 0.87 of the median and the line at 47.4 to 51.0% duty (signoff sim of the ampm bench at slow, extracted array). The output is not held under mismatch at the slow corner, and on another draw a sample whose line ran near 52% duty, inside that row, was seen below -1 dBm.

### Well buffers and start-up

The well buffers' phase margin is 76.7 degrees at worst, they settle to 5 mV within 1.86 us (p-well 1.48 us), and neither well exceeds 0.434 V of forward bias on leaving code 0 or after a supply ramp. The n-well ripple at full code is 5.8 and 10.7 mV peak to peak at slow and fast. The LO buffer is ready 35.1 ns after the supply ramp at worst (-6 dBm), with the line at 48.9 to 50.8% duty. Without an LO, after a supply ramp, its line stays within 0.1 mV at every corner (row idle_line_swing). The crossings configuration (make crossings, runs/crossings/) runs the carrier's output power and plate duty, the LO buffer's start-up and duty and the well rows, and each of these held at every crossing of the ranges on the earlier slice and LO buffer; it was not run again after the LO buffer's reference holds. It runs no efficiency row, and the efficiency rows fail at some crossings: se_code16 at ss, 1.4 V and 85 C (5.42%, row se_code16_hot), and se_peak at 1.4 V and 85 C at ss (12.76%, row se_peak_hot), tt and ff, and at ff, 1.4 V and -40 C, where no bench of the project runs yet.

### Drawn slice array

layout/slice_array.tcl draws the 31 slices at a 5.44 um pitch with the unit capacitors, dummies, deep n-well, well taps, well decoupling and a metal5 vdd strap tied down in every slice (233.9 x 107.4 um, doc/slice_array.png). Every PMOS of the slice sits in one n-well strip on vnw, the switch NMOS in the p-well at the top of the deep n-well, and the deep n-well's ring stays on vdd. Its own configuration, signoff/slice_array.toml, judges DRC, LVS, extraction and the row array_pout on the array alone (LO from a 50 ps pulse behind 50 ohms, wells at their rails, as at body-bias code 0). It passes DRC and LVS (25,112 um2), and array_pout reads 4.17, -0.73 and 3.73 dBm at tt, slow and fast (signoff run of slice_array).

The slices were sized on a bench of one slice cut from the extraction (`make sizing`, `make sizing-lines` and `make sizing-skew`), for the weakest of 31 mismatch samples at the slow corner at body-bias code 15 and for the array alone at code 0.

### Real-number model (model and ampm benches)

model/scpa_model.sv gives the fundamental at rf_out and at the load against the slice enables, supply and body bias, after the forward-body-bias SCPA paper (Impact of Forward Body-Biasing on Ultra-Low Voltage Switched-Capacitor RF Power Amplifier in 28 nm FD-SOI, Sections II to IV) with the output network added. Its parameters come from block runs that its bench makes at each corner: the switches' on-resistance per eq. (8) at the full-code current and at body-bias codes 0 and 15, each slice's source behind its switch from the core loaded by the output network at full code, the gain and added delay of the enabled sources at codes 8 and 1 from loaded runs there, the plates' capacitance and a disabled switch's hold resistance from the run at code 8, the unit capacitors, the rf_out capacitance of the extracted netlist, each slice's energy from the loaded core, and the static currents and bias power. At ss, 1.4 V and -40 C an enabled plate's edges slow as fewer slices are enabled, so the sources' delay moves with code (design notes, AM-PM on transistors). The loaded core run at full code is also the transistor reference of the agreement row, so that row checks the network, the capacitors and the switch fit: the model is within 0.002, 0.004 and 0.002 dB of it at tt, slow and fast, and its supply power at tt is 16.12 mW against the transistors' 16.13 mW. A loaded core run at code 16, which the model does not take, checks the phase between the points: code 16 less code 31 reads -20.4, -4.4 and -1.6 degrees on the model against -19.4, -3.9 and -1.4 degrees on the transistors at slow, tt and fast. The row ampm is judged on the model with five mismatch samples: 36.8 to 46.6 degrees at slow, 7.5 to 11.1 at tt and 2.4 to 4.8 at fast. The project's row ampm_transistors sweeps the loaded core on the extracted array from code 31 down to 1 (bench ampm_core): 43.9, 10.9 and 4.2 degrees at slow, tt and fast. Both miss the 8 degrees at slow and tt and stand on the pending list. `make model` and `make ampm` record the model's curves against code in runs/model/ and runs/ampm/.

### Logic

The decoder's self-checking testbench (benches/logic/) drives the real-number model through the decoder and its retiming register in Icarus. It checks every code, every ordered pair of codes, the retiming to the rising edge and the model's amplitude against references written apart from the RTL, and a reset test counts unknown outputs after reset. flow/ takes the decoder through the stock OpenROAD flow for sky130hd at 20 MHz and times it with a 5% derate, one Liberty corner at a time: ss at -40 C and 1.40 V for setup and hold at slow, and the kit's fastest view, ff at -40 C and 1.95 V, for fast. Figures are from the logic and flow benches of the sign-off run of 2026-12-22: the RTL in Icarus, and the decoder's routed layout.

| Row | Limit | Figure |
|---|---|---|
| Failures of the logic testbench | 0 | 0 of 10614 checks |
| Unknown outputs after reset | 0 | 0 |
| Routing and antenna violations after the flow | 0 | 0 |
| Setup and hold slack at the slow corner (ns) | >= 0 | 20.88 and 0.36 |
| Setup and hold slack at the fast corner (ns) | >= 0 | 23.81 and 0.14 |

### Planted faults

`signoff run` plants four faults in a copy of the project and requires each to be caught. short_degeneration draws the degeneration resistor of the well bias at half its length (row bias_current), falling_edge_register clocks the retiming register on the falling edge (row logic_bench), no_pwell_taps leaves out the p-well taps of the drawn array (LVS), and single_finger_switch drops the multiplier of the switch PMOS, which doubles its on-resistance and fails the array's row array_pout (-2.77 dBm at slow, extracted, the planted run of `signoff run signoff/slice_array.toml` of 2026-12-22). On the earlier slice the same slip took the model's PMOS switch resistance at slow from 1.79 to 6.33 kohm (signoff sim of the model bench at slow on a patched copy).

### Departures from the plan

- The LO buffer's first stage is an NMOS common-source stage with a resistor load and resistive feedback from its own drain, not a CMOS inverter, and the chain is class B with AC-coupled gates. At ss, 1.4 V and -40 C the two thresholds add to more than the supply, so a CMOS inverter biased at its trip point has no gain. The LO buffer takes 3.28 mW at tt against a budget of 1.6 mW (2.5 mW in the revised budget), and 1.69 mW at slow against 1.0 mW. Without an LO a detector on its third stage clamps the line low, so the enabled slices rest with their plates low (rows standby_swing and standby_steps_swing).
- The trim measures LO periods 45 to 53, over 40 periods after the enables, not 10 periods after them. The LO buffer's coupling networks take about 30 periods to settle at the slow process.
- The output network is 12.48 nH, 0.61 pF and 2.91 nH, so the array sees 100 ohms with the loss of the series inductor, and Ls is centred between the extracted array's capacitance at cap high and cap low.
- Each well buffer senses its well through a separate port, joined to the well at the array's port in the core, which lets the stability bench break the loop on the real cells. The buffers and their rail switches are released by a ready signal of the bias, not by the body-bias enable. Each buffer draws about 22 uA against its budget of 20 uA.
- The vdd port of the drawn array is on its metal5 strap.

## Use

Two commands do the whole set-up on a fresh machine of this kind:

```
make          # builds the decoder netlist and the array layout, and runs the carrier at the typical corner
make check    # unit tests, then signoff run on each configuration in signoff/, then the pending list
```

`make trim` runs the trim search at every corner and records its table under runs/trim/, and `make model` and `make ampm` record the model's curves under runs/model/ and runs/ampm/. `make crossings` runs the crossings configuration and records its table under runs/crossings/. `make sizing-lines` records the LO line of the whole macro at four conditions, and `make sizing` and `make sizing-skew` then run the one-slice sizing bench (records in runs/sizing/). `make layout` writes the array's GDS under build/layout/, `make plots` redraws the datasheet's curves and doc/slice_array.png, and `make tables` writes the datasheet's tables of rows from the last sign-off runs.

The project needs these tools on PATH: ngspice 45, Yosys with read_slang, Icarus Verilog 13, Magic with the sky130A technology under PDK_ROOT, OpenROAD with the OpenROAD flow scripts in FLOW_HOME, KLayout with its Python module, Python 3 with pytest and matplotlib, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which `make check` prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE on the kit's devices |
| rtl/ | The decoder in SystemVerilog |
| model/ | The real-number model in SystemVerilog |
| flow/ | Configuration, constraints and script of the decoder's OpenROAD flow |
| synth/ | Yosys script and the netlist-to-SPICE converter for the decoder |
| layout/ | Magic script of the slice array and the script of its picture |
| benches/ | ngspice decks, their measures, the output network, the trim and model command benches and the logic testbench |
| signoff/ | The configurations, the drawn array's cell that both include (signoff/cells/), the project's copies of the locked limits, and the pending list |
| crossings/ | The configuration of the crossings, kept out of CI |
| runs/ | Recorded trim sweeps, model curves, AM-PM samples and crossings |
| doc/ | Datasheet with its curves and their script, design review table, design notes and the layout picture |
| tests/ | Unit tests of the project's own measurement and conversion code, and the planted faults |
