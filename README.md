# LOBAR

LOBAR is a 77 GHz differential Colpitts VCO for an automotive radar transceiver in IHP SG13G2, delivered
as hard IP. It runs from the 1.8 V rail (1.71 to 1.89 V) that it shares with the PLL's logic, so its
headline figure is low frequency pushing by supply. The core is a single npn13G2 per side with a
cap_cmim capacitor C1 across each base-emitter junction, which swamps the HBT's own capacitance and ties
the frequency to passives. Tuning is by npn13G2 base-collector varactors and a 3-bit switched cap_cmim
band bank. The bias is a mirror from a bench reference current, whose band-switched legs add core
current at the lossier band codes so that the tank swing holds, and a MOS-HBT cascode buffer drives
100 ohm differential.

```
 IREF  EN                          VTUNEP VTUNEN BAND[2:0]
   |    |                               |    |     |
 +-v----v---+ VBB  L_B  BASEP/N  +------v----v-----v------+
 |lobar_bias|--R--/\/\---+-------|  lobar_tune: lobar_var, |
 +----------+             |      |  lobar_bank (3-bit bank)|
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

The core (lobar_core), the varactors (lobar_var) and the bank's unit and level cells are drawn. Every
whole-circuit figure below comes from their capacitance-only extraction, with the estimated inductance
and resistance of their wiring as straps at the cell ports and the bias and the buffer as schematics
(source "extracted"); a block bench on a schematic block is marked "schematic", the layout script's
estimates "layout", and the Python model's estimates "model". Every figure comes from the whole `signoff
run signoff/lobar.toml` of commit f791835 (SIGNOFF OPEN, every failed row on the pending list, both
planted faults caught), run with the document changes since then in the working tree. One bench at one corner is `signoff sim signoff/lobar.toml BENCH
--corner CORNER`. The specification's limits are in signoff/lobar.limits.toml, and the rows that are not
met are listed with their reasons in signoff/pending. Every transient frequency is corrected for its
trapezoidal step (0.5 ps, 0.25 ps in the startup bench); against a 0.125 ps run the corrected figure is 0.05 to 0.09% high (doc/notes.rst,
"Frequency read with the transient step's error").

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Start-up, EN to 90% amplitude (band 4) | at most 5 ns | 2.42 ns | 3.36 ns | 2.10 ns | startup | extracted |
| Start-up over 10 mismatch seeds | at most 5 ns | 2.26 to 2.74 ns (10) |  |  | startup | extracted |
| Start-up at band codes 0 and 7, Vtune 0 V (project) | at most 5 ns | 2.27, 2.70 ns | 3.09, 4.08 ns | 2.05, 2.20 ns | startup | extracted |
| Clean period, spread of settled periods | at most 1% (tt) | 0.04% | 0.04% | 0.04% | startup | extracted |
| Frequency at band 4, Vtune = VCC/2 |  | 76.22 GHz | 74.02 GHz | 78.90 GHz | startup | extracted |
| Output power at band 4 |  | 0.66 dBm | -0.46 dBm | 0.92 dBm | startup | extracted |
| Output power over 10 mismatch seeds | at least -3 dBm | 0.03 to 1.45 dBm (10) |  |  | startup | extracted |
| Supply power at band 4 | at most 130 mW (tt) | 67.2 mW | 61.5 mW | 74.2 mW | startup | extracted |
| Supply current at band 4 |  | 37.3 mA | 36.0 mA | 39.3 mA | startup | extracted |
| Second harmonic at OUTP and OUTN, third harmonic differential |  | -12.5, -12.4, -25.2 dBc | -13.9, -13.8, -26.7 dBc | -13.8, -13.6, -24.9 dBc | startup | extracted |
| Peak VCE from enable, once the core conducts (project) | at most 1.6 V | 1.76 V | 1.70 V | 1.87 V | startup | extracted |
| Amplitude drift across the measured window (project) | at most 0.5% | 0.06% | 0.13% | 0.07% | startup | extracted |
| In-phase against differential swing, codes 0 and 7 (project) | at most -6 dB | -16.2, -21.2 dB | -17.0, -24.0 dB | -16.8, -22.0 dB | startup | extracted |
| Best band's margin over 76 to 77 GHz | at least 0 GHz | +0.01 GHz | -1.89 GHz | -1.43 GHz | sweep | extracted |
| Band span, codes 7 to 0 |  | 74.97 to 77.61 GHz | 73.08 to 75.11 GHz | 77.43 to 80.27 GHz | sweep | extracted |
| Least overlap of adjacent bands | at least 0.5 GHz (project 1.0) | 0.68 GHz | 0.64 GHz | 0.98 GHz | sweep | extracted |
| Bands oscillating at every tuning point | 8 | 8 | 8 | 8 | sweep | extracted |
| Peak VCE of core and buffer HBTs | at most 1.6 V | 1.37 V | 1.32 V | 1.54 V | sweep | extracted |
| Peak forward B-C voltage of the core (project) | at most 0.2 V | 0.05 V | 0.09 V | 0 V | sweep | extracted |
| Base swing spread over bands and tuning (project) | at most 30% | 16.7% | 26.1% | 19.0% | sweep | extracted |
| Emitter common mode at 2f0, largest |  | 34.2 mV | 27.3 mV | 42.1 mV | sweep | extracted |
| Step-corrected frequency against a 0.125 ps run |  | 0.063% | 0.040% | 0.083% | sweep | extracted |
| One band over 76 to 81 GHz (stretch) | at least 0 GHz | -3.39 GHz |  |  | sweep | extracted |
| Pushing at mid-tune, largest step | at most 1 GHz/V | 0.46 GHz/V | no mid-tune (0.39 GHz/V at the nearest point) | no mid-tune (0.66 GHz/V at the nearest point) | midtune | extracted |
| Output power at mid-tune | at least -3 dBm | 0.38 dBm | no mid-tune (-1.35 dBm) | no mid-tune (0.79 dBm) | midtune | extracted |
| Phase noise at 1 MHz, Leeson's estimate | at most -80 dBc/Hz (stretch -87) | -92.5 dBc/Hz | -92.5 dBc/Hz (nearest point) | -91.4 dBc/Hz (nearest point) | model | model |
| Model frequency error after its correction | at most 1% | 0.62% | 0.32% | 0.62% | model | model against extracted |
| Model frequency error without the correction | | 1.72% | 0.59% | 2.86% | model | model against extracted |
| Largest tank path inside a drawn cell (project) | at most 1.5 pH | 11.45 pH |  |  | paths | layout |
| Paths of 0.5 pH or more that no strap carries (project) | 0 | 1 |  |  | paths | layout |
| Core against tank loss at code 7 (project) | at least 1.5 | 1.35 | 1.20 | 1.44 | tank | extracted |
| k = (C1 + C_BE) / C_BE (project) | at least 2 | 3.33 | 3.69 | 3.13 | tank | extracted |
| Resonance change for 10% more core current (project) | at most 0.3% | 0.31% | 0.20% | 0.40% | tank | extracted |
| Varactor change, 0 V to VCC (project) | at least 8% | 9.54% | 8.39% | 12.72% | tune_cv | extracted |
| Bank LSB step, on/off ratio, Q on (project) | at least 4 fF, 2.5, 2.5 | 4.14 fF, 1.58, 3.51 | 3.40 fF, 1.45, 2.95 | 3.64 fF, 1.53, 3.80 | bank | extracted |
| Bias loops, least phase margin (project) | at least 45 deg | 68.9 deg | 62.9 deg | 73.1 deg | loopgain | schematic |
| Bias current (project) | at most 2 mA | 1.90 mA | 1.71 mA | 1.96 mA | bias | schematic |
| Buffer output power (stretch) | at least 0 dBm | 3.86 dBm | 4.16 dBm | 2.84 dBm | buffer | schematic |

No band reaches 76.5 GHz at slow_cold or fast_hot, so those corners have no mid-tune point. The
midtune bench prints no figure there and reports the nearest point, and the model's phase noise there
is given at its nearest point. The drawn cells pass the kit's DRC and LVS (`signoff run
signoff/lobar_core.toml`, `signoff run signoff/lobar_tune.toml`). Capacitance-only extraction sees no
inductance, so every tank current path of the drawn cells is estimated by the layout script and carried
in the netlists as a strap (doc/design.rst, "Layout"); signoff/pending says so under a 'tool:' row. The
datasheet (doc/datasheet.rst) holds the band edges at every corner, K_VCO, the harmonics and the model.
The design is described in doc/design.rst, and the trade-offs behind the unmet rows in doc/notes.rst.

![Frequency against Vtune for every band at the three corners](doc/sweep_bands.png)

![Phase noise against offset, model estimate](doc/phase_noise.png)

![Layout of lobar_core above the varactor cell and the bank](doc/layout.png)

The plots in doc/ are generated by `make datasheet` (`python3 -m lobar.plots build/signoff/lobar doc`)
from the same whole run, and the layout picture by `klayout -zz -rd png=doc/layout.png -r
layout/lobar_layout.py`.

## Use

The main job simulates the whole circuit from enable at the typical corner and prints the start-up
time, output power and supply power:

    make run

The tests run the measurement code's unit tests, draw the leaf cells (`make layout`, KLayout with
the kit's PCells) and then `signoff run` on every configuration in signoff/:

    make test

`make test` needs `signoff`, the project's sign-off tool, on PATH, together with ngspice 45, KLayout
and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` that ends in SIGNOFF PASS is signed off.
A run that ends in SIGNOFF OPEN has failed only items listed in signoff/pending. Both commands create
a virtual environment in build/venv from the system's python3 and install requirements.txt into it,
and every bench runs with that environment's python3.

Two longer runs are make targets outside CI, whose printed results are committed under runs/:
`make crossings` (the startup, midtune and sweep benches at the crossings of the specification's
ranges that the three corners leave out; doc/design.rst, "Verification", sums up its record) and `make sweep-mismatch` (the sweep on ten fixed seeds at tt).

After a whole run, `make datasheet RUN="..."` draws the plots into doc/ and writes the datasheet's
tables (doc/datasheet_figures.rst, a generated file) from build/signoff/lobar, with RUN naming the run
in the file. The VCO model that a PLL designer can use in place of the transistors is lobar/model.py;
doc/datasheet.rst describes it.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, the top level and the lumped inductor |
| benches/ | ngspice decks: whole-circuit start-up and block benches |
| lobar/ | measurement code, the sweep, mid-tune, tank and model benches, the VCO model and the plot and datasheet generators |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases and planted faults in tests/faults |
| layout/ | the KLayout script that draws the leaf cells and estimates their tank current paths |
| runs/ | the crossings configuration and the recorded results of the longer runs |
| doc/ | datasheet, design description, review table, design notes, plots and the layout picture |
