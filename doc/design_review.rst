==============================
Jasrez design review
==============================

1. Scope
========

The architecture plan was reviewed before design work against the
specification alone, by passes that had no part in writing it. Concrete cases
were worked through the loop equations with ideal blocks (numpy, 65536
samples); no circuit was simulated in that review. A second reading of the plan
added S1 and S2. Each finding below keeps its failing case, its severity, the
fix or the reason for none, and the run that covers it. No limit of the
specification was eased.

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
