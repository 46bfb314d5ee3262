# puna-slice

puna-slice is a 2.44 GHz switched-capacitor power amplifier (SCPA) macro on SKY130 for a battery-powered IoT radio. It is a 5-bit polar RF-DAC: the LO carries the phase, and a 5-bit amplitude code enables 0 to 31 of 31 equal slices, each of which drives the bottom plate of one unit MIM capacitor. The common top plate feeds an off-core series inductor and matching network into 50 ohms. The switch inverters of the slices are trimmed by forward body bias: their NMOS sit in a p-well inside a deep n-well, and a 4-bit resistor-string DAC with two well buffers sets the p-well and the n-well. The macro runs from one supply of 1.4 to 1.8 V over -40 to 85 C.

The datasheet, doc/datasheet.rst, gives the ports, the operating conditions, every row of the specification at every corner with its source, and the main curves. The main figures are below, from the sign-off run of 2026-12-21 (`signoff run signoff/scpa.toml`), with the slice array extracted and the other blocks as schematic netlists.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Peak output power, trimmed (dBm) | >= -1 at slow | 4.25 | 0.49 | 3.83 | extracted |
| Peak system efficiency, trimmed (%) | >= 15 | 16.3 | 14.7 (missed) | 14.3 (missed) | extracted |
| Trim gain over body-bias code 0 (points) | >= 1 at slow | 0.20 | 1.80 | 0.01 | extracted |
| System efficiency at code 16 (%) | >= 6 | 7.3 | 6.6 | 6.4 | extracted |
| Supply power at full code (mW) | <= 15 at tt | 16.27 (missed) | 7.61 | 16.92 | extracted |
| Well buffer phase margin, worst well (deg) | >= 55 | 81.1 | 82.7 | 76.6 | schematic buffers, extracted load |
| AM-PM over all codes, worst of 5 samples (deg) | <= 8 | 2.11 | 70.1 (missed) | 1.89 | model |
| Model less transistors, peak output power (dB) | within 0.5 | 0.02 | 0.26 | 0.03 | model, extracted |
| Decoder setup and hold slack at 20 MHz (ns) | >= 0 | | 20.88, 0.36 | 23.81, 0.14 | OpenROAD flow |

Supply power and peak efficiency stand on the pending list after three recorded attempts (design notes, Drawn array). AM-PM misses at the slow corner, where some slices nearly stop switching under mismatch, and stands on the pending list with no attempt yet (design notes, Open).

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

The figures below come from the sign-off run of 2026-12-21 (`signoff run signoff/scpa.toml`, the configuration that `make check` runs). The slice array is drawn, and every row of the macro runs on its extraction (capacitance only), with the other blocks as schematic netlists. Corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high R and C) and fast (ff, 1.8 V, 85 C, low R and C). The LO is 0 dBm available behind 50 ohms unless stated, and the output network is the lumped fixture with Q = 15.

### Output power and efficiency (trim bench, whole circuit, extracted array)

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Peak output power, trimmed (dBm) | >= -1 | 4.25 | 0.49 | 3.83 |
| Peak system efficiency, trimmed (%) | >= 15 | 16.3 | 14.7 (missed) | 14.3 (missed) |
| Trim gain over code 0 (points) | >= 1, slow only | 0.20 | 1.80 | 0.01 |
| System efficiency at code 16 (%) | >= 6 | 7.3 | 6.6 | 6.4 |
| Supply power at full code (mW) | <= 15, tt only | 16.27 (missed) | 7.61 | 16.92 |
| Peak system efficiency, stretch (%) | 28, tt only | 16.3 (not met) | | |

Supply power at tt and the peak system efficiency at slow and fast miss their limits on the extraction. Both stand on the pending list after three recorded attempts (design notes, Drawn array). The trim search picked body-bias code 15 at every corner, and its sweeps are recorded in runs/trim/. Power by block at the trimmed code, full code (trim bench):

| Block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| Slice array (switches, NANDs, drivers) | 12.81 | 5.86 | 13.28 |
| LO buffer | 3.36 | 1.69 | 3.51 |
| DAC, well bias and well buffers | 0.099 | 0.054 | 0.125 |
| Decoder at 20 MHz (own run) | 0.011 | 0.006 | 0.011 |

### Whole circuit with the decoder (carrier bench, extracted array)

The carrier loads code 31 through the decoder with body-bias code 15, and measures LO periods 106 to 114, over 100 periods after the enables. It also measures the trim's window (periods 45 to 53), and the project's rows hold the two within 0.2 dB, so the trim's short windows are shown to be in steady state.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output power, steady window (dBm) | >= -1 | 4.25 | 0.46 | 3.83 |
| Steady window less the trim's window (dB) | within 0.2 | 0.000 | -0.034 | 0.000 |
| The same at 27 C and 1.4 V with the corner's models (dB) | within 0.2 | 0.000 | -0.001 | 0.000 |
| Bottom-plate duty cycle, slices 0 and 15 (%) | 45 to 55 | 52.5 | 52.4 | 51.9 |

### Well buffers and start-up (extracted array as the wells' load)

Each entry gives the worst of 1.4 and 1.8 V at that corner.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| P-well buffer phase margin (deg) | >= 55 | 81.1 | 82.7 | 76.6 |
| N-well buffer phase margin (deg) | >= 55 | 92.3 | 90.1 | 92.0 |
| P-well settling to 5 mV (us) | <= 2 | 1.18 | 1.48 | 1.01 |
| N-well settling to 5 mV (us) | <= 2 | 1.50 | 1.85 | 1.15 |
| N-well phase margin, 5 mismatch samples (deg) | >= 55 | 93.4 to 95.0 | | |
| N-well settling, 5 mismatch samples (us) | <= 2 | 1.30 to 1.34 | | |
| P-well static error (mV) | within 26.7 | -1.1 | -0.5 | -2.5 |
| N-well static error (mV) | within 26.7 | -7.6 | -4.5 | -11.4 |
| Highest p-well forward bias after a step from code 0 (V) | <= 0.45 | 0.396 | 0.396 | 0.395 |
| Highest n-well forward bias after a step from code 0 (V) | <= 0.45 | 0.404 | 0.403 | 0.407 |
| Highest p-well forward bias after a supply ramp (V) | <= 0.45 | 0.396 | 0.396 | 0.432 |
| Highest n-well forward bias after a supply ramp (V) | <= 0.45 | 0.408 | 0.408 | 0.410 |
| Bias start-up to 5% (us) | <= 2 | 0.31 | 1.56 | 0.19 |
| Bias current (uA) | 2.58 to 6.02 | 4.1 to 4.2 | 3.0 to 3.1 | 5.2 to 5.4 |
| LO buffer ready after the supply ramp, -6 dBm (ns) | <= 200 | 17.9 | 20.4 | 17.8 |
| LO duty cycle at the slices, -6 dBm (%) | 47 to 53 | 50.0 | 47.6 | 50.3 |

The settle bench steps the code from 1 to 15, 15 to 1, 0 to 15, 15 to 0 and 0 to 1, with the bias off at code 0, and the startup bench ramps the supply in 1 us and 100 us with code 15. The duty-cycle, steady-window, forward-bias, static-error and bias-current rows are the project's own.

### Crossings (make crossings, extracted array)

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges: ss at -40 C and 1.8 V, ff at 85 C and 1.4 V, ss at -40 C and 1.4 V with low resistors and capacitors, and ff at 85 C and 1.8 V with high ones. The configuration is crossings/scpa_crossings.toml, which takes the drawn array's extraction, and the records are in runs/crossings/ (run of 2026-12-21). Every row holds there. At ss, -40 C and 1.4 V with low passives the n-well reaches 0.398 V of forward bias on the supply ramps, after the n-well buffer's network got a changeover feed that keeps it off the well until release (0.52 V before, design notes, Body-bias path). The output is -0.11 dBm there, and the bottom-plate duty 48.3 to 53.6% at every crossing.

### Drawn slice array

layout/slice_array.tcl draws the 31 slices at an 8.16 um pitch with the unit capacitors, dummies, deep n-well and well taps and the well decoupling (262 x 108 um, doc/slice_array.png). The switch PMOS of each slice sits in an n-well island on vnw in the logic PMOS row, and the switch NMOS at the top of the p-well in the deep n-well under it. Its own configuration, signoff/slice_array.toml, judges DRC, LVS, extraction and the row array_pout on the array alone (LO from a 50 ps pulse behind 50 ohms, wells at their rails). Figures are from `signoff run signoff/slice_array.toml` of 2026-12-21 on the extracted layout.

| Check or row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DRC (KLayout deck and Magic), LVS | no error, match | pass | | |
| Output power of the array alone, wells at their rails (dBm) | >= -1 | 4.09 | -0.24 | 3.71 |
| Area (um2) | | 28,578 | | |
| Wiring capacitance of the extraction (fF) | | 2543 | | |

On the extraction each slice's inner nodes carry 1.7 fF (nout), 1.7 fF (d1), 2.6 fF (d2) and 4.3 fF (bottom plate) of wiring, and rf_out about 60 fF, against the 30 fF that the schematic estimated. The slices were sized with the extraction in the loop and Ls (12.48 nH) was centred on the extracted rf_out (design notes, Drawn array).

### Real-number model (model and ampm benches)

model/scpa_model.sv gives the fundamental at rf_out and at the load against the slice enables, supply and body bias, after the forward-body-bias SCPA paper (Impact of Forward Body-Biasing on Ultra-Low Voltage Switched-Capacitor RF Power Amplifier in 28 nm FD-SOI, Sections II to IV) with the output network added. Its parameters come from block runs that its bench makes at each corner: the switches' on-resistance per eq. (8) at the full-code current and at body-bias codes 0 and 15, each slice's bottom-plate fundamental from the core without its load, the unit capacitors, the rf_out capacitance of the extracted netlist, and the energies, static currents and bias power. The model bench compares its peak output power with a transistor run of the whole circuit, and the AM-PM bench takes each slice's delay and each unit capacitor from a mismatch sample (five fixed seeds). Figures are from the model and ampm benches of the sign-off run of 2026-12-21: the model, with its parameters from block runs on the extracted array.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Model less transistors, peak output power (dB) | within 0.5 | 0.02 | 0.26 | 0.03 |
| AM-PM over all codes, 5 mismatch samples, worst (deg) | <= 8 (stretch 4) | 2.11 | 70.1 (missed) | 1.89 |

At the slow corner three of the five samples miss (4.9, 70.1, 4.9, 34.6 and 8.5 degrees). Under mismatch at ss, -40 C and 1.4 V some slices nearly stop switching, and their plates' delays spread by up to 104 ps (design notes, Open).

`make model` and `make ampm` record the model's curves against code in runs/model/ and runs/ampm/.

### Logic

The decoder's self-checking testbench (benches/logic/) drives the real-number model through the decoder and its retiming register in Icarus. It checks every code, every ordered pair of codes, the retiming to the rising edge and the model's amplitude against references written apart from the RTL, and a reset test counts unknown outputs after reset. flow/ takes the decoder through the stock OpenROAD flow for sky130hd at 20 MHz and times it with a 5% derate, one Liberty corner at a time: ss at -40 C and 1.40 V for setup and hold at slow, and the kit's fastest view, ff at -40 C and 1.95 V, for fast. Figures are from the logic and flow benches of the sign-off run of 2026-12-21: the RTL in Icarus, and the decoder's routed layout.

| Row | Limit | Figure |
|---|---|---|
| Failures of the logic testbench | 0 | 0 of 10614 checks |
| Unknown outputs after reset | 0 | 0 |
| Routing and antenna violations after the flow | 0 | 0 |
| Setup and hold slack at the slow corner (ns) | >= 0 | 20.88 and 0.36 |
| Setup and hold slack at the fast corner (ns) | >= 0 | 23.81 and 0.14 |

### Planted faults

`signoff run` plants four faults in a copy of the project and requires each to be caught. short_degeneration draws the degeneration resistor of the well bias at half its length (row bias_current), falling_edge_register clocks the retiming register on the falling edge (row logic_bench), no_pwell_taps leaves out the p-well taps of the drawn array (LVS), and single_finger_switch drops the multiplier of the switch PMOS, which takes the model's switch resistance at slow from 1.79 to 6.33 kohm (signoff sim of the model bench at slow on a patched copy, model on the extracted array) and fails the array's row array_pout (-2.72 dBm at slow, extracted, the planted run of `signoff run signoff/slice_array.toml`).

### Departures from the plan

- The LO buffer's first stage is an NMOS common-source stage with a resistor load and resistive feedback from its own drain, not a CMOS inverter, and the chain is class B with AC-coupled gates. At ss, 1.4 V and -40 C the two thresholds add to more than the supply, so a CMOS inverter biased at its trip point has no gain. Each slice's LO input is about 5 fF, not 1.5 fF, because the slices stalled at the slow process with the smaller input. The LO buffer takes 3.36 mW at tt against a budget of 1.6 mW, and 1.69 mW at slow against 1.0 mW.
- The trim measures LO periods 45 to 53, over 40 periods after the enables, not 10 periods after them. The LO buffer's coupling networks take about 30 periods to settle at the slow process.
- The output network is 12.48 nH, 0.61 pF and 2.91 nH, so the array sees 100 ohms with the loss of the series inductor, and Ls is centred between the extracted array's capacitance at cap high and cap low.
- Each well buffer senses its well through a separate port, joined to the well at the array's port in the core, which lets the stability bench break the loop on the real cells. The buffers and their rail switches are released by a ready signal of the bias, not by the body-bias enable. Each buffer draws about 22 uA against its budget of 20 uA.

## Use

Two commands do the whole set-up on a fresh machine of this kind:

```
make          # builds the decoder netlist and the array layout, and runs the carrier at the typical corner
make check    # unit tests, then signoff run on each configuration in signoff/, then the pending list
```

`make trim` runs the trim search at every corner and records its table under runs/trim/, and `make model` and `make ampm` record the model's curves under runs/model/ and runs/ampm/. `make crossings` runs the crossings configuration and records its table under runs/crossings/. `make layout` writes the array's GDS under build/layout/, and `make plots` redraws the datasheet's curves and doc/slice_array.png.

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
