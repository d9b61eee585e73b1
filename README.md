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
CPU-time aim (section 5). `signoff run` ends SIGNOFF OPEN: every row that is
not met, and every part not built, stands in `signoff/pending` with its figure
and reason. Only SIGNOFF PASS is signed off. The datasheet is
`doc/datasheet.rst`.

## 2. Results

RESULTS_PLACEHOLDER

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

`make test` is the test command. It runs the pytest tests and `signoff run` on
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

Each run of a bench is one ngspice thread. A 20-cycle and a 60-cycle dc run
at tt, fast, timed with four runs at a time, give 0.66 s per cycle on the
schematic and 1.22 s per cycle with the extracted INT1 (1 219 devices and
1 116 wiring capacitors on 64 nets). The dc bench of 320 cycles therefore takes
about 3.5 minutes a run on the schematic. The crossings (`make crossings`)
took 11 minutes on five cores. The whole CI (`.ci/run` from a clean clone)
took 33 minutes 52 seconds of wall-clock time and 238 CPU minutes on eight
cores, over the 200 CPU-minute aim, and ended SIGNOFF OPEN for both
configurations.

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
