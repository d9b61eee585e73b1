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

The table below gives the worst figure of each row of the specification over
the corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 85 C), from the
sign-off run (`signoff run signoff/jasrez.toml`, the CI run of this revision).
Every figure comes from the schematic, with junction areas and estimated wire
loads; nothing is extracted yet. A pending row is listed in
`signoff/pending` with its cause.

| Row | Limit | tt fast | tt slow | Worst | Where | Status |
|---|---|---|---|---|---|---|
| dc_typical | 0.02 FS | 0.0125 FS | | 0.0125 FS | tt fast, vin 0.3, 5 mismatch samples | met |
| dc_corners | 0.02 FS | 0.0125 FS | 0.0047 FS | 0.081 FS | ss fast, vin -0.3 and 0.3 | pending |
| int1_swing | 0.6 V | 0.297 V | 0.339 V | 0.363 V | ff fast, vin -0.3 | met |
| int2_swing | 0.6 V | 0.371 V | 0.351 V | 0.378 V | ff fast, vin -0.3 | met |
| overload_recovery | 20 cycles | 23 cycles | | 32 cycles | ss fast, vin -1.2 | pending |
| startup | 50 cycles | 0 cycles | 0 cycles | 3 cycles | ss slow | met |
| settle_fast | 40 ns | 26.1 ns | | not settled in phi2 | ss fast, -40 and 85 C | pending |
| settle_slow | 160 ns | | 85.9 ns | not settled in phi2 | ss slow, -40 C | pending |
| ota1_pm_dm | 60 deg | 97.2 deg | 88.4 deg | 82.3 deg | ss slow, -40 C | met |
| ota1_pm_cm | 50 deg | 97.9 deg | 95.6 deg | 89.6 deg | ss fast, -40 C | met |
| ota2_pm_dm | 60 deg | 71.1 deg | 66.1 deg | 64.9 deg | ff slow, -40 C | met |
| ota2_pm_cm | 50 deg | 88.6 deg | 88.2 deg | 88.2 deg | tt slow, 85 C | met |
| power_fast | 1.8 mW | 1.10 mW | | 1.10 mW | tt fast | met |
| power_slow | 0.55 mW | | 0.281 mW | 0.281 mW | tt slow | met |
| sndr, agreement | 58 dB, 10 % | | | | model not built | pending |
| sndr_stretch | 64 dB | | | | model not built | stretch, not measured |

The tt columns give the worse of the two inputs or the two temperatures. A
startup figure of 0 cycles means that both integrators and both common modes
were settled in the first cycle after the 5 us ramp.

Where the settle rows do measure, INT1 settles in 16.2 to 26.1 ns at fast
speed (tt and ff) and in 72.6 to 114.5 ns at slow speed (tt, ff, and ss at
85 C), with the step printed as step_v between 0.499 and 0.507 V. The
cause of the ss failures is the mid-supply transmission gates, whose
on-resistance rises about 46 times from tt to ss at -40 C (design notes,
section 4.1).

A mismatch run of the OTA1 bench (`signoff sim signoff/jasrez.toml ota1
--corner tt --at speed=1 --at temp=27 --samples 5`, schematic) gives input
offsets of -0.54, 0.32, 1.98, 0.28 and 0.53 mV, a sigma of 0.92 mV against
the 1 mV budget.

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

Each run of a bench is one ngspice thread. In the sign-off run of this
revision, with eight runs at a time on eight cores, one 320-cycle dc run of
the whole modulator took the wall-clock times below.

| Corner | Speed | Run time | Per cycle |
|---|---|---|---|
| tt | fast | 217 s | 0.68 s |
| tt | slow | 235 s | 0.73 s |
| ss | fast | 219 s | 0.68 s |
| ss | slow | 249 s | 0.78 s |

The whole CI (`.ci/run` from a clean clone) took 15 minutes 17 seconds of
wall-clock time and 117 CPU minutes on eight cores, of which the spec check
of `signoff run` took 914 s. It ends SIGNOFF OPEN.

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | ota1, ota2, int1, int2, comparator, clockgen, bias and the top level jasrez |
| `benches/` | one ngspice deck a bench, the pin drive, and the post script `measure.py` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the post script, with their inputs in `tests/cases/` |
| `tools/` | the gm/ID table generator |
| `doc/` | design review and design notes |
