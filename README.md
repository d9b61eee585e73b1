# Jasrez

Jasrez is a two-speed, second-order, one-bit switched-capacitor delta-sigma
modulator for SKY130 at 1.8 V, the baseband ADC of a low-IF receiver. It is
specified for 58 dB SNDR at -6 dBFS in a 156 kHz band at 10 MS/s, or in a
39 kHz band at 2.5 MS/s with every bias current divided by four (SPEED pin),
both at an oversampling ratio of 32.

The loop is a cascade of resonators with distributed feedback. The one-bit
DAC feeds both integrators, and a 17 fF capacitor (Cg) from the second
integrator back into the first places the NTF zero pair at 0.58 of the band
edge, so no active summer is needed.

```
 VINP/VINN --> INT1 ----------> INT2 ----------> COMPARATOR --> DOUT
              OTA1, Ci1         OTA2, Ci2        StrongARM, SR latch
              Cs1 (phi1)        Cs2 (phi1)            |
                ^  ^              ^                   | bit, bitb
                |  +--- Cg <------+ y2 (resonator)    |
                +-- Cd1 <-- DAC --+-- Cd2 <-----------+
 CLK ---------> CLOCKGEN --> phi1, phi1e, phi2, phi2e and complements
 IBIAS, SPEED -> BIAS -----> OTA1 (20/5 uA), OTA2 (10/2.5 uA)
 VREFP, VREFN (DAC), VCM (common mode) from the board, decoupled on chip
 DOUT, CLK ---> DECIMATOR (logic beside the macro) --> data[15:0], valid at fs/16
```

The decimation filter beside the macro turns DOUT into 16-bit words at
fs/16 (625 kS/s fast, 156.25 kS/s slow), so the band sits at a quarter of
the output rate. A sinc4 CIC decimates by 8 in 14-bit registers and a
19-tap half-band FIR by 2; full scale reads 24576.

## 1. Status

The whole modulator runs on transistors at every corner, with an overload
detector that resets both integrators for one cycle when |y2| passes about
1.1 V. Three blocks are drawn: the first integrator (INT1), the second
integrator (INT2) and the comparator. Each has zero DRC errors in the kit's
KLayout deck and in Magic's full rules and an LVS match, and its own
configuration judges its own rows on the extracted block alone (section 6).
Magic's netlist of each, with parallel fingers and units merged, is what
every whole-modulator bench simulates (the dc, overload, start-up,
agreement and model benches). The clock generator, bias bank and overload
detector are schematics with junction areas and estimated wire loads, and
the top level keeps its estimated wire loads between blocks. The Python
loop model (`model/`) takes its block figures from simulations that its own
bench makes at each corner and speed, reads the loop capacitors from the
same netlists, and gives the SNDR row.

The decimation filter (`rtl/`) is built and matches its bit-true
reference (`model/decimator.py`) word for word on the model's bitstreams,
after every reset, and on the transistors' DOUT in every dc run, and the
stock OpenROAD flow routes it on sky130hd with no violation and positive
slack at the slow and fast libraries.

`signoff run` ends SIGNOFF PASS for each drawn block (int1, int2 and
comparator configurations) and for the whole modulator with its
decimation filter (jasrez configuration): every row of the specification
and of the project's own is met (section 2).
Only SIGNOFF PASS is signed off. `signoff/pending`, which `make test`
prints, lists what stays open: the stretch SNDR row, which a second-order
one-bit loop cannot reach; CI's cost, over what a 2-core machine can give it
in CI's 120 minutes (section 5); CI's dc, overload and start-up benches,
which integrate with the trapezoidal rule, under which the simulator decides
some bits against a small y2 at ss, fast (section 2); and the layouts not yet
drawn, of the clock generator, the bias bank, the overload detector and the
macro. The datasheet is `doc/datasheet.rst`.

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C) from the
`signoff run` of each configuration in `.ci/run` on a clean clone of this
revision. The Netlist column says what was simulated: "three drawn" is the
extracted INT1, INT2 and comparator among the other blocks' schematics,
which signoff's own table reports as met on the schematic because those
blocks have no layout, and "extracted INT1 alone" is the int1 bench. The
Margin column is (limit - worst) / limit, with the sign that makes a met
row positive.

| Row | Limit | Worst | Where | Netlist | Margin | Status |
|---|---|---|---|---|---|---|
| dc_typical | 0.02 FS | 0.0125 FS | tt fast, mismatch samples 3 and 5 at vin -0.3 and 1 at vin +0.3 | three drawn | 38 % | met |
| dc_corners | 0.02 FS | 0.0125 FS | tt slow, vin -0.3 (0.0047 FS in every other run) | three drawn | 38 % | met |
| int1_swing | 0.6 V | 0.319 V | tt slow, vin -0.3 | three drawn | 47 % | met |
| int2_swing | 0.6 V | 0.392 V | ss fast, vin +0.3 | three drawn | 35 % | met |
| overload_recovery | 20 cycles | 13 cycles | tt fast, vin -1.2 | three drawn | 35 % | met |
| startup | 50 cycles | 3 cycles after a 5 us supply ramp (the start-up bench's ramp) | ss slow | three drawn | 94 % | met |
| settle_fast | 40 ns | 33.3 ns | ss fast, -40 C | extracted INT1 alone | 17 % | met |
| settle_slow | 160 ns | 101.3 ns | ss slow, 85 C | extracted INT1 alone | 37 % | met |
| ota1_pm_dm | 60 deg | 65.2 deg | ss fast, -40 C, holding (phi1) | schematic | 8.6 % | met |
| ota1_pm_cm | 50 deg | 94.2 deg | ss slow, 85 C | schematic | 88 % | met |
| ota2_pm_dm | 60 deg | 63.3 deg | ff slow, -40 C, holding (phi1) | schematic, extracted comparator on y2 | 5.5 % | met |
| ota2_pm_cm | 50 deg | 87.0 deg | ss slow, 85 C | schematic, extracted comparator on y2 | 74 % | met |
| power_fast | 1.8 mW | 1.52 mW | tt fast | three drawn | 16 % | met |
| power_slow | 0.55 mW | 0.388 mW | tt slow | three drawn | 30 % | met |
| sndr | 58 dB | 58.24 dB | ff fast (58.24 to 58.43 dB over six runs) | model, three drawn | 0.4 % | met |
| agreement | 10 % | 2.21 % | tt fast | model against three drawn | 78 % | met |
| sndr_stretch | 64 dB | 58.38 dB | tt fast | model, three drawn | -8.8 % | stretch, missed |
| decimator_words | 0 words | 0 of 66432 | 16 model records and 5 full-scale records | RTL in Icarus | | met |
| decimator_reset | 0 edges | 0 of 2143138 | every record, 24 releases | RTL in Icarus | | met |
| flow_violations | 0 | 0 | routed | sky130hd cells | | met |
| flow_slack_slow | 0 ns | 0.123 ns (hold; setup 38.8 ns) | ss 1.60 V -40 C, 5 % derate | sky130hd cells, routed | | met |
| flow_slack_fast | 0 ns | 0.100 ns (hold; setup 40.2 ns) | ff 1.95 V -40 C, 5 % derate | sky130hd cells, routed | | met |

The rows of the project's own, in the same runs:

| Row | Limit | Worst | Netlist | Status |
|---|---|---|---|---|
| settle_fast_margin | 36 ns | 33.3 ns | extracted INT1 alone | met |
| settle_slow_margin | 144 ns | 101.3 ns | extracted INT1 alone | met |
| int2_settle_fast | 40 ns | 39.5 ns (ss, 85 C) | extracted INT2 alone | met |
| int2_settle_slow | 160 ns | 110.1 ns (ss, 85 C) | extracted INT2 alone | met |
| comparator_offset | 30 mV | 15.5 mV (ss; 14.3 to 15.5 mV) | extracted comparator alone, 12 samples a corner | met |
| int1_dc_gain | 0.998 to 1.002 | 0.99987 | model reader, extracted INT1 | met |
| int1_dac_coupling | -1 to 1 fF | 0.069 fF | model reader, extracted INT1 | met |
| ota1_pm_dm_holding | 60 deg | 65.2 deg (ss fast, -40 C) | schematic | met |
| ota2_pm_dm_holding | 60 deg | 63.3 deg (ff slow, -40 C) | schematic, extracted comparator on y2 | met |
| dc_resets, detector_quiet | 0 resets | 0 | three drawn | met |
| detector_threshold_low, _high | 1.02 to 1.15 V | 1.060 to 1.131 V | detector schematic with the extracted comparator | met |
| bit_margin | 10 ns | 44.4 ns | clock generator schematic, extracted comparator | met |
| agreement_residual | 0.25 mV | 0.135 mV (0.108 to 0.135) | model against three drawn | met |
| sndr_in_loop | 58 dB | 58.19 dB (tt fast; 58.19 to 58.43 dB, hysteresis in the loop 0 to 1.22 mV) | model against three drawn | met |
| int1_inband_error | 70 dB | 73.1 dB (ss fast; 73.1 to 101.6 dB over six runs) | three drawn | met |
| decimator_sndr_loss | 0.5 dB | 0.005 dB (58.41 against 58.42 dB) | RTL in Icarus, 16 model records | met |
| decimator_fill | 0 releases | 0 (first word 196 periods after each release) | RTL in Icarus | met |
| decimator_full_scale | 4 LSB | 0 LSB | RTL in Icarus | met |
| cosim_mismatches (and _high_input, _samples) | 0 words | 0 in 24 runs | RTL beside the three drawn, every dc run | met |
| cosim_words (and _high_input, _samples) | 5 words | 6 in every run | RTL beside the three drawn, every dc run | met |

The margin rows of both OTAs are the differential return ratio, taken by
double injection at the OTA inputs, worst of the integrating (phi2),
holding (phi1) and reset configurations. The holding configuration, with
the integrating capacitor alone in feedback, sets both (design notes 2.6).
The overload row reads 13 cycles at tt, fast, vin -1.2: after the input
stepped to +0.5 FS, y2 rose to 0.97 V, below the detector's threshold, and
took that long to return within 0.6 V. The model with the same run's
tt, fast block figures, read at the end of each phi1, gives 0 to 13 cycles
over 400 start states for the same input, 13 in about one start state in
eight, so the figure is one draw of the loop's trajectory.

The extracted INT1's DAC bottom plates now couple 0.069 fF more into the
crossed summing nodes than into the direct ones, against 8.15 fF in the
first drawing, and its DC gain reads 0.99987 against 1.013 (design notes
13.1). The model reads both from the extraction and carries the
feedthrough term, so y1 carries f v = 3.3 uV of the bit that the DAC
holds at the end of phi1. The detector's two level comparators are
instances of the comparator cell, and ngspice keeps the first definition
of a subcircuit, which in every run's cell file is the extraction, so
they run as the extracted comparator too (design notes 13.4).

The sndr row is judged on the SNDR of the noise power averaged over 16 fixed
start states, because one record is a chaotic draw, with the comparator
offset (|mean| + 3 sigma of twelve seeded mismatch samples of the extracted comparator, 15.1 to 15.5 mV)
at both signs and the worse one judged. The model's noise is an estimate
from `.noise` of the OTAs and kT/C of the sampling capacitors, drawn as
seeded white noise; ngspice devices are silent in transient.

The agreement bench reads each bit against the y2 it was decided on, as CLK
starts to rise, with Gear's rule. A bit that kept the previous one against
the sign of y2 is what a threshold shifted toward the previous bit gives,
and the least full width that explains every such bit is the comparator's
hysteresis in the loop. The bench then characterises the blocks as the
model bench does and runs the model with that hysteresis where it exceeds
the comparator's own 0.22 mV (row sndr_in_loop). In this run one bit a run
at most kept the previous one against y2, at tt, fast (0.61 mV) and ss,
slow (0.09 mV). While the DAC gating trunks of INT2 ran beside its outputs,
the same bench read 5.1 to 14.6 mV and 57.97 dB at ff, slow (design notes
4.4).

Four planted faults are `[[fault]]` entries, each caught: the CIC's
output register narrowed to 13 bits (decimator_words, 204 words differ,
all in the full-scale records), OTA1 fold
cascodes entered at L = 5 um (ota1_pm_dm), Cg entered as two units a side
in the INT1 array table, so that it is drawn and extracted twice as large
(sndr, 55.15 to 55.23 dB at every corner and speed), and the bottom-plate
via left out on the lower row of each bottom-plate channel of the INT1
array (LVS). None is aimed at INT2 or the comparator.

### Transistor sine records

The sndr row is judged on the model. Long -6 dBFS sine records on the
transistors (`make sine`, outside CI: 4096 cycles after a 64-cycle lead-in,
merged extracted INT1 among the other blocks' schematics, Gear's rule, no
device noise) read as below, each beside the ideal loop's records of the
same length over 200 start states and tone phases (model, coefficients
from the same netlist). A single record is one draw of a chaotic loop, so
it is read against that spread. Each run is named by its corner, speed and
tone bin (21 is near a third of the band, 7 near a ninth); design notes 11
give the method, the harmonics and the integrator errors.

| Run | Tone bin | SNDR, transistors | Ideal loop, same length: mean (sd), 5th percentile | Distance from the mean |
|---|---|---|---|---|
| sine, ss fast, bin 21 | 21 | 61.01 dB | 58.95 (1.29), 56.81 dB | +1.59 sd |
| sine, ss fast, bin 7 | 7 | 59.42 dB | 59.64 (1.12), 57.85 dB | -0.19 sd |
| sine, tt fast, bin 21 | 21 | 57.44 dB | 58.95 (1.29), 56.81 dB | -1.17 sd |
| sine, ff fast, bin 21 | 21 | 58.92 dB | 58.95 (1.29), 56.81 dB | -0.02 sd |
| sine, ff fast, bin 7 | 7 | 59.51 dB | 59.64 (1.12), 57.85 dB | -0.11 sd |
| sine, tt fast, bin 7 | 7 | 58.15 dB | 59.64 (1.12), 57.85 dB | -1.33 sd |
| sine, ss slow, bin 21 | 21 | 59.82 dB | 58.95 (1.29), 56.81 dB | +0.67 sd |
| sine, tt slow, bin 21 | 21 | 58.70 dB | 58.95 (1.29), 56.81 dB | -0.19 sd |
| sine, ff slow, bin 21 | 21 | 58.99 dB | 58.95 (1.29), 56.81 dB | +0.03 sd |
| sine, ss slow, bin 7 | 7 | 59.46 dB | 59.64 (1.12), 57.85 dB | -0.16 sd |
| sine, tt slow, bin 7 | 7 | 58.08 dB | 59.64 (1.12), 57.85 dB | -1.39 sd |
| sine, ff slow, bin 7 | 7 | 56.55 dB | 59.64 (1.12), 57.85 dB | -2.76 sd |

Over the twelve records the mean distance from the ideal loop's mean is
-0.46 dB (-0.22 dB at fast speed, -0.69 dB at slow speed). The ff, slow,
bin 7 record lies below all 200 ideal-loop records; `make sine` also runs
the loop with the linear equations fitted to each record
(`model/study.py --fitted`), and that record's own fitted loop reads
59.63 dB on average over 1000 records, with 0.5 % of them at or below
56.55 dB: its transistors follow those fitted equations to within 3.5 uV
a cycle, the fitted loop converts as the ideal loop does, and the record is
a low draw of it (design notes 11.5; model, from the record's extracted-INT1
run). No
second record there with another tone phase was run.

Records of the same kind with the trapezoidal rule, which CI's dc, overload and
start-up benches use, read
1.9 dB below the ideal loop at ss, fast (design review, finding D9): the
simulator decided against y2 of up to 22 mV there, which costs 1.6 dB on
the ideal loop (design notes 11.2). INT1's error after its linear terms,
referred to the input, is 73.5 dB or more below the signal in band in every
record, and the int1_inband_error row holds it at 70 dB at every corner and
speed in CI.

## 3. Pins

The macro has the pins below. Every input is driven in the benches through
the source impedance given here.

| Pin | Direction | Function | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | ideal |
| VINP, VINN | input | 0.9 V common mode, 1 V differential peak full scale | 500 ohm |
| VREFP, VREFN | input | DAC references, 1.15 V and 0.65 V | 50 ohm + 1 nH |
| VCM | input | 0.9 V common mode | 50 ohm + 1 nH |
| IBIAS | input | 10 uA sunk into the bias bank | 10 uA, 10 Mohm, 1 pF |
| CLK | input | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty | 50 ohm, 1 ns edges |
| SPEED | input | 1 fast, 0 slow, static | 500 ohm |
| DOUT | output | bitstream, 1 when the loop feeds back +1 V | 20 fF load |

The decimation filter (`rtl/jasrez_decimator.sv`) has the ports below. The
plan's input bit is named `bit_in`, because `bit` is a SystemVerilog
keyword.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | input | modulator clock, 10 or 2.5 MHz |
| rst_n | 1 | input | asynchronous assert, synchronous release; the first valid word follows 196 periods after the release |
| bit_in | 1 | input | DOUT, 1 for +1, taken on the falling edge of clk |
| data | 16 | output | two's complement word, 24576 at the modulator's full scale |
| valid | 1 | output | high for one clk period with each new word |

## 4. Use

Sign-off needs `signoff`, the project's sign-off tool, with ngspice 45 and the
sky130A kit under `$PDK_ROOT`, Verilator and g++ for the dc bench's
decimator model, and Icarus Verilog for the decimator bench. On a fresh
machine with those installed, set up and run one bench, then the tests:

```
python3 -m pip install numpy pytest gdstk matplotlib && make bench B=int1 SPEED=fast CORNER=tt
make test
```

The specification names NumPy and SciPy for the model; the model needs only
NumPy, so SciPy is not installed. `make test` is the test command. It prints `signoff/pending`, then runs the pytest tests and `signoff run` on
every configuration in `signoff/`, and `.ci/run` calls it from a clean clone
with an empty HOME. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS means signed off.

| Target | Action |
|---|---|
| `make tables` | gm/ID against ID/W with gm/gds, fT and Cgg/W for every device type and length of the cells, at two drain voltages and three corners, as CSV files in `build/tables` (reader and lookup in `tools/gmid_tables.py`) |
| `make bench B=dc SPEED=slow CORNER=ss` | one bench through `signoff sim` (VIN= for dc and overload) |
| `make test` | prints `signoff/pending`, then pytest and `signoff run` |
| `make build/rtl/jasrez_decimator.so` | the decimation filter's Verilator model, which the dc bench loads through d_cosim; `make test` and `make bench` build it when an RTL file changes |
| `make layout` | the GDS of each drawn block (INT1, INT2, comparator) from its script in `layout/`, extraction through `signoff extract`, the merged netlist, the layout pictures |
| `make merge-check` | operating points and the int1 step of the merged netlist against Magic's |
| `make drive` | clock, bit, reset and bias drive figures that the int1 bench's sources stand for |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make sine SPEED=fast CORNER=ss` | long -6 dBFS sine records on the whole modulator at two tone placements, with the ideal loop's records of the same length and those of the loop fitted to each record, outside CI (about two CPU hours a record at either speed) |
| `make model SPEED=slow CORNER=ss` | block characterisation and the model at one corner and speed, as in CI, then single records over 50 start states |
| `make decimator` | the decimation filter's RTL in Icarus against its bit-true reference: 16 model records at -6 dBFS, full-scale and sign-following records, and the reset test |
| `make flow` | the decimation filter through the stock OpenROAD flow (sky130hd), timed at the slow and fast libraries, with the picture of the routed block |
| `make taps` | the half-band taps, written into `rtl/jasrez_halfband_taps.svh` and `model/halfband_taps.json` |
| `make datasheet` | `doc/datasheet.rst` and its plots from the last sign-off run (needs matplotlib) |

## 5. Simulation cost

Each run of a bench is one ngspice thread. The whole-modulator benches use
the KLU solver, a 2.5 ns maximum step at fast speed and 5 ns at slow speed,
and a 32-cycle lead-in that their post scripts check against the start-up
row's criteria. A drawn block must cost its schematic's CPU time a cycle
within 10 % (architecture, Section 8). The table below gives the CPU
seconds of one 288-cycle dc run at tt, fast, +0.3 FS, outside CI on the
eight-core AMD EPYC machine, with the drawn blocks listed or left
schematic in a copy of the jasrez configuration, the runs of each line
side by side and nothing else running.

| Whole modulator | Runs at a time | CPU s | Against the line above it |
|---|---|---|---|
| extracted INT1, INT2 and comparator schematic (new sizes) | 4 | 281.0 | |
| extracted INT1 and INT2 | 4 | 293.5 | +4.4 % |
| extracted INT1 and comparator | 4 | 299.0 | +6.4 % against the first line |
| extracted INT1, INT2 and comparator | 4 | 322.8 | +14.9 % against the first line |
| revision d1fdfa7 (first INT1 drawing, INT2 and comparator schematic) | 2 | 219.9 | |
| this revision, three drawn | 2 | 240.9 | +9.5 % |
| revision d1fdfa7, four copies | 8 | 404.6 (mean) | |
| this revision, three drawn, four copies | 8 | 472.1 (mean) | +16.7 % |

Each drawn leaf alone stays within 10 % of its schematic (INT2 4.4 %,
the comparator 6.4 %), but the two together cost 15 % more than their
schematics, the extracted comparator standing for the detector's two
level comparators as well (design notes 13.4), and the runs slow further
with eight at a time. Magic extracts INT1 as 299 MOSFET fingers and 918
MIM units, INT2 as 185 fingers and 50 units and the comparator as 72
fingers (22 of them dummies); merged (`layout/merge_fingers.py`), they
have 102, 94 and 38 MOSFETs.

The last whole CI (`.ci/run` from a clean clone of revision f122468 with
an empty HOME, on the eight-core AMD EPYC machine) took 38.5 minutes of
wall-clock time and 281.5 CPU minutes (user plus system, as `.ci/run`
prints at its end), exit 0, with SIGNOFF PASS for all four
configurations. The same machine ran the CI of revision 099bbcc, with the
same circuits and benches, in 38.5 minutes and 278.6 CPU minutes, that of
revision 7cf656e in 41.5 minutes and 290.5 CPU minutes, that of revision
18f7c44, with the same blocks drawn, in 54.1 minutes and 337.8 CPU minutes
on an afternoon when it ran about 38 % slower, and that of revision
73310fd, before INT2 and the comparator were drawn, in 32.9 minutes and
232.3 CPU minutes. The
seconds a cycle of each whole-modulator bench in CI (`tools/run_cost.py`
on the run's folders, eight runs at a time) were:

| Bench | Speed | Revision 73310fd | Revision 18f7c44, slow afternoon | Revision 7cf656e | Revision 099bbcc |
|---|---|---|---|---|---|
| dc | fast | 1.02 s | 1.81 s | 1.13 s | 0.97 s |
| dc | slow | 1.39 s | 1.91 s | 1.33 s | 1.13 s |
| agreement | fast | 0.92 s | 1.49 s | 1.14 s | 1.63 s |
| agreement | slow | 1.06 s | 1.77 s | 1.29 s | 1.73 s |
| overload | fast | 0.79 s | 1.42 s | 0.99 s | 0.82 s |
| start-up | fast | 0.68 s | 0.94 s | 0.82 s | 0.71 s |
| start-up | slow | 0.95 s | 1.32 s | 1.22 s | 0.99 s |

The int2 and comparator configurations add about 3 minutes of wall-clock
time. Whole-modulator cycles did not grow. The machine's speed moves from
one run to the next, so CPU minutes of runs on different days compare
revisions only roughly: the dc cycles of 099bbcc cost 14 % less than those
of 7cf656e, with the same devices. The agreement bench integrates with
Gear's rule since revision 36df0f6, because it reads the bits against y2,
and its cycles cost 1.68 times the dc bench's at fast speed (1.01 times in
the run of 7cf656e); with the block characterisation that it now runs
(about one CPU minute a corner, as the model bench) it adds about 24 CPU
minutes by these figures, 9 % of this run (an estimate, not a paired run). On the slower 2 GHz machine of earlier runs,
where revision 5dcb983 took 88.1 minutes and 676 CPU minutes, the estimate
with the three drawn leaves is 93 minutes or more (not a run there), at
the edge of the 100 minutes that the architecture allows, and the CPU time
is well over the 200 CPU minutes that a 2-core machine can give CI in its
120 minutes, so `ci_cost` stays in `signoff/pending` (design notes 13.5).

## 6. Drawn blocks

Each drawn block has a short gdstk script in `layout/` that places its own
devices for the matching it needs and draws its own wires, with the device,
via, tap and floorplan helpers of `layout/draw.py`. Magic extracts it, and
`layout/merge_fingers.py` merges the fingers and units that share every
net, so that a drawn block costs about what its schematic does a cycle.
The table below gives the matching of each block and the rows that its own
configuration judges on the extracted block alone (CI run, extracted
layout).

| Block | Matching | Own rows, worst | Merged netlist |
|---|---|---|---|
| INT1 | OTA1 and a common-centroid array of 2.75 um MIM units with dummies; every unit's stubs cross the same tracks, and grounded shields keep the bottom-plate tracks from the summing-node tracks | settle_fast 33.3 ns, settle_slow 101.3 ns (ss, 85 C) | 102 MOSFETs, 15 MIM groups |
| INT2 | OTA2 with its pairs interdigitated, switches at the array end of their rows, Ci2, Cs2 and Cd2 as 4, 4 and 1 units of 7.76 um in common centroid with a ring of dummies on vss; the DAC gating trunks 12 um from the outputs, so that y2 holds still while the comparator decides (design notes 4.4) | int2_settle_fast 39.5 ns, int2_settle_slow 110.1 ns (ss, 85 C) | 94 MOSFETs, 13 MIM groups |
| Comparator | input pair and both cross-coupled pairs cross-quadded over mirrored rows with dummies, the regenerating nodes on mirrored trunks, latch and buffers above | comparator_offset, \|mean\| + 3 sigma over 12 samples: 15.5 mV (ss) | 38 MOSFETs |

![INT1](doc/int1_layout.png)
![INT2](doc/int2_layout.png)
![Comparator](doc/comparator_layout.png)

The model's netlist reader follows the instances that the top level places
and reads each loop capacitor by its instance path, so the flat extractions
give the same plates as the schematics. On the extraction INT1's DC gain
Cs1/(Cd1 + Cg) reads 0.99988 and the crossed-minus-direct wiring from its
DAC plates into its summing nodes 0.069 fF (rows int1_dc_gain and
int1_dac_coupling); INT2 reads c = 0.9941 and d = 0.2485 against 1 and
0.25, the wiring of its reset switches on Ci2.

## 7. Files

| Folder | Contents |
|---|---|
| `cells/` | ota1, ota2, int1 and int2 with their networks, the generated INT1 and INT2 capacitor arrays, comparator, detector, clockgen, bias and the top level jasrez |
| `layout/` | one gdstk script a drawn block and the device, via, tap and floorplan helpers that they share, the capacitor tables and their schematic generators, the merge of an extracted netlist and its check, and the picture script |
| `benches/` | one ngspice deck a bench, the pin drive, the post script `measure.py`, and the decimation filter's testbench and its driver |
| `model/` | loop equations, SNDR calculator, netlist reader, block characterisation with its decks, the agreement bench's command, the sine post script, the integrator residuals, the loop fitted to a record and the start-state study |
| `rtl/` | the decimation filter, one SystemVerilog module a file, and its generated taps |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `signoff/` | the jasrez configuration, one configuration a drawn block (int1, int2, comparator) with the corners they share, the locked limits and the pending list |
| `tests/` | pytest tests of the post scripts, the model, the OTA benches' return ratio on a known loop and the datasheet script, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the gm/ID table generator and reader, the half-band tap generator, and the seconds a cycle of a sign-off run's whole-modulator benches |
| `doc/` | datasheet and its generator, design review, design notes, plots and the pictures of the drawn blocks |
