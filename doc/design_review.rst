Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirement and the plan alone. Each finding below carries its failing case, its severity, what was done about it and the run that covers it. A finding whose bench does not exist yet is marked open, and its row stands on the pending list.

The second table holds the cases of a later reading of the plan, which was done without simulation. Each was then run on the shortest bench that shows it. The third holds the findings on the first build, whose carrier deck was run longer than its bench runs it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Well op-amp input range at 1.4 V. At ss and -40 C the PMOS pair's tail leaves saturation with inputs above about 0.15 V, which a unity follower at 0.4 V or n-well inputs at vdd/6 exceed.
     - serious
     - The p-well buffer is a gain-4 stage fed with vdac/4; the n-well network runs at a noise gain of 12 with both inputs at vdd/12.
     - Rows pm_pwell, pm_nwell, settle_pwell and settle_nwell at the slow corner and 1.4 V. The stability bench prints each tail's source-drain voltage at code 15.
   * - 2
     - Trim gain without margin. With Ropt of 150 ohms the switches were a small share of the loss and the trim gained 0.9 to 1.1 points at the slow corner.
     - serious
     - Ropt of 100 ohms, switches at about 0.3 Ropt at the typical corner.
     - Row trim_gain (trim bench, slow corner).
   * - 3
     - Model agreement missed by about 0.9 dB at the slow corner on the extracted array, from the rf_out parasitic, slow bottom-plate edges and the on-resistance taken at the wrong current.
     - serious
     - The model reads the rf_out capacitance from the netlist under test and takes the bottom-plate fundamental and the full-code on-resistance from block runs. Dummy top plates go to vss (done in the capacitor array).
     - Row model_agreement: 0.002, 0.004 and 0.002 dB at tt, slow and fast (signoff run of the macro, 2026-12-22, extracted array). The sources now come from the loaded core at full code, the row's own reference.
   * - 4
     - The n-well buffer cannot source its network current at code 1 and 1.8 V, where vnw sits 27 mV below vdd and its class-A PMOS load is in triode.
     - serious
     - Rf of at least 300 kohm and a load sized to source twice the network current at 27 mV of headroom with the slow corner's bias.
     - Rows pm_nwell and settle_nwell at 1.4 and 1.8 V at every corner (code 1 and the step from 15 to 1).
   * - 5
     - N-well settling at its limit on the step from code 0 to 15 at the fast corner, with one shared Miller capacitor.
     - serious
     - The Miller capacitor is a parameter of the op-amp, and each buffer sets its own for a crossover near 1 MHz.
     - Rows settle_pwell and settle_nwell, step 0 to 15 included.
   * - 6
     - Buffer offsets never simulated. The n-well pair's offset times the noise gain of 12 can exceed one DAC step and drive vnw into vdd at code 1.
     - serious
     - Input devices of at least 70 um2, five mismatch samples on the n-well rows, and the settle bench prints each well's static error.
     - Rows pm_nwell_mismatch and settle_nwell_mismatch.
   * - 7
     - The weakest LO never simulated. At -6 dBm and the slow corner the self-biased inverter switches only on the crests.
     - serious
     - The LO level is the bench parameter lo_dbm, and start-up is judged at -6 dBm.
     - Row lo_startup at lo_dbm = -6 at every corner.
   * - 8
     - CPU budget understated. lo_startup needs about 540 LO periods, and faults rerun their rows at every corner.
     - minor
     - The budget counts them. Faults aim at the short benches, and lo_startup ends at 220 ns with only the NAND inputs as load.
     - The CI duration of each landing.
   * - 9
     - Decoder power missed by the trim window, which holds one 20 MHz clock edge or none.
     - minor
     - The decoder's average over whole clock periods comes from its own run at the same corner.
     - The trim bench prints decoder_mw.
   * - 10
     - The claim that the centre-out order cancels LO skew was wrong. A centre-fed line gives a symmetric skew and about 1 degree of AM-PM.
     - minor
     - The plan states the effect, and the model carries each slice's delay.
     - Row ampm: 11.1, 46.6 and 4.8 degrees at worst over five samples at tt, slow and fast (signoff run of the macro, 2026-12-22, extracted array), set by the plates' code-dependent edges rather than the skew, and missed.
   * - 11
     - LO buffer over budget at the slow corner with slice LO inputs the size of a nand2_1.
     - minor
     - Each slice's LO input was held to 1.5 fF and the standing current budgeted. The 1.5 fF limit was withdrawn after the first build, whose slices stalled at the slow process with it (finding 1 of the third table). The LO input is now about 3 fF.
     - The trim bench's power breakdown by block (lo_buffer_mw).
   * - 12
     - N-well ripple of about 8 mV peak to peak on 10 pF from the switching PMOS drains.
     - minor
     - 20 pF on vnw returned to vdd.
     - The carrier bench prints vpw_ripple_mv and vnw_ripple_mv.
   * - 13
     - No configuration could judge the drawn array (rejected).
     - none
     - Kind models simulates the extracted netlist once the array has its layout key, and the array's kind-analog configuration comes with the layout.
     - Nothing to cover.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The start-up and settling rows pass when the well bias never starts. A dead beta-multiplier's final current is leakage, so the time to within 5% of it is short, and wells that never moved settle at once to a wrong value.
     - serious
     - The startup bench prints the final bias current and the settle bench each well's static error. Rows of the project's own configuration hold the current within a band of its design value and each error within one DAC step in nominal runs.
     - The project's own rows bias_current, pwell_error and nwell_error, at every corner and at 1.4 and 1.8 V. With the start-up device removed in a scratch copy (signoff sim of the startup and settle benches, schematic), bias_current read 6e-6 uA at slow and the errors -368 and +71 mV at tt, so all three failed.

Findings on the first build
---------------------------

The first build was read again with its netlists, benches and figures, and its carrier deck was run longer than the bench runs it. Each finding below was then run on the bench named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The slices stop switching at the slow process after a few tens of LO periods (ss, -40 C, 1.4 V: -0.6 dBm at periods 20 to 28, -5.8 dBm at 88 to 96; ss, 27 C, 1.4 V: about -55 dBm), while the carrier and trim windows close 18 to 22 periods after the enables.
     - serious
     - Every slice stage drives at most about twice its input, the LO line driver is stronger, and the LO buffer's bias networks settle within about 30 periods. The carrier's binding window opens 103 periods after the enables, and the trim's window 40 periods after.
     - The project's rows carrier_steady (every corner) and carrier_steady_sweep (27 C and 1.4 V on each process) on the carrier bench.
   * - 2
     - Both wells reach about 0.65 V of forward bias on leaving code 0 at the fast corner, because the start-up kick pulls vbp while the buffers and rail switches are already released.
     - serious
     - The buffers and rail switches are released on a ready signal once the bias is up, and the kick is bounded.
     - A step from code 0 to 1 in the settle bench, and the project's rows pwell_peak_step, nwell_peak_step (settle bench) and pwell_peak_ramp, nwell_peak_ramp (startup bench) at 0.45 V at every corner and supply.
   * - 3
     - The bottom-plate duty cycle is 60.7% at the slow corner (the NAND sees the LO high 57% of the period on slow edges), which costs about 0.5 dB.
     - serious
     - The NAND's LO pull-up and the driver ratios are sized for the slow corner's edges, and the line driver's NMOS fingers set the line duty.
     - The project's rows bottom_duty_end and bottom_duty_centre (45 to 55%) on the carrier bench at every corner.
   * - 4
     - The drawn array cannot pass LVS while slice_array and cap_array hold ideal capacitors for wire loads, well junctions and bottom plates.
     - serious
     - The estimates moved to the wrapper slice_array_loaded, used with the schematic. The well junctions stay there, since Magic extracts none. The bottom-plate feeds have no port and are left to the extraction. The buffers' sense inputs join the wells at the array's ports, so slice_array has no sense ports. The macro's rows now run on the extraction, and the macro and its benches pass wires=0.
     - The lvs check of the drawn array's configuration, and of slice_array in the macro's configuration.
   * - 5
     - Ls resonated at the nominal MIM value only, so the array saw 100 + j39 ohms at cap high and 100 - j36 ohms at cap low.
     - minor
     - Ls is 12.48 nH, which centres the reactance between cap high (408 fF with the 60 fF that the extraction gives rf_out) and cap low (293 fF). It was 13.71 nH on the schematic's 30 fF estimate.
     - The crossings of slow transistors with low passives and fast transistors with high passives (make crossings, on the extraction).

Findings on the body bias of the drivers
----------------------------------------

The change that puts the PMOS of the NAND and both drivers on vnw was read by one reviewer who had no part in it, from the requirement and the changed plan alone, by hand calculation. Three of its four serious findings changed the plan and one was rejected. The plan's lever table was measured again after the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With the NAND and driver NMOS also in the deep n-well, each stage's NMOS sits about 6 um from its PMOS (4.5 um from the deep n-well to the vnw well, 1.03 um of ring). lo, nout and d1 each gain a crossing of 1 to 2.4 fF, about 0.45 to 1.0 mW at tt with the LO buffer, against the 0.79 mW that a slice a quarter narrower saves.
     - serious
     - Only the NAND and driver PMOS join vnw, in the PMOS row that held the switch PMOS islands, so no new spacing is needed. The NMOS stay in the substrate.
     - Row supply_power on the extraction, the lvs check of the drawn array, and the design notes' record of each lever.
   * - 2
     - A deep n-well merged with vnw closes p+ (vdd), n-well and deep n-well (vnw), p-well (vpw), n+ (vss) with both emitter junctions forward biased by design. The vertical NPN's collector current would load the class-A n-well buffer, which sources 10 to 15 uA (latch-up at ff and 85 C).
     - serious
     - The deep n-well and its ring stay on vdd, so the NPN collectors return to vdd.
     - The lvs check of the drawn array (the ring's net) and the vertical bipolar estimates in the design notes.
   * - 3
     - The trim chooses its code at 27 C and 1.4 V, where the thresholds sit 72 mV (NMOS) and 101 mV (PMOS) lower than at -40 C. With the drivers biased the bias costs power, so the sweep could choose a code below 15 while the model and AM-PM benches take 15, and a narrower slice by itself widens the threshold spread more than the bias raises the overdrive.
     - serious
     - The trim bench prints its code and a row holds it at 15 at every process. The slice is sized for margin under mismatch at the slow corner at code 15.
     - The project's rows trim_code (every corner), core_pout_mismatch, weakest_plate and core_lo_duty (AM-PM bench's loaded core run, five mismatch samples at the slow corner), and row ampm.
   * - 4
     - The model would carry body bias through the on-resistance alone, with the plate fundamental, the delays and the slice energy taken once.
     - serious, rejected
     - The model takes each of them from its block runs at codes 0 and 15 at the same corner and interpolates between them (amp_0 and amp_ref, delay_0 and delay_ref, e_slice_0 and e_slice_ref).
     - Row model_agreement, whose figure is the larger error of codes 0 and 15.
   * - 5
     - With the array at 12.61 mW for 3.79 dBm at the fast corner, peak system efficiency is 15.7% with a 2.5 mW LO buffer and below 15% with the 3.51 mW buffer of the first build.
     - minor
     - The LO buffer's budget of 2.5 mW holds at fast as well as at tt.
     - Row se_peak at the fast corner.
   * - 6
     - The lever was measured with ideal wells and an ideal LO pulse, while at the slow corner the plate duty follows the real line's duty with a gain of 3 to 4.
     - minor
     - Sizes are confirmed on the whole circuit with the LO buffer and the well buffers in place, at the slow corner and at ss, 27 C and 1.4 V.
     - The carrier bench's rows carrier_steady_sweep, bottom_duty_end and bottom_duty_centre, and core_lo_duty.

Faults found in the built macro
-------------------------------

Later runs of the built macro, outside its benches, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - Documents said every row held at the crossings, which run no efficiency row. se_peak and se_code16 fail at 1.4 V and 85 C.
     - minor
     - Documents narrowed to the rows run, failing crossings named.
     - Pending row se_peak.
   * - 2
     - AM-PM on transistors reads 44 degrees at slow against the model's 3.75, whose plates came from a run with rf_out open.
     - serious
     - Model takes loaded runs at three codes. Three slice attempts failed, row listed unmet.
     - Rows ampm_transistors and ampm.
   * - 3
     - LO buffer ran free without an LO. At ss, 85 C and 1.4 V se_code16 reads 5.4%.
     - minor
     - 7 pF reference holds. Three hot attempts failed, rows unmet.
     - Rows idle_line_swing, se_code16_hot, se_peak_hot.
   * - 4
     - Without an LO the enabled array ran free at tt, body-bias codes 1, 2 and 4: line rests in the slices' switching band.
     - minor
     - LO detector clamps the line low.
     - Rows standby_swing, standby_steps_swing.
