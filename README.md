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
```

## 1. Status

The whole modulator runs on transistors (schematic with junction areas and
estimated wire loads) at every corner, with an overload detector that resets
both integrators for one cycle when |y2| passes about 1.1 V. The Python loop
model (`model/`) takes its block figures from simulations that its own bench
makes at each corner and speed, and gives the SNDR row. The first integrator
(INT1) is drawn: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and an LVS match (`signoff run signoff/int1.toml`). The
whole-modulator benches still simulate the INT1 schematic, because the
extracted INT1 costs about twice as much a cycle and CI would pass its
CPU-time aim (section 5). `signoff run` ends SIGNOFF PASS for the whole
modulator (kind models, schematic and model) and SIGNOFF OPEN for the drawn
INT1: every row that is not met, and every part not built, stands in
`signoff/pending` with its figure and reason. Only SIGNOFF PASS is signed
off. The datasheet is `doc/datasheet.rst`.

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C) from the
`signoff run` of each configuration in `.ci/run` on a clean clone of this
revision. The Netlist column
says what was simulated: the transistor rows run the schematic, the settle
rows of the int1 configuration run the extracted INT1 with the other blocks
as schematics, and the model rows run the loop model on block figures taken
from the schematic at the same corner and speed.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| dc_typical | 0.02 FS | 0.0125 FS | tt fast, 5 mismatch samples | schematic | met |
| dc_corners | 0.02 FS | 0.0125 FS | every corner and speed | schematic | met |
| int1_swing | 0.6 V | 0.352 V | ff fast, vin -0.3 | schematic | met |
| int2_swing | 0.6 V | 0.372 V | ff fast, vin -0.3 | schematic | met |
| overload_recovery | 20 cycles | 9 cycles | ss fast, vin -1.2 | schematic | met |
| startup | 50 cycles | 3 cycles | ss slow | schematic | met |
| settle_fast | 40 ns | 33.0 ns | ss fast, -40 C | schematic | met |
| settle_fast | 40 ns | 39.8 ns | ss fast, 85 C | extracted INT1 | pending (other cells not drawn) |
| settle_slow | 160 ns | 102.3 ns | ss slow, 85 C | schematic | met |
| settle_slow | 160 ns | 133.4 ns | ss slow, 85 C | extracted INT1 | pending (other cells not drawn) |
| ota1_pm_dm | 60 deg | 78.0 deg | ff slow, -40 C | schematic | met |
| ota1_pm_cm | 50 deg | 94.5 deg | ss slow, 85 C | schematic | met |
| ota2_pm_dm | 60 deg | 66.0 deg | ff slow, -40 C | schematic | met |
| ota2_pm_cm | 50 deg | 87.9 deg | tt fast, 85 C | schematic | met |
| power_fast | 1.8 mW | 1.11 mW | tt fast | schematic | met |
| power_slow | 0.55 mW | 0.284 mW | tt slow | schematic | met |
| sndr | 58 dB | 58.36 dB | ff slow (58.36 to 58.62 dB over six runs) | model | met |
| agreement | 10 % | 3.09 % | ff slow | model and schematic | met |
| sndr_stretch | 64 dB | 58.36 dB | tt fast | model | stretch, missed |

The project's own rows are met in the same runs: no detector reset in the dc
test at +-0.3 FS at any corner and speed, nor at +-0.8 FS at tt; detector
firing level 1.065 to 1.136 V (window 1.02 to 1.15 V); a bit margin of 46 ns
or more before phi1e falls (limit 10 ns); and an RMS residual of the
per-cycle change of y1 against b x - a v - g y2 of 0.048 to 0.078 mV (limit
0.25 mV, half of the 0.51 mV that a second Cg unit adds). The extracted INT1
settles in 22.3 to 39.8 ns fast and 73.4 to 133.4 ns slow; the fast figure at
ss, 85 C leaves 0.2 ns of margin.

The sndr row is judged on the SNDR of the noise power averaged over 16 fixed
start states, because one record is a chaotic draw. Over 50 start states at
tt, single records read 57.6 to 58.9 dB (mean 58.4 dB) at fast speed and
58.0 to 59.2 dB (mean 58.5 dB) at slow speed (`make model`, and the
datasheet's Model section).
The model's noise is an estimate from `.noise` of the OTAs and kT/C of the
sampling capacitors, drawn as seeded white noise; ngspice devices are silent
in transient.

Three planted faults are `[[fault]]` entries, each caught: OTA1 fold
cascodes entered at L = 7 um (ota1_pm_dm), Cg entered as two units a side
(sndr, 55.1 to 55.3 dB at every corner and speed), and missing bottom-plate vias on the lower rows of the
INT1 capacitor array (LVS).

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

## 4. Use

Sign-off needs `signoff`, the project's sign-off tool, with ngspice 45 and the
sky130A kit under `$PDK_ROOT`. On a fresh machine with those installed, set up
and run one bench, then the tests:

```
python3 -m pip install numpy pytest gdstk matplotlib && make bench B=int1 SPEED=fast CORNER=tt
make test
```

The specification names NumPy and SciPy for the model; the model needs only
NumPy, so SciPy is not installed. `make test` is the test command. It runs the pytest tests and `signoff run` on
every configuration in `signoff/`, and `.ci/run` calls it from a clean clone
with an empty HOME. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS means signed off.

| Target | Action |
|---|---|
| `make tables` | gm/ID tables from ngspice sweeps into `build/tables` |
| `make bench B=dc SPEED=slow CORNER=ss` | one bench through `signoff sim` (VIN= for dc and overload) |
| `make test` | pytest, then `signoff run` |
| `make layout` | INT1 GDS from layout/int1.py, extraction through `signoff extract`, the layout picture |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make model SPEED=slow CORNER=ss` | block characterisation and the model at one corner and speed, as in CI, then single records over 50 start states |
| `make datasheet` | `doc/datasheet.rst` and its plots from the last sign-off run (needs matplotlib) |

## 5. Simulation cost

Each run of a bench is one ngspice thread, and the whole-modulator benches
use the KLU solver with a 2.5 ns maximum step. In the sign-off run of this
revision, with eight runs at a time, a dc run of 320 cycles took about 270 s
at fast speed and 410 s at slow speed (0.85 and 1.3 s a cycle). The dc bench
took 124 CPU minutes in all (24 runs), the agreement bench 34, the int1 bench
27 (12 runs), the start-up and overload benches 26, the model bench 5 and the
remaining benches 27. The extracted INT1 cost 1.22 s a dc cycle against 0.66 s
for the schematic (tt, fast, four runs at a time, before the KLU solver), so
the whole-modulator benches keep the schematic. The crossings (`make
crossings`) took 11 minutes on five cores.

The whole CI (`.ci/run` from a clean clone, eight cores) took 45 minutes 49
seconds of wall-clock time and 339 CPU minutes, and ended SIGNOFF PASS for
jasrez and SIGNOFF OPEN for int1. That is over both aims of 30 minutes and
200 CPU minutes, and stands in `signoff/pending` (ci_cost); no locked row and
no lead-in has been cut.

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | ota1, ota2, int1 and int2 with their networks, the generated INT1 capacitor array, comparator, detector, clockgen, bias and the top level jasrez |
| `layout/` | the INT1 capacitor table, its schematic generator, the gdstk layout script and the picture script |
| `benches/` | one ngspice deck a bench, the pin drive, and the post script `measure.py` |
| `model/` | loop equations, SNDR calculator, netlist reader, block characterisation with its decks, the agreement post script and the start-state study |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the post scripts, the model and the datasheet script, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the gm/ID table generator |
| `doc/` | datasheet and its generator, design review, design notes, plots and the INT1 layout picture |
