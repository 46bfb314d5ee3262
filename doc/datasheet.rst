puna-slice datasheet
====================

Function
--------

puna-slice is a 2.44 GHz switched-capacitor power amplifier macro on SKY130, used as a 5-bit polar RF-DAC in a battery-powered IoT radio. The LO carries the phase, and the amplitude code enables 0 to 31 of 31 equal slices. Each slice gates the LO with its enable and drives the bottom plate of one unit MIM capacitor, and the common top plate (rf_out) feeds an off-core series inductor and matching network into 50 ohms. The switch inverters of the slices are trimmed by forward body bias. Their NMOS sit in a p-well inside a deep n-well, and a 4-bit resistor-string DAC with two well buffers sets the p-well (vpw) and the switch PMOS n-well (vnw). The decoder turns the binary code into 31 thermometer enables and retimes them on the 20 MHz clock.

::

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

Ports
-----

The ports are listed in the order of the subcircuit scpa_top.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.4 to 1.8 V, one supply for the whole macro
   * - lo_in
     - input
     - 2.44 GHz LO, AC coupled inside
   * - rf_out
     - output
     - Common top plate of the capacitor array, to the off-core series inductor
   * - code0 to code4
     - input
     - Amplitude code, binary (code0 is the LSB), sampled on the rising edge of clk
   * - clk
     - input
     - 20 MHz
   * - rst_n
     - input
     - Asynchronous reset, active low, turns every slice off
   * - fbb0 to fbb3
     - input
     - Body-bias code (fbb0 is the LSB), static, set by trim. Code 0 ties the wells to their rails and powers the buffers down.
   * - vref
     - input
     - 0.4 V reference of the DAC string

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Condition
     - Value
   * - Supply
     - 1.4 to 1.8 V on vdd
   * - Temperature
     - -40 to 85 C
   * - LO drive
     - 2.44 GHz sine behind 50 ohms, 0 dBm available (0.632 V peak open circuit). The LO buffer's start-up and duty rows are judged at -6 dBm.
   * - Load
     - 50 ohms after the output network below
   * - Reference
     - vref at 0.4 V. The benches feed it through 100 ohms. It loads only the DAC string, 15 segments of res_high_po, 1 um wide and 5 um long.
   * - Clock and code
     - clk at 20 MHz. The benches drive every digital input through a sky130_fd_sc_hd__buf_2 cell.
   * - Corners
     - tt (tt models, 1.8 V, 27 C), slow (ss, 1.4 V, -40 C, high R and C) and fast (ff, 1.8 V, 85 C, low R and C)

Supply inductance and decoupling belong to the SoC and are left out of every bench, which feeds vdd through 0.2 ohms. The series inductor and the matching network are off core as well. We simulate them as a lumped fixture in which every L and C has Q = 15 at 2.44 GHz as a series resistance:

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Element
     - Value
     - Role
   * - Ls
     - 12.48 nH, series
     - Resonates with the array, centred between cap high (408 fF with the extracted rf_out) and cap low (293 fF)
   * - Cm
     - 0.61 pF, shunt
     - L-match, so that the array sees 100 ohms with the loss of Ls
   * - Lm
     - 2.91 nH, series
     - L-match
   * - Rload
     - 50 ohms
     - Output power is the fundamental into this resistor

Output power is the fundamental into Rload over whole LO periods in steady state. Supply power is the average power from vdd plus the power that the DAC string takes from vref, so it counts the switches, drivers, LO buffer, decoder, well buffers and bias. System efficiency is output power over supply power.

Every row also holds at the crossings of the ranges: ss at -40 C and 1.8 V, ff at 85 C and 1.4 V, ss at -40 C and 1.4 V with low resistors and capacitors, and ff at 85 C and 1.8 V with high ones (make crossings of 2026-12-21, extracted array, runs/crossings/).

Body-bias trim
--------------

fbb[3:0] selects a tap of a 15-segment res_high_po string on vref, so codes 1 to 15 give k x vref/15 of forward bias (26.7 mV to 0.4 V). The p-well buffer sets vpw to the tap voltage, and the n-well buffer sets vnw to vdd less it. At code 0 both wells sit at their rails, and the bias and the buffers are powered down.

The trim runs at 27 C and 1.4 V with the models of each process corner. It sweeps the 16 codes at full amplitude code and keeps the code with the best system efficiency, and that code then serves every temperature and supply. The sweep runs the whole circuit with its buffers, so their offsets are in it and the trim absorbs them. `make trim` runs it and records the sweeps in runs/trim/. The last run kept code 15 at every corner (trim bench of `signoff run signoff/scpa.toml`, 2026-12-21, extracted array).

The table gives the efficiency before trim (code 0) and after it at each corner's own temperature and supply, at full code, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - System efficiency at code 0 (%)
     - 16.15
     - 12.92
     - 14.26
   * - System efficiency at the trimmed code (%)
     - 16.35
     - 14.72
     - 14.27
   * - Output power at the trimmed code (dBm)
     - 4.25
     - 0.49
     - 3.83
   * - Supply power at the trimmed code (mW)
     - 16.27
     - 7.61
     - 16.92

The trim pays at the slow corner, where it gains 1.80 points. At tt and fast it gains 0.20 and 0.01 points.

To use the trim, we set fbb to the recorded code before the first code is loaded and keep it static. After any change of fbb the wells settle to within 5 mV in 2 us, including a step from code 0, where the bias starts first. At the corners neither well exceeds 0.45 V of forward bias on leaving code 0 or during a supply ramp. This keeps the wells below about 0.5 V, where the vertical bipolars that the device models leave out begin to conduct.

Specification
-------------

Every row of the specification and every row of the project's own is listed below with its limit and its figure at each corner. The figures come from two runs:

- A is `signoff run signoff/scpa.toml` of 2026-12-21, the macro with the slice array's capacitance-only extraction and the schematic netlists of the other blocks.
- B is `signoff run signoff/slice_array.toml` of 2026-12-21, the drawn array alone on its extraction.

In the netlist column, extracted means the slice array's extraction with the other blocks as schematic netlists. signoff's table says "on the schematic" for the rows of run A, since its configuration takes the extraction as a netlist. Buffer rows give the worst of 1.4 and 1.8 V at each corner, and the bias current gives both. The AM-PM rows give the worst of five mismatch samples. The logic and flow rows run once, and the flow's slack at the slow and fast Liberty corners stands in the column of that corner. Rows marked missed stand on the pending list: supply_power and se_peak after three recorded attempts (design notes, Drawn array), and ampm at the slow corner with no attempt yet (design notes, Open).

.. list-table::
   :header-rows: 1
   :widths: 30 13 11 11 11 10 14

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
     - Bench, run
   * - pout_peak, peak output power, trimmed (dBm)
     - >= -1
     - 4.25
     - 0.49
     - 3.83
     - extracted
     - trim, A
   * - se_peak, peak system efficiency, trimmed (%)
     - >= 15
     - 16.35
     - 14.72 (missed)
     - 14.27 (missed)
     - extracted
     - trim, A
   * - trim_gain, trimmed code over code 0 (points)
     - >= 1, slow only
     -
     - 1.80
     -
     - extracted
     - trim, A
   * - se_code16, system efficiency at code 16 (%)
     - >= 6
     - 7.35
     - 6.57
     - 6.44
     - extracted
     - trim, A
   * - supply_power, full code (mW)
     - <= 15, tt only
     - 16.27 (missed)
     -
     -
     - extracted
     - trim, A
   * - se_peak_stretch, peak system efficiency (%)
     - 28, stretch, tt only
     - 16.35 (not met)
     -
     -
     - extracted
     - trim, A
   * - pm_pwell, p-well buffer phase margin (deg)
     - >= 55
     - 81.1
     - 82.7
     - 76.6
     - extracted
     - stability, A
   * - pm_nwell, n-well buffer phase margin (deg)
     - >= 55
     - 92.3
     - 90.1
     - 92.0
     - extracted
     - stability, A
   * - settle_pwell, p-well settling to 5 mV (us)
     - <= 2
     - 1.18
     - 1.48
     - 1.01
     - extracted
     - settle, A
   * - settle_nwell, n-well settling to 5 mV (us)
     - <= 2
     - 1.50
     - 1.85
     - 1.15
     - extracted
     - settle, A
   * - pm_nwell_mismatch, 5 samples (deg)
     - >= 55
     - 93.4 to 95.0
     -
     -
     - extracted
     - stability, A
   * - settle_nwell_mismatch, 5 samples (us)
     - <= 2
     - 1.30 to 1.34
     -
     -
     - extracted
     - settle, A
   * - lo_startup, LO buffer ready at -6 dBm (ns)
     - <= 200
     - 17.9
     - 20.4
     - 17.8
     - extracted
     - lo_startup, A
   * - bias_startup, bias to 5% after the supply ramp (us)
     - <= 2
     - 0.31
     - 1.56
     - 0.19
     - extracted
     - startup, A
   * - carrier_typical, whole circuit, full code (dBm)
     - >= -1, tt only
     - 4.25
     -
     -
     - extracted
     - carrier, A
   * - carrier, whole circuit, full code (dBm)
     - >= -1
     - 4.25
     - 0.46
     - 3.83
     - extracted
     - carrier, A
   * - model_agreement, model less transistors, peak power (dB)
     - within 0.5
     - 0.02
     - 0.26
     - 0.03
     - model, extracted
     - model, A
   * - ampm, AM-PM over all codes, 5 samples (deg)
     - <= 8
     - 2.11
     - 70.1 (missed)
     - 1.89
     - model
     - ampm, A
   * - ampm_stretch (deg)
     - 4, stretch
     - 2.11
     - 70.1 (not met)
     - 1.89
     - model
     - ampm, A
   * - logic_bench, testbench failures
     - 0
     - 0 (of 10614 checks)
     -
     -
     - model
     - logic, A
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL
     - logic, A
   * - flow_violations, routing and antenna
     - 0
     - 0
     -
     -
     - decoder layout
     - flow, A
   * - flow_setup_slow, setup slack at slow, 20 MHz, 5% derate (ns)
     - >= 0
     -
     - 20.88
     -
     - decoder layout
     - flow, A
   * - flow_hold_slow, hold slack at slow, 5% derate (ns)
     - >= 0
     -
     - 0.36
     -
     - decoder layout
     - flow, A
   * - flow_setup_fast, setup slack at fast, 20 MHz, 5% derate (ns)
     - >= 0
     -
     -
     - 23.81
     - decoder layout
     - flow, A
   * - flow_hold_fast, hold slack at fast, 5% derate (ns)
     - >= 0
     -
     -
     - 0.14
     - decoder layout
     - flow, A
   * - bias_current, at 1.4 and 1.8 V (uA)
     - 2.58 to 6.02
     - 4.11, 4.24
     - 2.98, 3.10
     - 5.22, 5.36
     - extracted
     - startup, A
   * - pwell_error, p-well static error (mV)
     - within 26.7
     - -1.1
     - -0.5
     - -2.5
     - extracted
     - settle, A
   * - nwell_error, n-well static error (mV)
     - within 26.7
     - -7.6
     - -4.5
     - -11.4
     - extracted
     - settle, A
   * - pwell_peak_step, highest vpw after code 0 (V)
     - <= 0.45
     - 0.396
     - 0.396
     - 0.395
     - extracted
     - settle, A
   * - nwell_peak_step, highest vdd - vnw after code 0 (V)
     - <= 0.45
     - 0.404
     - 0.403
     - 0.407
     - extracted
     - settle, A
   * - pwell_peak_ramp, highest vpw after a supply ramp (V)
     - <= 0.45
     - 0.396
     - 0.396
     - 0.432
     - extracted
     - startup, A
   * - nwell_peak_ramp, highest vdd - vnw after a supply ramp (V)
     - <= 0.45
     - 0.408
     - 0.408
     - 0.410
     - extracted
     - startup, A
   * - lo_duty, LO line duty at -6 dBm (%)
     - 47 to 53
     - 50.0
     - 47.6
     - 50.3
     - extracted
     - lo_startup, A
   * - carrier_steady, steady window less the trim's window (dB)
     - within 0.2
     - 0.000
     - -0.034
     - 0.000
     - extracted
     - carrier, A
   * - carrier_steady_sweep, the same at 27 C and 1.4 V (dB)
     - within 0.2
     - 0.000
     - -0.001
     - 0.000
     - extracted
     - carrier, A
   * - bottom_duty_end, slice 0 plate duty (%)
     - 45 to 55
     - 52.5
     - 52.4
     - 51.9
     - extracted
     - carrier, A
   * - bottom_duty_centre, slice 15 plate duty (%)
     - 45 to 55
     - 52.5
     - 52.4
     - 51.9
     - extracted
     - carrier, A
   * - array_pout, array alone, wells at their rails (dBm)
     - >= -1
     - 4.09
     - -0.24
     - 3.71
     - extracted
     - array, B

Run B also passes DRC (KLayout deck and Magic) and LVS on the drawn array, which measures 28,578 um2 and carries 2543 fF of extracted wiring.

Curves
------

.. figure:: code_power_efficiency.png

   Output power and system efficiency against amplitude code at each corner, at body-bias code 15 (runs/model/, real-number model with its parameters from the model bench's block runs at each corner, extracted array). At full code the model is within 0.02, 0.26 and 0.03 dB of the transistors at tt, slow and fast. Its supply power at full code runs about 4% above the transistors' (16.99 against 16.27 mW at tt, model and trim benches), since it counts each slice's energy from a run without the load, so its efficiency reads lower.

.. figure:: trim_efficiency.png

   System efficiency against body-bias code in the trim sweep, at full code, 27 C and 1.4 V with each corner's models (runs/trim/, from the trim bench of run A, extracted array). The star marks the kept code, which is 15 at every corner. From code 1 up the efficiency rises with every step of forward bias.

.. figure:: code_ampm.png

   AM-PM against amplitude code, the load's phase less that of code 31, for the five mismatch samples at each corner (runs/ampm/, real-number model with each slice's delay and each unit capacitor from the sample's block runs). At tt and fast the worst spread is 2.11 and 1.89 degrees. At the slow corner three of the five samples miss the 8 degree row (70.1 degrees at worst), since some slices nearly stop switching under mismatch there (design notes, Open).

.. figure:: well_settling.png

   The p-well (vpw) and n-well (vdd - vnw) forward bias at tt and 1.8 V through the settle bench's code steps: 1, then 15 at 0.5 us, 1 at 5.5 us, 0 at 10.5 us, 15 at 13.5 us, 0 at 18.5 us and 1 at 21.5 us, with the LO stopped and every slice enabled (`signoff sim signoff/scpa.toml settle --corner tt`, extracted array). On the step from 0 to 1 the p-well peaks at 0.13 V before it settles.

.. figure:: slice_array.png

   The drawn slice array, 262 x 108 um, with the 31 slices at an 8.16 um pitch, the unit capacitors and dummies, the deep n-well, the well taps and the well decoupling (layout/plot.py, from build/layout/slice_array.gds).
