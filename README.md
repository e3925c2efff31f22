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

The core (lobar_core) and the tuning block (lobar_tune) are drawn, and every figure of the whole
circuit below comes from their capacitance-only extraction; the bias and the buffer are schematics.
Each row names its bench, and every figure comes from the whole `signoff run signoff/lobar.toml` that
`.ci/run` made from a fresh clone of the commit that added the layout's extraction to this table (21
minutes, 144 CPU-minutes on 8 cores). One bench at one corner is `signoff sim signoff/lobar.toml BENCH
--corner CORNER`. The specification's limits are in signoff/lobar.limits.toml. Rows that are not met
are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Start-up, EN to 90% amplitude (band 4) | at most 5 ns | 2.30 ns | 3.78 ns | 1.81 ns | startup |
| Start-up over 10 mismatch seeds | at most 5 ns | 2.23 to 2.34 ns | | | startup |
| Start-up at band codes 0 and 7, Vtune 0 V (project) | at most 5 ns | 2.22, 2.77 ns | 3.40, 4.01 ns | 1.86, 2.10 ns | startup |
| Clean period, spread of settled periods | at most 1% | 0.13% | 0.08% | 0.22% | startup |
| Frequency at band 4, Vtune = VCC/2 | | 76.13 GHz | 73.98 GHz | 78.93 GHz | startup |
| Output power at band 4 | | 1.70 dBm | 0.32 dBm | 2.27 dBm | startup |
| Output power over 10 mismatch seeds | at least -3 dBm | 1.40 to 2.04 dBm | | | startup |
| Supply power | at most 130 mW | 65.6 mW | 59.7 mW | 71.3 mW | startup |
| In-phase against differential swing, codes 0 and 7 (project) | at most -6 dB | -11.5, -12.1 dB | -12.6, -15.6 dB | -11.4, -11.0 dB | startup |
| Best band's margin over 76 to 77 GHz | at least 0 GHz | -0.14 GHz | -1.65 GHz | -1.22 GHz | sweep |
| Band span, codes 7 to 0 | | 74.67 to 77.90 GHz | 72.88 to 75.35 GHz | 77.22 to 80.75 GHz | sweep |
| Least overlap of adjacent bands | at least 0.5 GHz (project 1.0) | 0.58 GHz | 0.56 GHz | 0.85 GHz | sweep |
| Bands oscillating at every tuning point | 8 | 8 | 8 | 8 | sweep |
| Peak VCE of core and buffer HBTs | at most 1.6 V | 1.39 V | 1.31 V | 1.57 V | sweep |
| Peak forward B-C voltage of the core (project) | at most 0.2 V | 0.11 V | 0.13 V | 0.12 V | sweep |
| Base swing spread over bands and tuning (project) | at most 30% | 6.5% | 20.6% | 17.5% | sweep |
| One band over 76 to 81 GHz (stretch) | at least 0 GHz | -3.10 GHz | | | sweep |
| Pushing at mid-tune, largest step | at most 1 GHz/V | 0.53 GHz/V | no mid-tune (0.44 GHz/V at 75.4 GHz) | no mid-tune (1.23 GHz/V at 77.2 GHz) | midtune |
| Output power at mid-tune | at least -3 dBm | 1.49 dBm | no mid-tune (-0.36 dBm) | no mid-tune (2.65 dBm) | midtune |
| Core against tank loss at code 7 (project) | at least 1.5 | 1.47 | 1.28 | 1.60 | tank |
| k = (C1 + C_BE) / C_BE (project) | at least 2 | 3.33 | 3.69 | 3.11 | tank |
| Resonance change for 10% more core current (project) | at most 0.3% | 0.27% | 0.18% | 0.33% | tank |
| Varactor change, 0 V to VCC (project) | at least 8% | 8.59% | 7.68% | 10.76% | tune_cv |
| Bias loops, least phase margin (project) | at least 45 deg | 52.7 deg | 54.9 deg | 54.5 deg | loopgain (schematic) |
| Phase noise at 1 MHz | at most -80 dBc/Hz | not built | | | model |
| Model frequency error | at most 1% | not built | | | model |

No band reaches 76.5 GHz at slow_cold or fast_hot, so those corners have no mid-tune point; the
midtune bench prints no figure there and reports the nearest point. The drawn cells pass the kit's
DRC and LVS (`signoff run signoff/lobar_core.toml`, `signoff run signoff/lobar_tune.toml`). The
design, its band edges at every corner and the layout are described in doc/design.rst, and the
trade-offs behind the unmet rows in doc/notes.rst.

![Frequency against Vtune for every band at the three corners](doc/sweep_bands.png)

![Differential output amplitude after enable at tt](doc/startup_tt.png)

![Layout of lobar_core above lobar_tune](doc/layout.png)

The first two plots are generated by `make plots` (`python3 -m lobar.plots build/signoff/lobar doc`)
from the sweep and startup runs of the same whole run; the layout picture by `klayout -zz -rd
png=doc/layout.png -r layout/lobar_layout.py`.

## Use

The main job simulates the whole circuit from enable at the typical corner and prints the start-up
time, output power and supply power:

    make run

The tests run the measurement code's unit tests, draw the core and tune (`make layout`, KLayout with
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
| layout/ | the KLayout script that draws lobar_core and lobar_tune |
| runs/ | the crossings configuration and the recorded results of the longer runs |
| doc/ | datasheet, design description, review table, design notes, plots and the layout picture |
