===========================
Jasrez design notes
===========================

Each note below records a failure met while designing, its cause and its fix.
Figures come from schematic runs of the named bench unless a note says
otherwise.

1. Comparator
=============

1.1 Hysteresis from the SR latch
--------------------------------

A NAND latch driven straight from the StrongARM outputs loaded them unequally
by its state and gave 2.9 mV of hysteresis in the comparator bench.
Inverters now buffer both StrongARM outputs before the latch.

2. OTAs
=======

2.1 Zero-current state of the OTA bias
--------------------------------------

After a 5 us supply ramp both OTAs stayed without current: the cascode bias
vbpc sat high, every PMOS cascode was off, the ibias pins were pulled to 0 V
by the bias bank and the modulator never toggled (startup bench, tt, fast:
settle_cycles 101, the bench's limit of counting). The cascode bias branch
took its current from vbn, which itself flows through a cascode gated by
vbpc. The branch is now fed from an uncascoded PMOS unit on the ibias pin,
which conducts hardest when the pin is low. The same bench then read 3
cycles with its first common-mode reading (5.6), and the sign-off run reads
0 to 3 cycles at every corner with the present one.

2.2 Mirror ratios off by 20 to 50 %
-----------------------------------

Mirror devices that fell in different width bins of the device model, or
above 100 um where no bin exists, gave ratios 20 to 50 % off. Every mirror
now uses devices of 7 to 100 um at L = 1 um, with wider devices split.

2.3 Cascode bias headroom
-------------------------

A diode-connected cascode bias with a large overdrive left only 0.12 V on the
top current sources at slow speed (7 dB of gain lost) and too much when hot.
A triode-referenced bias now sets the cascode voltages and tracks the
overdrive at both speeds.

2.4 Fold nodes collapsing in slew
---------------------------------

With the top sources equal to the tail current, a fully steered pair
starved one fold node during slewing. The top sources now carry 15 % more
than the tail.

2.5 CMFB refresh switches at ss
-------------------------------

Regular NMOS refresh switches do not conduct at 0.9 V at ss and -40 C, and
the switched-capacitor CMFB did not converge there. The switches now use lvt
NMOS halves, and the refresh capacitors are half the sense capacitors so the
common mode settles in about 10 cycles.

2.6 Phase margin in the holding phase
-------------------------------------

In phi1 each OTA has its integrating capacitor alone in feedback, a feedback
factor near 0.8 and the highest crossover of its three configurations.
Capacitors across the outputs set that crossover below the fold pole. The
ota benches first broke the loop at the OTA inputs with a series voltage
alone, on the assumption that the gates load the summing node far less
than the summing node loads the output. OTA1's input pair (four 80/1 um lvt
devices) does not, and the voltage ratio read 88.3 degrees in phi1 at ss,
fast, -40 C where the return ratio is 58.65 degrees at 180 MHz. OTA2 read
62.3 degrees (CI run of 18f7c44) against a return ratio of 59.64 degrees
at ff, slow, -40 C. The benches now take the return ratio by Middlebrook's
double injection, a copy with a series voltage and a copy with a current
injected into the gate side, in the integrating, holding and reset
configurations, each with its CMFB switches in the phase of its
configuration.

The phi1 crossover lay too near the fold pole, which the gate capacitance of
OTA1's 84u/0.7u PMOS cascodes set. The attempts on OTA1 (phi1, ss, fast,
-40 C, ota1 bench):

.. list-table::
   :header-rows: 1

   * - Change
     - Margin
     - Least DC gain
   * - 160 fF across the outputs in place of 120 fF
     - 61.2 deg
     - not run
   * - 200 fF across the outputs
     - 63.5 deg
     - not run
   * - cascodes 60u/0.5u
     - 66.7 deg
     - 69.2 dB (ss, fast, 85 C)
   * - cascodes 72u/0.6u
     - 62.8 deg
     - 69.3 dB
   * - cascodes 56u/0.7u
     - 61.2 deg
     - 67.5 dB
   * - cascodes 84u/0.5u
     - 65.2 deg
     - 70.2 dB

The output capacitors lower every crossover, and INT1's step had 2.8 ns of
room against the margin row, so they were left at 120 fF. A narrower
cascode lost gain at either length, down to or under the 70 dB budget. The cascodes are now 84u/0.5u, the same
width at a shorter length: the OTA's transconductance falls by 3 dB at
1.02 GHz in place of 665 MHz (ss, fast, -40 C), and the extracted INT1
settles in 33.3 ns at ss, fast, -40 C against 33.2 ns before. OTA2's
50u/0.5u cascodes went to 0.4 um, for 63.3 degrees worst (ff, slow, -40 C).
At 0.35, 0.42 and 0.45 um they gave 65.3, 62.5 and 61.4 degrees, with the
extracted INT2 settling in 39.64, 39.54 and 39.44 ns at ss, fast, 85 C
against 39.34 ns before and 40 ns allowed; 0.4 um reads 39.54 ns.

2.7 Output limit
----------------

No diode clamp limits the output near +-1.0 V differential without leaking
at +-0.6 V at 85 C more than the stage's own output conductance. The clamps
are sized for gain, and the outputs limit at +-1.3 to +-1.5 V (OTA1) and
+-1.2 to +-1.4 V (OTA2), open loop. Overload recovery then took 22 and 23
cycles at tt, 32 and 16 at ss and 23 at ff, against 20 (overload bench,
sign-off run of the first transistor revision). This was the first attempt.

2.8 Overload detector
---------------------

The second attempt resets both integrators for one phi2 whenever |y2|
passes about 1.1 V at the fall of phi2 (cells/detector.spice). Before
the threshold was centred (note 6.1), the overload bench read 4 and 2 cycles
at tt, 9 and 0 at ss, and 17 and 0 at ff for vin +1.2 and -1.2 FS
(schematic, ``signoff sim`` of the overload bench, fast). At ff the
detector fired only above 1.19 V, where OTA2 already limits, so after the
input returned y2 sat at -1.14 V for five cycles without a reset.

2.9 DC error at ff, slow speed: latches flipped by the simulator
----------------------------------------------------------------

The dc bench read 0.089 and 0.034 FS of error at ff, slow speed, 85 C, for
vin +0.3 and -0.3 FS (limit 0.02), and 0.0047 FS at 27 C. The integrator
equation held within 30 uV in every cycle but about one in twenty, where
both integrators collapsed to zero at the start of phi1: a reset. The
resets did not show in the bench's count, which sampled rst once a cycle in
the middle of phi2, and the pulses fell between the 10 ns output points.

A rerun that wrote rst and the detector's latch nodes at every simulator
time point showed the cause. The bench let the simulator take 10 ns steps
(a tenth of the 400 ns slow period, the print step). On those steps the
trapezoidal rule rang on the idle latch nodes, +-30 mV from one step to the
next with nothing driving them, and at the next clock breakpoint both
detector latches flipped within 0.14 ns, with their StrongARM stages still
in reset and their inputs far from the threshold. No circuit path moves a
holding latch there; it is the integration method. The same circuit with a
2.5 ns maximum step (the step the fast speed already had) showed no reset
in 320 cycles and read 0.0125 FS; with 1 ns, 0.0047 FS. A 10 ns step with
Gear integration still flipped one latch in 160 cycles.

Fix: the dc, overload and start-up benches cap the step at 2.5 ns at both
speeds, and the dc bench counts a reset in any cycle where rst passes half
the supply at any simulator time point, from a record written before the
waveforms are resampled. A row of the project's own (dc_resets) requires no
reset in the DC test at every corner and speed. The slow-speed runs cost
about a quarter more.

3. Clock generator
==================

3.1 Gap out of range at one end or the other
--------------------------------------------

With 0.5 um delay stages the non-overlap gap was 0.99 ns at ff, under the
1 ns floor. At 0.8 um it reached 2.97 ns at ss against the 3 ns ceiling. The
delay chain now uses 1 um stages followed by a short-channel inverter, and the
gap runs from 1.42 ns (ff) to 2.36 ns (ss) in the clockgen bench.

3.2 Complement skew from slow edges
-----------------------------------

A long-channel stage that drove the inverter and pass gate of a complement
split directly gave 0.16 ns of skew at ss, because the two paths respond
differently to a slow edge. A short-channel inverter now sharpens the edge in
front of every split.

3.3 Unbalanced drivers at ss
----------------------------

With 2u/4u drivers the rising edges were slower than the falling ones at ss
and -40 C, so true and complement crossings moved apart and skew reached
0.10 ns. The drivers now use 5.5 um PMOS (1.3 um in the split inverter), and
skew is 0.036 ns at ss.

4. Integrators
==============

4.1 Transmission gates at mid-supply at ss and -40 C
----------------------------------------------------

At ss, 1.62 V and -40 C the 8 um nfet_01v8_lvt that passes 0.9 V in the
top-plate switch of INT1 has 17.7 kohm of on-resistance, and its 8 um PMOS
half 330 kohm, against 0.38 kohm for the NMOS at tt (operating point of one
device, 1 mV across it). With Cs1 and Cd1 on it the time constant is about
22 ns, the integrators do not settle within phi2, and the dc bench reads
0.081 FS of error at ss, fast (limit 0.02), while ss at slow speed reads
0.0047 FS. Widening alone would take switches near 80 um on each summing
node. A boosted gate drive or a lower summing-node common mode are the
alternatives. The row is open and listed.

4.2 Low-threshold PMOS halves
-----------------------------

Every switch that passes a level near 0.9 V now pairs nfet_01v8_lvt with
pfet_01v8_lvt at L = 0.35 um. The attempts below are int1 bench runs at ss,
fast, -40 C on the schematic (``signoff sim``, limit 40 ns).

.. list-table::
   :header-rows: 1

   * - Attempt
     - INT1 top-plate gate
     - Cs1 bottom-plate gate
     - settle_ns
   * - 1
     - 16u/16u
     - 8u/8u
     - 37.1 (33.3 at 85 C)
   * - 2
     - 16u/16u
     - 16u/16u
     - 34.1
   * - 3
     - 24u/24u
     - 16u/16u
     - 31.4 (31.7 with the detector on y2)

The third attempt is kept. With it the dc bench reads 0.0125 FS of error at
+0.3 FS, ss, fast (0.0047 to 0.0125 FS over five mismatch samples), where
the 8 um gates with regular PMOS halves read 0.081 FS. The tail of the step
now settles with a time constant near 2 ns, and the first 18 ns are the
kick and the slew of OTA1 at 90 uA a side.

4.3 Settling margin after extraction
------------------------------------

The drawn INT1 settled in 39.0 ns at ss, fast, -40 C and 39.8 ns at 85 C
(extracted netlist, limit 40 ns), against 32.9 ns on the schematic. The
layout adds about 360 fF on each summing node and 550 fF on each output,
most of it Ci1's own plate wiring and the bottom plates over the substrate.
The step spends its first 17 ns reaching half of its final value (the kick
when the top plates connect, then the slew), and the tail settles with a
time constant of 3.5 ns. Both scale with OTA1's current. The margin was
10 % short of the 36 ns that a tenth of margin allows.

Fix: OTA1's bias diode went from four 8 um units to three (24 um, its
cascode from 67 um to 50.25 um), so every OTA1 current rises by a third
from the same 20 uA of ib1 (5 uA slow). OTA1 now draws about 590 uA at
fast speed (ota1 bench, ff), against the plan's 450 uA budget, and the
modulator's power stays inside the specification's rows. The extracted
step then settles in 32.4 ns at ss, fast, -40 C and 31.1 ns at 85 C, and
the phase-margin rows keep 78.7 degrees or more (ota1 bench, every
corner). Project rows of 36 and 144 ns in the int1 configuration hold the
margin.

4.4 Decisions shifted toward the previous bit
--------------------------------------------

With the drawn INT2 in the loop, the comparator kept the previous bit
against the sign of y2 in 1 to 8 cycles of each 256-cycle run (whole
modulator with the extracted INT1, INT2 and comparator and the other
blocks schematic, Gear's rule, 1 ns maximum step at fast speed and 4 ns at
slow speed, +-0.3 FS, outside CI), at |y2| up to 6.0 mV at ff, fast, 4.4 mV at ss, fast and
6.3 mV at tt, slow, and never against both y2 and the previous bit. The
agreement bench read 1 to 4 such bits a run on its sine, a hysteresis in
the loop of 5.1 to 14.6 mV against the comparator's own 0.22 mV, and the
model with it 57.97 dB at ff, slow (row sndr_in_loop; signoff sim of the
agreement bench at every corner and speed, model fed by the same
extracted blocks).

Cause: y2 moved toward the previous bit while the comparator decided. Read
against the fall of phi2, y2 moved toward the previous bit by up to
10.4 mV on average within the first nanosecond at ff, fast (6.6 mV at ss,
fast, 10.7 mV at tt, slow) and was back within 1 mV a fifth of a period
later. With the comparator fed from an ideal copy of y2 and the detector's
inputs on vcm (a diagnostic netlist), 9 mV of it remained, all of it set
by the previous bit. In the extracted INT2 the trunks of the DAC gating nets
ran 0.9 um beside the output trunks: 3.82 fF from highb to outp and
3.46 fF from lowb to outn. One of the two rises as phi2 falls, the one
that the previous bit had held low, and kicks its output. With those two
capacitors taken out of that netlist, y2 moved by about 1 mV, away from
the previous bit.

Fix: the trunks of low, lowb, high and highb keep 12 um from the output
trunks (at 3.2 um, highb still coupled 1.76 fF into outp).
highb couples 1.03 fF into outp and 0.60 fF into outn, and lowb 0.82 fF
into outp and 0.61 fF into outn. y2 now moves toward the previous bit by up
to 3.0 mV on average in the first nanosecond at ff, fast and 2.0 mV at ss,
fast. In six dc runs at fast speed (ff, ss and tt, +-0.3 FS, the same
settings) two bits went against y2, at 0.17 and 0.14 mV. The agreement
bench reads a hysteresis in the loop of 0 to 1.22 mV and sndr_in_loop
58.19 to 58.43 dB (signoff sim, every corner and speed). The block's area,
device count and int2 rows are unchanged (int2_settle_fast 39.54 ns, int2
configuration).

5. Benches
==========

5.1 Power measurement lost with saved vectors
---------------------------------------------

The dc bench first measured power with ``.meas`` on ``par()`` expressions.
Saving only named vectors dropped the hidden vectors that ``par()`` creates,
so the measurement failed and no power was printed. The bench now averages
each source current in the control block and multiplies by the source voltage.

5.2 Settling read short near the end of the phase
-------------------------------------------------

Settling was first measured against the output at the end of phi2. A step
with a 6 ns time constant, which needs 41.4 ns to reach 0.1 %, read 38.6 ns
because the reference value itself had not settled (test_measure.py). The
final value is now extrapolated from three samples of the tail when they
still converge geometrically, and a step that never comes within 0.1 % of it
inside the phase fails the bench.

5.3 A 0.37 V step at ss
-----------------------

Rail references alone move INT1 by 2 x VDD x Cd1/Ci1, which is 0.37 V at
1.62 V. The int1 bench also samples an input in the same direction in the
step cycle, sized from VDD to complete 0.5 V, and fails unless the measured
step is 0.5 V within 10 mV.

5.4 Bit edge inside phi2 in the int1 bench
------------------------------------------

The int1 bench first drove the bit from a source 1 ns after the clock edge.
The clock generator lets phi2e fall 2.7 ns after that edge at tt, so the bit
changed the DAC references while the top plates were still connected and
threw 0.6 V onto the output at the end of the step cycle. The bench now
drives the real comparator, clocked by phi2, from an alternating input, so
the bit keeps the timing it has in the modulator.

5.5 Common mode not settled before the step
-------------------------------------------

Six cycles after the operating point the output common mode of INT1 was
still 0.2 V low and the summing nodes 0.3 V high, which cost gain during the
step. The step now comes after 20 cycles.

5.6 Common-mode glitches read as start-up
-----------------------------------------

The startup bench first took the largest common-mode error of each cycle.
The output common modes jump by up to 70 mV at the phase edges at ss in
normal operation, so the bench read 101 cycles (never settled) at ss while
the states had settled within a few cycles. The common modes are now read at
0.4 of each cycle, in phi1, and the bench prints the last readings as
int1_cm_error_mv and int2_cm_error_mv.

6. Overload detector
====================

6.1 Threshold moved by kickback into floating inputs
----------------------------------------------------

The detector's comparators read the top nodes of the sense and reference
capacitors, which float while the comparator evaluates. In the detector
bench with Ca = 20 fF and Cb/Ca = 1.10 the comparator input was +14 mV just
before the fall of phi2 and -41 mV 0.2 ns later, as the falling drains and
tail of the input pair pulled the gates unequally, so an input above the
designed threshold was read as below it. The firing level read 1.070 V at ss,
1.090 V at tt and 1.185 V at ff (fast speed), against 1.104 V set by the
capacitors. Cross-coupled neutralising capacitors of 2.6 to 10 fF from each
input to the opposite drain halved the later kick but not the first one,
and were not kept. Doubling both capacitors and lowering Cb/Ca to 1.068 gave
1.070 V at ss, 1.065 V at tt and 1.135 V at ff, inside the 1.02 to 1.15 V
window of the detector_threshold rows.

7. Crossings
============

Each block's shortest bench was run once at the crossings
of the specification's ranges beyond the three locked corners
(``make crossings``, configuration benches/crossings.toml, both speeds,
and both ends of temperature where a row asks for them). The corners are
ff transistors at 1.62 V and 85 C (ff low supply), ss transistors at
1.62 V and -40 C with low resistors and capacitors (ss low passives), and ff
transistors at 1.98 V and 85 C with high resistors and capacitors (ff high
passives). The table below gives the worst figure over the runs of each
corner. The int1, ota1 and ota2 rows come from a run with the present
OTAs, in which the int1 bench holds the extracted INT1 and the ota2 bench
has the extracted comparator on its outputs; the other rows come from the
first run, on the schematic, which took 11 minutes on five cores.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff low supply
     - ss low passives
     - ff high passives
     - Limit
   * - int1 settle_ns, fast
     - 26.6
     - 25.6
     - 28.2
     - 40
   * - int1 settle_ns, slow
     - 86.5
     - 78.9
     - 95.4
     - 160
   * - ota1 pm_dm_deg
     - 71.1
     - 63.3
     - 69.4
     - 60
   * - ota1 pm_cm_deg
     - 94.5
     - 96.2
     - 92.8
     - 50
   * - ota2 pm_dm_deg
     - 65.6
     - 65.5
     - 66.6
     - 60
   * - ota2 pm_cm_deg
     - 87.3
     - 88.9
     - 85.8
     - 50
   * - clockgen gap_ns
     - 1.88
     - 2.26
     - 1.37
     - 1 to 3
   * - clockgen skew_ns
     - 0.034
     - 0.025
     - 0.037
     - 0.2
   * - clockgen bit_margin_ns
     - 46.8
     - 46.2
     - 47.7
     - 10
   * - comparator delay_ns, 1 mV
     - 0.77
     - 1.30
     - 0.61
     -
   * - comparator kickback_mv
     - 2.4
     - 1.3
     - 4.0
     - 5
   * - detector threshold, V
     - 1.089 to 1.091
     - 1.056 to 1.060
     - 1.124 to 1.126
     - 1.02 to 1.15

One run failed as first made: int1 at ff high passives, fast, -40 C, where
the post script reported that the step never settled. The step had settled
in 21.8 ns, and the output then drifted by about 2 uV/ns. The final value
was extrapolated from three tail samples as a geometric series, and a drift
gives a ratio near one, so the extrapolation ran off by more than the
0.5 mV tolerance. The settling measure now takes a tail that moves by less
than a twentieth of the tolerance per sample spacing as settled
(tests/test_measure.py holds both cases), and the same waveform reads
21.8 ns. No block stopped working or missed a row at the crossings.

8. Loop model
=============

8.1 Kick before the step
------------------------

The model bench reads each OTA's time constant and slew rate from an
integrator step (model/decks/steps.sp). When the top plates connect, y1
first kicks about 0.8 V away from its final value and then slews back, so
the largest slope in the window (1.9 V/ns, a switching spike at tt, fast)
said nothing about slewing. The slew rate is now the mean slope from 80 % to
20 % of the swing after the kick (0.090 V/ns at tt, fast), and the time the
model allows for settling is the integration window less the time to the
kick (46.3 of 47.7 ns).

8.2 OTA2 time constant on small steps
-------------------------------------

Read from 10 % to 1 % on each y2 step before the large one, OTA2's time
constant alternated between 8 ns and 124 ns at ss, slow speed, and read
24.5 ns at ff, slow speed, against 3 to 8 ns elsewhere. Those steps are only
0.1 to 0.2 V, and a slow tail near 2 % of the step (a few millivolts) takes
over below 5 %. The time constant of y2 is now read from 30 % to 5 %, as the
median over the eight steps before the large one: 2.1 to 7.3 ns over the
corners and speeds (model bench steps of the sign-off run).

8.3 Cost of the step deck
-------------------------

With a print step of a thousandth of the period and a relative tolerance
of 1e-4, as in the int1 bench, the step deck took 100 s at tt, fast. A
four-hundredth of the period, the default tolerance and the KLU solver read
the same time constants within 1 % in 33 s.

8.4 Comparator offset from mismatch samples
-------------------------------------------

The model's comparator offset read -0 at every corner, because its
characterisation decided on a comparator without mismatch. The model bench
now draws twelve mismatch samples of the comparator with seeds 1 to 12,
fixed in the code and never tuned. Each sample runs the corner's header
with the kit's mismatch switch on and its own seed, and reads its threshold
on a rising ramp of 1 mV a cycle over +-16 mV as the midpoint between the
last low and the first high decision, less half the nominal hysteresis. The
offset given to the model is |mean| + 3 sigma, with sigma taken about the
mean, and the model runs with both signs of it. The lower SNDR is judged.
On the schematic the offset read 8.5 to 8.8 mV (sigma 2.8 to 2.9 mV), and
the judged SNDR moved by at most 0.3 dB (model bench, tt and ss, both
speeds). The twelve samples and the second sign add about 15 CPU s to a
model run.

9. The drawn INT1 in the whole modulator
========================================

9.1 Extracted device count
--------------------------

Magic extracts one MOSFET for each finger, so the first INT1 layout, drawn
in fingers of 8 to 12 um, gave 301 MOSFETs (299 after the bias change of
4.3) and 918 MIM units against 125 MOSFETs in the schematic. Wider fingers would have put 47 to 84 um of poly
on one gate contact, with kilohms of gate resistance on the input pair that
a capacitance-only extraction does not show, so the layout keeps its
fingers. layout/merge_fingers.py merges the fingers and units that share
every net, model and size into one instance with m (the copies) and mult
(the kit's mismatch over the group's whole area), summing the junction
areas on the terminal they belong to. The merged netlist has 102 MOSFETs
and 15 capacitor instances, and the int1 configuration signs off on it
(``extracted``), with LVS against the schematic and Magic's wiring
capacitance unchanged. ``make merge-check`` compares it with Magic's
netlist: the supply currents agree to 0.000 % and every node to 0.066 mV at
the operating point of each corner and speed, where the limit was 1 %, and
the int1 bench reads 31.10 ns on both at ss, fast, 85 C.

A 40-cycle dc run at tt, fast took 53.2 CPU s with Magic's netlist, 35.2 s
with the fingers merged, 33.8 s with the MIM units merged as well, and
31.3 s with the INT1 schematic, five runs at a time. The remaining 8 % are
the 1116 wiring capacitors and 5 % more time points.

9.2 Lead-in and slow-speed step
-------------------------------

The dc and agreement benches ran 64 cycles before their 256-cycle window.
From the operating point both output common modes start 0.86 V low and
take 9 to 14 cycles to come within 50 mV, which the start-up bench does
not show because its supply ramp lasts 12 to 50 cycles. The lead-in is now
32 cycles, and the post scripts fail a run whose loop has not settled, by
the start-up row's criteria, four cycles before the lead-in ends. Each
integrator must be within 0.6 V, or within its own peak over the window
where a +-0.8 FS input keeps it higher, and both common modes within 50 mV.
The runs at ss, tt and ff read 9 to 14 cycles.

The maximum step at slow speed went from 2.5 ns to 5 ns. The latch-ringing
case of 2.9 (dc bench, ff, slow, +-0.3 FS, 85 C) read 0.0125 FS with no
reset in the window at 5 ns, and the slow dc runs cost about a fifth less.
10 ns is the step that rang.

9.3 CPU time of CI
------------------

With the extracted INT1 in every whole-modulator bench and the changes
above, .ci/run on a clean clone took 30.4 minutes and 217.6 CPU minutes,
123 of them in the dc bench's 24 runs. Device bypass (``.options
bypass=1``) took a sixth off a dc run, but its bits parted from a run at
reltol=1e-4 within three cycles, and it was dropped. A truncation-error
factor of 10 (``trtol``, 7 by default) took an eighth off with the bits
equal for 21 cycles and the per-cycle change of y1 within 0.036 mV rms of
the reference (0.027 mV at the default), and the dc bench read no reset
and 0.0047 to 0.0125 FS at ff, slow with it (40-cycle and 288-cycle runs of
the dc bench at tt, fast and ff, slow). In the next CI run, though, one
mismatch sample of dc_typical (tt, fast, -0.3 FS, sample 3) read one step
of the 256-cycle reading further out, 0.0203 FS against the 0.02 FS limit.
The loop is chaotic, so any change of the numerics moves a reading by a
step, and the extracted INT1's 1.3 % gain error (9.4) and this sample's
offset leave that reading half a step from the limit. The dc bench keeps
the default tolerance, with which the same run reads 0.0125 FS, and the
gain error stays the thing to mend. The overload and start-up benches,
which read peaks against 0.6 V and cycle counts, use trtol=10; the
agreement and int1 benches keep the default. A maximum step of 5 ns at fast speed saved
nothing, because the time points there are set by the switching edges. The
clock generator bench's 20 ps maximum step became 50 ps, which reads the
skew within 3 ps (0.029 against 0.025 ns at ss, slow) at half the cost.
The detector bench keeps reltol=1e-4: at the default its firing level moved
by 41 to 55 mV.

The next CI run (revision 0e85cd3) ran on another machine, eight 2 GHz
cores, and took 85.4 minutes and 651 CPU minutes, with the same verdicts;
the run of revision 5dcb983 (9.6) took 88.1 minutes and 676 CPU minutes
there and ended SIGNOFF PASS for both configurations.
There each whole-modulator bench took 2.8 to 3.5 times the CPU seconds a
cycle of the 217.6-minute run (dc, fast: 2.97 against 1.06 s), and a
40-cycle dc run at tt, fast took 61 CPU s alone and 95 to 103 CPU s with
eight at a time. The dc bench's 24 runs were 351 of the 651 minutes, and
its longest run 17.5 minutes, so the whole-modulator benches now time out
at 40 minutes rather than 20. Seven 40-cycle runs of the dc, agreement,
overload and start-up benches at tt, seven at a time, cost 1.7 to 3.8 CPU s
a cycle with the merged extracted INT1 and 1.7 to 3.7 s with the INT1
schematic: the extraction no longer adds cost. What is left is the loop's
own: about 150 accepted time points a cycle at fast speed, four Newton
iterations each, three quarters of the time in device evaluation, and the
runs that the rows ask for.

9.4 Extracted plate wiring in the loop coefficients
---------------------------------------------------

The extraction adds wiring and fringe capacitance between the plates of
each loop capacitor: 124 fF on Ci1 (2.4 %), 21.7 fF on Cs1 (3.5 %), 12.4 fF
on Cd1 (2.0 %) and 1.15 fF on Cg (6.9 %). The model's capacitor reader now
adds the C elements between the same plates to the MIM units, so it reads
b = 0.1203, a = 0.1154 and g = 0.00336 from the extracted INT1, and a DC
gain b/(a + g) of 1.013 where the schematic has 1.000. The Cs1 units carry
more wiring than the Cd1 and Cg units, which leaves 1.3 % of gain error.

9.5 Agreement residual on the extracted INT1
--------------------------------------------

With the extracted INT1 the agreement bench's residual read 0.42 to
0.55 mV over the corners and speeds (limit 0.25 mV, sign-off run of CI),
against 0.059 mV on the schematic at ss, fast. A fit of the per-cycle change of y1 to b x, a v and
g y2 gave g near zero, which the INT1 alone does not show: with its phases
from bench sources and y2 held at +-0.2 V the extracted INT1 moves by
g = 0.00345 a cycle. Adding the bit of the next cycle to the fit brings the
residual to 0.03 to 0.04 mV and g back to 0.0033. The DAC bottom plates
couple about 4 fF into the summing nodes (bdp to sumn 5.0 fF against
1.0 fF to sump), mostly where their met2 stubs cross the met3 top-plate
tracks of the array channels. When a bottom plate moves to its phi1
reference for the new bit, that charge lands on Ci1 and y1 carries 0.33 to
0.46 mV of the next bit at the end of phi1. INT2 samples it there, which
is the same as changing d by 0.2 %, so the SNDR does not move. The row
stays in the pending list until the channels are reordered or shielded, or
the model carries the term.

9.6 DAC feedthrough in the model
--------------------------------

The model now carries the term. The netlist reader takes the wiring
capacitance from the DAC bottom plates to the summing nodes in the flat
extraction, crossed pairs (bdp to sumn, bdn to sump) less direct pairs,
Cf1 = 8.15 fF. Each bottom plate steps by vrefp - vrefn = 0.5 V between
phi1 and phi2 and sits a quarter volt from its mid level at the end of
phi1, so y1 there carries f v with f = 0.25 V x Cf1 / Ci1 = 0.380 mV, and
the charge returns in phi2. The loop equations record y1 + f v at the end
of phi1 and let INT2 sample it there; the state keeps none of it. The
agreement residual takes the change of f v from cycle to cycle. The
schematic has no such wiring, and reads f = 0.

On the waveforms of the agreement bench from the CI run of revision 0e85cd3
(extracted INT1, six corners and speeds) the residual went from 0.42 to
0.55 mV to 0.15 to 0.22 mV against the 0.25 mV limit, and the RMS error of
the agreement row from 0.01 to 2.05 % to 0.05 to 1.42 %. A least-squares
fit of the change of f v alone gives 0.26 to 0.34 mV, and a free fit of
every term gives 0.33 to 0.46 mV on the next bit; the remainder of the
residual is mostly the input's sampling instant: the free fit gives the
next cycle's x up to 3.5 % of b. The model bench's SNDR on the same block figures moved
from 58.26 to 58.39 dB to 58.21 to 58.43 dB, the worst at ff, slow in
both, as a change of the chaotic records rather than of the loop.


10. Sizing tables
=================

10.1 Gate capacitance without overlap
-------------------------------------

The first gm/ID tables took Cgg from the simulator's own device quantity,
which holds the intrinsic charge only. At L = 0.15 um (nfet_01v8_lvt, tt,
gm/ID = 10) that gave 0.72 fF/um and an fT of 77 GHz. ``make tables`` now
reads the whole gate capacitance from an AC point at each gate step, each
gate on its own 0 V source, which gives 1.22 fF/um and 46 GHz there, and
5.8 fF/um at L = 1 um against 5.3 fF/um intrinsic. The tables cover the four
device types at the 16 lengths that the cells use, at two drain voltages
(0.2 and 0.9 V) and three corners, and take about 6 CPU seconds.


11. Transistor sine records
===========================

11.1 Records and method
-----------------------

The sndr row is judged on the model. To see whether the transistors
convert as the model does, ``make sine CORNER=ss SPEED=fast`` (outside CI)
runs the whole modulator as the dc bench builds it, the merged extracted
INT1 among the other blocks' schematics, on a -6 dBFS sine (0.5 V
differential peak) for 4096 cycles after a 64-cycle lead-in, the tone
starting at 0.7 rad at the first cycle of the record. The tone sits in
bin 21 of the 64 in-band bins (near a third of the band) or in bin 7 (near
a ninth, where the third harmonic falls in band, in bin 21, below the
shaped noise). The post script (``model/sine.py``) reads the bits by the
model's SNDR calculator and prints SNDR, SNR and the second and third
harmonics; each integrator's per-cycle residual against its loop equation,
and the in-band power of what is left once the linear terms are fitted out,
referred to the input; the share of INT1's remaining error that each of
x^2, |x|, x^3, x v, the previous bit and y1^2 explains; how many bits differ
from the sign of y2 at the decision; and each integrator's settling tail at
the end of each phase, fitted against the step and the input. Beside each
record, ``model/study.py --ideal`` runs the ideal loop with the
coefficients read from the same netlist over 200 start states and tone
phases of the same length; a single record is one draw of a chaotic loop,
so a record is judged against that spread and not against one number.

11.2 Wrong decisions under the trapezoidal rule
-----------------------------------------------

The first long records (design review, finding D9) used the trapezoidal
rule, as CI's benches do, and read 0.7 dB below the ideal loop on average
at fast speed and 1.9 dB below it at ss, fast. In 512-cycle records of the
same bench with the trapezoidal rule, the bit differed from the sign of y2
at the decision in 28 of 512 cycles at ss, fast: 28 of the 46 cycles where
|y2| was below 25 mV, for |y2| up to 22 mV. The same records read 1 such
cycle at tt, fast (0.9 mV), none at ff, fast and 8 at ss, slow (up to
7.6 mV). The comparator bench alone decides +-5 mV and +-12 mV correctly
after a decision on +-200 mV and +-300 mV, so the comparator's own memory
does not explain them.

Four 267-cycle reruns at ss, fast (tone bin 21) changed only the
integration:

=========================================== ============================== ===========
Integration                                 Wrong bits, of the cycles       CPU minutes
                                            with |y2| < 25 mV
=========================================== ============================== ===========
trapezoidal, default charge tolerance       2 of 27 (12.3 and 20.8 mV)     4.0
trapezoidal, charge tolerance 1e-16 C       0 of 22                        8.4
Gear                                        0 of 26                        6.6
trapezoidal, 0.1 ns maximum step            5 of 23 (1.6 to 4.8 mV)        15.4
=========================================== ============================== ===========

The wrong decisions follow the integration method and its charge
tolerance, not the circuit: with Gear's rule or a tighter charge tolerance
the same comparator decides every one of them by the sign of y2. On the
ideal loop (150 records of 4096 cycles, bin 21, a one-off study not kept in
the repository) a decision turned against y2 in 60 % of the cycles with
|y2| below 5 mV left the mean SNDR at 59.03 dB against 59.00 dB with no
wrong decisions; below 12 mV it read 58.61 dB, and below 25 mV 57.36 dB
(242 wrong bits a record), and a random bit there 57.64 dB. A 60 % rate up
to 25 mV costs 1.6 dB, which is the loss the trapezoidal records showed at
ss, fast. The long-record bench therefore integrates with Gear's rule, and
so does the agreement bench, which reads the bits against y2 (4.4). CI's
dc, overload and start-up benches keep the trapezoidal rule: Gear costs
65 % more a cycle in the reruns above, and their rows read the integrators'
states rather than SNDR; this stays open as ci_trap_decisions in the
pending list.

11.3 Integrator errors and settling
-----------------------------------

The Gear records (11.4) give the candidates that design review finding D9
named. At ss, fast, bin 21, INT1's residual after its linear terms is
0.0214 mV rms, and its in-band power is 73.5 dB below the signal referred
to the input (90.2 dB for INT2); at ff and tt, fast, 94.5 and 96.6 dB. Of
INT1's remaining error at ss, fast the previous bit explains 0.42, x v
0.010 and x^2 0.001: no even-order or signal-dependent term of weight.
At the end of phi2, y1 is still moving by 0.198 mV (0.18 % of its step)
and y2 by 3.04 mV (1.6 % of its step, the same on odd and even cycles
within 2e-4); fitted against the step and the input, what is left is
0.0058 mV on y1 and 0.088 mV on y2. The tails are proportional to the step,
so they move the loop's coefficients and add no noise: the input sampling,
charge injection and reference settling land in the linear terms, and
slewing does not show. With Gear's rule the bits equal the sign of y2 at
the decision in every cycle but 0 to 11 a record, each of those below
1 mV where the magnitudes were kept (every record but the two at ss, fast).

The second harmonic near -70 dBc with the tone in bin 7 is what the shaped
noise alone puts in bin 14: the ideal loop's records read -72.0 dBc there
on average and -68.0 dBc at their 95th percentile, and the Gear records
-70.7 (ss), -72.6 (tt) and -69.0 dBc (ff) at fast speed and -73.3 to
-75.6 dBc at slow speed (11.4). With the tone in bin 21, where bin 42 lies
in band too, the ideal loop reads -82.6 dBc on average and the records
-77.9 (ss), -84.0 (tt) and -84.4 dBc (ff) at fast speed and -80.3 to
-81.5 dBc at slow speed.

The circuit is left as it is and the model gains no term. A row of the
project's own on the agreement bench (int1_inband_error) holds INT1's
in-band error at 70 dB below the signal at every corner and speed, which
keeps its cost under 0.4 dB against the loop's 58.5 dB; the README's
results table gives its figures from the last CI run.

11.4 Records
------------

Each record below is a run of the long-record bench (``make sine``, Gear's
rule, merged extracted INT1 among the other blocks' schematics, no device
noise) on the circuit of revision 0966f3c, which this revision keeps, named
by its corner, speed and tone bin; the ideal loop's figures are
``model/study.py --ideal`` on the same netlist, 200 records of 4096 cycles.
Wrong bits are the cycles whose bit differs from the sign of y2 at the
decision. The last column is the record's distance from the ideal loop's
mean in its standard deviations. The SNR of the tt and ff records at bin 21
was not kept from their runs and is shown as --. The first five records ran
earlier on the same bench and revision, and their cycle files were not
kept, so 11.5 covers the other seven. With the tone in bin 7
the calculator's SNR reads a little below its SNDR, because it scales the
noise of the bins it keeps over the harmonics' bins, where the shaped noise
is low.

=============== ===== ====== ====== ======= ======= ========= ===== ======================== ======
Run             Bin   SNDR   SNR    HD2     HD3     INT1 in-  Wrong Ideal loop: mean, sd, p5 Dist.
                      (dB)   (dB)   (dBc)   (dBc)   band (dB) bits  (dB)                     (sd)
=============== ===== ====== ====== ======= ======= ========= ===== ======================== ======
ss, fast        21    61.01  61.50  -77.9   -68.4   73.5      0     58.95, 1.29, 56.81       +1.59
ss, fast        7     59.42  59.45  -70.7   -73.6   80.1      3     59.64, 1.12, 57.85       -0.19
tt, fast        21    57.44  --     -84.0   -65.0   96.6      6     58.95, 1.29, 56.81       -1.17
ff, fast        21    58.92  --     -84.4   -65.3   94.5      5     58.95, 1.29, 56.81       -0.02
ff, fast        7     59.51  59.80  -69.0   -72.2   94.2      11    59.64, 1.12, 57.85       -0.11
tt, fast        7     58.15  57.87  -72.6   -76.8   97.2      4     59.64, 1.12, 57.85       -1.33
ss, slow        21    59.82  61.35  -80.3   -64.2   86.6      3     58.95, 1.29, 56.81       +0.67
tt, slow        21    58.70  59.44  -81.3   -64.8   91.1      3     58.95, 1.29, 56.81       -0.19
ff, slow        21    58.99  59.63  -81.5   -65.4   93.6      4     58.95, 1.29, 56.81       +0.03
ss, slow        7     59.46  59.20  -73.7   -77.6   94.0      1     59.64, 1.12, 57.85       -0.16
tt, slow        7     58.08  57.83  -73.3   -74.0   88.0      2     59.64, 1.12, 57.85       -1.39
ff, slow        7     56.55  56.15  -75.6   -76.4   91.4      3     59.64, 1.12, 57.85       -2.76
=============== ===== ====== ====== ======= ======= ========= ===== ======================== ======

Over the six fast records the mean distance from the ideal loop's mean is
-0.22 dB, against -0.7 dB over the fifteen trapezoidal records of design
review finding D9 and -1.9 dB over its four at ss, fast; the two at ss,
fast and the two at ff, fast lie within 1.6 standard deviations of the
mean. Over the six slow records it is -0.69 dB, and over all twelve
-0.46 dB (1.3 standard errors of twelve independent draws). By tone, the
six records at bin 21 read +0.20 dB from the mean and the six at bin 7
-1.11 dB, which is 2.4 standard errors if they were independent; they are
not quite, since every record starts from the same operating point and
tone phase. One record lies outside the ideal loop's range over 200
records: ff, slow, bin 7 at 56.55 dB, against 57.05 to 62.99 dB; over 1000
records of the ideal loop (``model/study.py --ideal --states 1000``) 0.4 %
read at or below it. 11.5 finds no error in that record's equations that
would explain it.

11.5 The records' own loops
---------------------------

``make sine`` also fits both integrators' updates of each record with
every linear term (``model/fitted.py``: a constant, x now and next, the
bit, y2, y1 and the DAC feedthrough for INT1; a constant, y1, the bit and
y2 for INT2), and runs the loop with those coefficients over 1000 start
states and tone phases (``model/study.py --fitted``, 1000 records of 4096
cycles). The fitted loop is what the transistors did, less what no linear
term explains; if a record reads low because of its coefficients (a leak,
a gain error, a delayed input), its fitted loop reads low too. The seven
records whose cycles were kept:

=============== ===== ========== ========== ======================== ===========
Run             Bin   Left, INT1 Left, INT2 Fitted loop: mean, sd,   Share at or
                      (uV rms)   (uV rms)   1st percentile (dB)      below record
=============== ===== ========== ========== ======================== ===========
tt, fast        7     2.2        3.3        59.59, 1.21, 56.79       11.7 %
ss, slow        21    2.7        3.4        59.02, 1.28, 56.13       73.7 %
tt, slow        21    3.9        2.6        59.03, 1.25, 55.99       38.2 %
ff, slow        21    3.5        1.2        59.07, 1.30, 56.01       46.6 %
ss, slow        7     1.7        3.4        59.58, 1.19, 56.93       46.6 %
tt, slow        7     3.8        2.7        59.55, 1.21, 56.73       11.9 %
ff, slow        7     3.5        1.1        59.63, 1.20, 56.76       0.5 %
=============== ===== ========== ========== ======================== ===========

Every fitted loop reads within 0.12 dB of the ideal loop's mean for its
tone (58.95 and 59.64 dB over 200 records): INT1's leak (the y1 term) is
5e-5 to 8e-5 a cycle and INT2's 3e-4 to 6.5e-4, too small to move the
noise shaping. What no linear term explains is 1.7 to 3.9 uV a cycle on
INT1 and 1.1 to 3.4 uV on INT2, 86 dB or more below the signal in band
(11.4). The ff, slow, bin 7 record lies at the 0.5th percentile of its own
fitted loop: its equations give a loop that converts as the ideal one does,
and the record is a low draw of it, not a loss that the model leaves out.
A one-off study not kept in the repository ran each fitted loop from the
records' own start (lead-in from zero, tone at 0.7 rad) with white errors
of the fit residuals' size added to each update; the bits left the
error-free trajectory after a median of 230 to 890 cycles, and the
records' shares at or below them were 1.5 % (ff, slow, bin 7) to 72.5 %,
the same picture as above. No second record at ff, slow, bin 7 with
another tone phase was run.

11.6 Cost
---------

The long-record bench integrates with Gear's rule and a 2.5 ns maximum
step at fast speed and 5 ns at slow speed. The seven records of 11.5 ran
seven at a time on eight 2 GHz cores: 119 to 125 CPU
minutes each (tt, fast, bin 7: 119; slow records 119 to 125), 2 h 3 min to
2 h 9 min of wall-clock time, sampled once a minute from the process
table. The fitted and ideal studies take seconds.

12. Decimation filter
=====================

Figures in this section come from the decimator bench (RTL in Icarus against
model/decimator.py) unless a note says otherwise.

12.1 Half-band length
---------------------

A 15-tap half-band, fitted for the least peak error from 0.375 of fs/8 by
Lawson's iteration (NumPy, no SciPy), reaches 72.4 dB before rounding and
70.8 dB with its taps rounded to 12 fractional bits, too close to the 70 dB
floor. The filter uses 19 taps with 13 fractional bits: 85.45 dB after
rounding (tools/halfband_taps.py prints it into both generated files).

12.2 Port name
--------------

The plan's input is named bit, which is a SystemVerilog keyword and does
not compile. The port is bit_in, with the same function.

12.3 Step record
----------------

A record of 64 ones then 64 zeros cannot settle: the chain's response is
173 bits long (29 for the CIC, 144 for the half-band at fs/8). The step
record uses 64 words of each sign (1024 bits), then 64 words of ones again,
and the words whose bits all lie in one run read exactly +24576 and -24576.

12.4 Unknown outputs read on every edge
---------------------------------------

The first reset test counted 131667 unknown outputs in 131667 edges, although
every word matched the reference. Icarus 13 returned 1 from $isunknown on the
concatenation of data and valid with every bit known. The testbench now
compares the XOR reduction of the same bits with 1'bx, which is X exactly
when a bit is X or Z.

12.5 Planted fault
------------------

A last integrator one bit narrower broke every record (66049 of 66432 words
differed), which hides the case the fault is meant for. The planted fault
narrows the CIC's output register to 13 bits instead: +4096 then reads as
-4096, only full-scale input reaches it, and 204 words differ, all in the
full-scale records, while the tone records' SNDR loss is unchanged at
0.007 dB.

12.6 SNDR loss measure
----------------------

Over the 16 model records at -6 dBFS, the words read 0.007 dB below the
bitstream with each bin divided by the chain's designed |H|^2, and 0.38 dB
above it with a flat response, because the droop lowers the shaped noise
near the band edge more than the tone. The same records through taps
rounded to signed 4-bit integers (centre 7) lose 1.10 dB, so the 0.5 dB row
catches a coarse chain.

12.7 Co-simulation on the dc bench
----------------------------------

The dc bench runs the RTL beside the transistors through ngspice's d_cosim.
In Icarus (ivlng) the RTL ran on a second thread that took control at each
accepted time point, about 46,000 swaps a run, and two pairs of 288-cycle
runs at tt, fast, +0.3 FS took 4.7 % and 8.0 % more CPU time a cycle with
the filter than without it, over the 3 % allowed. The bench now loads a
Verilator model, which runs in the simulator's thread and is evaluated only
when an input changes. `make build/rtl/jasrez_decimator.so` builds it once a
checkout through ngspice's vlnggen script in 7.9 to 8.6 CPU s, and the deck
fails when the library is missing or older than an RTL file.

Four pairs of the same runs (merged extracted INT1, outside CI), each pair
started together on the eight-core EPYC machine beside other work, in CPU s
a cycle (user plus system):

======  ===============  ==================  ==========
Pair    With the filter  Without the filter  Difference
======  ===============  ==================  ==========
1       0.666            0.702               -5.1 %
2       0.745            0.750               -0.7 %
3       0.729            0.696               +4.8 %
4       0.651            0.655               -0.6 %
Mean    0.698            0.701               -0.4 %
======  ===============  ==================  ==========

The spread is the machine's load. The simulator's own counts, the same in
every run, give the filter 1.07 % more Newton iterations (240129 against
237577) and 25 more accepted time points (42611 against 42586), and the
bridges and the model alone, fed a recorded DOUT over 47569 time points,
run in under 0.2 s. The words are those that Icarus gave at tt, and match
the reference at tt and ff, fast, +0.3 FS: 6 words and 0 mismatches each.

12.8 Simulator traps of the co-simulation
-----------------------------------------

Any XSPICE device makes ngspice lower trtol from 7 to 1. The first dc run
with the filter took 2.5 times the time points and 2.07 times the CPU time;
the deck sets xtrtol to 7, which is safe because the bridges only read
nodes. eprvcd wrote a VCD that lacked most changes of the 17 output nodes
and put some on the wrong identifier, so the words are written by eprint.
vlnggen exits 0 when Verilator or the compiler fails and names the library
of .sv sources ".so", so make checks the build log and the port order and
renames the library. Released after the 32-cycle lead-in, as first planned,
rst_n leaves room for only 4 words in 288 cycles; the bench releases it in
cycle 2, which gives 6 words (cycles 198 to 278).

12.9 A release edge that moved the loop
---------------------------------------

The first CI run with the co-simulation (revision 7f0b08c, merged extracted
INT1) missed dc_typical: tt, fast, -0.3 FS, mismatch sample 3 read
-0.3203 FS (error 0.0203 FS, limit 0.02), where the deck without the
filter reads -0.3125 FS. rst_n then rose a
quarter period into cycle 2, and its two new breakpoints changed the time
steps, so the chaotic loop took another path from cycle 15 on, and its
256-cycle average came out one step of 1/128 FS further off. The edge now
lies exactly on the fall of CLK in cycle 2, on breakpoints that the clock
source already has. Rerun together with empty HOME (the sign-off's
compatibility mode), the six -0.3 FS runs at tt, fast then read as the deck
without the filter does (-0.3125 FS, and -0.3047 FS for sample 5), and
sample 3's bits are identical over all 288 cycles, with y1 within 0.2 mV
rms. The readings move in steps of 1/128 FS with the draw, and the typical
ones sit one step inside the 0.02 FS limit, so dc_typical has no room for
a second step; the DC gain of 1.013 from the extracted wiring (9.4) takes
half of one.

12.10 Synthesis of a negated cast
--------------------------------

The first routed filter ignored its input: Yosys's own SystemVerilog reader
compiled -W'(1) as +1, so the CIC's input was constant, bit_in and its
flip-flop were optimised away, and every later step, timing included, was
clean. Icarus reads the line correctly. The RTL now writes W'(-1), the flow
reads it with the slang front end, and the flow script simulates the routed
netlist against the RTL in Icarus on full scale of both signs and a sine,
and fails on any difference (2388 of 3003 lines differed on the bad
netlist, none on the present one).

12.11 Routing reports
---------------------

The router's DRC report is empty when routing is clean, so the flow script
takes the count from the router log's last violation count as well and
fails if neither can be read. OpenSTA's max_fanout_violation_count crashes
unless report_check_types has run first. The fast-library hold slack
(0.10 ns) sits at the flow's HOLD_SLACK_MARGIN, the worst hold path being the
removal check from the reset synchroniser to the integrators.

13. Drawn INT2 and comparator, INT1 array rewired
=================================================

13.1 Plate wiring of the first INT1 array
-----------------------------------------

In the first INT1 array the top-plate track nearest each row edge ran about
1.2 um of met3 from the bottom plates of the whole row, so each capacitor
took wiring from whichever units lined that track (9.4), and where the
track was a summing node, the DAC plates under it gave the crossed coupling
of 9.5. In the switch rows the topp trunk also ran beside the bsp trunk.
The array is now wired in two kinds of channel. Each pair of rows shares a
top channel, where met4 stubs reach the met3 top-plate tracks between two
vss shields along the row edges, and neighbouring pairs share a bottom
channel of 5.5 um, where met2 stubs reach the met1 bottom-plate tracks.
Every stub crosses every track of its channel whatever its net, so every
unit carries the same wiring. The top-plate spines sit on both sides of the
gap between the halves, joined by bars over a vss plate, and the met2
bottom-plate spines between two vss lines in the middle. The block grew
from 281.5 to 332.5 um in height (69,300 to 81,865 um2).

The attempts, each read with the model's netlist reader on the merged
extraction (``python3 model/netlist.py build/layout/int1_merged.spice``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Cs1/(Cd1 + Cg)
     - Cf1
     - Plate wiring p/n (fF)
     - settle_ns, ss, fast, 85 C
   * - 0
     - first drawing
     - 1.013
     - 8.15 fF
     - Ci1 124.2/125.9, Cs1 21.8/21.7, Cd1 12.4/12.7, Cg 1.16/1.12
     - 31.1 ns
   * - 1
     - channels, identical stubs, shields, split top-plate spines
     - 0.99897 and 0.99953 by side
     - 0.090 fF
     - Ci1 65.7/66.9, Cs1 7.94/7.60, Cd1 7.69/7.41, Cg 0.89/0.49
     - not run
   * - 2
     - topp and topn trunks over their own switches, summing-node spines
       innermost
     - 0.99988
     - 0.069 fF
     - Ci1 66.0/66.7, Cs1 7.50/7.36, Cd1 7.37/7.23, Cg 0.21/0.19
     - 32.2 ns

Attempt 1 failed the reader's 1 % match between the sides of Cg: in both
switch rows the bsp, bdp and bgp tracks crossed under the topp trunk, which
adds the same 0.35 fF to Cs1, Cd1 and Cg and so a gain error, and the
innermost top-plate spine sat beside the bgp spine. In attempt 2 the
wiring per unit is 0.212 fF on Ci1, 0.203 fF on Cs1, 0.205 fF on Cd1 and
0.2 fF on Cg, and a and b are within 0.09 % of 36/311 and 37/311. The int1
configuration passes with settle_fast 33.2 ns (ss, -40 C) and settle_slow
101.3 ns (ss, 85 C), 0.8 ns slower at fast speed than before, from the
shields on the summing-node tracks; the merged netlist has the same 102
MOSFET and 15 MIM lines and costs the same 19.1 CPU s an int1 run.

13.2 INT2 array and wiring
--------------------------

INT2's capacitors are 18 units of 7.76 um (125 fF) in a table of four rows
(layout/int2_array.txt): Ci2 and Cs2 in cross-coupled quads about the
centre column, like units in pairs, and the two Cd2 units in the centre
column, half a row pitch off the centre. The top-plate stubs of each active
row reach their own channel and the bottom-plate tabs one shared middle
channel, so summing-node and bottom-plate tracks never share a channel. In
the first cut the stubs of both rows met in the middle channel at column 8
and shorted outp to outn, which LVS caught; row A's tabs now sit 1 um left
of their unit's centre and row B's 1 um right. Grounded met3 strips that
touched the dummy plates counted as bottom-plate met3, which needs 1.2 um to
every other met3 (capm.2b, capm.11); they stand 1.22 um clear and join the
dummies by met4 bridges.

The first cut read 157 fF on sumn, 140 fF on sump and 139 to 144 fF on the
outputs, in total to all other nets, and its fast step did not settle
within phi2 at ss, 85 C. Most of the summing-node load was the two halves
coupling to each other (sump to sumn 51 fF, topp to topn 45 fF), which a
differential step sees twice, not the shields. With the p and n halves kept
apart in the spines and channels, a vss shield only in a channel that also
carries a bottom-plate net, and the top-plate and reset switches at the
array end of their rows, sumn read 114 fF and sump to sumn 3.8 fF. The
extraction then left two groups of dummies and the middle channel's
shields floating, which the sign-off noted as an operating point found only
by the transient fallback, and which stopped the whole modulator's
operating point (singular matrix on the floating net); both end columns of
dummies now join in met3 across the middle channel and the shields bridge
to both.

The reader gives Ci2 504.4 fF, Cs2 501.5 fF and Cd2 125.4 fF with their
wiring (4.4, 1.5 and 0.4 fF), so c = 0.9941 and d = 0.2485 against 1 and
0.25. Ci2 carries more wiring than Cs2 because its plates meet the reset
switches across it; the model reads the values as they are.

13.3 INT2 settling
------------------

The int2 bench holds the drawn INT2 alone with the int1 bench's sources,
y1 from a source behind 500 ohm for OTA1's closed-loop output, and y2
loaded by the comparator's input pair and the detector's sampling branch
drawn as kit devices. Rail references, which make INT1's step, would move
Cd2 by 2 d vdd (0.81 to 0.99 V), more than the whole step, so the
references keep their levels, the bit adds d x 1 V and y1 steps by the
rest. The schematic as first sized missed 40 ns at ss, fast: the 4 um
bottom-plate switch to vcm (5.4 kohm with Cs2), the 8 um top-plate switch
and OTA2's gm set a tail near 7.8 ns, and doubling OTA2's current or
widening one switch alone left it at 6.6 ns. The top-plate switches are now
24 um a half, the bottom-plate switches to vcm 16 um, the DAC switches
4 um and 8 um, and OTA2's diode 24 um in place of 32 um, which raises every
OTA2 current by a third (about 187 uA in all, over the 150 uA that the
architecture budgets; power_fast stays inside its limit). The output
compensation capacitors went from 50 fF to 20 fF a side, because 25 fF read
40.1 ns on the extraction. Note 2.6 gives OTA2's phase margin with them.

The attempts at ss, fast, 85 C:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - sumn, outp (fF)
     - Extracted
     - Schematic
   * - 0
     - first cut, wider switches, OTA2 a third more current
     - 157, 139
     - not settled in phi2
     - 35.3 ns
   * - 1
     - halves apart, shields only beside bottom-plate nets
     - 114.5, 124
     - 45.5 ns
     - 35.3 ns
   * - 2
     - compensation 50 to 25 fF a side
     - 113.6, 124
     - 40.1 ns
     - 31.0 ns
   * - 3
     - compensation 20 fF, outputs moved in their channels
     - 113.6, 127.6
     - 39.3 ns
     - not run

With the original OTA2 current the schematic alone read 42.3 ns, so the
current stays. The int2 configuration passes at 39.3 ns (ss, fast, 85 C)
and 110.5 ns (ss, slow, 85 C), without the tenth of margin that INT1's own
rows keep; the outp and outn trunks still cross all four device rows, and
shorter output and summing-node routes are what would buy it back.

The bench's step was read short at ff, 85 C (0.488 V against its 10 mV
check): the output starts to move once the top-plate switches pass their
threshold, before phi2e reaches half supply, so the step is now taken
from the value held a quarter period earlier, in phi1. Over the whole cycle
the step reads 0.496 V there. On the CI waves of the int1 bench the same
change moves INT1's readings from 0.5011 to 0.5021 V to 0.5018 to 0.5020 V.

13.4 Comparator layout
----------------------

The comparator's right half is its left half mirrored with each pair's nets
swapped. Each matched pair (input, NMOS and PMOS cross-coupled) is split
over two crossed rows with dummies on every row, whose terminals are all on
a rail so that LVS drops them; the tail is split over both input rows
(nf = 4) and the first inverters' NMOS over two rows (nf = 2). Every net of
a pair has a trunk on each side, at the mirror place of its partner's, and
partners never run side by side. The SR latch, clock inverter and buffers
sit in two rows above, mirrored about the clock inverter. The extraction
reads outa and outb 27.2 and 26.9 fF, dp and dn 23.8 and 23.9 fF, inp and
inn 13.5 fF each.

The first drawing coupled clk into outa by 1.37 fF and into outb by
0.87 fF, because the track order ignored the symmetry, and its crossed
rows held different devices (2 to 8 % pair mismatch); partners' trunks
side by side coupled outa to outb and dp to dn by about 7 fF. On the
extraction the offset reads |mean| + 3 sigma of 15.5 mV worst (ss) over
12 samples, against 8.9 mV on the schematic, and the decision delay at
1 mV input 2.79 ns at tt and 4.77 ns at ss against 0.84 and 1.36 ns: the
regenerating nodes carry about three times their devices' own capacitance
in wiring. The bit still reaches the DAC gates 44.5 ns before phi1e falls
at ss, fast (bit_margin, 10 ns). Shorter trunks would buy the delay back.
The comparator_offset bench ramps the input by 2 mV a cycle over +-40 mV,
then by 0.2 mV a cycle up and down over +-2 mV about the first crossing,
and reads the offset as the midpoint of the two thresholds, within about
0.1 mV.

The detector's two level comparators are instances of the same cell. The
run's cell file then holds the extracted comparator, written first, and
the detector's schematic copy; ngspice keeps the first definition of a
subcircuit and ignores the later one with a warning, so the detector's
comparators run as the extraction as well. The netlist reader follows the
same rule, and fails only where a later definition would change a plate
that it reads.

13.5 The whole modulator with three drawn leaves
------------------------------------------------

With INT1, INT2 and the comparator extracted and merged in every
whole-modulator bench, the CI run of revision 18f7c44 ended SIGNOFF PASS
for all four configurations. Against the CI run of 73310fd (first INT1
drawing, INT2 and comparator schematic) the dc readings improved from
0.0125 to 0.0047 FS at every corner and speed, with two dc_typical
mismatch samples still one 1/128 FS step further out (0.0125 FS at
-0.3 FS, samples 3 and 4); the worst model SNDR went from 58.21 dB (ff,
slow) to 58.18 dB (ff, fast); the agreement bench's residual from 0.216
to 0.149 mV and its error from 1.42 to 3.22 % (ff, slow); and
int1_inband_error from 73.4 to 71.7 dB at ss, fast. The model's
comparator offset, |mean| + 3 sigma of twelve samples of the extracted
comparator, is 15.0 to 15.5 mV against 8.5 to 8.8 mV on the schematic,
which the loop gain makes negligible. power_fast went from 1.39 to
1.51 mW with OTA2's larger current (13.3). The model bench's block decks
load OTA1 with INT2's network and simulate OTA2 alone, so its cell list
names ota2, int2_network and int2_array beside the drawn int2.

Before the shields of INT2's middle channel reached vss (13.2), every
whole-modulator operating point failed on a singular matrix at the
floating net, and the model bench failed on the comparator defined twice;
both were found in single runs before CI. The first CI run of the change
(revision 0732f59) stopped after 0.3 minutes with no drawn block built:
make expands a rule's prerequisites when it reads the rule, and the list
of drawn blocks was defined below the test rule, so the rule named none.
The list now stands at the top of the Makefile.

The CPU seconds of a whole-modulator cycle were measured on paired
288-cycle dc runs at tt, fast, +0.3 FS (README, Section 5): INT2 alone
adds 4.4 % and the comparator alone 6.4 % to the same modulator with
their schematics, and both together 14.9 %, within the 10 % a leaf that
the architecture allows for each but not for the pair, because the
extracted comparator stands for the detector's two level comparators as
well. Against the first INT1 drawing with both schematics, the revision
costs 9.5 % more with two runs at a time and 16.7 % more with eight. The
CI run took 54.1 minutes and 337.8 CPU minutes on the machine that had
run revision 73310fd in 32.9 minutes and 232.3 CPU minutes that morning;
the old revision's dc runs themselves took about 38 % longer in the
afternoon, so most of the difference is the machine's. Shorter trunks in
the comparator and shorter summing-node and output routes in INT2 are the
next things that would cut both the delay and the cost.
