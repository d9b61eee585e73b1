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
1.1 V. The first integrator (INT1) is drawn: zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, and the extracted INT1
(Magic's netlist with its parallel fingers and MIM units merged) is what
every bench simulates, alone in the int1 bench and inside the whole modulator
in the dc, overload, start-up, agreement and model benches. The other blocks
are schematics with junction areas and estimated wire loads. The Python loop
model (`model/`) takes its block figures from simulations that its own bench
makes at each corner and speed, and gives the SNDR row.

The decimation filter (`rtl/`) is built and matches its bit-true
reference (`model/decimator.py`) word for word on the model's bitstreams,
after every reset, and on the transistors' DOUT in every dc run, and the
stock OpenROAD flow routes it on sky130hd with no violation and positive
slack at the slow and fast libraries.

`signoff run` ends SIGNOFF PASS for the drawn INT1 (int1 configuration) and
for the whole modulator with its decimation filter (jasrez configuration):
every row of the specification and of the project's own is met (section 2).
Only SIGNOFF PASS is signed off. `signoff/pending`, which `make test`
prints, lists what stays open: the stretch SNDR row, which a second-order
one-bit loop cannot reach; CI's cost, over what a 2-core machine can give it
in CI's 120 minutes (section 5); and CI's whole-modulator benches, which
integrate with the trapezoidal rule, under which the simulator decides some
bits against a small y2 at ss, fast (section 2). The datasheet is
`doc/datasheet.rst`.

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C) from the
`signoff run` of each configuration in `.ci/run` on a clean clone of this
revision. The Netlist column says what was simulated: "extracted INT1" is
the extracted INT1 among the other blocks' schematics, which signoff's own
table reports as met on the schematic because those blocks have no layout,
and "extracted INT1 alone" is the int1 bench. The Margin column is
(limit - worst) / limit, with the sign that makes a met row positive.

| Row | Limit | Worst | Where | Netlist | Margin | Status |
|---|---|---|---|---|---|---|
| dc_typical | 0.02 FS | 0.0125 FS | tt fast, 5 mismatch samples | extracted INT1 | 38 % | met |
| dc_corners | 0.02 FS | 0.0125 FS | tt slow, vin -0.3 | extracted INT1 | 38 % | met |
| int1_swing | 0.6 V | 0.316 V | tt slow, vin -0.3 | extracted INT1 | 47 % | met |
| int2_swing | 0.6 V | 0.379 V | ss fast, vin +0.3 | extracted INT1 | 37 % | met |
| overload_recovery | 20 cycles | 3 cycles | ff fast, vin +1.2 | extracted INT1 | 85 % | met |
| startup | 50 cycles | 3 cycles | ss slow | extracted INT1 | 94 % | met |
| settle_fast | 40 ns | 32.5 ns | ss fast, -40 C | extracted INT1 alone | 19 % | met |
| settle_slow | 160 ns | 97.3 ns | ss slow, 85 C | extracted INT1 alone | 39 % | met |
| ota1_pm_dm | 60 deg | 78.7 deg | ff slow, -40 C | schematic | 31 % | met |
| ota1_pm_cm | 50 deg | 94.7 deg | ss slow, 85 C | schematic | 89 % | met |
| ota2_pm_dm | 60 deg | 66.0 deg | ff slow, -40 C | schematic | 10 % | met |
| ota2_pm_cm | 50 deg | 87.9 deg | tt fast, 85 C | schematic | 76 % | met |
| power_fast | 1.8 mW | 1.39 mW | tt fast | extracted INT1 | 23 % | met |
| power_slow | 0.55 mW | 0.353 mW | tt slow | extracted INT1 | 36 % | met |
| sndr | 58 dB | 58.21 dB | ff slow (58.21 to 58.43 dB over six runs) | model, extracted INT1 | 0.4 % | met |
| agreement | 10 % | 1.42 % | tt fast | model against extracted INT1 | 86 % | met |
| sndr_stretch | 64 dB | 58.30 dB | tt fast | model, extracted INT1 | -8.9 % | stretch, missed |
| decimator_words | 0 words | 0 of 66432 | 16 model records and 5 full-scale records | RTL in Icarus | | met |
| decimator_reset | 0 edges | 0 of 2143138 | every record, 24 releases | RTL in Icarus | | met |
| flow_violations | 0 | 0 | routed | sky130hd cells | | met |
| flow_slack_slow | 0 ns | 0.123 ns (hold; setup 38.8 ns) | ss 1.60 V -40 C, 5 % derate | sky130hd cells, routed | | met |
| flow_slack_fast | 0 ns | 0.100 ns (hold; setup 40.2 ns) | ff 1.95 V -40 C, 5 % derate | sky130hd cells, routed | | met |

The rows of the project's own, in the same runs:

| Row | Limit | Worst | Netlist | Status |
|---|---|---|---|---|
| settle_fast_margin | 36 ns | 32.5 ns | extracted INT1 alone | met |
| settle_slow_margin | 144 ns | 97.3 ns | extracted INT1 alone | met |
| dc_resets, detector_quiet | 0 resets | 0 | extracted INT1 | met |
| detector_threshold_low, _high | 1.02 to 1.15 V | 1.065 to 1.136 V | schematic | met |
| bit_margin | 10 ns | 46.2 ns | schematic | met |
| agreement_residual | 0.25 mV | 0.216 mV (0.151 to 0.216) | model against extracted INT1 | met |
| int1_inband_error | 70 dB | 73.4 dB (ss fast; 73.4 to 97.2 dB over six runs) | extracted INT1 | met |
| decimator_sndr_loss | 0.5 dB | 0.007 dB (58.18 against 58.19 dB) | RTL in Icarus, 16 model records | met |
| decimator_fill | 0 releases | 0 (first word 196 periods after each release) | RTL in Icarus | met |
| decimator_full_scale | 4 LSB | 0 LSB | RTL in Icarus | met |
| cosim_mismatches (and _high_input, _samples) | 0 words | 0 in 24 runs | RTL beside the extracted INT1, every dc run | met |
| cosim_words (and _high_input, _samples) | 5 words | 6 in every run | RTL beside the extracted INT1, every dc run | met |

The extracted DAC bottom plates couple 8.15 fF more into the crossed
summing nodes than into the direct ones, so y1 carries f v = 0.38 mV of
the bit that the DAC holds at the end of phi1, where INT2 samples it. The
model reads that wiring from the extraction and carries the term, and the
agreement residual takes its change from cycle to cycle; without it the
residual read 0.42 to 0.55 mV (design notes 9.5 and 9.6). The same
extraction adds wiring between each loop capacitor's plates, which the
model reads; it leaves a DC gain of 1.013 (design notes 9.4), tabled per
mismatch sample in the datasheet with the untrimmed offset.

The sndr row is judged on the SNDR of the noise power averaged over 16 fixed
start states, because one record is a chaotic draw, with the comparator
offset (|mean| + 3 sigma of twelve seeded mismatch samples, 8.5 to 8.8 mV)
at both signs and the worse one judged. The model's noise is an estimate
from `.noise` of the OTAs and kT/C of the sampling capacitors, drawn as
seeded white noise; ngspice devices are silent in transient.

Four planted faults are `[[fault]]` entries, each caught: the CIC's
output register narrowed to 13 bits (decimator_words, 204 words differ,
all in the full-scale records), OTA1 fold
cascodes entered at L = 7 um (ota1_pm_dm), Cg entered as two units a side
in the INT1 array table, so that it is drawn and extracted twice as large
(sndr, 54.8 to 55.0 dB at every corner and speed), and missing bottom-plate
vias on the lower rows of the INT1 capacitor array (LVS).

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

Records of the same kind with the trapezoidal rule, which CI's benches use, read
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
| `make layout` | INT1 GDS from layout/int1.py, extraction through `signoff extract`, the merged netlist, the layout picture |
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
row's criteria. The table below gives the CPU seconds a cycle of each
whole-modulator bench on one machine (eight 2 GHz cores): the mean over the
runs of the sign-off run in CI with the extracted INT1, eight runs at a
time, and single 40-cycle runs at tt of the same benches (the start-up
bench with its supply ramp before them) with the extracted INT1 and with
the INT1 schematic, seven runs at a time. A run's time is its wall-clock
time with no more runs than cores.

| Bench | Speed | Extracted INT1, CI | Extracted INT1, 40 cycles | INT1 schematic, 40 cycles |
|---|---|---|---|---|
| dc | fast | 3.13 s | 2.81 s | 2.82 s |
| dc | slow | 3.57 s | 3.34 s | 3.69 s |
| agreement | fast | 3.17 s | 3.49 s | 3.00 s |
| agreement | slow | 3.44 s | 3.81 s | 3.24 s |
| overload | fast | 2.78 s | 2.30 s | 2.86 s |
| start-up | fast | 2.30 s | 1.70 s | 1.68 s |
| start-up | slow | 3.29 s | 2.89 s | 2.60 s |

The dc bench also runs the decimation filter's RTL beside the transistors,
as a Verilator model that make builds once a checkout in about 8 CPU
seconds. Four pairs of 288-cycle dc runs at tt, fast, +0.3 FS with the
merged extracted INT1, outside CI on the eight-core AMD EPYC machine,
read 0.698 CPU s a cycle with the filter and 0.701 s without it, within
the machine's scatter (design notes 12.7).

Magic extracts the drawn INT1 as 299 MOSFET fingers and 918 MIM units
against 125 MOSFETs in the schematic. Merged (`layout/merge_fingers.py`),
it has 102 MOSFETs and 15 capacitor instances, with the same operating
point and settling (`make merge-check`). On the machine of the earlier CI
runs a 40-cycle dc run at tt, fast took 53.2 CPU s with Magic's netlist,
33.8 s merged and 31.3 s with the INT1 schematic (design notes 9.1).

The last whole CI (`.ci/run` from a clean clone of revision 73310fd with
an empty HOME, on an eight-core AMD EPYC machine with nothing else
running) took 32.9 minutes of wall-clock time and 232.3 CPU minutes (user
plus system, as `.ci/run` prints at its end), exit 0, with SIGNOFF PASS
for both configurations. The decimation filter adds about 7.8 CPU minutes
of it: the flow 7.0 (421 CPU s on one thread, as the flow bench prints in
that run), and, timed alone on the same machine, the decimator bench and
its planted fault about 19 CPU s each and the Verilator model of the dc
bench about 9 CPU s. Whole-modulator cycles did not grow, and the dc
bench's CPU time a cycle is unchanged within the machine's scatter. The revision before the filter, b993705, took 31.6 minutes and
236.6 CPU minutes on the same machine. Per-bench times were not summed.
On the machine of the table above, the
whole CI of revision 5dcb983 took 88.1 minutes and 676 CPU minutes and
ended SIGNOFF PASS for both configurations, before the decimation filter's
rows were in the lock. There the dc bench
took 373 CPU minutes (24 runs of 288 cycles, summed run times), the
agreement bench 95, the overload and start-up benches 69, the int1 bench 34
in both configurations, the model bench 19, and the remaining benches,
faults and layout checks the rest. Both are over the 200 CPU minutes that
a 2-core machine can give CI in its 120 minutes, so `ci_cost` stays in
`signoff/pending`. On that machine each whole-modulator bench took 2.8 to
3.5 times the CPU time a cycle that it took in an earlier CI run on
another machine, where the whole CI took 217.6 CPU minutes (design notes
9.3).

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | ota1, ota2, int1 and int2 with their networks, the generated INT1 capacitor array, comparator, detector, clockgen, bias and the top level jasrez |
| `layout/` | the INT1 capacitor table, its schematic generator, the gdstk layout script, the merge of the extracted netlist and its check, and the picture script |
| `benches/` | one ngspice deck a bench, the pin drive, the post script `measure.py`, and the decimation filter's testbench and its driver |
| `model/` | loop equations, SNDR calculator, netlist reader, block characterisation with its decks, the agreement and sine post scripts, the integrator residuals, the loop fitted to a record and the start-state study |
| `rtl/` | the decimation filter, one SystemVerilog module a file, and its generated taps |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `signoff/` | the jasrez and int1 configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the post scripts, the model and the datasheet script, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the gm/ID table generator and reader, and the half-band tap generator |
| `doc/` | datasheet and its generator, design review, design notes, plots and the INT1 layout picture |
