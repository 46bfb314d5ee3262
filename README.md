# puna-slice

puna-slice is a 2.44 GHz switched-capacitor power amplifier (SCPA) macro on SKY130 for a battery-powered IoT radio. It is a 5-bit polar RF-DAC: the LO carries the phase, and a 5-bit amplitude code enables 0 to 31 of 31 equal slices, each of which drives the bottom plate of one unit MIM capacitor. The common top plate feeds an off-core series inductor and matching network into 50 ohms. The switch inverters of the slices are trimmed by forward body bias: their NMOS sit in a p-well inside a deep n-well, and a 4-bit resistor-string DAC with two well buffers sets the p-well and the n-well. The macro runs from one supply of 1.4 to 1.8 V over -40 to 85 C.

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

All figures below are from schematic simulation (no block is drawn yet), made by the clean-clone CI run of 2026-12-20 (`make check`, which runs `signoff run signoff/scpa.toml`). Corners are tt (1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high R and C) and fast (ff, 1.8 V, 85 C, low R and C). The LO is 0 dBm available behind 50 ohms unless stated, and the output network is the lumped fixture with Q = 15.

### Output power and efficiency (trim bench, whole circuit)

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Peak output power, trimmed (dBm) | >= -1 | 4.28 | -0.30 | 3.77 |
| Peak system efficiency, trimmed (%) | >= 15 | 24.2 | 19.8 | 20.6 |
| Trim gain over code 0 (points) | >= 1, slow only | -0.13 | 1.64 | -0.38 |
| System efficiency at code 16 (%) | >= 6 | 11.3 | 9.5 | 9.7 |
| Supply power at full code (mW) | <= 15, tt only | 11.06 | 4.71 | 11.59 |
| Peak system efficiency, stretch (%) | 28, tt only | 24.2 (not met) | | |

The trim search picked body-bias code 15 at every corner. The code is chosen at 27 C and 1.4 V, so at the fast corner's 85 C and 1.8 V it ends slightly below code 0, which the specification accepts. Power by block at the trimmed code, full code (trim bench):

| Block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| Slice array (switches, NANDs, drivers) | 8.85 | 3.53 | 9.30 |
| LO buffer | 2.10 | 1.12 | 2.16 |
| DAC, well bias and well buffers | 0.093 | 0.051 | 0.118 |
| Decoder at 20 MHz (own run) | 0.011 | 0.006 | 0.011 |

### Whole circuit with the decoder (carrier bench)

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output power, code 31 loaded through the decoder, fbb code 15 (dBm) | >= -1 | 4.27 | -0.32 | 3.77 |
| System efficiency, without the decoder's clock power (%) | | 24.2 | 19.8 | 20.5 |
| Ripple on vpw / vnw, peak to peak (mV) | | 2.8 / 5.2 | 1.3 / 1.2 | 3.1 / 7.5 |

### Well buffers and start-up

Each entry gives the worst of 1.4 and 1.8 V at that corner.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| P-well buffer phase margin (deg) | >= 55 | 81.7 | 83.3 | 77.3 |
| N-well buffer phase margin (deg) | >= 55 | 69.5 | 72.2 | 66.8 |
| P-well settling to 5 mV (us) | <= 2 | 1.10 | 1.23 | 0.89 |
| N-well settling to 5 mV (us) | <= 2 | 1.69 | 1.80 | 1.44 |
| N-well phase margin, 5 mismatch samples (deg) | >= 55 | 68.4 to 69.5 | | |
| N-well settling, 5 mismatch samples (us) | <= 2 | 1.52 to 1.70 | | |
| P-well static error (mV) | within 26.7 | -1.1 | -0.5 | -2.4 |
| N-well static error (mV) | within 26.7 | -4.9 | -3.1 | -6.6 |
| Bias start-up to 5% (us) | <= 2 | 0.0 | 0.46 | 0.0 |
| Bias current (uA) | 2.58 to 6.02 | 4.1 to 4.3 | 3.0 to 3.1 | 5.2 to 5.5 |
| LO buffer ready after the supply ramp, -6 dBm (ns) | <= 200 | 39 | 91 | 31 |
| LO duty cycle at the slices, -6 dBm (%) | 47 to 53 | 52.0 | 51.2 | 51.5 |

A start-up time of 0.0 us means that the bias current was already within 5% of its final value when the supply ramp ended. The static-error, bias-current and duty-cycle rows are the project's own. They catch a bias that never starts or a well parked at a wrong voltage, which the settling and start-up rows alone would pass.

### Known problem

At the slow corner's models but 27 C and 1.4 V, inside the specified range, the LO line stops following the LO after a few tens of LO periods, and the output falls to about -54 dBm (plain ngspice run, schematic). The recorded trim sweep at those conditions reads 3% system efficiency at every body-bias code (runs/trim/slow.csv). The benches measure 10 LO periods after the enables rise and do not see it. The item stands on the pending list, and the design notes describe it under Slices and LO path.

### Not built yet

The real-number model (rows model_agreement and ampm), the logic testbench and reset test, the decoder's OpenROAD flow, the drawn slice array, the planted faults and the datasheet are not built yet. Their rows stand on the pending list, signoff/pending, with their reasons, and `make check` prints it.

### Departures from the plan

- The LO buffer's first stage is an NMOS common-source stage with a resistor load and resistive feedback from its own drain, not a CMOS inverter, and the chain is class B with AC-coupled gates. At ss, 1.4 V and -40 C the two thresholds add to more than the supply, so a CMOS inverter biased at its trip point has no gain. It takes 2.1 mW at tt against a budget of 1.6 mW.
- The output network is retuned to 13.8 nH, 0.61 pF and 2.91 nH, so the array sees 100 ohms with the loss of the series inductor and resonates with its parasitics.
- Each well buffer senses its well through a separate port, tied to the well at the far end of the array, which lets the stability bench break the loop on the real cells. Each buffer draws about 22 uA against its budget of 20 uA.

## Use

Two commands do the whole set-up on a fresh machine of this kind:

```
make          # builds the decoder netlist and runs the carrier at the typical corner
make check    # unit tests, then signoff run on each configuration in signoff/, then the pending list
```

`make trim` runs the trim search at every corner and records its table under runs/trim/.

The project needs these tools on PATH: ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification over the corners and mismatch samples, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which `make check` prints at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, hand-written SPICE on the kit's devices |
| rtl/ | The decoder in SystemVerilog |
| synth/ | Yosys script and the netlist-to-SPICE converter for the decoder |
| benches/ | ngspice decks, the output network and the trim command bench |
| signoff/ | The configuration, the project's copy of the locked limits, and the pending list |
| doc/ | Design review table and design notes |
| tests/ | Unit tests of the project's own measurement and conversion code |
