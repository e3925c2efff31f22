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

The core (lobar_core) and the tuning block (lobar_tune) are drawn. Every whole-circuit figure below
comes from their capacitance-only extraction with the bias and the buffer as schematics (source
"extracted"), a block bench on a schematic block is marked "schematic", and the Python model's
estimates "model". Every figure comes from the whole `signoff run signoff/lobar.toml` that `.ci/run`
made from a fresh clone of commit a712fd3 (28.9 minutes, 178 CPU-minutes on 8 cores), and the runs of
e3c9339 and d3b2580 printed the same figures. One bench at
one corner is `signoff sim signoff/lobar.toml BENCH --corner CORNER`. The specification's limits are
in signoff/lobar.limits.toml, and the rows that are not met are listed with their reasons in
signoff/pending. The transient benches read every frequency about 0.5% low because of their 0.5 ps
step (doc/notes.rst, "Frequency error of the transient step").

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Start-up, EN to 90% amplitude (band 4) | at most 5 ns | 2.30 ns | 3.59 ns | 2.01 ns | startup | extracted |
| Start-up over 10 mismatch seeds | at most 5 ns | 2.20 to 2.39 ns (10) |  |  | startup | extracted |
| Start-up at band codes 0 and 7, Vtune 0 V (project) | at most 5 ns | 2.56, 2.69 ns | 3.35, 3.82 ns | 2.58, 2.62 ns | startup | extracted |
| Clean period, spread of settled periods | at most 1% (tt) | 0.16% | 0.12% | 0.24% | startup | extracted |
| Frequency at band 4, Vtune = VCC/2 |  | 76.02 GHz | 73.87 GHz | 78.80 GHz | startup | extracted |
| Output power at band 4 |  | 1.68 dBm | 0.65 dBm | 2.21 dBm | startup | extracted |
| Output power over 10 mismatch seeds | at least -3 dBm | 1.37 to 1.98 dBm (10) |  |  | startup | extracted |
| Supply power at band 4 | at most 130 mW (tt) | 66.1 mW | 62.0 mW | 71.4 mW | startup | extracted |
| Supply current at band 4 |  | 36.7 mA | 36.2 mA | 37.8 mA | startup | extracted |
| Second harmonic at OUTP, third harmonic differential |  | -5.8, -26.9 dBc | -7.8, -48.8 dBc | -5.2, -20.1 dBc | startup | extracted |
| In-phase against differential swing, codes 0 and 7 (project) | at most -6 dB | -11.5, -12.1 dB | -12.7, -15.8 dB | -11.4, -11.0 dB | startup | extracted |
| Best band's margin over 76 to 77 GHz | at least 0 GHz | -0.01 GHz | -1.69 GHz | -1.05 GHz | sweep | extracted |
| Band span, codes 7 to 0 |  | 74.55 to 77.83 GHz | 72.81 to 75.31 GHz | 77.05 to 80.63 GHz | sweep | extracted |
| Least overlap of adjacent bands | at least 0.5 GHz (project 1.0) | 0.62 GHz | 0.60 GHz | 0.92 GHz | sweep | extracted |
| Bands oscillating at every tuning point | 8 | 8 | 8 | 8 | sweep | extracted |
| Peak VCE of core and buffer HBTs | at most 1.6 V | 1.39 V | 1.31 V | 1.57 V | sweep | extracted |
| Peak forward B-C voltage of the core (project) | at most 0.2 V | 0.11 V | 0.13 V | 0.12 V | sweep | extracted |
| Base swing spread over bands and tuning (project) | at most 30% | 6.8% | 20.9% | 19.2% | sweep | extracted |
| One band over 76 to 81 GHz (stretch) | at least 0 GHz | -3.17 GHz |  |  | sweep | extracted |
| Pushing at mid-tune, largest step | at most 1 GHz/V | 0.61 GHz/V | no mid-tune (0.43 GHz/V at 75.3 GHz) | no mid-tune (1.15 GHz/V at 77.0 GHz) | midtune | extracted |
| Output power at mid-tune | at least -3 dBm | 1.48 dBm | no mid-tune (-0.41 dBm) | no mid-tune (2.55 dBm) | midtune | extracted |
| Phase noise at 1 MHz, Leeson's estimate | at most -80 dBc/Hz (stretch -87) | -93.3 dBc/Hz | -93.3 dBc/Hz (nearest point, 75.3 GHz) | -93.3 dBc/Hz (nearest point, 77.0 GHz) | model | model |
| Model frequency error after its correction | at most 1% | 0.23% | 0.34% | 0.26% | model | model against extracted |
| Model frequency error without the correction | | 2.82% | 1.41% | 4.04% | model | model against extracted |
| Core against tank loss at code 7 (project) | at least 1.5 | 1.46 | 1.27 | 1.59 | tank | extracted |
| k = (C1 + C_BE) / C_BE (project) | at least 2 | 3.33 | 3.69 | 3.11 | tank | extracted |
| Resonance change for 10% more core current (project) | at most 0.3% | 0.27% | 0.18% | 0.33% | tank | extracted |
| Varactor change, 0 V to VCC (project) | at least 8% | 9.20% | 8.21% | 11.61% | tune_cv | extracted |
| Bias loops, least phase margin (project) | at least 45 deg | 53.9 deg | 56.2 deg | 55.8 deg | loopgain | schematic |
| Bias current (project) | at most 2 mA | 1.89 mA | 1.70 mA | 1.98 mA | bias | schematic |
| Buffer output power (stretch) | at least 0 dBm | 3.86 dBm | 4.16 dBm | 2.84 dBm | buffer | schematic |

No band reaches 76.5 GHz at slow_cold or fast_hot, so those corners have no mid-tune point. The
midtune bench prints no figure there and reports the nearest point, and the model's phase noise there
is given at its nearest point. The drawn cells pass the kit's DRC and LVS (`signoff run
signoff/lobar_core.toml`, `signoff run signoff/lobar_tune.toml`). The datasheet (doc/datasheet.rst)
holds the band edges at every corner, K_VCO, the harmonics and the model. The design is described in
doc/design.rst, and the trade-offs behind the unmet rows in doc/notes.rst.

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
`make crossings` (the startup and sweep benches at the crossings of the specification's ranges that
the three corners leave out) and `make sweep-mismatch` (the sweep on ten fixed seeds at tt).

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
