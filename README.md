# LOBAR

LOBAR is a 77 GHz differential Colpitts VCO for an automotive radar transceiver in IHP SG13G2, delivered
as hard IP. It runs from the 1.8 V rail (1.71 to 1.89 V) that it shares with the PLL's logic, so its
headline figure is low frequency pushing by supply. The core is a single npn13G2 per side with a
cap_cmim capacitor C1 across each base-emitter junction, which swamps the HBT's own capacitance and ties
the frequency to passives. Tuning is by npn13G2 base-collector varactors and a 3-bit switched cap_cmim
band bank, the bias is a mirror from a bench reference current, and a MOS-HBT cascode buffer drives
100 ohm differential.

```
 IREF  EN                          VTUNEP VTUNEN BAND[2:0]
   |    |                               |    |     |
 +-v----v---+ VBB  L_B  BASEP/N  +------v----v-----v------+
 |lobar_bias|--R--/\/\---+-------|       lobar_tune        |
 +----------+             |      | BC varactors, 3-bit bank|
   VGB| |VCAS             |      +-------------------------+
      | |        +--------v----------+
      | |        |    lobar_core     |  EMITP/N --L_EE-- REP/N
      | |        | Q1 Q2, C1, C_E,   |
      | |        | R_E (rsil)        |
      | |        +--------+----------+
      | |                 | COLP/COLN (L_C to VCC)
      v v                 v  L_G
 +-----------------------------------+
 |  lobar_buffer  MOS-HBT cascode     |--> OUTP/OUTN, 100 ohm differential
 +-----------------------------------+
```

## Results

All figures are from the schematic with estimated wire loads; the core is not drawn yet. Each row names
the bench that made it, in the whole `signoff run signoff/lobar.toml` (`make signoff`); one bench at one
corner is `signoff sim signoff/lobar.toml BENCH --corner CORNER`.
The specification's limits are in signoff/lobar.limits.toml. Rows that are not met are listed, with
their reasons, in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Start-up, EN to 90% amplitude (band 4) | at most 5 ns | 3.39 ns | 4.52 ns | 2.75 ns | startup |
| Start-up over 10 mismatch seeds | at most 5 ns | 3.36 to 3.47 ns | | | startup |
| Start-up at band codes 0 and 7, Vtune 0 V (project) | at most 5 ns | 3.89, 4.12 ns | 4.34 ns, does not start | 2.79, 3.63 ns | startup |
| Clean period, spread of settled periods | at most 1% | 0.15% | 0.15% | 0.29% | startup |
| Frequency at band 4, Vtune = VCC/2 | | 77.32 GHz | | | startup |
| Output power at band 4 | | 6.74 dBm | 5.54 dBm | 6.95 dBm | startup |
| Output power over 10 mismatch seeds | at least -3 dBm | 5.78 to 7.11 dBm | | | startup |
| Supply power | at most 130 mW | 83.8 mW | 74.0 mW | 91.8 mW | startup |
| In-phase against differential output swing, codes 0 and 7 (project) | at most -6 dB | -15.2, -17.9 dB | -20.6 dB, does not start | -12.8, -15.2 dB | startup |
| Best band's margin over 76 to 77 GHz | at least 0 GHz | 0.02 GHz | -0.52 GHz | -1.94 GHz | sweep |
| Band span, codes 7 to 0 | | 75.20 to 78.99 GHz | 74.07 to 76.48 GHz (bands 0 to 5) | 77.95 to 81.84 GHz | sweep |
| Least overlap of adjacent bands | at least 0.5 GHz (project 1.0) | 0.72 GHz | not measured | 1.24 GHz | sweep |
| Bands oscillating at every tuning point | 8 | 8 | 6 | 8 | sweep |
| Peak VCE of core and buffer HBTs | at most 1.6 V | 1.70 V | 1.57 V | 1.80 V | sweep |
| One band over 76 to 81 GHz (stretch) | at least 0 GHz | -2.01 GHz | | | sweep |
| Pushing at mid-tune, largest step | at most 1 GHz/V | 1.11 GHz/V | 2.99 GHz/V | no mid-tune (2.18 GHz/V at 77.94 GHz) | midtune |
| Output power at mid-tune | at least -3 dBm | 5.96 dBm | 6.80 dBm | no mid-tune (5.53 dBm at 77.94 GHz) | midtune |
| Phase noise at 1 MHz | at most -80 dBc/Hz | not built | | | model |
| Model frequency error | at most 1% | not built | | | model |

All values are schematic. At fast_hot no band reaches 76.5 GHz, so that corner has no mid-tune point;
the midtune bench prints no figure there and reports the nearest point, band 7 at Vtune = 0 V
(77.94 GHz). The block benches (`ft`, `tank`, `tune_cv`, `bank`, `buffer`,
`bias`) and their rows are described in doc/design.rst. The whole `signoff run` took 14.5 to 16 minutes on
8 cores and 101 to 111 CPU-minutes in the runs made so far; it ends SIGNOFF OPEN.

## Use

The main job simulates the whole circuit from enable at the typical corner and prints the start-up
time, output power and supply power:

    make run

The tests run the measurement code's unit tests and then `signoff run` on every configuration in
signoff/:

    make test

`make test` needs `signoff`, the project's sign-off tool, on PATH, together with ngspice 45 and the
IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only items listed in signoff/pending. Python packages come from
requirements.txt (`python3 -m pip install -r requirements.txt`).

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, the top level and the lumped inductor |
| benches/ | ngspice decks: whole-circuit start-up and block benches |
| lobar/ | measurement code and the sweep and mid-tune benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | design description, review table and design notes |
