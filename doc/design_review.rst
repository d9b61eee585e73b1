==============================
Jasrez design review
==============================

1. Scope
========

The architecture plan was reviewed before design work against the
specification alone, by passes that had no part in writing it. Concrete cases
were worked through the loop equations with ideal blocks (numpy, 65536
samples); no circuit was simulated in that review. A second reading of the plan
added S1 and S2. A second review, held when the whole modulator first ran on
transistors, read the netlists and the plans for the corners, the layout and
the model (T1 to T6 below). The overload detector, a new mode of the loop,
then had one fresh review of its part of the plan against the specification alone, before it was
built (O1 to O4); it worked the loop equations in numpy and simulated no
transistor. A third review, held when the whole-modulator configuration first
passed, ran CI on a clean clone, dc runs with the INT1 schematic and with its
extracted netlist, long sine records on the transistors and the model's ideal
loop, and read the drawn INT1, the model and the cost of CI (U1 to U5). A
fourth review read the plan for the decimation filter and the drawn blocks
and ran long sine records on the transistors; its finding on those records
are D1 to D9 below (the overload detector's review is O1 to O4). D2 is
covered once the macro is drawn. A fifth review read the extracted INT1,
the netlist reader and a dc run on it (E1 and E2), before INT2 and the
comparator were drawn. A later check of the OTA benches' loop break found
M1, and a reading of the comparator's decisions in the loop found M2. Each
finding below keeps its failing case, its severity, the fix or the reason
for none, and the run that covers it. No limit of the specification was
eased.

2. Findings
===========

The table below lists every finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first coefficients (a = b = 0.145, d = 0.343) give a mean ideal
       SQNR of 58.2 dB at -6 dBFS in bin 341, a quarter of start states under
       58 dB, and 57.4 to 57.7 dB for the worst of six model runs with the
       first block budgets.
     - serious
     - a = 0.115, d = 0.25, g = 1/311, b = a + g (Cs1 = Cd1 + one Cg unit,
       in cells/int1.spice). Every other loss held under 0.2 dB. The model
       fixes its tone phase, start state and seeds before its first run.
     - Model bench (sndr) and a 50-start-state model run at typical. Not
       built yet; listed in signoff/pending.
   * - R2
     - An OTA1 at the first budgets (50 MHz, 60 degrees, 25 uA slew) needs
       46 to 50 ns for the 0.5 V step, because it must move
       (Ci1 + CL) x 0.25 V a side, and its input pair loses 30 % of gm at
       85 C.
     - serious
     - OTA1 budgets of 150 uA slew current a side, 65 MHz loaded GBW at 85 C
       and 65 degrees, CMFB capacitors counted in the load.
     - int1 bench (settle_fast, settle_slow) at every corner and both ends of
       temperature, ota1 bench (gain_db, ugb_mhz, pm_dm_deg).
   * - R3
     - No legal input makes the 0.5 V step: the largest step in one phi2 is
       b x 1.2 V + a x 1 V, about 0.25 V.
     - serious
     - The int1 bench drives VREFP and VREFN to the rails for the step cycle
       and completes the step with an input (see S2).
     - int1 bench prints step_v beside settle_ns.
   * - R4
     - Averaging from cycle 32 while start-up may take 50 cycles adds up to
       0.008 FS and can break the swing rows.
     - serious
     - 64 cycles of lead-in; reading and both swing peaks over cycles 64 to
       320.
     - dc bench window (benches/measure.py, tests/test_measure.py), startup
       bench.
   * - R5
     - With states free to saturate near +-1.4 V, 50 cycles at +-1.2 FS and
       then the opposite -6 dBFS peak took up to 29 cycles to recover.
     - serious
     - Each OTA output limited near +-1.0 V differential; the overload bench
       returns to the opposite -6 dBFS peak.
     - overload bench at vin = -1.2 and +1.2 FS, every corner; it also prints
       the peak swing during overload.
   * - R6
     - OTA1 offset reaches the input doubled; 5 to 6 mV of it with the window
       error reads 0.02 FS or more.
     - serious
     - OTA1 offset sigma 1 mV or less, b = a + g, DC budget of 0.002 FS gain,
       0.009 FS window and the rest offset.
     - dc_typical over five mismatch samples; ota1 bench offset_mv over five
       samples (recorded in the README).
   * - R7
     - At ss a 3 ns gap and a 3 ns decision put the bit after phi1 rises,
       against the plan's own timing line. No row fails.
     - minor
     - The budget reads: bit at the DAC switch gates 10 ns or more before
       phi1e falls, held until phi2 falls.
     - comparator bench (delay_ns) and clockgen bench (gap_ns, duty_min),
       run on the schematic at ss, fast while designing. phi2 falls at
       129.2 ns and phi1e at 178.5 ns of the clockgen period, and the bit
       follows phi2 by 1.3 ns, so the margin is about 48 ns. Neither bench
       is a row, so CI does not run them, and no bench prints the margin
       itself yet.
   * - R8
     - The first CI-time fallback cut the mismatch samples that dc_typical
       locks at five, and the CPU table left out the fault reruns.
     - minor
     - Lead-ins shrink first; long benches carry ``minutes``.
     - Cost per cycle and CI time recorded in the README.
   * - R9
     - Figures in the plan's text did not follow from its equations (poles,
       DC gain 0.978, quantization noise, reference charge).
     - minor
     - Text corrected.
     - The corrected plan.
   * - R10
     - A 1 Mohm shunt on the bias source takes 6 to 13 % of the bias, and the
       input pair loses about 30 % of gm from -40 to 85 C.
     - minor
     - 10 Mohm across the bench source; OTA budgets set at 85 C.
     - ota1, ota2 and int1 benches at both ends of temperature at every
       corner.
   * - S1
     - Phase margin judged in phi2 only. In phi1 the feedback factor of OTA2
       rises from 0.41 to 0.83 and its load falls, so the crossover rises
       about three times and 65 degrees can fall to about 35.
     - serious
     - The ota1 and ota2 benches build both configurations and print the
       lower margin as pm_dm_deg and pm_cm_deg.
     - ota1 and ota2 benches (pm_dm_phi1_deg, pm_dm_phi2_deg beside the
       rows).
   * - S2
     - Rail references alone move INT1 by 0.115 x 2 x VDD: 0.37 V at
       1.62 V, never 0.5 V, so the settle rows would be judged on a smaller
       step, and full gate drive hides the DAC switch resistance.
     - serious
     - In the step cycle the int1 bench also samples an input in the same
       direction, sized from VDD to complete 0.5 V, and the post script
       fails the run unless the measured step is 0.5 V within 10 mV. The DAC
       switches still see the rails in that cycle, so their resistance at
       1.15 V is exercised by the whole-modulator benches only.
     - int1 bench, tests/test_measure.py (a 0.373 V step must fail).
   * - T1
     - At ss, 1.62 V and -40 C a transmission gate of 8u/0.15u
       nfet_01v8_lvt and 8u/0.15u pfet_01v8 passing 0.9 V has 17.3 kohm.
       The dc bench read 0.081 FS of error at +0.3 FS, ss, fast, and INT1
       never settled within phi2.
     - serious
     - Every switch that passes a level near 0.9 V pairs nfet_01v8_lvt with
       pfet_01v8_lvt at L = 0.35 um, in both integrator networks, the OTA
       CMFB refresh gates and the detector. The INT1 top-plate gates are
       24u/24u and the Cs1 bottom-plate gates 16u/16u (design notes, 4.1).
     - dc_corners, settle_fast and settle_slow in the sign-off run; the
       crossings run.
   * - T2
     - With the OTA outputs limiting near +-1.3 V, recovery after 50 cycles
       at +-1.2 FS took 22 to 32 cycles (limit 20), and in the ideal loop it
       moves between 5 and 23 cycles as one clip level moves by 0.05 V.
     - serious
     - The overload detector resets both integrators for one phi2 whenever
       |y2| passes about 1.1 V (cells/detector.spice, reviewed as D1 to D4).
     - overload_recovery at every corner; detector_quiet (dc bench at
       +-0.8 FS, tt) and detector_threshold (detector bench) of the project's
       own configuration.
   * - T3
     - The ota1 and ota2 benches built their phi1 and phi2 networks from
       copies of the switches, so a switch change never reached the margin
       rows.
     - serious
     - The switched-capacitor networks are cells of their own
       (int1_network, int2_network), used by the integrators and, with static
       phase levels, by the ota1 and ota2 benches.
     - ota1_pm_dm, ota1_pm_cm, ota2_pm_dm and ota2_pm_cm in the sign-off
       run.
   * - T4
     - LVS adds the areas of parallel MIM units and compares w and l within
       1 %, so a one-square schematic capacitor never matches a unit array,
       and the square's edge term moves Ci1/Cg with the corner.
     - serious
     - The schematic's INT1 capacitors are unit instances generated from the
       same table that the layout script draws.
     - LVS in the int1 configuration; the cost table in the README.
   * - T5
     - One SNDR record is a chaotic draw: with ideal blocks single records
       scatter with a sigma of 0.28 dB over start states, and a 0.01 % change
       of g moves one by up to 0.84 dB, so six records near 58.5 dB would all
       reach 58 dB only by chance. Halving OTA1's gain leaves the mean alone.
     - serious
     - The judged sndr_db is the SNDR of the noise power averaged over 16
       fixed start states, with the worst single record printed beside it.
       The model fault is a doubled Cg, which moves the mean.
     - The model bench at every corner and both speeds; the fault
       int1_double_cg; the 50-state study of make model.
   * - T6
     - The agreement figure, the RMS swing of y1, is set mostly by a: a
       doubled Cg that costs 3.5 dB moves it by 1.6 %, so a model 3 dB out
       passes the 10 % row.
     - serious
     - The agreement bench also prints the RMS residual of the per-cycle
       change of y1 against b x - a v - g y2, fed the transistors' input, bit
       and y2. A row of the project's own (agreement_residual) holds it to
       half of what a second Cg unit adds.
     - The agreement bench at every corner and both speeds.
   * - O1
     - A 0.8 FS sine in bin 341 drives |y2| up to 0.998 V over 160 records
       with random phase and 10 mV of comparator offset, so a threshold of
       1.0 V +-0.1 V fires at a legal input.
     - serious
     - Threshold raised to 1.1 V (Cb/Ca = 1.1). The legal range stays at
       0.8 FS.
     - detector bench (threshold_min_v, threshold_max_v) at every corner;
       detector_quiet at +-0.8 FS DC. A sine check waits for the model.
   * - O2
     - The comparator offset reaches y2 as sigma/k with
       k = Ca/(Ca + Cb + Cpar), not sigma times k: 67 to 84 mV at 3 sigma
       for a 10 mV comparator.
     - serious
     - Offset budgeted as sigma/k; the detector uses the main comparator's
       StrongARM (3.9 mV pair sigma), which keeps 3 sigma near 35 mV at
       y2.
     - detector bench over corners; a mismatch run is not made yet.
   * - O3
     - The reset gate raises the OTA2 feedback factor from 0.44 to 1 and
       adds a pole of its on-resistance with Cs2 and Cd2, a settling hazard
       in the reset phase that no bench covered.
     - minor
     - 8u/8u lvt reset gates; the ota1 and ota2 benches add the reset
       configuration to the margin rows (pm_dm_reset_deg, pm_cm_reset_deg).
     - ota1 and ota2 margin rows in the sign-off run.
   * - O4
     - The Ca and Cb bottom switches opened at the fall of phi2, the
       comparator's decision edge, and would inject about 55 mV referred to
       y2.
     - minor
     - The bottom switches stay on y2 and on the second reference through
       the non-overlap gap (gated by phi1), and the top nodes are held by
       phi1e so they float before the bottoms move.
     - detector bench; overload bench.
   * - U1
     - The int1 bench instantiated the clock generator, the bias bank, the
       comparator, INT2 and the detector around the drawn INT1, so the int1
       configuration refused both settle rows ("has no layout yet").
     - serious
     - The bench holds the drawn INT1 alone. Its eight phases, bit, bias,
       reset and y2 come from bench sources with the timing and driver
       impedance of the blocks they stand for, taken from their benches at
       each corner, and y1 carries INT2's input branch and the wire
       estimates.
     - ``signoff run signoff/int1.toml`` (settle_fast, settle_slow).
   * - U2
     - The extracted INT1 settled in 39.8 ns at ss, fast, 85 C against
       40 ns, a margin of 0.5 %.
     - serious
     - OTA1's currents a third higher (design notes 4.3). Rows of the
       project's own hold 10 % of margin: 36 ns fast and 144 ns slow.
     - settle_fast_margin and settle_slow_margin in the int1 configuration.
   * - U3
     - Every whole-modulator bench simulated the INT1 schematic, because the
       extracted INT1 (301 MOSFETs against 125) cost 1.6 times as much a
       cycle, and CI already took 336 CPU minutes.
     - serious
     - Parallel fingers and MIM units of the extraction merged with m and
       mult (102 MOSFETs), a 32-cycle lead-in checked by the start-up
       criteria, a 5 ns maximum step at slow speed, and an int1 bench without
       the other blocks. The whole-modulator configuration takes the
       extracted INT1, which now costs what the schematic does a cycle. The
       200 CPU-minute budget is not met: CI took 651 CPU minutes on an
       8-core 2 GHz machine, about three times the 217.6 of the earlier
       machine, and stands in the pending list as ci_cost.
     - Every row of the jasrez configuration on the extracted INT1; the
       README's cost table.
   * - U4
     - Every model run printed a comparator offset of -0, because the
       characterisation ran the comparator without mismatch.
     - minor
     - The model bench draws twelve seeded mismatch samples of the
       comparator at each corner, takes |mean| + 3 sigma, and judges the
       worse of the two signs.
     - The model bench's printed comparator_offset_v at every corner and
       speed; tests/test_characterise.py.
   * - U5
     - The datasheet gave each run's reading error but no input-referred
       offset or gain error, and the modulator has no trim.
     - minor
     - For each mismatch sample of dc_typical, the offset is the mean of the
       errors at +0.3 and -0.3 FS and the gain error follows from their
       difference, tabled in the datasheet.
     - The datasheet's offset table, generated from the sign-off run.
   * - D1
     - The decimator's benches were thought to need a cell or a
       configuration of kind block, which would time the routed design a
       second time beside the flow script.
     - minor
     - None to the plan. The decimator and flow benches are command
       benches with no_corners in the whole-modulator configuration, and
       the logic has no configuration of kind block.
     - The decimator and flow benches, each run once by ``signoff run``
       with their rows judged at one corner.
   * - D2
     - A drawn macro listed in the whole-modulator configuration makes
       every whole-modulator bench simulate Magic's flat netlist of the
       macro, about 60 % more CPU time a cycle.
     - serious
     - The macro gets its own configuration with one short row; the
       whole-modulator configuration keeps the drawn leaves' merged
       netlists.
     - Not built yet: the macro is not drawn.
   * - D3
     - The netlist reader takes INT2's plates from the subcircuit
       int2_network, which a drawn, flat INT2 no longer has.
     - serious
     - The reader follows the instances that the top level places and
       finds each plate by its instance path; a later definition of a
       subcircuit that would read a plate differently fails.
     - tests/test_model.py on a flat INT2 fixture (c = 201.2/400.8 with its
       wiring) and on conflicting duplicates, which fail in either order;
       the model bench on the drawn INT2 (58.33 dB at ff, slow, the run of
       design notes 13.5).
   * - D4
     - A sinc4 CIC decimating by 8 has a gain of 4096, and +4096 does not
       fit 13 bits, so 64 ones read as -4096.
     - serious
     - 14-bit CIC registers (rtl/jasrez_cic.sv).
     - The decimator bench's all-ones, all-zeros and step records (settled
       words exactly +-24576) and the planted fault decimator_cic_width, a
       13-bit output register, which makes 204 words differ, all in the
       full-scale records (design notes 12.5).
   * - D5
     - The sinc4 droop lowers the shaped noise near the band edge more than
       the tone, so the words read about 0.4 dB above the bitstream and
       would hide a real loss of that size.
     - serious
     - Each bin of the words' spectrum is divided by the chain's designed
       \|H\|^2 before scoring, and a row of the project's own
       (decimator_sndr_loss) holds the loss at 0.5 dB.
     - The decimator bench over 16 model records: 0.007 dB, against
       0.38 dB above the bitstream with a flat response; the test with
       taps rounded to signed 4-bit integers reads 1.10 dB and fails
       (design notes 12.6).
   * - D6
     - With full scale at 0.75 x 2^15 the chain's L1 norm bounds every
       word below 2^15, so saturation logic could never act.
     - minor
     - No saturation logic; the bound is stated in the datasheet.
     - The sign-following records of the decimator bench: largest word
       31347, the L1 bound of 31347.4 (0.957 x 2^15).
   * - D7
     - A co-simulation at typical alone compares a handful of words.
     - minor
     - The RTL rides on every dc run through d_cosim, with rst_n released
       early enough for 5 or more words a run, and every word is compared.
     - The rows cosim_mismatches and cosim_words at every corner, speed,
       input and mismatch sample of the dc bench: 0 mismatches and 6 words
       in each of the 24 runs of the CI run of 73310fd.
   * - D8
     - The pipeline fills in about 187 cycles against a 192-cycle bound,
       and the kit's fastest sky130hd library is 1.95 V against the 1.98 V
       maximum.
     - minor
     - valid rises within 256 periods of each release; the flow times the
       fast library with a 5 % derate.
     - The reset test (24 releases, first valid word 196 periods after
       each, decimator_fill) and the flow's slack with the derate: 0.100 ns
       at the fast library and 0.123 ns at the slow one, both hold (CI run
       of 73310fd).
   * - D9
     - Long -6 dBFS sine records on the whole modulator (4096 cycles after a
       64-cycle lead-in, SNDR by the model's method) read below the ideal
       loop's records of the same length at fast speed: 0.7 dB on average
       over fifteen records, 1.9 dB over the four at ss, fast (56.54 and
       56.62 dB on the merged extracted INT1). The model, which alone
       judges the sndr row, did not see it.
     - serious
     - Cause: with the trapezoidal rule and the default charge tolerance the
       simulator decided against y2 in about 60 % of the cycles with |y2|
       below 25 mV at ss, fast (up to 22 mV); the comparator alone decides
       +-5 mV correctly, and Gear's rule or a tighter charge tolerance
       removes the wrong decisions. On the ideal loop that rate costs
       1.6 dB. The circuit needs no change and the model no new term: the
       long-record bench (``make sine``) integrates with Gear's rule, and
       eleven of its twelve records, over every corner and both speeds,
       read within the ideal loop's range for their length; the twelfth
       (ff, slow, bin 7, 56.55 dB) lies at the 0.5th percentile of the loop
       fitted to its own cycles, which converts as the ideal loop does
       (design notes 11.4 and 11.5). INT1's error after its linear terms is 73.5 dB or more
       below the signal in band, and a row of the project's own
       (int1_inband_error) holds it at 70 dB on the agreement bench. CI's
       benches keep the trapezoidal rule for cost, listed as
       ci_trap_decisions in the pending list.
     - Gear records at ss, tt and ff, both speeds (design notes 11.4 and
       the README); the sndr row on the model; int1_inband_error at every
       corner and speed of the agreement bench.
   * - E1
     - The extracted INT1 carries wiring between the plates of its loop
       capacitors, 2.4 % on Ci1, 3.5 % on Cs1, 2.0 % on Cd1 and 6.9 % on
       Cg, which sets a DC gain of 1.013: half of a 1/128 FS reading step
       at 0.3 FS, which the schematic does not have. A 288-cycle dc run at
       tt, fast, +0.3 FS read 0.3125 FS (error 0.0125 FS against 0.02).
     - serious
     - Every unit's stubs cross the same tracks, bottom-plate tracks run in
       channels of their own, and grounded shields run along the row edges
       and between top-plate and bottom-plate trunks (design notes 13.1).
     - The reader on the merged extraction: DC gain 0.99988 with 0.2 fF of
       wiring per unit on every capacitor; dc runs at tt, fast, +-0.3 FS
       read 0.0047 FS of error.
   * - E2
     - The extracted INT1's DAC bottom plates couple 8.15 fF more into the
       crossed summing nodes than into the direct ones, where their stubs
       cross the array's summing-node tracks, so y1 carries 0.38 mV of the
       next bit.
     - minor
     - The model already carries the term (design notes 9.6); the shields
       of E1 take it to 0.069 fF.
     - The reader on the merged extraction; the agreement residual,
       0.13 mV at tt, fast.
   * - M1
     - The voltage-only loop break read phi1 margins high; return ratios
       are 58.65 deg (OTA1, ss, fast, -40 C) and 59.64 deg (OTA2, ff,
       slow, -40 C).
     - serious
     - Double injection; shorter fold cascodes (design notes 2.6).
     - ota1, ota2 benches.
   * - M2
     - INT2's DAC gating trunks beside its outputs moved y2 toward the
       previous bit while the comparator decided: 14.6 mV hysteresis in
       the loop, 57.97 dB at ff, slow.
     - serious
     - Trunks 12 um away (design notes 4.4).
     - agreement bench, sndr_in_loop.
