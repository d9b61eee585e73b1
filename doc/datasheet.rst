================
Jasrez datasheet
================

doc/datasheet.py generated this datasheet from the sign-off run in
build/signoff, configurations jasrez and int1.

1. Description
==============

Jasrez is a fully differential, second-order, one-bit switched-capacitor
delta-sigma modulator for SKY130 at 1.8 V, the baseband ADC of a narrowband
low-IF receiver. It is specified for 58 dB SNDR at -6 dBFS at an oversampling
ratio of 32, from one macro.

The loop is a cascade of resonators with distributed feedback. Two delaying
integrators sample on phi1 and integrate on phi2. The one-bit DAC feeds both
integrators, and a 17 fF capacitor (Cg) from the second integrator back into
the first places the NTF zero pair at 0.58 of the band edge, so the loop needs
no active summer. A StrongARM comparator with an SR latch makes the bit, a
clock generator makes the non-overlapping phases, and a cascoded mirror bank
biases both folded-cascode OTAs from IBIAS. An overload detector resets both
integrators for one cycle when the second integrator's output passes about 1.1
V.

The capacitors below set the loop coefficients. They are read from the netlist
of the typical model run.

+------------+-----------+---------+------------------------+-----------+
| Integrator | Capacitor | fF      | Coefficient            | Value     |
+============+===========+=========+========================+===========+
| INT1       | Ci1       | 5297    | a = Cd1/Ci1            | 0.1157    |
+------------+-----------+---------+------------------------+-----------+
|            | Cs1       | 629.8   | b = Cs1/Ci1            | 0.1189    |
+------------+-----------+---------+------------------------+-----------+
|            | Cd1       | 612.9   | g = Cg/Ci1             | 0.003215  |
+------------+-----------+---------+------------------------+-----------+
|            | Cg        | 17.03   | f (DAC feedthrough, V) | 3.276e-06 |
+------------+-----------+---------+------------------------+-----------+
|            | Cf1       | 0.06941 |                        |           |
+------------+-----------+---------+------------------------+-----------+
| INT2       | Ci2       | 504.4   | c = Cs2/Ci2            | 0.9941    |
+------------+-----------+---------+------------------------+-----------+
|            | Cs2       | 501.5   | d = Cd2/Ci2            | 0.2485    |
+------------+-----------+---------+------------------------+-----------+
|            | Cd2       | 125.4   |                        |           |
+------------+-----------+---------+------------------------+-----------+

Cf1 is the wiring capacitance from the DAC bottom plates to INT1's summing
nodes, crossed pairs less direct pairs, in the extracted INT1 (none in the
schematic). At the end of phi1, where INT2 samples it, y1 carries f v of the
bit that the DAC holds, f = 0.25 V x Cf1/Ci1; the charge returns in phi2, and
the model carries the term.

The SPEED pin selects one of the two modes below. Both run at an oversampling
ratio of 32.

+-------+------+-------------+------------+---------------+
| SPEED | Mode | Sample rate | Band       | Bias currents |
+=======+======+=============+============+===============+
| 1     | fast | 10 MS/s     | 156.25 kHz | full          |
+-------+------+-------------+------------+---------------+
| 0     | slow | 2.5 MS/s    | 39.06 kHz  | a quarter     |
+-------+------+-------------+------------+---------------+

2. Pins
=======

The macro has the pins below.

+--------------+-----------+--------------------------------------------------------------+
| Pin          | Direction | Function                                                     |
+==============+===========+==============================================================+
| VDD, VSS     | supply    | 1.62 to 1.98 V                                               |
+--------------+-----------+--------------------------------------------------------------+
| VINP, VINN   | input     | Differential input, 0.9 V common mode, full scale 1 V        |
|              |           | differential peak                                            |
+--------------+-----------+--------------------------------------------------------------+
| VREFP, VREFN | input     | DAC references, 1.15 V and 0.65 V                            |
+--------------+-----------+--------------------------------------------------------------+
| VCM          | input     | 0.9 V common-mode reference                                  |
+--------------+-----------+--------------------------------------------------------------+
| IBIAS        | input     | 10 uA sunk into the bias bank                                |
+--------------+-----------+--------------------------------------------------------------+
| CLK          | input     | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty, 1.8 V CMOS       |
+--------------+-----------+--------------------------------------------------------------+
| SPEED        | input     | 1 is fast, 0 is slow, static                                 |
+--------------+-----------+--------------------------------------------------------------+
| DOUT         | output    | Bitstream, 1 when the loop feeds back +1 V. It changes after |
|              |           | each strobe and is stable for the rest of the period.        |
+--------------+-----------+--------------------------------------------------------------+

3. Operating conditions
=======================

The modulator is specified over the conditions below. There is no trim, so
offset is reported untrimmed.

+-------------+---------------------------------------+
| Condition   | Value                                 |
+=============+=======================================+
| Supply      | 1.62 to 1.98 V                        |
+-------------+---------------------------------------+
| Temperature | -40 to 85 C                           |
+-------------+---------------------------------------+
| Clock       | 10 MHz fast, 2.5 MHz slow, 50 % duty  |
+-------------+---------------------------------------+
| References  | VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V |
+-------------+---------------------------------------+
| Full scale  | 1 V differential peak                 |
+-------------+---------------------------------------+
| Bias        | 10 uA into IBIAS                      |
+-------------+---------------------------------------+

Every result in this datasheet comes from the corners below. The passives
(resistors and capacitors of the kit) follow the transistors. The short benches
(int1, ota1 and ota2) also run at both ends of temperature at every corner.

+--------+-------------+--------+-------------+----------+
| Corner | Transistors | Supply | Temperature | Passives |
+========+=============+========+=============+==========+
| tt     | tt          | 1.8 V  | 27 C        | typical  |
+--------+-------------+--------+-------------+----------+
| ss     | ss          | 1.62 V | -40 C       | high     |
+--------+-------------+--------+-------------+----------+
| ff     | ff          | 1.98 V | 85 C        | low      |
+--------+-------------+--------+-------------+----------+

Every input is driven in the benches through the source impedance below, with
real edges.

+-------------------+------------------------------+--------------------------------------+
| Pin               | Level                        | Bench source                         |
+===================+==============================+======================================+
| VINP, VINN        | 0.9 V common mode            | 500 ohm                              |
+-------------------+------------------------------+--------------------------------------+
| VREFP, VREFN, VCM | 1.15, 0.65 and 0.9 V         | 50 ohm in series with 1 nH, 10 pF or |
|                   |                              | more on chip                         |
+-------------------+------------------------------+--------------------------------------+
| IBIAS             | 10 uA                        | 10 Mohm and 1 pF across the source   |
+-------------------+------------------------------+--------------------------------------+
| CLK               | 10 MHz or 2.5 MHz, 50 % duty | 50 ohm, 1 ns edges                   |
+-------------------+------------------------------+--------------------------------------+
| SPEED             | 0 or 1.8 V                   | 500 ohm                              |
+-------------------+------------------------------+--------------------------------------+
| DOUT              |                              | 20 fF load                           |
+-------------------+------------------------------+--------------------------------------+

4. Performance
==============

Min and max are taken over every run of a row in the sign-off run (corners,
speeds, inputs, temperatures and mismatch samples). Typ is the figure at tt,
the worse one where a row has several runs there, and is blank where the row
has no run at tt. The Netlist column says what was simulated. A pending row
stands in the project's pending list with the reason given, and a stretch row
gates nothing.

4.1 Rows of the specification
-----------------------------

The table below gives every row of the specification. The extracted settling
rows come from the int1 configuration's run, every other row from the jasrez
configuration's run (build/signoff). The startup row counts cycles after the
start-up bench's supply ramp of 5 us, in which the references, VCM, inputs,
clock and bias rise with the supply; its figures are for that ramp, and no
other ramp is judged.

+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| Row               | Description                    | Limit       | Min      | Typ    | Max    | Unit       | Netlist         | Status                        |
+===================+================================+=============+==========+========+========+============+=================+===============================+
| dc_typical        | DC reading error at +-0.3 FS,  | at most     | 0.003125 | 0.0125 | 0.0125 | FS         | extracted       | met, worst at tt speed=1      |
|                   | 256-cycle average, typical,    | 0.02        |          |        |        |            | COMPARATOR,     | vin=-0.3 sample 3             |
|                   | fast, over mismatch            |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| dc_corners        | DC reading error at +-0.3 FS,  | at most     | 0.004687 | 0.0125 | 0.0125 | FS         | extracted       | met, worst at tt speed=0      |
|                   | 256-cycle average, both speeds | 0.02        |          |        |        |            | COMPARATOR,     | vin=-0.3                      |
|                   |                                |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| int1_swing        | First integrator peak          | at most 0.6 | 0.2495   | 0.3193 | 0.3193 | V          | extracted       | met, worst at tt speed=0      |
|                   | differential output during the |             |          |        |        |            | COMPARATOR,     | vin=-0.3                      |
|                   | DC test                        |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| int2_swing        | Second integrator peak         | at most 0.6 | 0.3267   | 0.3788 | 0.3924 | V          | extracted       | met, worst at ss speed=1      |
|                   | differential output during the |             |          |        |        |            | COMPARATOR,     | vin=0.3                       |
|                   | DC test                        |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| overload_recovery | Cycles for both integrators to | at most 20  | 0        | 13     | 13     | cycles     | extracted       | met, worst at tt speed=1      |
|                   | return within +-0.6 V after 50 |             |          |        |        |            | COMPARATOR,     | vin=-1.2                      |
|                   | cycles at 1.2 FS, fast         |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| startup           | Cycles after the supply ramp   | at most 50  | 0        | 0      | 3      | cycles     | extracted       | met, worst at ss speed=0      |
|                   | until the output common modes  |             |          |        |        |            | COMPARATOR,     |                               |
|                   | and both integrators settle    |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| settle_fast       | First integrator, 0.5 V        | at most 40  | 19.32    | 25.93  | 33.3   | ns         | extracted INT1, | met, worst at ss speed=1      |
|                   | differential step to 0.1 %,    |             |          |        |        |            | other blocks    | temp=-40                      |
|                   | fast, both ends of temperature |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| settle_fast       | Extracted first integrator,    | at most 40  | 19.32    | 25.93  | 33.3   | ns         | extracted INT1, | met, worst at ss speed=1      |
|                   | 0.5 V differential step to 0.1 |             |          |        |        |            | other blocks    | temp=-40                      |
|                   | %, fast, both ends of          |             |          |        |        |            | schematic       |                               |
|                   | temperature                    |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| settle_slow       | First integrator, 0.5 V        | at most 160 | 64.22    | 86.08  | 101.3  | ns         | extracted INT1, | met, worst at ss speed=0      |
|                   | differential step to 0.1 %,    |             |          |        |        |            | other blocks    | temp=85                       |
|                   | slow, both ends of temperature |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| settle_slow       | Extracted first integrator,    | at most 160 | 64.22    | 86.08  | 101.3  | ns         | extracted INT1, | met, worst at ss speed=0      |
|                   | 0.5 V differential step to 0.1 |             |          |        |        |            | other blocks    | temp=85                       |
|                   | %, slow, both ends of          |             |          |        |        |            | schematic       |                               |
|                   | temperature                    |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| ota1_pm_dm        | OTA1 differential loop phase   | at least 60 | 65.15    | 69.13  | 75.54  | deg        | schematic       | met, worst at ss speed=1      |
|                   | margin (return ratio), worst   |             |          |        |        |            |                 | temp=-40                      |
|                   | of the integrating (phi2),     |             |          |        |        |            |                 |                               |
|                   | holding (phi1) and reset       |             |          |        |        |            |                 |                               |
|                   | configurations                 |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| ota1_pm_cm        | OTA1 common-mode loop phase    | at least 50 | 94.19    | 94.25  | 104.2  | deg        | schematic       | met, worst at ss speed=0      |
|                   | margin, CMFB in hold           |             |          |        |        |            |                 | temp=85                       |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| ota2_pm_dm        | OTA2 differential loop phase   | at least 60 | 63.29    | 65.05  | 75.24  | deg        | extracted       | met, worst at ff speed=0      |
|                   | margin (return ratio), worst   |             |          |        |        |            | COMPARATOR,     | temp=-40                      |
|                   | of the integrating (phi2),     |             |          |        |        |            | other blocks    |                               |
|                   | holding (phi1) and reset       |             |          |        |        |            | schematic       |                               |
|                   | configurations                 |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| ota2_pm_cm        | OTA2 common-mode loop phase    | at least 50 | 86.97    | 86.98  | 90.36  | deg        | extracted       | met, worst at ss speed=0      |
|                   | margin, CMFB in hold           |             |          |        |        |            | COMPARATOR,     | temp=85                       |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| power_fast        | Power from the supply,         | at most 1.8 | 1.518    | 1.518  | 1.518  | mW         | extracted       | met, worst at tt speed=1      |
|                   | references and bias input,     |             |          |        |        |            | COMPARATOR,     | vin=-0.3                      |
|                   | fast                           |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| power_slow        | Power from the supply,         | at most     | 0.3878   | 0.3879 | 0.3879 | mW         | extracted       | met, worst at tt speed=0      |
|                   | references and bias input,     | 0.55        |          |        |        |            | COMPARATOR,     | vin=-0.3                      |
|                   | slow                           |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| sndr              | Model SNDR, -6 dBFS tone near  | at least 58 | 58.24    | 58.38  | 58.43  | dB         | model (block    | met, worst at ff speed=1      |
|                   | a third of the band, 65536     |             |          |        |        |            | figures:        |                               |
|                   | samples                        |             |          |        |        |            | extracted       |                               |
|                   |                                |             |          |        |        |            | COMPARATOR,     |                               |
|                   |                                |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic)      |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| sndr_stretch      | Model SNDR at typical, stretch | at least 64 | 58.38    | 58.38  | 58.38  | dB         | model (block    | stretch row, missed, worst at |
|                   |                                |             |          |        |        |            | figures:        | tt speed=1; gates nothing     |
|                   |                                |             |          |        |        |            | extracted       |                               |
|                   |                                |             |          |        |        |            | COMPARATOR,     |                               |
|                   |                                |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic)      |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| agreement         | Model against transistors on   | at most 10  | 0.4249   | 2.211  | 2.211  | %          | model against   | met, worst at tt speed=1      |
|                   | the first integrator's RMS     |             |          |        |        |            | extracted       |                               |
|                   | swing                          |             |          |        |        |            | COMPARATOR,     |                               |
|                   |                                |             |          |        |        |            | INT1, INT2,     |                               |
|                   |                                |             |          |        |        |            | other blocks    |                               |
|                   |                                |             |          |        |        |            | schematic       |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| decimator_words   | RTL words that differ from the | at most 0   | 0        | 0      | 0      | words      | configured      | met, worst at tt              |
|                   | bit-true reference,            |             |          |        |        |            |                 |                               |
|                   | self-checking bench around the |             |          |        |        |            |                 |                               |
|                   | model                          |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| decimator_reset   | Clock edges with an unknown or | at most 0   | 0        | 0      | 0      | edges      | configured      | met, worst at tt              |
|                   | floating data or valid bit     |             |          |        |        |            |                 |                               |
|                   | after a reset, Icarus          |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| flow_violations   | Routing DRC and antenna        | at most 0   | 0        | 0      | 0      | violations | configured      | met, worst at tt              |
|                   | violations of the decimator    |             |          |        |        |            |                 |                               |
|                   | after the stock OpenROAD flow  |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| flow_slack_slow   | Worst setup or hold slack of   | at least 0  | 0.123    | 0.123  | 0.123  | ns         | configured      | met, worst at tt              |
|                   | the routed decimator at the    |             |          |        |        |            |                 |                               |
|                   | slow library with a 5 % derate |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+
| flow_slack_fast   | Worst setup or hold slack of   | at least 0  | 0.1      | 0.1    | 0.1    | ns         | configured      | met, worst at tt              |
|                   | the routed decimator at the    |             |          |        |        |            |                 |                               |
|                   | fast library with a 5 % derate |             |          |        |        |            |                 |                               |
+-------------------+--------------------------------+-------------+----------+--------+--------+------------+-----------------+-------------------------------+

4.2 Rows of the project
-----------------------

The project adds the rows below for the overload detector, the bit timing, the
model's residual against the transistors and INT1's extracted coefficients,
from the jasrez configuration's run, and each drawn block's own rows from its
configuration's run.

+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| Row                         | Description                    | Limit       | Min    | Typ    | Max    | Unit     | Netlist         | Status                    |
+=============================+================================+=============+========+========+========+==========+=================+===========================+
| detector_quiet              | Overload detector resets over  | at most 0   | 0      | 0      | 0      | resets   | extracted       | met, worst at tt speed=1  |
|                             | cycles 64 to 320 of the DC     |             |        |        |        |          | COMPARATOR,     | vin=-0.8                  |
|                             | test at +-0.8 FS, fast         |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| dc_resets                   | Overload detector resets over  | at most 0   | 0      | 0      | 0      | resets   | extracted       | met, worst at tt speed=0  |
|                             | cycles 64 to 320 of the DC     |             |        |        |        |          | COMPARATOR,     | vin=-0.3                  |
|                             | test at +-0.3 FS, every corner |             |        |        |        |          | INT1, INT2,     |                           |
|                             | and speed                      |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_mismatches            | Decimator RTL words on the     | at most 0   | 0      | 0      | 0      | words    | extracted       | met, worst at tt speed=0  |
|                             | transistors' DOUT that differ  |             |        |        |        |          | COMPARATOR,     | vin=-0.3                  |
|                             | from the bit-true reference,   |             |        |        |        |          | INT1, INT2,     |                           |
|                             | or are missing or extra, DC    |             |        |        |        |          | other blocks    |                           |
|                             | test at +-0.3 FS, every corner |             |        |        |        |          | schematic       |                           |
|                             | and speed                      |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_mismatches_high_input | As cosim_mismatches, DC test   | at most 0   | 0      | 0      | 0      | words    | extracted       | met, worst at tt speed=1  |
|                             | at +-0.8 FS, fast              |             |        |        |        |          | COMPARATOR,     | vin=-0.8                  |
|                             |                                |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_mismatches_samples    | As cosim_mismatches, DC test   | at most 0   | 0      | 0      | 0      | words    | extracted       | met, worst at tt speed=1  |
|                             | at +-0.3 FS, fast, over the    |             |        |        |        |          | COMPARATOR,     | vin=-0.3 sample 1         |
|                             | dc_typical mismatch samples    |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_words                 | Decimator words compared in    | at least 5  | 6      | 6      | 6      | words    | extracted       | met, worst at tt speed=0  |
|                             | one run of the DC test at      |             |        |        |        |          | COMPARATOR,     | vin=-0.3                  |
|                             | +-0.3 FS, every corner and     |             |        |        |        |          | INT1, INT2,     |                           |
|                             | speed                          |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_words_high_input      | As cosim_words, DC test at     | at least 5  | 6      | 6      | 6      | words    | extracted       | met, worst at tt speed=1  |
|                             | +-0.8 FS, fast                 |             |        |        |        |          | COMPARATOR,     | vin=-0.8                  |
|                             |                                |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| cosim_words_samples         | As cosim_words, DC test at     | at least 5  | 6      | 6      | 6      | words    | extracted       | met, worst at tt speed=1  |
|                             | +-0.3 FS, fast, over the       |             |        |        |        |          | COMPARATOR,     | vin=-0.3 sample 1         |
|                             | dc_typical mismatch samples    |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| bit_margin                  | Bit at the DAC switch gates    | at least 10 | 44.41  | 46.6   | 197.4  | ns       | extracted       | met, worst at ss speed=1  |
|                             | before phi1e falls, 1 mV       |             |        |        |        |          | COMPARATOR,     |                           |
|                             | comparator input               |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| agreement_residual          | RMS of the per-cycle change of | at most     | 0.1077 | 0.1174 | 0.1353 | mV       | model against   | met, worst at ss speed=1  |
|                             | y1 against b x - a v - g y2 +  | 0.25        |        |        |        |          | extracted       |                           |
|                             | f (v[n+1] - v[n]) on           |             |        |        |        |          | COMPARATOR,     |                           |
|                             | transistors, half of the 0.51  |             |        |        |        |          | INT1, INT2,     |                           |
|                             | mV that a second Cg unit adds  |             |        |        |        |          | other blocks    |                           |
|                             | (tt, fast)                     |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| sndr_in_loop                | Model SNDR as the sndr row     | at least 58 | 58.19  | 58.19  | 58.43  | dB       | model against   | met, worst at tt speed=1  |
|                             | reads it, with the             |             |        |        |        |          | extracted       |                           |
|                             | comparator's hysteresis raised |             |        |        |        |          | COMPARATOR,     |                           |
|                             | to what its decisions in the   |             |        |        |        |          | INT1, INT2,     |                           |
|                             | whole-modulator sine show      |             |        |        |        |          | other blocks    |                           |
|                             | (bits against y2, toward the   |             |        |        |        |          | schematic       |                           |
|                             | previous bit)                  |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| ota1_pm_dm_holding          | OTA1 differential return ratio | at least 60 | 65.15  | 69.13  | 75.54  | deg      | schematic       | met, worst at ss speed=1  |
|                             | with Ci1 alone in feedback and |             |        |        |        |          |                 | temp=-40                  |
|                             | INT2 sampling y1 (phi1), the   |             |        |        |        |          |                 |                           |
|                             | highest feedback factor        |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| ota2_pm_dm_holding          | OTA2 differential return ratio | at least 60 | 63.29  | 65.05  | 75.24  | deg      | extracted       | met, worst at ff speed=0  |
|                             | with Ci2 alone in feedback and |             |        |        |        |          | COMPARATOR,     | temp=-40                  |
|                             | INT1's Cg sampling y2 (phi1),  |             |        |        |        |          | other blocks    |                           |
|                             | the highest feedback factor    |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| int1_dc_gain                | Cs1/(Cd1 + Cg) of the          | at least    | 0.9999 | 0.9999 | 0.9999 |          | model (block    | met, worst at tt speed=0  |
|                             | extracted INT1 with its plate  | 0.998, at   |        |        |        |          | figures:        |                           |
|                             | wiring, as the model reads it, | most 1.002  |        |        |        |          | extracted       |                           |
|                             | within 0.2 % of one            |             |        |        |        |          | COMPARATOR,     |                           |
|                             |                                |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic)      |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| int1_dac_coupling           | Extracted wiring from INT1's   | at least    | 0.0694 | 0.0694 | 0.0694 | fF       | model (block    | met, worst at tt speed=0  |
|                             | DAC bottom plates into the     | -1, at most |        |        |        |          | figures:        |                           |
|                             | crossed summing nodes less the | 1           |        |        |        |          | extracted       |                           |
|                             | direct ones                    |             |        |        |        |          | COMPARATOR,     |                           |
|                             |                                |             |        |        |        |          | INT1, INT2,     |                           |
|                             |                                |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic)      |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| int1_inband_error           | First integrator's per-cycle   | at least 70 | 73.12  | 85.28  | 101.6  | dB       | model against   | met, worst at ss speed=1  |
|                             | error on transistors, linear   |             |        |        |        |          | extracted       |                           |
|                             | terms fitted out, referred to  |             |        |        |        |          | COMPARATOR,     |                           |
|                             | the input, in band, below the  |             |        |        |        |          | INT1, INT2,     |                           |
|                             | -6 dBFS tone                   |             |        |        |        |          | other blocks    |                           |
|                             |                                |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| decimator_sndr_loss         | Words' SNDR below the          | at most 0.5 | 0.0049 | 0.0049 | 0.0049 | dB       | configured      | met, worst at tt          |
|                             | bitstream's, each bin divided  |             |        |        |        |          |                 |                           |
|                             | by the chain's designed        |             |        |        |        |          |                 |                           |
|                             | \|H\|^2, 16 model records at   |             |        |        |        |          |                 |                           |
|                             | -6 dBFS                        |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| decimator_fill              | Releases of rst_n after which  | at most 0   | 0      | 0      | 0      | releases | configured      | met, worst at tt          |
|                             | valid does not rise within 256 |             |        |        |        |          |                 |                           |
|                             | periods, Icarus                |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| decimator_full_scale        | Settled words of all ones, all | at most 4   | 0      | 0      | 0      | LSB      | configured      | met, worst at tt          |
|                             | zeros and 64-word steps        |             |        |        |        |          |                 |                           |
|                             | against +-24576                |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| detector_threshold_low      | Detector firing level on       | at least    | 1.06   | 1.06   | 1.131  | V        | schematic       | met, worst at tt speed=1  |
|                             | \|y2\|, above the 0.998 V peak | 1.02        |        |        |        |          |                 |                           |
|                             | of a 0.8 FS sine               |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| detector_threshold_high     | Detector firing level on       | at most     | 1.06   | 1.061  | 1.131  | V        | schematic       | met, worst at ff speed=0  |
|                             | \|y2\|, below the OTA2 output  | 1.15        |        |        |        |          |                 |                           |
|                             | limit near 1.2 V               |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| settle_fast_margin          | Extracted first integrator,    | at most 36  | 19.32  | 25.93  | 33.3   | ns       | extracted INT1, | met, worst at ss speed=1  |
|                             | 0.5 V step to 0.1 %, fast,     |             |        |        |        |          | other blocks    | temp=-40                  |
|                             | with 10 % margin on 40 ns      |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| settle_slow_margin          | Extracted first integrator,    | at most 144 | 64.22  | 86.08  | 101.3  | ns       | extracted INT1, | met, worst at ss speed=0  |
|                             | 0.5 V step to 0.1 %, slow,     |             |        |        |        |          | other blocks    | temp=85                   |
|                             | with 10 % margin on 160 ns     |             |        |        |        |          | schematic       |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| int2_settle_fast            | Extracted second integrator,   | at most 40  | 22.78  | 32.98  | 39.54  | ns       | extracted INT2, | met, worst at ss speed=1  |
|                             | 0.5 V differential step to 0.1 |             |        |        |        |          | other blocks    | temp=85                   |
|                             | %, fast, both ends of          |             |        |        |        |          | schematic       |                           |
|                             | temperature                    |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| int2_settle_slow            | Extracted second integrator,   | at most 160 | 66.2   | 96.77  | 110.1  | ns       | extracted INT2, | met, worst at ss speed=0  |
|                             | 0.5 V differential step to 0.1 |             |        |        |        |          | other blocks    | temp=85                   |
|                             | %, slow, both ends of          |             |        |        |        |          | schematic       |                           |
|                             | temperature                    |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+
| comparator_offset           | Extracted comparator alone,    | at least    | -15.45 | 14.52  | 14.71  | mV       | extracted       | met, worst at ss speed=1, |
|                             | input-referred offset,         | -30, at     |        |        |        |          | COMPARATOR,     | 3sigma of 12 samples      |
|                             | \|mean\| + 3 sigma of 12       | most 30     |        |        |        |          | other blocks    |                           |
|                             | fixed-seed mismatch samples,   |             |        |        |        |          | schematic       |                           |
|                             | fast                           |             |        |        |        |          |                 |                           |
+-----------------------------+--------------------------------+-------------+--------+--------+--------+----------+-----------------+---------------------------+

The figure below shows the DC rows. The sign-off values hold each run's reading
error, not the reading itself, so the error is plotted against the input.

.. figure:: plot_dc_error.png
   :align: center

   DC reading error in FS against the DC input, 256-cycle average, from the dc
   bench of the jasrez run (extracted INT1, other blocks schematic): dc_corners
   at every corner and speed (filled fast, open slow, spread sideways to stay
   legible) and dc_typical over five mismatch samples at tt fast. The runs at
   +-0.8 FS (detector_quiet) record overload resets, not an error: 0 at tt
   speed=1 vin=-0.8, 0 at tt speed=1 vin=0.8.

The figure below shows the settling step of INT1 in the int1 configuration at
ss, fast speed and 85 C.

.. figure:: plot_int1_step.png
   :align: center

   INT1 step of 0.5 V differential in the int1 bench, from the int1 run
   spec/int1/ss_speed_1_temp_85 (extracted INT1, alone with bench sources).
   Left, y1 over the step cycle with phi2e; right, the distance from the final
   value during phi2e, settling to 0.1 % in 32.7 ns (limit 40 ns).

4.3 Offset and gain error
-------------------------

The modulator has no trim, so the offset below is untrimmed. It is referred to
the input and taken from the dc_typical runs (tt, fast speed, 256-cycle
average) of each mismatch sample as the mean of the reading errors at +0.3 and
-0.3 FS. The gain error follows from the difference of the two readings. One FS
is 1 V differential, and one step of the 256-cycle reading is 1/128 FS (7.8
mV), which bounds the resolution of both figures. The table below gives each
sample.

+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+
| Sample | Reading at +0.3 FS | Reading at -0.3 FS | Offset (mV) | Gain error (%) | Netlist                                 |
+========+====================+====================+=============+================+=========================================+
| 1      | 0.31250            | -0.30469           | 3.91        | 2.86           | extracted INT1, INT2, COMPARATOR, other |
|        |                    |                    |             |                | blocks schematic                        |
+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+
| 2      | 0.30469            | -0.30469           | 0.00        | 1.56           | extracted INT1, INT2, COMPARATOR, other |
|        |                    |                    |             |                | blocks schematic                        |
+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+
| 3      | 0.29688            | -0.31250           | -7.81       | 1.56           | extracted INT1, INT2, COMPARATOR, other |
|        |                    |                    |             |                | blocks schematic                        |
+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+
| 4      | 0.30469            | -0.30469           | 0.00        | 1.56           | extracted INT1, INT2, COMPARATOR, other |
|        |                    |                    |             |                | blocks schematic                        |
+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+
| 5      | 0.29688            | -0.30469           | -3.91       | 0.26           | extracted INT1, INT2, COMPARATOR, other |
|        |                    |                    |             |                | blocks schematic                        |
+--------+--------------------+--------------------+-------------+----------------+-----------------------------------------+

5. Model
========

The Python model runs the loop equations with finite OTA gain, settling with
slew, output limits, the overload reset, comparator offset and hysteresis, and
noise. Its block figures come from block simulations at the same corner and
speed, made by the model bench of the jasrez sign-off run: settling, slew and
limits of both integrators with the extracted INT1, OTA1's DC gain and .noise
on its schematic (whose devices the merged extraction holds unchanged), and the
comparator offset as |mean| + 3 sigma of twelve seeded mismatch samples, run at
both signs with the worse one judged. Its capacitors come from the same
netlist, the extracted INT1 with the wiring between each capacitor's plates.
SNDR is measured over 65536 samples of a -6 dBFS tone in bin 341 with a Hann
window, and the judged figure averages the noise power of 16 fixed start
states.

ngspice has no periodic noise analysis and its devices are silent in transient.
The noise is therefore an estimate from .noise and the sampling capacitors,
drawn as seeded white noise, and every model run states so in its log.

5.1 Block figures
-----------------

The table below gives the block figures and the model's printed figures of each
model run (spec/model/tt_speed_1, spec/model/tt_speed_0, spec/model/ss_speed_1,
spec/model/ss_speed_0, spec/model/ff_speed_1, spec/model/ff_speed_0). The noise
is per sample over the whole Nyquist band, so 1/32 of its power falls in band.

+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| Figure                   | Unit   | tt fast | tt slow | ss fast | ss slow | ff fast | ff slow |
+==========================+========+=========+=========+=========+=========+=========+=========+
| Clock period             | ns     | 100     | 400     | 100     | 400     | 100     | 400     |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| Time left in phi2 after  | ns     | 45.5    | 194     | 44      | 193     | 46.5    | 195     |
| the kick                 |        |         |         |         |         |         |         |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA1 DC gain             | dB     | 72.89   | 71.9    | 72.08   | 70.69   | 73.26   | 72.17   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA1 time constant       | ns     | 2.007   | 6.148   | 3.169   | 7.102   | 1.943   | 6.129   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA1 slew rate           | V/us   | 78.3    | 22.09   | 70.9    | 19.89   | 83.84   | 23.07   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA1 output limit        | V      | 1.486   | 1.292   | 1.457   | 1.334   | 1.482   | 1.224   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA2 DC gain             | dB     | 68.36   | 66.45   | 68.36   | 65.6    | 68.05   | 66.52   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA2 time constant       | ns     | 2.27    | 4.864   | 2.457   | 4.854   | 2.392   | 5.692   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA2 slew rate           | V/us   | 81.64   | 22.6    | 75.25   | 20.51   | 89.7    | 24.55   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| OTA2 output limit        | V      | 1.504   | 1.241   | 1.458   | 1.286   | 1.469   | 1.161   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| Comparator offset        | mV     | 15.2    | 15.37   | 15.45   | 15.37   | 15.16   | 15.07   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| Comparator hysteresis    | mV     | 0.2225  | 0.2244  | 0.2225  | 0.2244  | 0.2225  | 0.2244  |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| INT1 noise,              | uV rms | 341.6   | 311.7   | 300.7   | 267.3   | 397.2   | 362     |
| input-referred, per      |        |         |         |         |         |         |         |
| sample                   |        |         |         |         |         |         |         |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| INT2 noise,              | uV rms | 303.7   | 267.6   | 249.8   | 222.7   | 353.4   | 310     |
| input-referred, per      |        |         |         |         |         |         |         |
| sample                   |        |         |         |         |         |         |         |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| SNDR, 16 start states    | dB     | 58.38   | 58.38   | 58.43   | 58.37   | 58.24   | 58.3    |
| averaged                 |        |         |         |         |         |         |         |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| SNDR, worst single       | dB     | 57.88   | 57.85   | 57.84   | 57.91   | 57.73   | 57.48   |
| record                   |        |         |         |         |         |         |         |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| SNDR, best single record | dB     | 58.71   | 58.84   | 58.83   | 58.89   | 58.82   | 58.74   |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| INT1 peak                | V      | 0.3214  | 0.3221  | 0.3216  | 0.3219  | 0.3223  | 0.3224  |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| INT2 peak                | V      | 0.4919  | 0.4921  | 0.4918  | 0.4934  | 0.4945  | 0.4949  |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+
| Overload resets          |        | 0       | 0       | 0       | 0       | 0       | 0       |
+--------------------------+--------+---------+---------+---------+---------+---------+---------+

5.2 Start states
----------------

One record is a chaotic draw, so a single record's SNDR moves from one start
state to another. This script ran the model from the block figures of the tt
model runs over start states 0 to 49, one record each, with the same tone,
noise seeds and effects. The table below gives the spread.

+---------+-----------------------+--------+----------+-----------+----------+-------------+
| Corner  | Run                   | States | Min (dB) | Mean (dB) | Max (dB) | Judged (dB) |
+=========+=======================+========+==========+===========+==========+=============+
| tt fast | spec/model/tt_speed_1 | 50     | 57.66    | 58.44     | 59.22    | 58.38       |
+---------+-----------------------+--------+----------+-----------+----------+-------------+
| tt slow | spec/model/tt_speed_0 | 50     | 57.77    | 58.44     | 59.01    | 58.38       |
+---------+-----------------------+--------+----------+-----------+----------+-------------+

5.3 Spectra
-----------

.. figure:: plot_spectrum_fast.png
   :align: center

   Model output spectrum at tt, fast speed, from the block figures and netlist
   of the jasrez run spec/model/tt_speed_1: one record of 65536 samples from
   start state 0 and noise seed 0, Hann window, -6 dBFS tone. The dashed line
   is the band edge at fs/64 (156.25 kHz). This record reads 58.7 dB SNDR
   (model).

.. figure:: plot_spectrum_slow.png
   :align: center

   Model output spectrum at tt, slow speed, from the block figures and netlist
   of the jasrez run spec/model/tt_speed_0: one record of 65536 samples from
   start state 0 and noise seed 0, Hann window, -6 dBFS tone. The dashed line
   is the band edge at fs/64 (39.06 kHz). This record reads 58.8 dB SNDR
   (model).

5.4 Agreement with the transistors
----------------------------------

The agreement bench runs the whole modulator on transistors (the drawn blocks
extracted, the others schematic) and the model on the same -6 dBFS sine, and
compares the RMS swing of the first integrator. It also prints the RMS residual
of each cycle's change of y1 against b x - a v - g y2, and the in-band power of
what is left of that residual once its linear terms are fitted out, referred to
the input, in dB below the signal: the error the transistors add where the loop
does not shape it. Each bit is read against the y2 it was decided on. A bit
that kept the previous one against the sign of y2 sets the comparator's
hysteresis in the loop, the least full width that explains every such bit, and
the model's SNDR is run again with it where it exceeds the comparator's own
(row sndr_in_loop). The table below gives these figures from each run of the
bench.

+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| Run                       | Model y1 | Transistor  | Difference | Residual | INT1       | Bits kept | Hysteresis  | Model SNDR |
|                           | (mV rms) | y1 (mV rms) | (%)        | (mV)     | in-band    | against   | in the loop | with it    |
|                           |          |             |            |          | error (dB) | y2        | (mV)        | (dB)       |
+===========================+==========+=============+============+==========+============+===========+=============+============+
| spec/agreement/ff_speed_0 | 120.1    | 119.6       | 0.46       | 0.127    | 92.2       | 0         | 0.00        | 58.30      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| spec/agreement/ff_speed_1 | 119.0    | 119.5       | 0.42       | 0.121    | 101.6      | 0         | 0.00        | 58.24      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| spec/agreement/ss_speed_0 | 117.6    | 119.8       | 1.83       | 0.108    | 86.2       | 1         | 0.18        | 58.37      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| spec/agreement/ss_speed_1 | 118.3    | 119.3       | 0.90       | 0.135    | 73.1       | 0         | 0.00        | 58.43      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| spec/agreement/tt_speed_0 | 118.8    | 119.6       | 0.73       | 0.117    | 85.3       | 0         | 0.00        | 58.38      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+
| spec/agreement/tt_speed_1 | 116.7    | 119.3       | 2.21       | 0.114    | 99.8       | 1         | 1.22        | 58.19      |
+---------------------------+----------+-------------+------------+----------+------------+-----------+-------------+------------+

6. Layout of the drawn blocks
=============================

Three blocks are drawn, each by a short script of its own. Each block's own
configuration checks it with DRC in KLayout and Magic, LVS and extraction, and
judges its own rows on the extracted block alone, fed by bench sources that
stand for the other blocks. Magic's netlist of each, with parallel fingers and
units merged, is what every whole-modulator bench simulates. The other blocks
are schematics with estimated wire loads. The table below gives each drawn
block's checks.

+------------+------------+----------------------------------------------------+------------------------------------+
| Block      | Check      | Result                                             | Notes                              |
+============+============+====================================================+====================================+
| first      | Area       | 81865 um2, 4357 fF of wiring                       |                                    |
| integrator |            |                                                    |                                    |
| (INT1)     |            |                                                    |                                    |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | DRC        | pass; int1: no violation                           | not laid out, so not checked:      |
|            |            |                                                    | ota1, int1_network, int1_array;    |
|            |            |                                                    | density rules run only on cells    |
|            |            |                                                    | with density = true; antenna rules |
|            |            |                                                    | are not run                        |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | LVS        | pass; int1: 901 devices and 24                     | not laid out, so not checked:      |
|            |            | ports match                                        | ota1, int1_network, int1_array     |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | Extraction | pass; int1: 4357 fF and 0                          | not laid out, so not checked:      |
|            |            | resistors of wiring in                             | ota1, int1_network, int1_array;    |
|            |            | build/signoff/int1/netlists/int1.spice             | wire resistance is extracted only  |
|            |            |                                                    | where parasitics = "rc"            |
+------------+------------+----------------------------------------------------+------------------------------------+
| second     | Area       | 30724 um2, 2100 fF of wiring                       |                                    |
| integrator |            |                                                    |                                    |
| (INT2)     |            |                                                    |                                    |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | DRC        | pass; int2: no violation                           | not laid out, so not checked:      |
|            |            |                                                    | ota2, int2_network, int2_array;    |
|            |            |                                                    | density rules run only on cells    |
|            |            |                                                    | with density = true; antenna rules |
|            |            |                                                    | are not run                        |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | LVS        | pass; int2: 121 devices and 22                     | not laid out, so not checked:      |
|            |            | ports match                                        | ota2, int2_network, int2_array     |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | Extraction | pass; int2: 2100 fF and 0                          | not laid out, so not checked:      |
|            |            | resistors of wiring in                             | ota2, int2_network, int2_array;    |
|            |            | build/signoff/int2/netlists/int2.spice             | wire resistance is extracted only  |
|            |            |                                                    | where parasitics = "rc"            |
+------------+------------+----------------------------------------------------+------------------------------------+
| comparator | Area       | 1440 um2, 229 fF of wiring                         |                                    |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | DRC        | pass; comparator: no violation                     | density rules run only on cells    |
|            |            |                                                    | with density = true; antenna rules |
|            |            |                                                    | are not run                        |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | LVS        | pass; comparator: 35 devices and 8                 |                                    |
|            |            | ports match                                        |                                    |
+------------+------------+----------------------------------------------------+------------------------------------+
|            | Extraction | pass; comparator: 229.1 fF and 0                   | wire resistance is extracted only  |
|            |            | resistors of wiring in                             | where parasitics = "rc"            |
|            |            | build/signoff/comparator/netlists/comparator.spice |                                    |
+------------+------------+----------------------------------------------------+------------------------------------+

The first integrator (INT1) matches OTA1, its transmission gates and a
common-centroid array of 2.75 um MIM units with dummies; every unit's stubs
cross the same tracks, and grounded shields keep the bottom-plate tracks from
the summing nodes.

.. figure:: int1_layout.png
   :align: center

   The drawn first integrator (INT1) (extracted layout), as checked by the int1
   configuration's sign-off run.

The second integrator (INT2) matches OTA2 with its pairs interdigitated, its
switches at the array end of their rows, and Ci2, Cs2 and Cd2 as 4, 4 and 1
units of 7.76 um in common centroid with a ring of dummies on vss.

.. figure:: int2_layout.png
   :align: center

   The drawn second integrator (INT2) (extracted layout), as checked by the
   int2 configuration's sign-off run.

The comparator matches the input pair and both cross-coupled pairs
cross-quadded over mirrored rows with dummies, the regenerating nodes on
mirrored trunks, the SR latch and buffers above.

.. figure:: comparator_layout.png
   :align: center

   The drawn comparator (extracted layout), as checked by the comparator
   configuration's sign-off run.

7. Decimation filter
====================

The decimation filter turns DOUT into 16-bit words at fs/16, 625 kS/s at fast
speed and 156.25 kS/s at slow speed, so the band sits at a quarter of the
output rate. It is synthesisable SystemVerilog (rtl/), clocked by the
modulator's CLK, and the same design serves both speeds. A fourth-order CIC
decimates by 8 in 14-bit registers, and a 19-tap half-band FIR decimates by 2
and rounds to 16 bits. The modulator's full scale (1 V differential peak) reads
24576 (0.75 x 2^15). There is no saturation, because no bitstream can drive a
word past the chain's L1 bound.

The filter has the ports below.

+--------+-------+-----------+--------------------------------------------------+
| Port   | Width | Direction | Function                                         |
+========+=======+===========+==================================================+
| clk    | 1     | input     | Modulator clock, 10 or 2.5 MHz                   |
+--------+-------+-----------+--------------------------------------------------+
| rst_n  | 1     | input     | Asynchronous assert, synchronous release         |
+--------+-------+-----------+--------------------------------------------------+
| bit_in | 1     | input     | DOUT, 1 for +1, taken on the falling edge of clk |
+--------+-------+-----------+--------------------------------------------------+
| data   | 16    | output    | Two's complement word, 24576 at full scale       |
+--------+-------+-----------+--------------------------------------------------+
| valid  | 1     | output    | High for one clk period with each new word       |
+--------+-------+-----------+--------------------------------------------------+

The table below gives the chain's designed figures, from the generated taps
(tools/halfband_taps.py) and model/decimator.py, and what the decimator bench
of this run measured on the RTL in Icarus.

+------------------------------------+--------------------------------+------------------------+
| Figure                             | Value                          | Source                 |
+====================================+================================+========================+
| Passband droop at the band edge    | 0.88 dB                        | designed response      |
+------------------------------------+--------------------------------+------------------------+
| Half-band attenuation from 0.375   | 85.45 dB                       | generated taps         |
| of fs/8                            |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Group delay                        | 86 periods (8.6 us fast, 34.4  | designed response      |
|                                    | us slow)                       |                        |
+------------------------------------+--------------------------------+------------------------+
| First valid word after the release | 196 periods at most over 24    | decimator bench, reset |
| of rst_n                           | releases                       | record                 |
+------------------------------------+--------------------------------+------------------------+
| L1 bound of any word               | 31347 (0.957 x 2^15)           | designed response      |
+------------------------------------+--------------------------------+------------------------+
| Largest word of the sign-following | 31347                          | decimator bench        |
| records                            |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Settled full-scale words against   | 0 LSB                          | decimator bench        |
| +-24576                            |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Words against the bit-true         | 0 of 66432 differ              | decimator bench        |
| reference                          |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Words' SNDR below the bitstream's  | 0.005 dB (58.41 against 58.42  | decimator bench        |
| (16 model records)                 | dB)                            |                        |
+------------------------------------+--------------------------------+------------------------+
| Clock edges with X or Z on data or | 0 of 2143138                   | decimator bench, every |
| valid                              |                                | record                 |
+------------------------------------+--------------------------------+------------------------+
| Words against the reference with   | 0 differ, 6 or more a run over | dc bench (extracted    |
| the transistors                    | 24 runs                        | INT1)                  |
+------------------------------------+--------------------------------+------------------------+
| Standard cells                     | 3406                           | flow (sky130hd)        |
+------------------------------------+--------------------------------+------------------------+
| Area                               | 37600 um2                      | flow (sky130hd)        |
+------------------------------------+--------------------------------+------------------------+
| Worst slack, ss 1.60 V -40 C, 5 %  | 0.12 ns                        | flow, routed           |
| derate                             |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Worst slack, ff 1.95 V -40 C, 5 %  | 0.10 ns                        | flow, routed           |
| derate                             |                                |                        |
+------------------------------------+--------------------------------+------------------------+
| Routing DRC and antenna violations | 0                              | flow, routed           |
+------------------------------------+--------------------------------+------------------------+

A half-band cannot correct the CIC droop, because its response and its mirror
about a quarter of its rate add to one, so the droop stands as designed. The
fast library is the kit's nearest to the 1.98 V maximum, and the 5 % derate
covers the 1.5 % of supply between them.

.. figure:: plot_decimator_response.png
   :align: center

   Designed response of the decimation filter (CIC and half-band) at fast
   speed; at slow speed every frequency is a quarter. Left, to the output rate
   with the band shaded and the output Nyquist frequency dotted; right, the
   band with its droop.

The figure below shows the routed filter from the flow of this run.

.. figure:: decimator_layout.png
   :align: center

   The decimation filter routed by the stock OpenROAD flow on sky130hd (metal
   layers only), 86424 um2 of die at 45 % utilisation, from the flow bench of
   the jasrez run.

8. Verification status
======================

Each configuration's sign-off run ends in a verdict line, and only SIGNOFF PASS
is signed off. The two runs ended as follows.

::

   SIGNOFF PASS jasrez: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS int1: 6 passed; not applicable: lef, rebuilt, goals
   SIGNOFF PASS int2: 5 passed; not applicable: lef, rebuilt, goals, faults
   SIGNOFF PASS comparator: 5 passed; not applicable: lef, rebuilt, goals, faults

The table below lists each check of both runs, with its notes on what it did
not cover.

+------------+-----------------+--------+----------+----------------------------------------------------------+
| Run        | Check           | Status | Items    | Notes                                                    |
+============+=================+========+==========+==========================================================+
| jasrez     | lock            | pass   | 2 of 2   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| jasrez     | logic, liberty, | n/a    |          | no Liberty is given, and [[spec]] rows judge the model:  |
|            | arcs, reference |        |          | the modulator is an analog macro; its rows are judged by |
|            |                 |        |          | transistor-level benches and by its Python model, not by |
|            |                 |        |          | Liberty                                                  |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| jasrez     | spec            | pass   | 42 of 42 | dc_typical: the specification names the typical corner   |
|            |                 |        | passed   | for this row; clockgen, bias, detector: simulated from   |
|            |                 |        |          | the SPICE netlist, with no layout extracted; ota1,       |
|            |                 |        |          | int1_network, int2_network: simulated from the SPICE     |
|            |                 |        |          | netlist, with no layout extracted; ota2, int2_network,   |
|            |                 |        |          | int1_network, detector: simulated from the SPICE         |
|            |                 |        |          | netlist, with no layout extracted; power_fast: the       |
|            |                 |        |          | specification names the typical corner for power;        |
|            |                 |        |          | power_slow: the specification names the typical corner   |
|            |                 |        |          | for power; clockgen, bias, ota1, int1_network,           |
|            |                 |        |          | int1_array and 4 more: simulated from the SPICE netlist, |
|            |                 |        |          | with no layout extracted; stretch row sndr_stretch,      |
|            |                 |        |          | missed on the schematic: 58.377 dB (at least 64) at tt   |
|            |                 |        |          | speed=1; 2 values from 58.377 to 58.382, 2 outside;      |
|            |                 |        |          | decimator_words: logic simulation has no analog corner;  |
|            |                 |        |          | the bench runs once; decimator_reset: logic simulation   |
|            |                 |        |          | has no analog corner; the bench runs once;               |
|            |                 |        |          | flow_violations: the flow runs once and reports its      |
|            |                 |        |          | routed result; flow_slack_slow: the flow script times    |
|            |                 |        |          | the slow library itself; the analog corners do not       |
|            |                 |        |          | apply; flow_slack_fast: the flow script times the fast   |
|            |                 |        |          | library itself; the analog corners do not apply;         |
|            |                 |        |          | detector_quiet: the detector's legal-input check is run  |
|            |                 |        |          | at typical; cosim_mismatches_high_input: the dc bench    |
|            |                 |        |          | runs +-0.8 FS at typical only, for the detector's        |
|            |                 |        |          | legal-input check; cosim_mismatches_samples: the dc      |
|            |                 |        |          | bench runs its mismatch samples at typical only;         |
|            |                 |        |          | cosim_mismatches_samples is 0 in every sample;           |
|            |                 |        |          | cosim_words_high_input: the dc bench runs +-0.8 FS at    |
|            |                 |        |          | typical only, for the detector's legal-input check;      |
|            |                 |        |          | cosim_words_samples: the dc bench runs its mismatch      |
|            |                 |        |          | samples at typical only; cosim_words_samples is 6 in     |
|            |                 |        |          | every sample; clockgen, int1_network, int2_network,      |
|            |                 |        |          | detector: simulated from the SPICE netlist, with no      |
|            |                 |        |          | layout extracted; decimator_sndr_loss: logic simulation  |
|            |                 |        |          | has no analog corner; the bench runs once;               |
|            |                 |        |          | decimator_fill: logic simulation has no analog corner;   |
|            |                 |        |          | the bench runs once; decimator_full_scale: logic         |
|            |                 |        |          | simulation has no analog corner; the bench runs once;    |
|            |                 |        |          | clockgen, detector: simulated from the SPICE netlist,    |
|            |                 |        |          | with no layout extracted; not run, as no row uses them:  |
|            |                 |        |          | comparator; commands that simulate no corner: decimator  |
|            |                 |        |          | (logic simulation of the decimation filter in Icarus; no |
|            |                 |        |          | analog corner applies), flow (logic: the flow times the  |
|            |                 |        |          | slow and fast Liberty libraries itself); the project's   |
|            |                 |        |          | own commands, whose figures are taken as printed: model, |
|            |                 |        |          | agreement, decimator, flow                               |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| jasrez     | rebuilt         | n/a    |          | no [[rebuilt]] view is listed                            |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| jasrez     | goals           | n/a    |          | no [[goal]] has a bound                                  |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| jasrez     | faults          | pass   | 3 of 3   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | lock            | pass   | 2 of 2   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | drc             | pass   | 1 of 1   | not laid out, so not checked: ota1, int1_network,        |
|            |                 |        | passed   | int1_array; density rules run only on cells with density |
|            |                 |        |          | = true; antenna rules are not run                        |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | lvs             | pass   | 1 of 1   | not laid out, so not checked: ota1, int1_network,        |
|            |                 |        | passed   | int1_array                                               |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | pex             | pass   | 1 of 1   | not laid out, so not checked: ota1, int1_network,        |
|            |                 |        | passed   | int1_array; wire resistance is extracted only where      |
|            |                 |        |          | parasitics = "rc"                                        |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | lef             | n/a    |          | not laid out, so not checked: ota1, int1_network,        |
|            |                 |        |          | int1_array; no block is handed over with a LEF           |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | spec            | pass   | 5 of 5   | decks with kit devices that are in no layout: int1 (21); |
|            |                 |        | passed   | mismatch was not simulated                               |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | rebuilt         | n/a    |          | no [[rebuilt]] view is listed                            |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | goals           | n/a    |          | no [[goal]] has a bound                                  |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int1       | faults          | pass   | 1 of 1   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | lock            | pass   | 1 of 1   | this configuration includes no locked \*.limits.toml, so |
|            |                 |        | passed   | its limits are its own                                   |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | drc             | pass   | 1 of 1   | not laid out, so not checked: ota2, int2_network,        |
|            |                 |        | passed   | int2_array; density rules run only on cells with density |
|            |                 |        |          | = true; antenna rules are not run                        |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | lvs             | pass   | 1 of 1   | not laid out, so not checked: ota2, int2_network,        |
|            |                 |        | passed   | int2_array                                               |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | pex             | pass   | 1 of 1   | not laid out, so not checked: ota2, int2_network,        |
|            |                 |        | passed   | int2_array; wire resistance is extracted only where      |
|            |                 |        |          | parasitics = "rc"                                        |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | lef             | n/a    |          | not laid out, so not checked: ota2, int2_network,        |
|            |                 |        |          | int2_array; no block is handed over with a LEF           |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | spec            | pass   | 3 of 3   | decks with kit devices that are in no layout: int2 (40); |
|            |                 |        | passed   | mismatch was not simulated                               |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | rebuilt         | n/a    |          | no [[rebuilt]] view is listed                            |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | goals           | n/a    |          | no [[goal]] has a bound                                  |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| int2       | faults          | n/a    |          | no [[fault]] is listed for this run                      |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | lock            | pass   | 1 of 1   | this configuration includes no locked \*.limits.toml, so |
|            |                 |        | passed   | its limits are its own                                   |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | drc             | pass   | 1 of 1   | density rules run only on cells with density = true;     |
|            |                 |        | passed   | antenna rules are not run                                |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | lvs             | pass   | 1 of 1   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | pex             | pass   | 1 of 1   | wire resistance is extracted only where parasitics =     |
|            |                 |        | passed   | "rc"                                                     |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | lef             | n/a    |          | no block is handed over with a LEF                       |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | spec            | pass   | 2 of 2   |                                                          |
|            |                 |        | passed   |                                                          |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | rebuilt         | n/a    |          | no [[rebuilt]] view is listed                            |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | goals           | n/a    |          | no [[goal]] has a bound                                  |
+------------+-----------------+--------+----------+----------------------------------------------------------+
| comparator | faults          | n/a    |          | no [[fault]] is listed for this run                      |
+------------+-----------------+--------+----------+----------------------------------------------------------+

Each planted fault is a deliberate slip applied to a copy of the design. The
runs gave the results below.

+--------+---------------------+--------+----------------------------------------------------------+
| Run    | Fault               | Status | Result                                                   |
+========+=====================+========+==========================================================+
| jasrez | decimator_cic_width | pass   | caught by spec:decimator_words: 204 words (at most 0) at |
|        |                     |        | tt                                                       |
+--------+---------------------+--------+----------------------------------------------------------+
| jasrez | ota1_cascode_length | pass   | caught by spec:ota1_pm_dm: -18.6083 deg (at least 60) at |
|        |                     |        | ss speed=1 temp=-40                                      |
+--------+---------------------+--------+----------------------------------------------------------+
| jasrez | int1_double_cg      | pass   | caught by spec:sndr: 55.182 dB (at least 58) at ff       |
|        |                     |        | speed=0                                                  |
+--------+---------------------+--------+----------------------------------------------------------+
| int1   | int1_lower_row_via  | pass   | caught by lvs:int1: cap_mim_m3_1: 398 in the layout, 14  |
|        |                     |        | in the schematic (parallel ones as one)                  |
+--------+---------------------+--------+----------------------------------------------------------+

The open items below stand in the project's pending list, with the reason given
there and the state of the row in these runs. No release is cut while one
stands.

+-------------------+----------------------------------------------------+--------------------------------+
| Item              | Reason                                             | In these runs                  |
+===================+====================================================+================================+
| ci_cost           | .ci/run on a clean clone of revision f122468 took  | a project item, not a sign-off |
|                   | 38.5 min and 281.5 CPU min (user plus system) on   | row                            |
|                   | an 8-core AMD EPYC machine, over the 200 CPU min   |                                |
|                   | that a 2-core machine gives CI in 120 min, the     |                                |
|                   | agreement bench's Gear integration and block       |                                |
|                   | characterisation about 24 CPU min of it; revision  |                                |
|                   | 099bbcc, with the same circuits and benches, took  |                                |
|                   | 38.5 min and 278.6 CPU min there, 7cf656e took     |                                |
|                   | 41.5 min and 290.5 CPU min there, 18f7c44 took     |                                |
|                   | 54.1 min and 337.8 CPU min there on a slower       |                                |
|                   | afternoon, and 73310fd, before INT2 and the        |                                |
|                   | comparator were drawn, 32.9 min and 232.3 CPU min. |                                |
|                   | The three drawn leaves cost 9.5 to 16.7 % more a   |                                |
|                   | whole-modulator cycle than the first INT1 drawing  |                                |
|                   | with the INT2 and comparator schematics, INT2 4.4  |                                |
|                   | % and the comparator 6.4 % alone; revision 5dcb983 |                                |
|                   | took 88.1 min and 676 CPU min on a slower 8-core 2 |                                |
|                   | GHz machine (README, Section 5; design notes 13.5) |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| ci_trap_decisions | CI's dc, overload and start-up benches integrate   | a project item, not a sign-off |
|                   | with the trapezoidal rule, under which the         | row                            |
|                   | simulator decides against y2 of up to 22 mV in     |                                |
|                   | about 60 % of the cycles with \|y2\| below 25 mV   |                                |
|                   | at ss, fast (costing 1.6 dB on the ideal loop);    |                                |
|                   | Gear's rule, which the agreement bench (where the  |                                |
|                   | bits are read against y2) and the long-record      |                                |
|                   | bench use, costs 65 % more a cycle (design notes   |                                |
|                   | 11.2)                                              |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| sndr_stretch      | stretch row, printed and gating nothing: the model | a project item, not a sign-off |
|                   | reads 58.38 dB at tt against 64 dB (CI run of      | row                            |
|                   | f122468, model with the extracted INT1, INT2 and   |                                |
|                   | comparator); the ideal second-order one-bit loop   |                                |
|                   | at an oversampling ratio of 32 reads 58.5 dB, so   |                                |
|                   | the row needs a higher order or more levels        |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| clockgen_layout   | not drawn yet: the clock generator is simulated as | a project item, not a sign-off |
|                   | its schematic with estimated wire loads in every   | row                            |
|                   | whole-modulator bench (architecture, Section 11)   |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| bias_layout       | not drawn yet: the bias bank is simulated as its   | a project item, not a sign-off |
|                   | schematic with estimated wire loads in every       | row                            |
|                   | whole-modulator bench (architecture, Section 11)   |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| detector_layout   | not drawn yet: the overload detector is simulated  | a project item, not a sign-off |
|                   | as its schematic, with the extracted comparator as | row                            |
|                   | its two level comparators (architecture, Section   |                                |
|                   | 11)                                                |                                |
+-------------------+----------------------------------------------------+--------------------------------+
| macro_layout      | not drawn yet: no placed macro, supply rings,      | a project item, not a sign-off |
|                   | decoupling, edge pins or LEF, and no configuration | row                            |
|                   | judging the extracted macro's start-up row         |                                |
|                   | (architecture, Section 11)                         |                                |
+-------------------+----------------------------------------------------+--------------------------------+
