Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix that was made. Every figure is from schematic simulation, either a plain ngspice run of the block at the corner named in the entry, made while it was designed, or the signoff bench that the entry names.

Slices and LO path
------------------

- At the slow corner the NAND output of a slice took over 150 ps to rise with a 0.42 um LO PMOS, and the slice stuck. The PMOS was widened to 0.7 um, which kept the LO input at 1.44 fF. That was not enough (see the stall below). The duty cycle of 50.6% at slow that was first noted here came from a one-slice run with an ideal line. In the whole circuit the bottom plate sat at 60.7% at the slow corner, because the NAND saw the LO high for 57% of the period on edges of about 230 ps.
- The planned LO buffer, a CMOS inverter biased at its own trip point by a feedback resistor, had no gain at ss, 1.4 V and -40 C. The supply is then below the sum of the two thresholds (about 1.8 V), so the trip point lies deep in subthreshold. A taper of 3 to 4 failed there too, since a stage loaded by more than about twice its own size stops swinging rail to rail at 2.44 GHz.
- The second LO buffer, an NMOS input stage with a bias resistor from the LO line back to its gate, closed a DC loop across seven inversions. It ran free without an LO (rail to rail at tt, 0.56 mW), its loop took 45 to 71 ns to settle, and at the slow corner with the slices enabled it did not drive the array (-49 dBm after 82 ns). The lo_startup bench loaded it with the slices disabled and checked only the swing, so it passed.
- Several chains were tried for the third buffer. A self-biased inverter after the NMOS stage swung only 0.3 to 1.08 V at slow. A DC-coupled chain drifted in duty from stage to stage until the line stuck, because the PMOS drive is a quarter of the NMOS drive there and the edges take a third of the period. Fully AC-coupled inverters never reached the low rail at slow (20% duty). Gate networks of 100 kohm recovered too slowly when the LO started (79 to 98% duty at 10 ns).
- The buffer that was kept has an NMOS input stage with a resistor load, biased from its own drain so that its loop encloses only that stage, and four class-B stages whose NMOS and PMOS gates are each AC coupled and biased just at their thresholds from shared reference diodes. Each device swings around its own threshold, so no dead zone is left at the slow corner. The line reaches both rails at every corner at 0 and -6 dBm with a duty cycle of 51 to 52%. Without an LO it later proved to run free (LO buffer at rest and hot).
- The lo_startup bench now loads the buffer with the 31 slices enabled, and counts a period as ready only with exactly one rising crossing of vdd/2 near the LO's phase and a full swing, so a stuck or free-running line reads 1000 ns. With the input capacitor removed it read 1000 ns at tt.
- The output network as first drawn (14.7 nH, 0.65 pF, 3.3 nH) presented about 110 ohms to the array once the loss of the series inductor was counted. It was retuned to 13.8 nH, 0.61 pF and 2.91 nH, so the array sees 100 ohms and resonates with its 310 fF.
- The recorded trim sweep at the slow corner's models, 27 C and 1.4 V read -9.8 to -10.4 dBm and 3.0 to 3.4% system efficiency at every body-bias code (runs/trim/slow.csv of the first build), and a carrier run at the slow corner held for 100 LO periods fell from -0.6 to -5.8 dBm. The slices stopped switching after a few tens of periods while the line still toggled. Two causes worked together. At ss and 1.4 V a CMOS stage cannot swing rail to rail at 2.44 GHz once it drives more than about twice its own input (a chain of 4:1 inverters works at a fanout of 1.5, barely at 2 and dies within two stages at 2.5, at -40 C and at 27 C). The 0.7 um NAND pull-up and the step of 2.5 into the switch gate were past that, so the slices were marginal. Then the LO buffer's input bias (54 kohm on 1 pF) settled over more than 60 periods, its output mean drifted from 0.64 to 0.69 V and the line duty from 52 to 55%, and the marginal slices tipped one after another. The shared bias references, one finger on 100 kohm each, added a slower drift of about 30 mV. The 110 mV of ripple on the shared PMOS bias noted earlier was not the cause, since stiffer references removed the late drift but not the early one. The benches measured 10 to 18 periods after the enables and did not see it.

  Fix: each slice stage now drives at most about twice its input (NAND LO pull-up 2.2 um, driver 1 at 1.4/0.42 um, driver 2 at 2.05/1.38 um, switch unchanged), so the LO input is about 3 fF and the line about 160 fF. The LO buffer's input coupling is 0.1 pF on 25 kohm, its references run four fingers on 25 kohm, and the chain is 3, 6 and 12 fingers into a line driver of 28 PMOS and 33 NMOS fingers, which gives 50 to 70 ps edges on the line at the slow corner. The carrier now measures 103 periods after the enables and a row holds it within 0.2 dB of the trim's window at every corner and at 27 C and 1.4 V on each process.
- A stronger chain of 2, 4, 10 and 28 fingers could not drive the heavier line at ss and 27 C, where the line swung only 0.2 to 1.1 V. A 3 um input amplifier on 4 kohm and the 3, 6, 12, 28 chain fixed it.
- DC-coupled CMOS tails after the class-B chain were tried in six variants. The line came out off centre or short of the rails at the slow corner and took 1.9 to 2.2 mW there, because of the fanout limit above.
- With 38 NMOS fingers in the line driver the line duty fell to 45.1% at the slow corner, below the lo_duty row. 33 fingers were kept.
- The four AC-coupled stages of the LO buffer take about 30 LO periods to settle after the LO starts, and the slices multiply the line's duty error there by 3 to 4. The output power in periods 10 to 18 after the enables was 0.35 to 0.88 dB away from the steady value at ss (1.4 V, -40 and 27 C). Three attempts to shorten the settling were recorded, none kept: references of 8 fingers on 12.5 kohm (late drift gone, but -2.07 dBm at period 10 at ss and 27 C), every coupling RC at 0.6 ns (the line lost swing at ss and 27 C and the slices stalled), and stages 1 to 3 alone at 0.6 ns (-8.3 dBm). The trim's window was moved to 40 LO periods after the enables instead, where the power is within 0.1 dB of its value 100 periods later (scratch runs of the LO buffer, array and output network at each condition).

- Once the stall was mended, the bottom-plate duty cycle sat at 54.9 to 55.2% at the slow corner with body-bias code 15 and the LO line at 47.6% with -6 dBm, both at the edge of their rows, and codes 0 and 15 were 5.8 points apart at slow. With code 15 the forward-biased switch PMOS holds the plate up while d2 rises slowly. Driver 2's PMOS became two fingers of 1.3 um with its NMOS at 1.2 um, which brings the two codes within about 4 points, and driver 1's PMOS went to 1.6 um, which moves the slow corner's plate duty by about 4 points per 0.1 um. The line driver went to 34 PMOS and 38 NMOS fingers and stage 3 to 16 fingers, so the line keeps its duty with twice the estimated wire. The plate duty is now 48.4 to 52.4% at tt, slow and fast for both codes, and lo_duty reads 48.8% at slow (scratch runs of the LO buffer, array and output network, and signoff sim of lo_startup, schematic). Four attempts came before it.

  1. Line driver NMOS from 33 to 30 fingers alone lifted the slow line to 48.0%, but the slow plate duty rose to 62 to 63%, and with 60 fF more line at ss and 27 C the line reached 54.9% with a low level near 0.2 V and the slices stuck high (-54 dBm). At 1.4 V the slices turn each point of line duty into 5 to 7 points of plate duty.
  2. Driver 2 PMOS as two fingers of 1.4 um with driver 1 PMOS at 1.43 um centred the nominal duties, but the slices died at ss and 27 C with the extra line load (-57.8 dBm). A 0.6 um driver 1 NMOS rescued that case and dropped the slow duty to 36%.
  3. Driver 1 PMOS at 1.52 um with a line driver of 30 and 33 fingers and stage 3 at 14 fell 0.9 dB at ss and 27 C with the extra line load (line at 54.1%).
  4. Driver 1 PMOS at 1.6 um with a line driver of 34 and 38 fingers and stage 3 at 14 passed every scratch check, but lo_startup read 47.56% at slow. Stage 3 at 16 fingers fixed it.

  The cost is about 0.3 mW in the LO buffer and 0.3 mW in the slices, so the efficiency of LO buffer and array at tt fell from 20.6 to 19.8%.
- A redesign of the LO buffer was tried that switches the buffer off without an LO and holds the line's average at half the supply. A subthreshold NMOS behind its own small MIM on lo_in, against a PMOS current source of three times its idle current, detects the LO. Without an LO it switches off both references, the input stage's load and the loop's target divider, clamps bias_n and bias_p to their rails and pulls the line low. A PMOS-input amplifier compares the line's average, halved by a resistor divider, with a quarter of the supply and moves the line driver's NMOS bias through 100 kohm and a 1.8 pF MIM to bias_n. The idle bench read 12.6, 6.4 and 22.8 uA at tt, slow and fast (signoff sim of idle, extracted array), against 1703, 407 and 3917 uA for the class-B buffer on the same bench. It was not kept, because the buffer then started from a cold state. At the slow corner the line stayed low for about 25 LO periods after the LO started while the references and every coupling network charged from zero, swung short of the rails until about period 80, and reached 49.5% only at period 90. At tt the loop rang with a period of about 15 ns with a 1.15 pF MIM, and with 1.8 pF and half the tail current it crept from 53.3% at period 40 to 51.7% at period 120, short of its target (scratch runs of the buffer into 31 NAND inputs and their first drivers as a lumped load). By estimate the filter on the line's average and the line driver's bias network, with poles near 80 and 110 MHz, hold such a loop below about 25 MHz for 55 degrees of margin, which is too slow to settle within the 30 LO periods of the class-B buffer.
- A second redesign kept the class-B chain and the detector, but idled warm. Without an LO a 1 mm PMOS header cut the line driver's PMOS supply, a header and an NMOS footer cut stages 1 to 3, switched 60 kohm keepers held the stage outputs at mid-rail, the references ran at an eighth of their current and the input stage at about 4 uA, the line driver's NMOS held the line at vss, and for about 4 ns after the LO arrived an extra resistor strengthened each reference. It idled at 21.6, 11.3 and 33.4 uA at tt, slow and fast (signoff sim of idle, extracted array), passed lo_startup at every corner (51.9, 72.9 and 43.7 ns) and woke 14.8 LO periods after the LO arrived at slow. It was not kept. Its smaller line driver (24 and 25 fingers, stage 3 at 8) let the carrier at slow drift by 0.317 dB between the trim's window and the steady one with the plate at 32% duty, and at ss, 27 C and 1.4 V the line's low level stayed above 0.14 V and the trim's window read -30.75 dBm (signoff sim of the carrier on the slice of that time, before its resize). It still took 2.88 and 3.02 mW at tt and fast (scratch runs into a lumped load), and one of five mismatch samples of lo_startup at slow never became ready (69.5% duty). On the way, idling with the references ten times below their running density left the line stuck at 0.9 to 1.3 V, headers on every stage with the outputs pulled low pushed bias_p up at wake (40 to 80 periods to ready), footers alone held the line high for about 10 ns, keepers left connected in run raised the line's low level at ss and 27 C, one header shared by the driver and the chain let the driver's ripple slow the chain, and narrow reference switches lowered the bias by 20 to 40 mV.
- The duty of the line under mismatch first looked far worse than it is. In the AM-PM bench's core run at slow two of five samples ran the line at 57.9 and 60.7% duty and every slice stopped there. The buffer's finger groups were written with m alone, and the kit divides a device's mismatch by the square root of its mult parameter, which m does not set, so each group of up to 32 fingers carried the mismatch of a single finger. With mult beside m the same five samples give 47.6 to 50.0% line duty, 0.41 to 0.66 dBm, weakest plates of 0.91 to 0.94 of the median and 0.85 to 3.73 degrees of AM-PM (signoff sim of the ampm bench at slow, extracted array). The drawn array needs no such care, since its extraction holds each finger as a device of its own.

Drawn array
-----------

- The first layouts failed DRC on metal1 notches between drain straps and contact pads (m1.2), small metal3 pads in the via stacks (m3.6), the generator's PMOS n-well within 4.5 um of the deep n-well (nwell.7), notches between per-device well tabs (nwell.2a), a via under the right dummy MIM (capm.8), a unit MIM within 1.34 um of the dummy's metal3 (capm.11) and a notch at the dummy's strap (met3.2). Each was fixed in the script. Magic also loaded a stale .mag of an earlier run, which doubled every device in LVS, so the script writes GDS only.
- The switches moved 1.6 um away from d2, which cut the coupling from d2 to the bottom plate from 0.84 to 0.55 fF, and the decoupling moved up with a wider centre gap, which cut the rf_out wiring from 65 to 60 fF.
- On its extraction the array stalls at the slow corner (array bench, -46.1 dBm with the slice sized for the schematic, against -0.04 dBm on the schematic). Each slice's inner nodes carry 2.3 fF (nout), 1.8 fF (d1) and 4.2 fF (d2) of wiring, much of it coupling to nodes that switch the other way (the LO line, the bottom plate and d1), so d1 reaches only 0.94 V and d2 never falls. With the slice-internal wiring taken out of the extraction the slow corner came back to -0.15 dBm, so the slice sized for the schematic has no margin for any wiring. Attempts on the extraction at the slow corner (signoff sim of the array bench, scale factors on the NAND, driver 1 and driver 2):

  1. Every gate 1.3 times wider: -9.8 dBm. The drivers alone 1.5 times wider: -65 dBm, since the NAND then cannot lift the larger driver 1.
  2. NAND 1.5, driver 1 1.8 and driver 2 1.6 times wider: -1.10 dBm. NAND 1.7, driver 1 2.0 and driver 2 1.7 times: -0.49 dBm, with the bottom plate high for only 38% of the period.
  3. The same with driver 1 PMOS at 3.36 um and driver 2 NMOS at 2.07 um, and Ls centred for the extracted rf_out (12.47 nH): -0.17 dBm and 45.0% duty, which meets the array's row. The array alone then takes 16.2 mW at tt and 16.9 mW at fast, so with the LO buffer the system efficiency falls below 15% at the fast corner, and the LO line carries about 270 fF.

  No sizing tried met the array's row at the slow corner and the efficiency rows together on that floorplan.
- With the macro's rows moved onto the extraction (carrier bench, slices still sized for the schematic), the macro took 16.8 mW at tt against the 15 mW of supply_power, its efficiency fell to 15.4% at tt and 14.2% at fast, and the slices stalled at the slow corner and at tt, 27 C and 1.4 V (7% plate duty). A split of the supply by stage at tt, on one extracted slice with the 3.37 um NAND of a trial sizing, gave about 2.9 mW in the NANDs, 3.0 mW in driver 1, 3.8 mW in driver 2 and 4.9 mW in the switches and plates. The drivers take most of the power, and each fF on a slice node costs about 0.25 mW at tt.
- The floorplan was drawn again to cut the wiring inside each slice. The switch PMOS moved into the logic PMOS row, in an n-well island of its own on vnw beside driver 2, and the switch NMOS to the top of the p-well hole under it, so d2 and the bottom plate no longer cross the logic rows. Logic contact columns carry li only, drains join at the row edge, fingers share contact columns and the LO line moved to metal4. With the same sizes the wiring fell from 2.25 to 1.74 fF on nout, 2.12 to 1.66 fF on d1, 4.54 to 2.55 fF on d2, 5.93 to 4.33 fF on the bottom plate and 60.5 to 52.6 fF on the LO line (Magic extraction of the array, slice 15), and the array took 1.1 mW less at tt. The slices sized for the schematic still stalled at slow (-30.1 dBm, signoff run of slice_array). Magic's resistance extraction, which the sign-off does not use, puts about 8 kohm on nout, and with it the array stalls at slow on both floorplans (scratch runs with parasitics = "rc"). That figure is not understood yet.
- The redrawn floorplan first failed DRC where an added contact sat on a column that the generator had already contacted (ct.1_b, ct.2, mcon.2), fixed by leaving the logic columns without the generator's metal. Full metal1 pads on the drain-edge contacts came too close to the nmid via pads (m1.2), fixed with minimal pads inside the edge bar. On 0.42 um devices the source contact landed beside the neighbouring drain bar, so a short device takes its source contact beyond its far end. With three switch PMOS fingers the metal3 bar joining the drains stopped at a source column, which broke metal3 rules and left one drain floating in LVS; the bar now runs from the first drain to the last.
- The slices were then sized with the extraction in the loop. Each candidate was drawn and extracted, and one slice of the extraction was simulated alone with the output network scaled by 31, which tracks the array bench within about 0.3 dB at slow. A coordinate search weighed the array's power at tt and an estimate of the LO line's cost against the plate duty in both windows and the output power, with the LO line waveforms taken from whole-macro runs at each corner and at 27 C and 1.4 V, and body-bias code 15. It kept the NAND near its schematic size (2.6 um LO PMOS), widened driver 1 and driver 2's NMOS, and took the switches to 0.95 of their former width, which keeps their on-resistances equal. The array alone gives -0.24, 4.09 and 3.71 dBm at slow, tt and fast (signoff run of slice_array, extracted).
- At 1.4 V the plate duty follows the line duty with a gain, because the slower nodes do not settle within the half period and each pulse starts where the last one left off. With a 50 ps pulse on the line at ss and 27 C, a line duty of 48 and 52% gave 15 and 52% plate duty on the old floorplan with a trial sizing, and 34 and 47% on the new one with the final sizing. On the old floorplan a drift of 0.9 points of line duty between the trim's window and the steady window turned into 14 points of plate duty and 0.6 dB. The final slice holds the carrier within 0.04 dB between the windows at every corner and at 27 C and 1.4 V.
- On the schematic the bottom-plate duty read 44.8% at the crossing of ff, 85 C and 1.4 V. With the slices sized on the extraction and the LO buffer's cut it reads 48.3 to 53.6% at every crossing (make crossings, on the extraction).
- The extraction gives rf_out about 60 fF against the 30 fF estimate. 26 fF of it is metal4 over metal3 inside each unit MIM (about 0.83 fF a unit), which the MIM model may already hold. Ls was centred again on the extracted value, 12.48 nH between cap high (408 fF) and cap low (293 fF), which gave about 0.3 dB more output at tt and slow (one-slice runs of the extraction).
- The LO buffer's power was cut for the extracted line. The line driver went from 34 and 38 fingers to 30 and 32, the chain from 3, 6 and 16 fingers to 3, 4 and 10, and the input stage to 2 um on 6 kohm, while the references doubled their current on 12.5 kohm so that a smaller chain still lifts the line to the rails at the slow corner. The macro took 0.3 mW less at tt (16.3 against 16.6 mW, carrier bench on the extraction, scratch runs). With 1.5 um on 8 kohm in the input stage, or the references on two fingers, the trim's window at ss and 27 C fell 1 to 2.3 dB below the steady output. With the buffer as it was and a trial slice of 3.74 um NAND input, the carrier at ss, 27 C and 1.4 V drifted by 3.24 dB between the windows, since the line topped out about 60 mV below vdd and the slices, whose NAND pull-down is weak on purpose, dropped whole cycles. References of eight fingers on 25 kohm, or smaller stages 1 and 2 on the old references, left the line 30 to 60 mV short of vdd or swinging only 0.29 to 0.97 V, and the slices stopped. The denser references on 12.5 kohm fixed both (scratch runs of the LO buffer with the extracted array).
- On the extraction the macro misses supply_power and se_peak. Three attempts are recorded above, each measured on the extraction: the floorplan rework (1.1 mW less in the array at tt with the same sizes), the slices sized with the extraction in the loop and Ls centred again, and the LO buffer's cut (0.3 to 0.37 mW). The sign-off run gives 16.27 mW at tt against 15 mW, and 16.35, 14.72 and 14.27% peak efficiency at tt, slow and fast against 15% (signoff run of the macro on the extraction, 2026-12-21). The drivers and the LO line set the power. With one extracted slice split by stage, most of the array's power charges the NAND and driver nodes, and with a trial slice of 3.74 um NAND input the LO line alone took 1.93 mW at tt, for 61 fF of wire and 31 NAND inputs (scratch run of the LO buffer driving the extracted array). A lower power at tt needs slower gates, and at ss and 1.4 V the gates are already at the edge of settling within the half period, so the two rows stand on the pending list with these figures.
- With the macro on the extraction the n-well settled in 2.007 us at the slow corner and 1.8 V on the step from code 15 to 1 (signoff run of the macro). There vnw rises only as fast as the buffer's class-A load charges its decoupling, and the drawn decoupling rows add about 1.1 pF of their own wiring to the 20.2 pF of MIM. The n-well rows now hold MIMs of 24.4 um, 19.2 pF, abutting at their own pitch (with gaps between them at the 25 um pitch each MIM came within 1.34 um of its neighbour's metal3, capm.11), and the n-well settles in 1.72 us there and 1.86 us at worst (slow, 1.4 V; signoff run of the macro on the extraction).
- With the NAND and driver PMOS on vnw, the logic n-well and the switch PMOS islands became one n-well strip on vnw across the array, tapped end to end under the vnw rail, while the vdd rail above it carries the sources only. The switch PMOS now sits one diffusion spacing right of driver 2, so the slice pitch went from 8.16 to 5.44 um, the LO line, fed straight up to the middle slice, from 245 to 163 um and 50.4 to 44.3 fF, and the footprint from 262.0 x 107.9 to 233.9 x 107.9 um, set by the decoupling rows. Drawn with scratch sizes (every NAND and driver PMOS at 0.75 of its width, driver 2 in two fingers, switch fingers of 3 and 4, L from 0.18 to 0.5 um, every device at 0.42 um), the script stayed DRC and LVS clean at pitches from 5.26 to 8.08 um after four fixes: a pitch between about 6.9 and 8 um put the vss strap's via inside the dummy capacitor, the p-well hole ended short of the last switch NMOS, 0.42 um NMOS put their source contacts against the substrate taps, and a width under 0.42 um now stops the script.
- Magic's resistance extraction, which the sign-off does not use, put about 8 kohm on each nout, and with it the array stalled at slow on both floorplans. The figure is one branch of a mesh. nout extracts as a star of seven resistors, 2.06 kohm in all, and its reduction to five terminals gives a 7.49 kohm element between the enable PMOS's drain and driver 1's gate, while the resistance between those two points is 1.30 kohm. Counting the drawn squares of slice 15 from the LO pull-up's drain to driver 1's gate with the Magic tech file's sheet and contact values gives 786 ohm (the extraction gives 785.6 ohm): seven p+ contacts in parallel (84 ohm, already in the device model's series resistance), 2.6 um of li column (61 ohm), two contacts to metal1 (19 ohm), li link and gate strip (82 ohm), the poly contact (152 ohm) and the poly (about 389 ohm). Shorting every nout resistor of the resistance-extracted netlist moved the plate duty at slow by 1 point, so nout was left as drawn. The stall has two other causes. Magic puts 100 to 700 ohm between each transistor terminal and its contacts, which double-counts the model's own 85 ohm or so, and shorting those turned the stall into switching at 66% duty. The rest is real, about 8 ohm of metal1 vdd rail between the end straps and the middle slices: shorting it brought the duty back to 43% (40% with capacitance only), and halving it gave 56 to 58% (scratch runs of slice 15, 9 ns, resistance-extracted array at slow).
- Magic's capacitance extraction puts a flat 0.12 fF/um2 under each well and nothing along its edge (a test cell), so the wrapper's well junctions now hold only the rest of the kit's junction on the drawn array and all of it on the schematic. The vnw strip (969 um2, 350 um of edge) gives 210 fF at 1.0 V reverse by the kit's ps2nw diode, of which Magic holds 116 fF, and the p-well hole (448 um2, 343 um) gives 205 fF at 1.4 V by pw2dn, of which Magic holds 54 fF. The PMOS AD, AS, PD and PS sum exactly to the drawn p+ of the strip. With the slice PMOS junctions on vnw the extraction carried 21.1 pF on vnw with 24.4 um MIMs, so the n-well rows went to 23.8 um, and vnw carries 20.26 pF at code 15 and 20.13 pF at code 0 with the wrapper (AC at 1 MHz on the extraction, tt).
- The vertical PNP under the slice PMOS (p+ source, vnw n-well, substrate) was estimated at ff, 85 C, 1.8 V and code 15, where each source on vdd is 0.4 V forward on the n-well. The drawn p+ on vdd is 106.3 um2 of sources with 841 um of edge, about 157 um2 with the drains at vdd. A DC run of the array with the kit's PMOS model gives 2.1 to 2.6 uA of junction current out of vnw. The kit's pnp_05v5_W3p40L3p40 at 0.4 V gives 4.72 nA of collector and 0.40 nA of base current (beta 11.8, 16.6 at its peak), so the collector current is about 0.04 to 0.06 uA by emitter area or 0.29 uA by edge, and at most 43 uA even if every junction microampere were base current. The limit is 1% of supply power, about 90 uA at 1.8 V.
- Magic's resistance extraction (parasitics = "rc", scratch runs) stalls the array at the slow corner. Most of that is a double count, since Magic puts 100 to 700 ohm between each transistor's source or drain terminal and its contacts, which the device model already holds. With those terminal resistors shorted, a 9 ns run of the array bench at slow still left slice 15's bottom plate high for 87.7% of the last eight periods, swinging only from 0.65 to 1.25 V, against 50.2% on the capacitance-only extraction of the same deck. The rest was the vdd distribution. The metal1 rail and the single vias at its end straps put 15.5 ohm between the vdd port and slice 15's PMOS contacts (9.9 to 10.5 ohm to slice 0 and 16.7 ohm to slice 30, effective resistances from that extraction), and the vss rail 19.1 ohm.
- A metal5 strap of 1.6 um over the vdd rail now carries vdd from end to end, with a via stack from metal1 to metal5 in every slice, midway between two bottom plates, and at both end straps. The vdd port sits on the strap's left end. The same extraction gives 2.6 ohm to slice 15, 1.8 ohm to slice 0 and 3.9 ohm to slice 30, and the 9 ns run at slow gives a plate that swings from 0.15 to 1.05 V and stays high for 24.8% of the period. The stall is gone, but the duty is still half the capacitance-only one, and that difference has not been traced. A strap of 2.3 um over the vdd and vnw rails gave 2.1 ohm to slice 15 but coupled 0.06 fF more to each bottom plate and 0.07 fF more to the LO line, so the narrower strap was kept. The vss rail was left as it was.
- On the capacitance-only extraction the strap adds 0.9 fF to the LO line (43.7 to 44.5 fF, most of it to vdd, while its coupling to rf_out falls by 0.5 fF), 0.16 fF to slice 15's bottom plate (4.43 to 4.58 fF), 0.03 fF to nout and 0.01 fF to d1 and d2. The array alone gives 4.17, -0.73 and 3.73 dBm at tt, slow and fast (signoff run of slice_array), against 4.20, -0.7 and 3.75 dBm before.

One-slice sizing
----------------

- The slices are now sized on a bench of one slice (``make sizing``). Slice 15 is cut from the flat extraction, each coupling to the same net of another slice is dropped (at full code it carries no current), another slice's enable counts as vdd, and rf_out keeps a 31st of its wiring. The slice drives the output network with every impedance scaled by 31, the wells sit at code 15 behind 1 kohm with a 31st of their decoupling, and the LO line is the waveform that the whole macro drove at that corner, recorded by the carrier bench (``make sizing-lines``) and replayed by an XSPICE filesource behind 10 ohm. A run takes about 4 s, so 31 mismatch samples of the slice stand for one draw of the array.
- The bench tracks the whole macro. On the extraction with the NAND and driver PMOS on vnw, the present sizes and the line of that run, the one-slice bench gives 0.476 dBm and 39.0% plate duty at slow against 0.530 dBm and 39.5% from the carrier (extraction before the layout's vnw strip). With the final slice on the layout's vnw strip it gives 0.396 dBm and 51.2% against 0.404 dBm and 51.7% at slow, and 4.331 dBm and 52.4% against 4.338 dBm and 53.2% at tt.
- With the PMOS bodies on vnw and the earlier sizes the plate duty at slow fell to 36.5% on the new layout (one-slice bench), and under mismatch some samples stopped (weakest plate 0.0015 V against 0.61 V nominal, 31 samples at slow). The PMOS of the NAND's LO input and of driver 2 went to 0.75 and 0.67 of their widths, driver 1's PMOS to 0.62, and the NMOS that set the slow edges (the NAND's series pair and driver 1) grew by 1.2 to 1.45 times. Attempts at slow, 31 samples, with the earlier LO line:

  1. PMOS at 0.75 of width, NMOS as before: 53.6% duty, weakest plate 0.63 of nominal, sample duties 19 to 71%.
  2. Also the NAND NMOS at 0.9 and 1.5 um and driver 1's NMOS at 0.8 um: weakest plate 0.91 of nominal, but 62.2% duty.
  3. Driver 1 at 1.2 and 0.9 um: 39.0% duty, weakest 0.87. Kept: driver 1 at 1.26 and 0.8 um with driver 2 at 1.8 and 1.4 um.

- With the final sizes and the line recorded again, the weakest of 31 samples at slow holds 0.93 of the nominal plate (0.548 against 0.588 V), and the sample duties spread from 35.8 to 66.9%, so the gain from device mismatch to duty is still large. The array takes 12.47 mW at tt on the one-slice bench, against 13.42 mW with the earlier sizes.
- The whole macro with the final slice on the extraction (carrier bench of the sizing configuration, which records the lines) gives 0.404 dBm, 51.7 to 52.4% plate duty and 7.50 mW at slow, 4.338 dBm, 53.2 to 53.4% and 15.72 mW at tt, 3.831 dBm, 53.7% and 16.35 mW at fast, and 0.428 dBm and 56.1% at ss, 27 C and 1.4 V, where the duty misses its 55% aim. The supply still misses 14 mW at tt and the peak efficiency misses 16% (14.6% at slow, 14.8% at fast) while the LO buffer takes about 3 mW.
- With the final slice the ampm bench at slow reads 1.81 to 4.37 degrees over its five samples, and each sample's plate delays spread by 6.1 to 9.2 ps, against 4.9 to 70.1 degrees and 24 to 104 ps before (signoff sim of the ampm bench, extracted array).
- One stage fewer was weighed on the one-slice bench at slow: a NOR of the LO and a locally inverted enable (3.0 um series PMOS, 0.7 um LO NMOS) drives driver 2 directly, and the NAND and driver 1 wiring go with their devices. It gave 0.356 dBm at 39.3% duty and 0.156 mW a slice against 0.187 mW. With 2.5 and 0.8 um the duty was 20%, and with 3.6 and 0.5 um the switch gate never fell. It was not taken, since the layout script draws the NAND and two drivers only and the duty moves by tens of points with the NOR's sizes.

- The resized slice missed the drawn array's row at the slow corner, -1.85 dBm against -1 dBm with 67.4% plate duty (signoff run of slice_array, extracted). That row runs the array alone with its wells at the rails, as at body-bias code 0, where the NAND and driver PMOS lose the forward bias that the resize counted on. On the one-slice bench with a pulse line the same slice gave 66.9% duty at code 0 and 44.3% at code 15, and with its duty centred at code 0 it still gave only -1.44 dBm, so the narrower drivers themselves lost the power there. Driver 2 went back to 2.2 and 1.55 um and driver 1's PMOS to 1.35 um, which puts the duty at 48.6% at code 0 and 48.8% at code 15 (one-slice bench, slow). The array alone now gives -0.71 dBm at slow (signoff sim of the array bench, extracted), and the one-slice bench gives 0.70 dBm and 48.8% at slow, 53.5% at ss, 27 C and 1.4 V, 52.4% at tt and fast, a weakest plate of 0.955 of nominal over 31 samples at slow, and 12.87 mW for the array at tt, 0.4 mW more than before (make sizing).
- The one-slice bench now also measures how far the LO line's duty may move before the slice stops (``make sizing-skew``). The recorded line is laid over a copy of itself delayed in steps of 6 ps, taking the larger of the two to delay the falling edges or the smaller to delay the rising ones, so the edges keep their shape and the rails stay where they were. The sweep walks out from the recorded line in both directions until the plate's fundamental falls below 0.8 of its value on that line, and it reports the line duties at the last runs that held. With the slice of the driver resize the plate holds from 41.5 to 56.2% of line duty at slow and from 43.1 to 56.1% at ss, 27 C and 1.4 V (make sizing-skew), and over that range the plate duty runs from 28 to 72%.
- One stage fewer was weighed again, drawn and extracted this time: an inverter on the enable, a NOR of the LO and the inverted enable with its PMOS in series on vnw (the enable's PMOS at vdd, the LO PMOS at the output), one driver and the switch inverter. A version of the layout script with a NOR stage list drew it, with the series PMOS node on metal2 in the PMOS row as nmid is in the NMOS row, and the extraction matched the schematic. Each candidate ran on the one-slice bench on its own extraction with the NAND's recorded lines. Attempts (plate duty at slow, ss at 27 C, tt and fast):

  1. 3.0 um series PMOS, 0.7 um LO NMOS and the driver of 1.8 and 1.4 um: 35.6% at slow and 57.7% at tt.
  2. The enable PMOS widened to 4 to 7.2 um, the LO NMOS at 0.9 to 1.4 um and the driver at 1.3 to 2.2 um (PMOS) and 0.7 to 1.7 um (NMOS), about 30 candidates: whenever slow reached 45%, fast read 58.5 to 59.7% (for example 49.2, 53.1, 54.9 and 59.1%). Every size moved the slow corner's duty at least three times as far as the fast corner's.
  3. The LO PMOS as two fingers of 2 um, which halves its drain on nout: slow rose by 4 to 7 points at the same fast duty (56.1 and 58.5%).
  4. At fast the plate fell 39 ps after the switch gate crossed 0.9 V and rose 16 ps after it (plain ngspice run of the bench's deck at fast), so the switch NMOS went from 0.95 to 1.4 um. With the LO PMOS as two fingers of 2 um, the enable PMOS at three fingers of 3 um, the LO NMOS at 1.3 um and the driver at 1.25 and 0.75 um the duty read 47.6, 47.1, 52.4 and 55.0%.

  The whole macro with the fourth candidate (carrier bench of the sizing configuration, extracted) gave 4.590 dBm, 14.89 mW and 19.3% efficiency at tt, against 4.338 dBm, 15.72 mW and 17.3% with the slice before the driver resize. At slow it gave 0.047 dBm and 15.2% but only 35.4% plate duty, because the NOR's heavier LO input (two 2 um PMOS and a 1.3 um NMOS against 1.95 and 0.9 um) moved the line's duty there from 48.8 to 50.0%, and near its working point the NOR's plate duty moves about 5 points for each point of line duty. On the recorded line it held from 41.5 to 57.5% of line duty at slow and from 41.9 to 59.1% at ss, 27 C and 1.4 V, and its weakest of 31 samples at slow held 0.917 of the nominal plate (sample duties 35.7 to 67.1%). With the NOR's own lines the driver PMOS at 1.15 um gave 43.5% at slow and at 1.05 um 63.4%. At 1.1 um with the driver NMOS at 0.7 um and the enable PMOS at three fingers of 3.3 um it gave 46.8% at slow, 52.4% at tt, -0.33 dBm at slow and 0.346 mW a slice at tt, but the array alone at the slow corner with its wells at the rails gave -5.33 dBm and 85.4% plate duty against the -1 dBm row (signoff sim of the array bench, extracted). Without forward bias the series PMOS and the driver PMOS are much slower, and the duty there stood 38 points above the one-slice bench's at code 15.
- The NOR slice was not kept. It saves 15 to 17% of a slice's power at tt (0.346 to 0.352 against 0.415 mW) and 0.83 mW of the macro there against the slice before the driver resize, even with its heavier LO input, and it tolerates 1.4 points more line duty at slow and 4.2 points more at ss, 27 C and 1.4 V, mostly on the high side. But its plate duty holds the window neither at fast nor at body-bias code 0, and it swings with the line's duty far more than the NAND slice does.

Body-bias path
--------------

- The bias started slowly from code 0 (2 to 3.6 us). The start-up device injected into the NMOS diode and let go once vbn rose, while vbp and its 2.5 pF of gates stayed near vdd. It now pulls vbp to vss directly.
- After a 1 us supply ramp at the slow corner and 1.4 V the bias took 4.5 us to start. The ramp coupled vbn up to 0.6 V through the wide PMOS, so the sense gate read the core as running. A 1 pF MIM on vbn brought the start to 0.5 us.
- The code-1 loops were slow (p-well step from 15 to 1 in 1.5 us), because the output device sits in triode at 27 mV of headroom and the output stage's gain falls to about 1. A weak-inversion drive device with a small gate (W = 30 um, L = 0.25 um), a 75 kohm nulling resistor and smaller Miller capacitors fixed it.
- A lead capacitor across Rf alone put a pole in the path from vpw to vnw and left a 0.45 us tail on vnw. An equal capacitor across Ri removed it.
- The n-well overshot by 20 mV on the step from 15 to 1 at the slow corner, since the first stage wound down while the output slewed. The tail went from 2 units to 1 and the load from 8 units to 9.
- A mirror of L = 16 um pushed the input pair into triode at fast and 1.4 V, and a W = 120 um pair cost settling time for little offset. Both were reverted.
- Under mismatch the n-well static error spread from -43 to +38 mV at tt over five samples, beyond one DAC step, because about 1.2 mV of pair and mirror offset is multiplied by the noise gain of 12. In one sample vnw sat 4.6 mV below vdd at code 1, the output load was in deep triode, the loop gain never reached 0 dB and the phase margin could not be measured, so row pm_nwell_mismatch failed. Three attempts were recorded.

  1. A 400 um2 pair with a 2/16 mirror and resistors at w = 0.69 um halved the spread (sigma from 14.3 to 7.6 mV in a 30-seed run) but cut the nominal phase margin to 53 and 47 degrees at tt. Reverted.
  2. The n-well op-amp alone got a first stage of twice the current, a 200/2 pair, a 6/12 mirror, lead capacitors of 15 x 15 um and its network at w = 1.41 um. Every sample then gave a phase margin, but the n-well settled in 2.02 us at the slow corner and 1.8 V for every lead and Miller capacitor tried. Reverted.
  3. The same n-well op-amp, with the p-well op-amp also at two tail units and a 400 um2 pair. The step from 15 to 1 was the hazard: a fast p-well drops vpw within 0.3 us, while vnw can rise only as fast as its load current allows, overshoots by 15 to 25 mV and recovers slowly (3.2 us). The p-well Miller capacitor went to 25 x 25 um so that vpw falls about as fast as before. The n-well settles in 1.80 us at worst, the five-sample phase margin is 68.4 to 69.5 degrees, the five-sample n-well error is -10.8 to +3.2 mV, and a 30-seed sigma is 7.1 mV. Kept. Each buffer now draws about 22 uA against its 20 uA budget.

- Both wells reached about 0.64 V of forward bias on leaving code 0 at the fast corner, past the 0.5 V where the vertical bipolars that the models leave out begin to conduct. The buffers and their rail switches were released on fbb_on, while the start-up kick was still pulling vbp to 0.54 V for about 80 ns, so both output stages ran at many times their bias current. On the settle bench with its new steps from code 0 the first build peaked at 0.61 to 0.86 V (p-well) and 0.52 to 0.84 V (n-well). The bias now gives a ``ready`` output, a NOR of the enable, the kick and a ``pending`` node that falls only once vbn is up and a supply check passes, and the buffers and rail switches take ``ready``. The kick device went from L = 1 um to 4 um. Each op-amp parks its output device on a replica until release, the p-well input is held at ground until release and the n-well reference divider has a matching capacitive divider. The peaks are now 0.38 to 0.44 V at every corner and supply (signoff sim of the settle and startup benches, schematic).
- The first ``ready`` fell at the same vbn as the kick, but the kick node falls more slowly, so the buffers were released during the kick (0.48 V on the step from 0 to 15). The kick joined the NOR and ``pending`` got a 0.1 pF delay.
- With the output device off until release the p-well rose to 0.38 V at code 1, and with it fully on the p-well crept up to code 1 at triode gain (3.1 us). The replica parking fixed both. A transmission gate for the parking failed at ss, 1.4 V and -40 C, where both of its devices were off at mid-rail, so the switches sit at the rails.
- The p-well overshot to 0.45 to 0.6 V at code 15, because its input had already stepped when the amplifier was released and the first stage slewed. The input hold on ``quarter`` fixed it.
- After a 1 us supply ramp the n-well reference lagged, and vnw ended 0.49 to 0.66 V below vdd. The capacitive divider on ``ref`` fixed it.
- The ``pending`` delay capacitor first went to vss and held the node low during a supply ramp, which released the buffers unbiased. It now returns to vdd.
- On the 100 us ramp the bias started below 1 V, where the released n-well buffer cannot regulate, and the well took 0.5 V. The supply check fixed it. With 0.1 V of margin the p-well still reached 0.47 V at the fast corner and 1.4 V, so the margin is 0.2 V. At the fast corner ``pending`` then leaked low on the slow ramp, and a holding PMOS fixed that glitch.
- With the buffers released on the bias, the n-well missed its 2 us settling row (2.05 us at tt and 1.4 V, 2.68 and 2.28 us at slow), since about 1 us of start-up now came before the release on every step from code 0. At slow and 1.4 V the step from 0 to 15 spent 0.15 us on the kick, 0.45 us charging the 1 pF hold capacitor on vbn from about 2 uA, 0.33 us on the fixed delay of ``pending``, 0.6 us slewing and 1.2 us in a linear tail of 0.38 us. Attempts that did not meet the row are recorded below (n-well time at slow and 1.4 V, settle bench, samples off).

  1. Shorter or no ``pending`` delay, 0.05 pF: the fast corner went to 2.15 to 2.6 us, since the buffers were released during the kick.
  2. A 0.5 pF hold on vbn: 2.64 us at fast, and the n-well peak after a supply ramp went to 0.60 V. A longer kick device (L = 8 um) was slower still.
  3. A faster n-well loop, Miller side 12 or 13 um: 2.33 and 2.44 us, phase margin down to 61 degrees at fast. Other lead and Miller values traded the step from 15 to 1 (up to 3.5 us, overshoot at code 1 on the class-A load) against the step up.
  4. Kept: ``pending`` now waits on current. A one-unit PMOS on vbp fights a pull-down of 1.4 diode currents, so ``ready`` rises once vbp is back at its running level, and the hold on vbn is 0.4 pF (0.25 pF sent the p-well to 0.51 V after a supply ramp at slow). A 0.2 pF capacitor on the supply check delays ``ready`` after a supply ramp only. The n-well pair went from two units to one, which halves the gate load on the feedback node, so the leads shrank to 11 and 11.3 um and the linear tail went from 1.73 to 1.33 us on the step from 1 to 15. The p-well feedback node is held at ground until release, because the tail surge at bias start lifted it by up to 0.2 V and pulled vpw to ground at code 1 (2.05 us at fast and 1.4 V). The n-well now settles in 1.88 us at worst (slow, 1.4 V, step from 0 to 15), and 1.30 to 1.44 us over the five mismatch samples at tt. The price is about twice the n-well pair offset (nominal errors of -7.7, -4.6 and -11.5 mV at tt, slow and fast) and a bias start-up of 1.57 us at slow, against 0.78 us before.
- At the crossing of ss, -40 C and 1.4 V with low resistors and capacitors the n-well reached 0.52 V of forward bias during the 100 us supply ramp, while vdd passed 0.68 to 0.87 V (make crossings, on the schematic and on the extracted array). The well's decoupling to vdd fed the difference network about 0.27 uA on the ramp (19.2 pF at 14 kV/s), which flowed through Rf and Rg to ground and held vnw near 0.2 to 0.27 V until the rail switch conducted near 0.9 V of supply. Attempts (signoff sim of the startup bench at that crossing, extracted array, and plain ngspice runs of its deck):

  1. Rail switches three and ten times wider: 0.475 and 0.460 V, since the switch is in weak inversion there.
  2. A switch in series with Rg, open until release: 0.954 V. fb drifted to about vdd/2 while held, and at release the output device sank 0.78 mA against fb far above ref.
  3. A PMOS at the top of Rf, open until release: 0.391 V, but the bias start-up at that crossing went from 0.82 to 1.46 us, since fb sat at ground and the input pair overrode the parking.
  4. Kept: a changeover feed. Until release a 1 um PMOS feeds the network from vdd, so fb waits near ref and nothing pulls on the well, and at release a 40 um PMOS joins Rf to the well (about 1.3 kohm, 1.3 mV on vnw at code 15). The n-well peaks at 0.398 V there (0.392 V on the 100 us ramp), 0.043 V before release on the 100 us ramp and 0.037 V on a 1 ms ramp. The n-well phase margin falls by up to 0.8 degrees (86.3 at that crossing) and its error moves by 0.1 to 0.2 mV, and the carrier at slow is unchanged (signoff sim of the startup, settle, stability and carrier benches).

- On the 100 us supply ramp at ss, -40 C and 1.4 V with low resistors and capacitors, ``ready`` rose for 1.7 us while vdd passed 1.065 to 1.089 V, fell, and rose for good at 93.4 us (vdd at 1.307 V). The supply check causes it. Before the bias starts vbn sits near ground, so the check's sink, a tenth of a branch mirrored from vbn, is off while its mirror already sources a little, and supply_good charges to 0.6 to 0.9 V from about 70 us on. When the kick starts the bias near 1.05 V, pending falls at once and ``ready`` rises, until the sink, now biased, pulls supply_good below the hold PMOS's threshold 1.7 us later and pending returns high. The buffers run for those 1.7 us at about 1.07 V of supply, and the wells reach 0.19 V (p-well) and 0.16 V (n-well) of forward bias, against 0.385 and 0.386 V at the final release. Below about 0.6 V of supply ``ready`` sits near half of vdd, because every device of its NOR is in weak inversion, and the buffers' own devices cannot conduct there either (plain ngspice run of the startup deck's slow ramp at that crossing, extracted array). Holding supply_good low while the kick is on would remove the glitch, but it would also discharge supply_good at every step from code 0, so its 0.2 pF would have to charge again before each release, where the n-well settling row has about 0.15 us of margin at the slow corner. That was not tried. The glitch is left, and the peak rows at that crossing (make crossings) cover it.
- The first stability bench rebuilt both loops from the op-amp with copies of the networks, since no probe could be placed inside a buffer. A planted fault in a buffer would not have moved its phase margin. Each buffer now senses its well through a port of its own (vpw_sense, vnw_sense), joined to the well at the array's port in the core, and the bench breaks the loop there by Tian's method on the real cells. The figures agree with the old bench within 0.1 degree.

Model, logic and flow
---------------------

- Icarus 13 refuses unpacked structs ("sorry: Unpacked structs not supported"), so the model's phasors are pairs of reals. Case items on strings compiled but failed at run time with an operand width error, and an unknown parameter name then fell through without an error, so the parameter reader compares names in an if chain and stops on a name that it does not know.
- The switch run first loaded one slice with the ideal full-code current into the network's 100 ohms, (2/pi) vdd / (31 x 100 ohm), 0.37 mA at tt. The NMOS switch saturates there, with 0.56 V across it at 1.8 V, and at 1.6 V it could not carry the current at all (the plate went to 2.1 V), so the chord resistance was meaningless. The model's own full-code current is 0.24 mA at tt and 0.16 mA at slow, so the run now loads copies at a quarter to all of the ideal current, and the bench fits eq. (8) at the current that the model gives, over six fixed passes (plain ngspice runs of the switch deck at tt, and signoff sim of the model bench).
- The model agrees with the transistor run of the whole circuit within 0.02, 0.26 and 0.03 dB at tt, slow and fast (signoff run of the macro, 2026-12-21, extracted array). Its supply power at tt reads 16.99 mW against the trim bench's 16.27 mW, since it counts each slice's energy from a run without the load.
- The AM-PM bench first took each slice's delay from the array alone, fed by a 50 ps pulse on the LO line, in LO periods 8 to 16. At the slow corner that window was not steady: against periods 92 to 100 the plates' fundamentals moved by -1.9 to +0.7 dB and their delays by -9.9 to +7.7 ps, slice by slice (plain ngspice runs of the bench's deck at slow, first mismatch sample). The core run of the model bench, with the LO buffer and the trim's window, moves by -0.06 dB and -0.38 ps between periods 45 to 53 and 292 to 300, the same for every slice within 0.01 ps (plain ngspice run of its deck at slow, body-bias code 15), so the AM-PM bench now takes its delays from that run. With it the row misses at the slow corner (see Open).
- The model's tables were first written with CRLF line ends, and the five samples' phases, pasted into one table, carried a carriage return into each field, which the plot script refused. The tables now end their lines with LF.
- The stock flow buffered the decoder's ports with delay cells at the slow corner, whose Liberty allows 10 ns edges, and the one on rst_n drove the 31 reset pins with a 4 ns edge. A maximum transition of 1.5 ns in the constraints made the flow repair it with buf_2 to buf_8. Comments at the end of lines in flow/config.mk left spaces in the Liberty paths, which the script's file check refused; they moved onto lines of their own.
- The reset test first counted the model's output power at code 0, minus infinity, as unknown, which gave the correct design one unknown. A NaN or an unknown bit counts, an infinity does not.
- The planted slip single_finger_switch drops the switch PMOS's multiplier. It takes the array alone to -2.72 dBm and 27.7% plate duty at slow (signoff sim of the array bench on a patched copy), and the model's switch resistance at slow from 1.79 to 6.33 kohm, its output to -2.18 dBm and its AM-PM over the codes to 25.5 degrees (signoff sim of the model bench on the patched copy). The model then misses the transistors by 1.03 dB, since the switch works far into saturation.

- In a second draw of mismatch samples at the slow corner the AM-PM bench stopped in three of five samples with "switch current ... lies outside the tested range", so that draw gave no AM-PM. The switch fit took the largest fundamental current of the enabled switches, and a slice that nearly stops carries much of the network's current into its plate. The fit now takes the mean current of the enabled switches, and a fit that still fails names the open core run's plates and the loaded run's line duty. In the first draw after the slice's resize two of five samples still stop there, with every plate near 0.002 V and the line at 57.9 and 60.7% duty (signoff sim of the ampm bench at slow, extracted array), so the cause there is the line and not the fit.
- The model's supply power at tt read 16.99 mW against the trim bench's 16.27 mW, since each slice's energy came from the core without its load. The slice's energy now comes from the core run loaded by the output network, less the power into the network and the model's own switch loss, and the same loaded run is the transistor reference for the output power. At tt the model gives 16.737 mW against 16.752 mW (signoff sim of the model bench at tt, extracted array with the vnw strip and the earlier slice sizes).
- The model took each plate's fundamental from the core with rf_out open, where each switch carries almost no current, and gave each slice one delay at every code, so its AM-PM held the mismatch alone (3.75 degrees at slow against 44.2 on the transistors). The model now takes each slice's source from loaded core runs, backed out of the plate and rf_out through the switch resistance and the plate's capacitance, at full code for every slice, and scales and delays every enabled source by points taken from runs at codes 8 and 1. A disabled switch carries little current and holds its plate with less resistance than the full-code fit gives (983 against 1362 ohm at slow). The first version left that out and the plate's capacitance too, and gave 40.4 degrees at slow with 1.2 dB too little output at code 1. Both now come from the disabled plates of the code-8 run (7.9 fF at slow). The model gives 43.8, 10.2 and 4.1 degrees at slow, tt and fast against the transistors' 44.2, 11.3 and 4.4, and at code 16, which it does not take, -20.4 against -19.4 degrees and -4.814 against -4.813 dBm at slow (signoff sim of the model and ampm_core benches, extracted array). Its sources at full code come from the loaded run that is also the transistor reference, so the agreement row at full code now checks the output network, the unit capacitors and the switch fit, not the plates. It reads 0.007 dB at slow, where the open run's plates gave 0.97 dB at body-bias code 0. The figures at code 16 are the model's own check.

AM-PM on transistors
--------------------

- No transistor bench read the load's phase against code, and the model's AM-PM of 3.75, 1.60 and 1.47 degrees at slow, tt and fast held the mismatch alone. The ampm_core bench sweeps the loaded core from code 31 down to 1 in one run and reads the load's phase against code 31. It gives 44.19 degrees at the slow corner, 11.3 at tt and 4.4 at fast, each at code 1, and code 16 lags code 31 by 19.2 degrees at slow (signoff sim of ampm_core, extracted array). At ss, 1.4 V and -40 C an enabled plate's edges take about 100 ps at code 1 against about 30 ps at code 31. At code 31 the top plate follows the bottom plates, so each switch moves little more than its plate's own capacitance, while at low codes the disabled slices hold the top plate and each enabled switch must also carry its unit capacitor's current. The switches work as current sources for much of each edge at the slow corner, so the edges slow as that current grows.
- With every switch gate driven by an ideal 10 ps edge in place of driver 2 (scratch runs of the extraction with the driver-2 devices taken out, loaded core at codes 31, 16 and 1), the load's phase at code 1 still lags code 31 by 23.1 degrees at slow, against 44.6 with the drivers, and by 2.8 degrees at tt, against 11.5. With the same ideal gates and switches two and three times wider it lags 10.4 and 6.9 degrees at slow. At the slow corner the switch's current against the unit capacitor sets the floor, and the row needs a switch about three times stronger with near-ideal gate edges. Three attempts were recorded (scratch runs, each slice drawn and extracted and run in the loaded core at codes 31, 16 and 1, code 1 against code 31).

  1. Driver 2's PMOS from 2.2 to 3.3 um, for a faster gate rise at slow: 39.0 degrees at slow and 11.5 at tt, 0.58 mW more at tt, and 0.35 dBm and 13.6% efficiency at slow, since the plate's duty moved.
  2. The switches, both drivers and the NAND 1.5 and 2 times wider: 31.7 and 23.7 degrees at slow, 4.6 and 0.9 at tt. The macro then took 20.5 and 24.4 mW at tt, and the efficiency at slow fell to 14.8 and 13.2%.
  3. A unit capacitor of half the value (two minimum MIMs in series in the netlist) with Ls centred again at 21.5 nH, which halves the capacitor's current: 37.1 degrees at slow and 5.4 at tt, but -0.14 dBm and 12.9% at slow, since the larger Ls loses more.

  No change was kept. The slice that holds the AM-PM row at slow costs more than the supply_power and se_peak rows allow, so ampm stands unmet on the pending list with the transistors' 43.9 degrees at slow (signoff run of the macro, extracted array).

LO buffer at rest and hot
-------------------------

- Every bench started from the DC operating point, and the idle bench ran 200 ns from there, so none saw that the buffer runs free without an LO. The idle bench now ramps the supply from 0 V in 100 ns with no initial condition and reads the line over the last 200 ns of 1.2 us. With holds of 0.2 pF on bias_n and bias_p the line swung rail to rail at tt and at ss, 1.8 V and -40 C (1.80 V peak to peak at slow and 1.8 V, the sign-off run in CI of the commit that added the idle bench's row, extracted array). Every chain gate returns to bias_n and bias_p through its bias resistor, so the line driver's swing reaches the earlier stages through the coupling capacitors and the shared references, and that loop has gain near 30 MHz. Four attempts came before the fix (scratch runs of the idle bench's deck and of the loaded core).

  1. Holds of 3.2 pF: 0.47 V peak to peak at slow and 1.8 V, 0.068 V at tt.
  2. Separate references of four fingers for the line driver: quiet, but 0.24 mW more at tt and 14.85% system efficiency at slow, below se_peak.
  3. Separate references of one finger for the line driver: quiet, but the line at 47.6% duty at slow and 14.89% there.
  4. The references split into three fingers for the chain and one for the driver: 0.32 V at slow and 1.8 V, and 14.89% at slow. A 10 kohm bias resistor on the line driver's PMOS alone left the slow corner running.

  Fix: holds of about 7 pF (60 by 60 um MIMs) keep the references stiff below the LO, and the idle bench reads at most 2e-5 V at every corner and both supplies. Mismatch was not run on this bench. With the holds on their own rails the supply ramp left 7 pF to charge through 12.5 kohm, and lo_startup at slow read 148 ns, against 20 ns before. Each hold now returns to the opposite rail, so the ramp lifts bias_n and drops bias_p and the diodes pull them back: 29.3, 35.1 and 26.9 ns at tt, slow and fast, with the line at 48.9 to 50.8% duty (signoff sim of lo_startup and idle, extracted array). The trim at slow reads 15.006% for se_peak against 15.002% before, and the carrier holds at every corner (signoff sim of trim and carrier).
- At ss, 85 C and 1.4 V the line runs at 54% duty from 0.20 to 1.33 V, the plates never reach ground, and the steady bench reads 5.42% at code 16 and 12.76% at full code, against the 6% of se_code16 and the 15% of se_peak (signoff sim of steady at slow and 85 C, extracted array, with the 7 pF holds; 5.42 and 12.75% before them). Its cause was not traced further than the line. Three attempts were recorded, none kept (scratch runs of the loaded core at that crossing, 200 ns).

  1. A chain of 3, 6 and 16 fingers in place of 3, 4 and 10: 5.50% at code 16, but 16.62 mW at tt and 14.47% at slow.
  2. References on 8.3 kohm in place of 12.5 kohm, for a denser bias: 5.64%, 16.61 mW at tt and 14.62% at slow.
  3. A line driver of 36 and 38 fingers in place of 30 and 32: 5.25%. The line driver's NMOS coupling at 7.4 and 7.1 fF gave 5.37 and 5.27%.

  Each step that lifts the hot line costs power at tt or efficiency at slow, where supply_power and se_peak have no room, so se_code16_hot and se_peak_hot stand unmet on the pending list.

Enabled array without an LO
---------------------------

- Without an LO, after a supply ramp at tt, body-bias codes 1, 2 and 4 left the enabled array running free: rf_out swung 2.09 V peak to peak at code 1 with 2.8 mA from the supply, against 2.3 mA at rest (signoff sim of the standby bench, extracted array). No bench met this state. The idle bench holds the wells on their rails, as at code 0, and reads only the LO line, and the settling and stability benches hold the array's LO input at 0 V, where the slices are off. The standby bench now ramps the macro's core at codes 1, 2, 4, 8 and 15 and reads rf_out over the last 200 ns of 1.2 us, and the standby_steps bench runs the settling bench's code steps with the LO buffer on the array's LO input and reads rf_out at the end of each hold.
- Cause, from plain ngspice runs of the standby deck at tt and code 1 and DC sweeps of the buffer and the array. Without an LO each chain stage of the LO buffer rests near its own switching point, and the line rests at 0.894 V. The array's switching band, the line voltages over which the first driver of slice 15 moves from a tenth to nine tenths of the supply, is 0.880 to 0.893 V of line at code 0, 0.883 to 0.895 V at code 1, 0.890 to 0.902 V at code 4 and 0.900 to 0.913 V at code 8, so at codes 1 to 4 every enabled slice rests as a comparator with its input on its threshold. At slow the line rests at 0.526 V below a band of 0.645 to 0.70 V, and at fast at 1.004 V above one of 0.926 to 0.988 V. The array then runs as a relaxation oscillator at about 265 MHz: each plate edge draws its capacitors' charge through the supply's 0.2 ohm, the LO buffer's chain carries the supply to the line with a gain of about 80 there (38 dB in a small-signal run of the buffer alone), and the line moves about 55 mV around the band. Each plate edge rings the output network near the carrier. With the supply's resistance at 0.1 mohm, or with the line held at 0.894 V through 1 ohm, the run rests. With vnw held stiff at its code 1 voltage it rests too, but a 43 mV dip of 20 ns on that stiff vnw at 600 ns starts the same oscillation, which then lasts: the n-well buffer's dip on release near 210 ns only starts it. With 30 pF more on vpw and 60 pF more on vnw, or with the LO buffer's reference holds returned to their own rails or split between both, it still runs. Over 20 mismatch samples of the buffer alone the line rests at 0.65 to 1.12 V at tt, so some samples sit in the band at other codes and corners.
- Attempt 1, an offset on the line driver's NMOS bias (the NMOS reference's load split so that the driver's bias resistor returns about 70 or 100 mV above bias_n): the line rests at 0.54, 0.31 and 0.69 V at tt, slow and fast with 70 mV, and the code 1 ramp at tt rests. Not kept. The line driver moves its rest by only about 5.5 mV for each mV of offset, so over 20 mismatch samples the rest with 70 mV spread from 0.28 to 0.84 V at tt and reached 0.935 V at fast, inside the band, and with 100 mV the line's duty at -6 dBm fell from 50.76, 48.93 and 50.76% to 48.78, 47.56 and 48.78% at tt, slow and fast. The line driver's NMOS coupling at 7.4 and 8.0 um in place of 7.7 um left the slow corner at 47.56% with either offset (signoff sim of lo_startup).
- Fix: the LO buffer clamps the line low without an LO, so the NAND outputs rest high and the plates low. A detector reads stage 3 through an AC-coupled sense pair whose gate rests at the gate voltage of a 32-finger diode fed with one finger of the chain's PMOS bias, so that the sense rests at about a seventh of that finger's current (0.6 against 4.1 uA at tt) while the pull-up can give two fingers' worth, so without an LO the detector's node rests high and the clamp, 3 um of NMOS, is on. With the LO the sense gate swings 0.5 to 0.7 V above its rest and holds the node below 0.13 V, and the clamp's gate stays below 0.05 V from 60 ns after the supply ramp at every corner (plain ngspice runs of the lo_startup decks). Without an LO the line rests at 0.17, 0.07 and 0.26 V at tt, slow and fast, and over 20 mismatch samples and a second draw of 20 at each corner at 0.30 V at most with the detector's node at 1.31 V or more (operating points of the buffer alone). In run C (signoff run of the macro of 2026-12-23, extracted array) rf_out stays within 3.1e-8 V at every corner and code after the ramp and through the code steps, lo_startup reads 29.8, 33.5 and 28.1 ns with the line at 48.8 to 50.0% duty, and the idle bench reads 1422, 521 and 1847 uA at tt, slow and fast, against 2125, 407 and 2891 uA, since the clamp now carries the line driver's PMOS current. The change costs supply_power 0.06 mW at tt (16.19 mW) and se_peak 0.06 points at fast (14.45%), and at ss, 85 C and 1.4 V the steady bench reads 5.18 and 12.17% against 5.42 and 12.76% for the buffer without the detector on the same day; the clamp tied off gave 5.18% and a detector coupling of 15 fF 5.19% (signoff sim of steady), so the loss is not traced to either. Each loss is under a tenth of the listed figure.
- The detector's first sizing fed its diode and pull-up from PMOS of 1.68 by 1 um and sensed with one NMOS of 1 by 0.5 um. The long PMOS sat far below the chain's density and gave 51 nA at tt and 18 nA at slow, and with one sense finger of the chain's size in place of the long one, one of 20 mismatch samples at slow left the detector's node at 0.47 V and the line at 0.46 V (operating points of the buffer alone). Fix: one feed finger and two pull-up fingers of the chain's PMOS, a diode of 32 fingers and a sense of two.
- The clamp costs se_peak at slow: 14.98% against 15.01% before it (run C, trim bench), where the LO buffer takes 17 uW more (1.703 against 1.686 mW), so the row now misses at slow as well as at fast. One attempt, not kept: feed and pull-up PMOS of 0.25 um and a detector coupling of 15 fF read 14.99% (signoff sim of trim at slow).
- On a second draw of five mismatch samples at slow (`signoff sim signoff/scpa.toml ampm --corner slow --seed 11`) the LO line ran at 46.4 to 51.2% duty, one sample below the 47% of core_lo_duty, against 47.4 to 51.0% on the same draw before the clamp; the weakest plate held 0.81 of the median and the output -0.17 dBm or more. CI's draw gives 47.3 to 50.0%. The stage 3 coupling of the detector is the likeliest cause and was not traced.
- The windows were checked once on longer runs (plain ngspice runs of run C's decks, extracted array): the standby bench at tt and code 1 run to 3.6 us reads 1.6e-9 V and 1466 uA over its last 200 ns, against 1.3e-8 V and 1469 uA at 1.2 us, and the carrier at slow run to 300 LO periods gives 0.676 dBm and 49.1 to 49.4% plate duty at periods 292 to 300, against 0.691 dBm in the trim's window and 48.8% at periods 106 to 114.

Simulation set-up
-----------------

- The ampm_core bench holds each code for 6 ns (14.6 LO periods) and reads the last eight periods. Run once with holds of 18 ns at the slow corner it gave 44.11 degrees and 19.17 degrees at code 16, against 44.19 and 19.18 with 6 ns, and code 31 after the sweep came back within 0.24 degrees (plain ngspice run of the bench's deck, extracted array). Separate runs of the loaded core at codes 31, 16 and 1, each 53 LO periods long, agree with the sweep within 0.4 degrees.
- After the LO buffer's 7 pF holds the windows were checked once on longer runs (plain ngspice runs of the signoff decks of run A, extracted array). The idle bench run to 3.6 us reads 1e-7 V and 900.19 uA at slow and 1.8 V over its last 200 ns, against 1.7e-5 V and 900.19 uA at 1.2 us. The steady bench's core at ss, 85 C and 1.4 V moves by -0.001 dB at full code and +0.003 dB at code 16 from periods 480 to 488 to periods 1456 to 1464, with the efficiency within 0.06%. The same core at the slow corner gives -0.018 dB against the trim's window at both windows, with the line high for 48.84% of the period at both (the 0.2 pF holds gave -0.016 dB). lo_startup read 48.93, 49.70 and 48.93% line duty at slow over the last 8 periods of runs of 220 ns, 660 ns and 2 us, and 50.76 against 51.22% at tt and fast at 220 and 660 ns. The 5 ps step of its linearised line sets a resolution of about 1.2 points per edge in one period, so the row's window holds within that resolution.
- The output network's series resistors did not evaluate, because ``pi`` is not a parameter in the compatibility mode that the kit's models select. The network writes 2 pi as a number.
- A carrier run of the whole circuit took over ten minutes at a 1 ps step. About 70 s went into subcircuit and parameter expansion of the kit's device models, half of it for the decoder's standard cells, and each time point cost about 36 ms. The whole-circuit runs take a 5 ps maximum step with the KLU solver, which keeps the fundamental within 0.01 dB of a 1 ps run and brings a run to about 1.5 minutes.
- The carrier's steady window (LO periods 106 to 114) was checked once on a run of 300 periods at the slow corner (plain ngspice run of the signoff deck, schematic). Periods 292 to 300 give 0.859 dBm, 51.5% bottom-plate duty and 17.9% efficiency of the macro, against 0.861 dBm, 51.2% and 17.9% in the bench's window. The array bench, fed by a pulse source, gives the same power in its early and late windows within 1e-6 dB. On the extraction with the final slices, the slow corner's carrier deck held for 300 periods gives 0.455 dBm, 14.60% and 52.4% duty at periods 292 to 300, against 0.458 dBm and 52.4% at periods 106 to 114, and at ss, 27 C and 1.4 V 0.596 dBm and 50.0% against 0.597 dBm and 50.0% (plain ngspice runs of the signoff decks of the macro on the extraction).

- The trim bench spent 38 minutes a corner in the landed CI, most of it in 20 runs of the whole macro with the decoder's cells. The decoder holds its outputs through the window and draws only leakage there, while its cells cost about as much simulation time as the core. The full-code and code-16 runs now take the core alone on split supplies with each enable held by a buffer as the decoder leaves it, the code's slices from a copy of the decoder's map that a test checks against the RTL, and the decoder's power from one clock period of its own run. In one run of the trim bench at slow a core run took about 45 s and the one remaining run of the whole macro about 4.5 minutes, and the bench took 11 minutes on a shared machine (signoff sim of the trim bench at slow, before the code-16 run moved onto the core too).

Open
----

These are not fixed yet.

- The LO buffer takes 3.28 mW at tt and 3.41 mW at fast, against the 2.5 mW that supply_power and se_peak at fast need, and without an LO, with its line clamped low, the buffer and the 31 enabled slices draw 1422, 521 and 1847 uA at tt, slow and fast after a supply ramp (run A, idle bench, extracted array). Two redesigns that switch the buffer off without an LO were not kept (Slices and LO path).
- On a second draw of five mismatch samples at the slow corner (`signoff sim signoff/scpa.toml ampm --corner slow --seed 11`) the LO line ran at 46.7 to 51.2% duty before the LO buffer's reference holds, one sample below the project's 47% row. With the holds the same draw gives 47.4 to 51.0%, with every plate at 0.87 of the median or more and the output at -0.12 dBm or more. No loop holds the line's duty, so the row has little margin there.
- With Magic's resistance extraction and the metal5 vdd strap, slice 15's plate at slow is high for 24.8% of the period against 50.2% with capacitance only (scratch runs). The vss rail (19.1 ohm to slice 15), poly and li have not been tried.
- Each well buffer draws about 22 uA against its budget of 20 uA. The one-unit n-well pair doubles its offset, so by estimate three sigma of vnw is near 1.3 DAC steps, and the trim absorbs only the common part.
- A unit capacitor 1.5 times larger, with Ls centred again, would raise the efficiency at tt from 16.4 to 17.7% and the output by 0.42 dB, but also the supply power by 0.35 mW at tt, which supply_power cannot take (the model with the tt corner's block parameters, c_unit scaled). It was not drawn.
- The crossings were not run again on the revised slice or after the LO buffer's reference holds.
- CI took 41 minutes for the macro's sign-off alone on 8 cores (2458 s, 264 minutes of CPU time, signoff run of the macro), against the 30 minutes and 200 CPU minutes aimed at. The trim's 19 core runs at each corner and the carrier's six whole-macro runs of 114 LO periods set the critical path, and the 30 LO periods that the LO buffer takes to settle set every whole-circuit window.
