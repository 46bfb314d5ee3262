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

RESULTS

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
