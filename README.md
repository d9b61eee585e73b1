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
both integrators for one cycle when |y2| passes about 1.1 V. The first
integrator (INT1) is drawn: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, and an LVS match (`signoff run signoff/int1.toml`). The
whole-modulator benches still simulate the INT1 schematic, because the
extracted INT1 costs 1.2 s per dc cycle against 0.66 s and would take CI past
200 CPU minutes. The model and the datasheet are not built yet. `signoff run`
ends SIGNOFF OPEN: every row that is not met, and every part not built,
stands in `signoff/pending` with its figure and reason. Only SIGNOFF PASS is
signed off.

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C), from
`signoff sim` runs of this revision's circuit, one bench at a time. The
Netlist column says what was simulated. A pending row is listed in
`signoff/pending` with its cause.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| dc_typical | 0.02 FS | 0.0125 FS | tt fast, 5 mismatch samples | schematic | met |
| dc_corners | 0.02 FS | 0.089 FS | ff slow, vin +0.3 (0.0125 FS or less elsewhere) | schematic | pending |
| int1_swing | 0.6 V | 0.36 V | ff fast, vin -0.3 | schematic | met |
| int2_swing | 0.6 V | 0.39 V | ff fast, vin -0.3 | schematic | met |
| overload_recovery | 20 cycles | 9 cycles | ss fast, vin -1.2 | schematic | met |
| startup | 50 cycles | 3 cycles | ss slow | schematic | met |
| settle_fast | 40 ns | 31.7 ns | ss fast, -40 C | schematic | met |
| settle_fast | 40 ns | 39.8 ns | ss fast, 85 C | extracted INT1 | pending (other cells not drawn) |
| settle_slow | 160 ns | 133.4 ns | ss slow, 85 C | extracted INT1 | pending (other cells not drawn) |
| ota1_pm_dm | 60 deg | 88.9 deg | ss fast, -40 C | schematic | met |
| ota2_pm_dm | 60 deg | 65.0 deg | ff slow, -40 C | schematic | met |
| ota1_pm_cm, ota2_pm_cm | 50 deg | 86.5 deg or more | crossings included | schematic | met |
| power_fast | 1.8 mW | 0.98 mW | ss fast (tt from the sign-off run) | schematic | met |
| sndr, agreement | 58 dB, 10 % | | model not built | | pending |
| sndr_stretch | 64 dB | | model not built | | stretch, not measured |

The project's own rows are met in the same runs: no detector reset over the
dc test at +-0.8 FS at tt (five mismatch samples too), detector firing level
1.065 to 1.135 V at fast speed (window 1.02 to 1.15 V), and a bit margin of
46 ns or more before phi1e falls (limit 10 ns). The extracted INT1 settles in
22.3 to 39.8 ns fast and 73.4 to 133.4 ns slow over the three corners and both
ends of temperature; the fast figure at ss, 85 C leaves 0.2 ns of margin.

Two planted faults are listed as `[[fault]]` entries: OTA1 fold cascodes
entered at L = 7 um (caught by ota1_pm_dm) and missing bottom-plate vias on
the lower rows of the INT1 capacitor array (caught by LVS).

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
python3 -m pip install numpy pytest gdstk && make bench B=int1 SPEED=fast CORNER=tt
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
| `make model`, `make datasheet` | not built yet, fail with a message |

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
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the post script, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the gm/ID table generator |
| `doc/` | design review, design notes and the INT1 layout picture |
