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

All figures are from the schematic with estimated wire loads; the core is not drawn yet. Each names the
run that made it (`signoff sim signoff/lobar.toml BENCH --corner CORNER`, or `make signoff` for all).
The specification's limits are in signoff/lobar.limits.toml. Rows that are not met are listed, with
their reasons, in signoff/pending.

RESULTS_TABLE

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
