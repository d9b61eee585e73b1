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
estimated wire loads) and converts at the typical corner. The model, the
INT1 layout and its extraction, the planted faults and the datasheet are not
built yet. `signoff run` ends SIGNOFF OPEN: every row that is not met, and
every part not built, stands in `signoff/pending` with its figure and reason.
Only SIGNOFF PASS is signed off.

## 2. Results

@@RESULTS@@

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
python3 -m pip install numpy pytest && make bench B=int1 SPEED=fast CORNER=tt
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
| `make model`, `make layout`, `make datasheet` | not built yet, fail with a message |

## 5. Simulation cost

@@COST@@

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | ota1, ota2, int1, int2, comparator, clockgen, bias and the top level jasrez |
| `benches/` | one ngspice deck a bench, the pin drive, and the post script `measure.py` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the post script, with their inputs in `tests/cases/` |
| `tools/` | the gm/ID table generator |
| `doc/` | design review and design notes |
