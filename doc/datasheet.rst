puna-slice datasheet
====================

Function
--------

puna-slice is a 2.44 GHz switched-capacitor power amplifier macro on SKY130, used as a 5-bit polar RF-DAC in a battery-powered IoT radio. The LO carries the phase, and the amplitude code enables 0 to 31 of 31 equal slices. Each slice gates the LO with its enable and drives the bottom plate of one unit MIM capacitor, and the common top plate (rf_out) feeds an off-core series inductor and matching network into 50 ohms. The switch inverters of the slices are trimmed by forward body bias. Their NMOS sit in a p-well inside a deep n-well, every PMOS of the slice (switch, NAND and drivers) sits in one n-well strip, and a 4-bit resistor-string DAC with two well buffers sets the p-well (vpw) and the n-well (vnw). The decoder turns the binary code into 31 thermometer enables and retimes them on the 20 MHz clock.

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

The crossings configuration runs the carrier's output power and plate duty, the LO buffer's start-up and duty, and the well rows. Each of these held at the crossings of the ranges on the slice before its revision for forward bias on the drivers: ss at -40 C and 1.8 V, ff at 85 C and 1.4 V, ss at -40 C and 1.4 V with low resistors and capacitors, and ff at 85 C and 1.8 V with high ones (make crossings of 2026-12-21, extracted array, runs/crossings/). They were not run again on the revised slice or after the LO buffer's reference holds. The crossings configuration runs no efficiency row, and the efficiency rows fail at some crossings: se_code16 at ss, 1.4 V and 85 C (5.42%, row se_code16_hot in run A), and se_peak at 1.4 V and 85 C at ss (12.76%, row se_peak_hot in run A), tt and ff, and at ff, 1.4 V and -40 C. No bench of the project runs the crossings at tt and ff yet, so they have no figure here.

Body-bias trim
--------------

fbb[3:0] selects a tap of a 15-segment res_high_po string on vref, so codes 1 to 15 give k x vref/15 of forward bias (26.7 mV to 0.4 V). The p-well buffer sets vpw to the tap voltage, and the n-well buffer sets vnw to vdd less it. At code 0 both wells sit at their rails, and the bias and the buffers are powered down.

The trim runs at 27 C and 1.4 V with the models of each process corner. It sweeps the 16 codes at full amplitude code and keeps the code with the best system efficiency, and that code then serves every temperature and supply. The sweep runs the core with its LO buffer, well buffers and bias, so their offsets are in it and the trim absorbs them, and the decoder's power comes from a run of its own. `make trim` runs it and records the sweeps in runs/trim/. The last run kept code 15 at every corner (trim bench of `signoff run signoff/scpa.toml`, 2026-12-22, extracted array), and a row of the project holds that choice, since the model and AM-PM benches take code 15.

The table gives the efficiency before trim (code 0) and after it at each corner's own temperature and supply, at full code, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - System efficiency at code 0 (%)
     - 16.83
     - 10.75
     - 14.69
   * - System efficiency at the trimmed code (%)
     - 16.89
     - 15.01
     - 14.51
   * - Output power at the trimmed code (dBm)
     - 4.35
     - 0.70
     - 3.86
   * - Supply power at the trimmed code (mW)
     - 16.13
     - 7.83
     - 16.77

The trim pays at the slow corner, where it gains 4.26 points, since the NAND and driver PMOS share the forward bias of the switches and the slice is sized for it. At tt it gains 0.07 points and at fast it costs 0.18 points against code 0 at that corner's own temperature and supply.

To use the trim, we set fbb to the recorded code before the first code is loaded and keep it static. After any change of fbb the wells settle to within 5 mV in 2 us, including a step from code 0, where the bias starts first. At the corners neither well exceeds 0.45 V of forward bias on leaving code 0 or during a supply ramp. This keeps the wells below about 0.5 V, where the vertical bipolars that the device models leave out begin to conduct.

Standby without an LO
---------------------

Without an LO the LO buffer's class-B chain rests near its switching points, and a detector on its third stage clamps the LO line low, so the NAND outputs rest high and the plates low. The clamp closes 6 to 25 ns after the LO stops and lets go within 2 ns of its return, when the line's first rising edge follows, with the LO at -6 dBm (plain ngspice runs of the lo_startup bench's decks, extracted array, with the LO gated off from 150 to 600 ns). The buffer then draws a standing current, which the clamp carries from the line driver's PMOS, and the enabled slices almost none (idle bench of run C: the supply ramps from 0 V in 100 ns with no initial condition, the wells sit on their rails as at body-bias code 0, and the current is averaged over the last 200 ns of 1.2 us, extracted array). The line stays within 0.1 mV at every corner and at 1.4 and 1.8 V (row idle_line_swing). With the body-bias block holding the wells at codes 1, 2, 4, 8 and 15, rf_out stays within 0.1 uV after the same supply ramp (row standby_swing, standby bench of run C) and at the end of every hold through the settling bench's code steps (row standby_steps_swing), at every corner. The specification sets no limit on the current, and the project's row of 50 uA is missed and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Supply current without an LO, code 31, wells on their rails (uA)
     - 1422
     - 521
     - 1847
   * - Supply current without an LO, code 31, body-bias codes 1 to 15 (uA)
     - 1469 to 1480
     - 552
     - 1905 to 1945

Specification
-------------

Every row of the specification and every row of the project's own is listed below with its limit and its figure at each corner. The figures come from two runs:

- C is `signoff run signoff/scpa.toml` of 2026-12-23, the macro with the LO buffer's line clamp, the slice array's capacitance-only extraction and the schematic netlists of the other blocks. The macro's table below is taken from C.
- B is `signoff run signoff/slice_array.toml` of 2026-12-22, the drawn array alone on its extraction, which the clamp does not touch.

Run A, `signoff run signoff/scpa.toml` of 2026-12-22, is the same macro before the line clamp. The figures that the sections above give from run A were not updated; against A, C reads se_peak 0.03 points lower at slow (14.98%, now missed there), 0.06 lower at fast and supply power 0.06 mW higher at tt.

Both tables are written by doc/spec_table.py from the runs' values.csv (`make tables`). Where a row runs under several conditions at one corner (1.4 and 1.8 V, the LO at -6 dBm, 27 C and 1.4 V, five mismatch samples) the cell gives the least and the greatest figure. The logic and flow rows run once and stand in the tt column, with the flow's own slow and fast Liberty corners in their names. Rows marked missed stand on the pending list: supply_power, se_peak, ampm, ampm_transistors, se_code16_hot and se_peak_hot after three recorded attempts (design notes, Drawn array, One-slice sizing, Slices and LO path, AM-PM on transistors, LO buffer at rest and hot), where se_peak also misses at 1.4 V and 85 C at tt and ff and at ff, 1.4 V and -40 C, crossings outside these tables, and idle_current after two (design notes, Open). Stretch rows marked not met gate nothing.

Run A, the macro:

.. include:: spec_table.rst

Run B, the drawn array alone (LO from a 50 ps pulse behind 50 ohms, wells at their rails):

.. include:: spec_table_array.rst

Run B also passes DRC (KLayout deck and Magic) and LVS on the drawn array, which measures 25,112 um2, and both of its planted faults are caught.

Curves
------

.. figure:: code_power_efficiency.png

   Output power and system efficiency against amplitude code at each corner, at body-bias code 15 (runs/model/, real-number model with its parameters from the model bench's block runs at each corner in run C, extracted array). At full code and body-bias code 15 the model is within 0.002, 0.005 and 0.002 dB of the loaded core run at tt, slow and fast, which also gives its sources, and its supply power within 0.1% at tt (16.18 against 16.19 mW). At code 16, a run that the model does not take, it gives -4.82 dBm against the transistors' -4.82 dBm at slow.

.. figure:: trim_efficiency.png

   System efficiency against body-bias code in the trim sweep, at full code, 27 C and 1.4 V with each corner's models (runs/trim/, from the trim bench of run C, extracted array). The star marks the kept code, which is 15 at every corner.

.. figure:: code_ampm.png

   AM-PM against amplitude code, the load's phase less that of code 31, for the five mismatch samples at each corner (runs/ampm/, real-number model with each slice's source, the shift of the sources with code and each unit capacitor from the sample's loaded core runs in run C). The worst spread is 10.17, 43.50 and 4.26 degrees at tt, slow and fast, against the 8 degrees of the row, which is missed at tt and slow. The loaded core on transistors, swept from code 31 down to 1 without mismatch (ampm_core bench of run C), gives 10.95, 44.02 and 4.22 degrees. At ss, 1.4 V and -40 C an enabled plate's edges slow as fewer slices are enabled, so the load's phase lags as the code falls.

.. figure:: well_settling.png

   The p-well (vpw) and n-well (vdd - vnw) forward bias at tt and 1.8 V through the settle bench's code steps: 1, then 15 at 0.5 us, 1 at 5.5 us, 0 at 10.5 us, 15 at 13.5 us, 0 at 18.5 us and 1 at 21.5 us, with the LO stopped and every slice enabled (`signoff sim signoff/scpa.toml settle --corner tt`, extracted array). On the step from 0 to 1 the p-well peaks at 0.13 V before it settles.

.. figure:: slice_array.png

   The drawn slice array, 233.9 x 107.4 um, with the 31 slices at a 5.44 um pitch, every slice PMOS in one n-well strip on vnw, the unit capacitors and dummies, the deep n-well, the well taps, the well decoupling and the metal5 vdd strap (layout/plot.py, from build/layout/slice_array.gds).
