Design notes
============

Each entry is a failure met while building LOBAR, with its cause and the fix. Figures come from the
runs named in each entry, at tt unless stated otherwise.

Tank does not start with the tuning block and buffer attached
-------------------------------------------------------------

The first assembly (Nx=6 core near 10 mA, C1 175 fF, C_E 75 fF, L_B 22 pH, L_C 55 pH, gate inductor
60 pH) showed a positive net conductance of about 7 mS per side at 74 GHz in the ``tank`` bench, so it
could not oscillate. The tuning block and the buffer input together loaded the base and collector
nodes far beyond the plan's budget. The buffer alone moved the net conductance by about 9 mS through
the collector. The emitter capacitor was raised to 254 fF so that the divider gives more negative
conductance, the gate inductor was detuned to 35 pH, L_C was lowered to 18 pH and L_B to 15.5 pH to
keep the band plan near 76.5 GHz. The ``tank`` bench now reports the left-over negative conductance as
``g_start_ms``.

Core at peak-fT density swings too far
--------------------------------------

With the core at 20 mA (Nx=8, close to the 2.46 mA per Nx of peak fT) the whole circuit oscillated with
1.3 V peak at the output, 0.9 V of collector swing and a peak VCE of 2.1 to 2.5 V, and the large swing
flattened the tuning to about 2 GHz in total. The HBT's emitter resistance limits the effective
transconductance, so the negative conductance grows little with current, while the swing grows in
proportion. The core runs at 12 mA (1.5 mA per Nx, 96% of peak fT).

Slow VBB after enable
---------------------

VBB first rose at about 0.2 V/ns. The only current into it was IREF through a diode, and it had to
charge the 1.35 pF decoupling capacitor and, through each base node, the 868 fF varactor coupling
capacitors. The diode became an emitter follower from the IREF pin, the VBB decoupling dropped to
254 fF, and the varactor anode resistors dropped from about 10 kohm to 2.5 kohm so that the anodes
return to their bias within a few ns.

IREF pin held at 2.3 V while the core starts
--------------------------------------------

The VBB pull-up of 190 uA could not supply the base current of the oscillating core, so the reference
loop held the IREF pin above VCC until the core settled near 6 ns. The pull-up now carries 0.95 mA.

Buffer bias settles late
------------------------

The PMOS mirror that sets VGB and VCAS waited for VBB, and its gate node carried about 1 pF. The copy
current was doubled to 0.4 mA and the mirror devices halved, the VGB branch carries 0.4 mA, the buffer
gate resistors are 2 kohm, and a start-up follower charges VCAS. The output still reached 90% of its
amplitude only after 5.3 ns at tt and 5.0 ns at slow_cold. Two more causes were found. The 4 um hv
NMOS of the enable inverter needed about 1 ns to pull down the 0.5 pF gate of the bias header, and
above 0.8 V at -40 C the VCAS follower runs out of headroom, so the 600 fF cascode decoupling was
charged by 0.19 mA alone. The inverter NMOS is now 20 um and the cascode decoupling 216 fF. Start-up
takes 3.39 ns at tt, 4.52 ns at slow_cold and 2.75 ns at fast_hot (``startup`` in the whole run).

Simulation cost
---------------

The whole circuit first cost about 17 s per simulated ns on one core, with gear integration, reltol
1e-4 and a noise source sampled every 1 ps. The noise samples set a breakpoint each, and the varactors
carried self-heating nodes. With trapezoidal integration at the default reltol, the noise held for
5 ps and self-heating off in the varactors (which carry no current), the cost fell to about 5 s per ns.
A run that fails with trapezoidal integration is repeated once with gear integration and reltol 1e-4
by the sweep and mid-tune benches.

With the core and tune extracted, whole CI runs took 25.5 to 32.5 minutes on this machine, of which
the startup bench's 19 runs of 12 ns took about 96 CPU-minutes and the sweep about 80. Runs of 9 ns
and 9.5 ns left the planted slow-enable fault unjudged: with the fault, the output at slow_cold was
still growing when the measured window opened, so the post script found no settled amplitude and the
startup row gave no value instead of a failing one (whole runs of ``.ci/run`` with 9 ns and 9.5 ns).
Two changes now keep the whole run under 30 minutes, and each departs from the plan's "Start-up"
section, which takes the final amplitude 10 to 12 ns after EN and starts the other benches from the
same seeded kick:

- The sweep and mid-tune points start from a differential current pulse between the bases, 5 mA for
  4 ps (20 fC, about 0.1 V on the tank), in place of the seeded tank noise, and run 1.0 ns in place
  of 1.5 ns. Grown from noise, code 7 at slow_cold reached its full swing only after about 1 ns; with
  the pulse every point tried is at its full swing by 0.3 ns. On six points of the last whole run's
  decks (codes 0, 4 and 7 at the three corners, rerun with the pulse), the frequency of the last
  0.3 ns read 0.03 to 0.05 GHz lower than the noise-started run, nearer the settled startup figure,
  and the peak VCE and forward B-C voltage moved by at most 4 mV. The sweep at slow_cold then read
  the same figures to within 0.05 GHz and 0.01 V and took 976 CPU-seconds (``signoff sim ... sweep
  --corner slow_cold``), against about 1570 before.
- The startup run lasts 10 ns and is measured from 8 to 10 ns. On the 19 waveforms of the last whole
  run, this window moved t90 by at most 0.18 ns, the frequency by -0.03 to -0.09 GHz, the supply
  power by at most +2.0 mW, the output power by at most +0.36 dB and the period spread to at most
  0.23%: the HBTs' thermal settling and the bias loop's slow tail are still in it. A startup at tt
  with the 10 ns deck printed those figures (t90 2.30 ns, 76.02 GHz, 66.1 mW). An output still
  growing when the window opens is now printed with the time that its start-up is known to exceed
  (the end of its last cycle below 90% of the window's mean), which lies past the 5 ns limit; the
  post refuses a run whose window could show less. With the fault, the startup run at slow_cold on a
  patched copy printed 8.21 ns and failed the row, where the 9 and 9.5 ns runs left it unjudged.

The whole CI run then took 26.5 minutes (fresh clone of commit c2d7d91). The tune_cv deck now
measures four periods after two from its operating point (the same figures to five digits as ten and
ten, in a third of the time), and the mid-tune bench no longer repeats its run at the corner's own
supply. With the model bench and its planted fault added, the whole run took 27.5 minutes (commit
e3c9339), and two later runs of the same work took 28.9 minutes each (d3b2580 and a712fd3).

Frequency error of the transient step
-------------------------------------

Every transient bench runs trapezoidal integration with a 0.5 ps largest step, about 26 points per
period. Trapezoidal integration keeps the amplitude of an LC oscillation but lowers its frequency by
about (w h)^2 / 12, which is 0.5% at 77 GHz and 0.5 ps. Band 4 at Vtune = VCC/2 at tt read 76.04 GHz
with the 0.5 ps step and 76.31 GHz with 0.25 ps (one sweep point of the whole run's deck, run twice),
so the transistor frequencies of every bench read about 0.5% low (76.41 GHz extrapolated in h^2 from
the two steps), and the swings and peak voltages are unchanged to 2 mV. A smaller step would double the cost of every transient and does not
fit the 30-minute CI run. The bands' widths, overlaps and coverage margins move by the same fraction,
and the model's frequency correction carries the same error, because it is fitted on these transistor
points.

Shorted emitter chokes do not stop the oscillator
-------------------------------------------------

The plan's review suggested a planted fault that shorts the emitter chokes. With both chokes entered
as 300 fH the whole circuit still started in 3.8 ns at tt and drew 105 mW instead of 84 mW (``startup``
on a patched copy of the first build), because the collector load and the divider leave enough
negative conductance over the extra emitter loss. The planted start-up fault is therefore a slow
enable inverter, which the start-up row catches. The model fault is under "Planted model fault".

Planted model fault
-------------------

The model fault must move a model row past its limit while every transistor point still oscillates,
because a bench that stops on a point gives no figure and a fault left unjudged is no catch. The phase
noise estimate is -93 dBc/Hz at the three corners against the specification's -80 dBc/Hz. Leeson's
formula needs the loaded Q 4.5 times lower, or the signal power 20 times lower, to lose those 13 dB,
and with start ratios of 1.27 to 1.59 at code 7 the oscillator stops long before either. The fault
therefore aims at model_agreement. Slips tried with the model bench on patched copies (extracted core
and tune):

.. list-table::
   :header-rows: 1

   * - Slip
     - Model error after correction
     - Phase noise at 1 MHz
   * - emitter chokes 3 pH instead of 300 pH
     - 0.97% at tt, 0.78% at slow_cold; at fast_hot band 7 does not oscillate
     - -92.3 dBc/Hz at tt
   * - emitter chokes 30 pH
     - at fast_hot band 4 does not oscillate at Vtune = 0
     - not measured
   * - buffer gate inductors 78 pH, the gate resonance
     - 0.27% at tt
     - -92.0 dBc/Hz at tt
   * - code-weighted legs switched in reverse bit order
     - 0.24% at tt
     - -95.1 dBc/Hz at tt
   * - code-weighted legs three times too strong
     - 0.49% at tt
     - -95.6 dBc/Hz at tt
   * - collector inductors 130 pH instead of 13 pH
     - band 4 does not oscillate at tt
     - not measured
   * - collector inductors 31 pH instead of 13 pH
     - 1.12% at tt, 0.96% at slow_cold, 1.76% at fast_hot
     - -91.9 dBc/Hz at tt

The model holds the core as one capacitance taken at 77 GHz, which stays true while the collector
network resonates well above the band. With 31 pH the resonance comes down towards the band, so the
core's susceptance changes across the bands and the three-point correction on band 4 no longer carries
to bands 0 and 7. That slip, a digit swap of 13 pH, is the planted model fault (aimed at the model
bench's model_agreement row). The shorted chokes do not load the model's loaded Q, which is the Q of
the tank without the core, because the chokes and R_E sit behind the core's base leads. Their loss
shows as a smaller negative conductance of the core, and so as a smaller swing and a lower frequency.

With the tank redrawn and its wiring in the netlist, the 31 pH slip no longer moved a model row past
its limit: the whole run's fault stage of commit a111b07 gave 0.16% at tt, 0.24% at slow_cold and 0.81%
at fast_hot, and the planted fault went uncaught. The model bench on patched copies of that commit:

.. list-table::
   :header-rows: 1

   * - Slip
     - Model error after correction
     - Phase noise at 1 MHz
   * - collector inductors 31 pH instead of 13 pH
     - 0.16% at tt, 0.24% at slow_cold, 0.81% at fast_hot
     - -87.4 dBc/Hz at fast_hot
   * - collector inductors 35 pH, the gate inductor's value
     - 0.32% at tt, 0.19% at slow_cold, 0.98% at fast_hot
     - -87.1 at tt, -89.8 at slow_cold, -79.1 dBc/Hz at fast_hot
   * - collector inductors 40 pH
     - at fast_hot band 0 does not oscillate at Vtune 0
     - not measured
   * - collector inductors 50 pH
     - at fast_hot band 4 does not oscillate at Vtune 0
     - not measured

At 35 pH the collector network resonates so near the band that at fast_hot the frequency falls, the
model's nearest point to 76.5 GHz moves to band 0 and its base swing to 0.07 V, and Leeson's estimate
passes the -80 dBc/Hz limit. The planted model fault is now that slip, the gate inductor's value entered
on the collector loads, aimed at the phase_noise row. It passes that limit by 0.9 dB at one corner.

Model against the transistors
-----------------------------

The AC model alone reads 1.4 to 4.0% high against the transistor points (``signoff sim
signoff/lobar.toml model`` at each corner, before the planted fault was added). Two effects account
for it, and the correction fitted on band 4 carries both. The oscillation's swing, and the transient's
step by about 0.5% ("Frequency error of the transient step"), lower the frequency by 1.3 to 3.8% from
the small-signal resonance, which the fitted scale (0.962 to 0.987) takes up. The
varactors see a swing of about 0.25 V on their anodes, which flattens their C-V, so only about 80% of
the small-signal change reaches the frequency (varactor share 0.795 to 0.806). After the correction
the largest error over the twelve judged points was 0.23% at tt, 0.34% at slow_cold and 0.26% at
fast_hot, each at the top of band 0.

The plan's phase-noise budget assumed a loaded Q near 4.7 and a noise factor of 10 dB. The AC runs give
a loaded Q of 6.8 to 9.8 for the tank without the core, at the mid-tune code or the nearest one, and
the .noise runs a noise factor of 5.5 to 7.2 dB. Leeson's estimate is therefore -93 dBc/Hz at 1 MHz at
every corner, which leaves out the noise that the core's switching folds onto the carrier. A periodic
noise analysis would show that, and ngspice has none.

The FM spur is predicted from the pushing that the transistors show at the model's mid-tune point. A
30 mV, 2 GHz sine on VCC gave a sideband 3.2 to 9.3 dB below that prediction (-52.1 against -48.1 dBc
at tt), with part of the deviation in quadrature, because the supply decoupling and the bias network
already filter at 2 GHz. The prediction is therefore an upper bound at high ripple frequencies.

Bias reference transistors in soft saturation
---------------------------------------------

The PMOS shunt follower on VBB needed 0.5 to 0.7 V of source-gate voltage, so the IREF pin sat that
far below VBB and the reference npn13G2 ran at 0.22 to 0.26 V VCE with its B-C junction forward
biased. An npn follower now shifts IREF down by a VBE before the follower's gate, and the follower is
narrower. The pin settles 0.10 to 0.15 V above VBB and qref has 0.10 to 0.14 V of reverse B-C bias
(``bias``, row ``bias_qref_reverse``). The VBB loop then had no phase margin (-8 degrees) until 200 fF
was placed on IREF as its dominant pole (``loopgain``, 64 to 67 degrees).

The cascode reference qc has the same fault and keeps it. A shift that lifts its collector to VCAS
leaves the PMOS source that feeds it no headroom under the switched supply at slow_cold, where VCAS is
1.58 V. A divider shift cut the forward bias to 0.1 to 0.25 V but dropped the VCAS loop gain below 1
at slow_cold. An npn level shift of about 12 uA between ycas and the gate of the follower xmfc, as on
VBB, was then tried with five follower sizes (operating points of the whole circuit at the three
corners, not committed):

.. list-table::
   :header-rows: 1

   * - xmfc
     - qc forward B-C, slow_cold / tt / fast_hot
     - VCAS at slow_cold
   * - 4u/0.2
     - 0.04 / 0.11 / 0.18 V
     - 1.464 V
   * - 8u/0.2, ng=2
     - -0.05 / -0.02 / 0.02 V
     - 1.411 V
   * - 4u/0.5
     - 0.13 / 0.34 / 0.54 V
     - 1.506 V
   * - 2u/0.2
     - 0.13 / 0.30 / 0.42 V
     - 1.507 V
   * - 10u/0.13, ng=2
     - -0.09 / -0.11 / -0.11 V
     - 1.383 V

Every variant lowers VCAS at slow_cold by 74 to 197 mV from 1.580 V, because xmco, the PMOS on the
switched supply that feeds qc, runs out of headroom and qc's current falls from 189 uA to 138 to
170 uA. The sizes that keep VCAS highest leave fast_hot further forward biased than now. qc stays
forward biased by 0.35 to 0.50 V (``bias``), which is listed as open.

Tank swing spread across the band codes
---------------------------------------

The bank adds about 15 mS of loss per side at band code 7 and almost none at code 0, so the tank swing
at code 0 is about 2.3 times that at code 7. In the first build three rows followed from that spread: peak VCE at the low codes, pushing at the corners (mid-tune falls in band 0 there and
the frequency follows the swing) and start-up at codes 6 and 7 at slow_cold. The attempts so far, each
run with ``signoff sim`` on the sweep machinery (``lobar/runner.py``) at the corners named:

1. Core current. At 20 mA the swing at every code was far too large (first build above). At 10 mA
   (tt) code 0 reached a peak VCE of 1.61 V, but code 7 no longer settled within 2 ns. With R_E at
   42 ohm (about 9 mA at rest) code 0 at fast_hot still reached 1.98 V, because the large swing
   rectifies the emitter current back up. With R_E at 22 ohm (about 14 mA) code 6 at slow_cold still
   did not settle within 2.5 ns.
2. Collector inductance and gate inductor. L_C of 10 to 12 pH with a 45 to 50 pH gate inductor cut
   the peak VCE at code 0 to 1.57 to 1.63 V at tt, but code 7 stopped oscillating, because the
   inductive collector load supplies part of the negative conductance through C_BC.
3. Base bias resistance. Raising the in-phase damping resistor from 20 ohm to 600 ohm and 1.6 kohm,
   so that the rectified base current would pull the base bias down at large swing, left the peak VCE
   at code 0, fast_hot, at 1.82 to 1.84 V.

Even with no collector swing, an emitter swing near 0.3 V at code 0 brings the peak VCE to about 1.7 V
at 1.89 V supply. The swing at code 0 has to be held near 0.3 V on the base while code 7 keeps its
start-up margin, which calls for amplitude control of the core current. That is the next design step.

The fix is the code-weighted core current of the revision: three binary-weighted NMOS legs per side,
switched by BAND[2:0], sink current at the node between each emitter choke and R_E, so code 0 runs
near 7 mA per side and code 7 near 12 mA. R_E (76 ohm) sets the code-0 current. The swing spread
over every band and tuning point is given in the ``sweep`` results (Design, Band plan).

Peak fT density does not give the largest negative conductance
---------------------------------------------------------------

The revision planned Nx = 5 or 6 so that the core's current range sits at the peak-fT density. The
``tank`` bench, run at slow_cold on copies of the circuit with the first build's tank, showed the
core's negative conductance at 77 GHz set by the emitter area and hardly by the current. With C1 and
C_E held, Nx = 6 gave 26 to 28 mS, Nx = 8 gave 31 to 37 mS and Nx = 10 gave 36 to 44 mS, while raising
the current on Nx = 6 from about 12 to 15 mA added 4%. The base resistance, which falls with Nx, rotates
the transconductance at 77 GHz. Nx = 10, the largest single npn13G2 the kit draws, was chosen because
start-up comes first in the plan's order. The core then runs at 0.7 to 1.4 mA per Nx over the band
codes, below the peak-fT density, and k = (C1 + C_BE) / C_BE is 3.1 to 3.7 (``tank``).

Start-up margin against tuning span
-----------------------------------

The plan asks for a core negative conductance of at least 1.5 times the rest of the tank's loss at
band code 7 at slow_cold, and for bands over 72 to 81 GHz at tt. The two cannot be met together with
this kit's switches and Q = 10 inductors. Every femtofarad of tuning capacitance brings loss (the bank
at Q_on near 2 at slow_cold, the varactors near Q = 20), and the loss at code 7 is about twice that at
code 0. The attempts, each run with the ``tank`` bench at slow_cold and tt on copies of the circuit
and then with the ``sweep`` bench:

1. Core area. Nx from 6 to 10 at C1 6.3 to 11 um and C_E 8 to 18 um squares (above). With the first
   bank units the ratio at code 7 reached 1.21 to 1.40 at Nx = 10 and 1.29 to 1.61 at Nx = 12, which
   would need two devices per side. C_E near 13 um gave the most.
2. Bank unit and varactor size with the Nx = 10 core. Units of 1.5, 1.65, 1.8, 2.0 and 2.2 um with
   L_C from 18 to 42 pH: a ratio of 1.5 at code 7 was reached only with units of 1.8 um or less and
   L_C of 28 pH or more, where the span fell to 6.1% at tt (small signal). Units of 2.1 and 2.4 um
   with ten-emitter varactors gave 8.3% and 10.9% but ratios of 1.04 and 0.86 at slow_cold, where
   code 7 would not start.
3. Collector inductance. L_C from 8 to 20 pH moved the code-7 negative conductance from 35 to 43 mS
   (slow_cold, small signal), but the collector swing at code 7 grew from 0.18 V at 12 pH to 0.41 V
   at 20 pH and 0.65 V at 28 pH in the transient at tt, which breaks the peak VCE and forward B-C
   rows. L_C is 13 pH.
4. Code-weighted current. The legs raise the code-7 negative conductance from about 32 to 40 mS at
   slow_cold (small signal) by adding current, not by adding area.

The point chosen keeps every band starting at every corner with a ratio of 1.24 to 1.60 at code 7
(``tank``, extracted core and tune), meets the peak VCE and forward B-C rows, and spans 7.7% at tt
(schematic ``sweep``). The start_ratio and tuning_coverage rows stay in signoff/pending with their
best figures.

Frequency against core current at fast_hot
------------------------------------------

The tank bench moves the resonance at code 4 by +0.33% for 10% more core current at fast_hot, against
the project's 0.3% (0.27% at tt, 0.18% at slow_cold). The load's susceptance does not move. The core's
own susceptance at its base falls by 1.2 mS of 56 mS, so the shift comes from the current-dependent
part of the core's admittance and not from the load. Each attempt
was run with the ``tank`` machinery (``explore`` configuration in build/, not committed) on copies of
the extracted core with C1 and C_E edited, at fast_hot and slow_cold, with L_B left at 13.2 pH:

1. C1 of 10 and 11 um in place of 9 um: 0.334% and 0.331% at fast_hot, no gain.
2. C_E of 15 um in place of 13 um: 0.24% at fast_hot, but the code-7 start ratio at slow_cold fell
   from 1.28 to 1.22.
3. C1 of 10 um with C_E of 15 um: 0.25% at fast_hot, code-7 ratio 1.25 at slow_cold. A smaller C_E
   (11 um) gave 0.38%.

The shift follows C_E, and every C_E that meets it costs start-up margin at code 7 at slow_cold, which
comes first in the plan's order. C_E stays at 13 um and current_shift stays in signoff/pending with
its best figure of the chosen point. The attempts moved the frequency by up to 3 GHz without L_B
re-centred, so their start ratios are indicative.

Collector swing held above 0.1 V
--------------------------------

The revision trades the first build's spare output power for a collector swing near 0.1 V. With
L_C at 13 pH the collector swing is 0.16 to 0.29 V over the codes and corners (``sweep``). A smaller
L_C lowers it, but the collector's inductive load supplies a large part of the core's negative
conductance through C_BC (attempt 3 above), so start-up comes first and the buffer is unchanged.

Extracted wiring on the tuning nodes
------------------------------------

The first drawing of lobar_tune put about 19 fF of wiring on each base node and 47 fF on each varactor
anode, against 8 fF estimated for the base. The anode wiring sits between the coupling capacitor and
the junctions and dilutes the varactor's change. The tune was redrawn with the varactor column
beside the coupling capacitor and the base bus on TopMetal1 over the unit capacitors only, which gave
14.9 fF on the base and 42.5 fF on the anode (``signoff extract signoff/lobar_tune.toml lobar_tune``).
With the extracted core and tune, L_B fell from 16 to 13.2 pH to keep the band plan in place.

Most of the anode capacitance belongs to the varactor cell. A lone npn13G2 Nx=8 with its emitter
tied to its base, extracted the same way (``signoff extract`` on a one-cell layout), carries 2.3 fF
to ground and 1.3 fF to its collector, against 10.2 fF of B-C junction that tunes and 4.7 fF of B-C
overlap that does not. The coupling capacitor's bottom plate adds about 7 fF. With every wiring
capacitance on the anodes deleted from the extracted netlist, the cv deck (benches/tune_ac.sp, run
by ngspice on the edited copy) still gave only 5.96% at slow_cold and 6.60% at tt, so the 6% row
cannot be met by wiring alone.

Four drawings were tried. Each passed DRC and LVS in ``signoff run signoff/lobar_tune.toml``, which
also gives ``tune_change`` and C0, the base capacitance per side at Vtune = 0 V. The varactor change,
the whole side's capacitance at mid-tune and its Q come from
``signoff sim signoff/lobar.toml tune_cv --corner slow_cold --samples 0``.

.. list-table::
   :header-rows: 1

   * - Drawing
     - tune_change, tt / slow_cold / fast_hot
     - varactor_change, slow_cold
     - C0 at tt
     - side at mid-tune, slow_cold
     - Q at mid-tune, slow_cold
   * - first: 8 x Nx=8, 24 um cap
     - 5.10 / 4.67 / 6.14%
     - 7.68%
     - 180.7 fF
     - 183.3 fF
     - 34.4
   * - 1: tuning line 1.5 um clear of the anode bars, narrower anode bus
     - 5.17 / 4.74 / 6.23%
     - 7.80%
     - 179.0 fF
     - 181.5 fF
     - 34.1
   * - 2: as 1 with a 28 um cap
     - 5.35 / 4.89 / 6.46%
     - 8.05%
     - 186.7 fF
     - 188.8 fF
     - 33.0
   * - 3: as 2 with the bottom plate on the base node
     - 5.31 / 4.85 / 6.40%
     - 8.05%
     - 189.9 fF
     - 192.0 fF
     - 33.5
   * - 4: as 1 with 6 x Nx=10 and a 30 um cap
     - 5.38 / 4.92 / 6.50%
     - 8.21%
     - 181.5 fF
     - 183.4 fF
     - 32.6

Moving the tuning line cut the anode's coupling to it from 13.9 to 12.0 fF. A larger coupling
capacitor keeps more of the junctions' change, but the base capacitance grows with it. Turning the
capacitor over put 7.3 fF more on the base node, where it dilutes the change as much as it did on the
anode, so the bottom plate stays on the anode. Drawing 4 is kept. It holds the first drawing's base
capacitance with fewer, larger varactors on a shorter anode bus (within 0.3% at mid-tune, so L_B
needs no change), and its capacitor lifts ``varactor_change`` above 8% at every corner. The anode
time constant through the 2.5 kohm bias resistor grows from about 2.6 to 3.8 ns by estimate. A
1.5 kohm resistor would hold it, but lowered the side's Q at mid-tune by a further 8% at tt (cv deck
on an edited copy of the extracted netlist). The longer time constant shows in start-up, because the
step of the base nodes at enable reaches the anodes through the coupling capacitors and decays
through the bias resistors. At slow_cold the startup bench went from 3.26 to 3.82 ns at band 4 and
from 3.46 to 3.83 ns at code 7, and the period spread measured from 7 to 9 ns rose from 0.17% to 0.33%
at code 7, with the frequency still settling. Both stay inside their rows (5 ns and 1%), and the
2.5 kohm resistor is kept for the varactor Q, which the start-up margin at code 7 needs.

Count, Nx and capacitor size were also swept on extracted netlists (``signoff extract`` and the cv
deck at tt and slow_cold). Within 5% of the first drawing's base capacitance, slow_cold stayed
between 4.84% and 4.96%, and 5.10% needed 12% more base capacitance. Tying the emitters to VTUNEP
adds the B-E junction, which tunes with little fixed overlap, and gave 6.50% at slow_cold on the
netlist of drawing 2, with 53% more base capacitance. It was not kept, because the B-E path's
resistance took the side's Q at mid-tune at tt from 37.8 to 12.4, and the reverse B-E voltage at
Vtune = VCC exceeds the model's 1.6 V limit. ``tune_change`` stays open at tt and slow_cold.

Start-up past 5 ns at slow_cold after the bias revision
-------------------------------------------------------

With the level-shifted VBB loop and 200 fF on IREF, the whole circuit reached 90% of its amplitude
5.61 ns after EN at slow_cold (band 4) and 5.70 ns at band code 7 (``startup``, schematic core). The
core oscillated at full base swing by about 2.6 ns, but the output waited for VGB and VCAS. Both
follow the PMOS mirror gate node, which a 0.4 mA copy of the reference discharges through about 1 pF
of mirror gates, and VCAS then climbs on a 190 uA pull-up that is in triode close to the switched
supply. A start-up pulse from the header's edge now pulls the mirror gates down for about 1.5 ns, and
the IREF capacitor was halved to 100 fF, which shortens the IREF overshoot after the kick and leaves
the VBB loop 53 to 55 degrees. Start-up became 3.82 ns at band 4 and 4.24 ns at code 7 at slow_cold,
and 2.31 ns at tt (``startup`` on the schematic core, before extraction). VBB itself still settles
in 3.1 ns at slow_cold (``bias``, stretch row ``bias_settle``), because the IREF pin stays near
2.3 V after the kick until the reference discharges it.

Start-up deck stopped on the IREF level-shift follower
------------------------------------------------------

At the crossing ``slow_hot`` (ss, 125 C, 1.71 V, wcs passives) the startup deck stopped with
"timestep too small" at its initial point on xqls, the npn follower that shifts IREF for the VBB loop.
At ``fast_slow_passives`` (ff transistors, wcs passives, 27 C, 1.8 V) it stopped on the same device
1.65 ns after EN. Simulator options did not help, because the circuit itself had no defined state.

While EN is low the IREF pin must sink the whole 0.5 mA reference. The 4 um hv NMOS pull-down took
only 0.39 mA at ss, 125 C and 1.71 V, so the pin floated to 0.97 V (0.74 V at ff, 125 C, 1.71 V and
0.50 V at fast_hot). The rest of the reference flowed through the forward-biased B-E and B-C
junctions of xqls and xqkick into the grounded switched supply, and both followers started in hard
saturation. This is also why a collector from VCC on xqls alone moved the failure to xqkick. During
start-up the kick carries the IREF pin to a VBE above VBB, which is above the switched supply while
the header is still turning on and while the start-up pulse loads it. With the followers' collectors
on the switched supply the pin peaked 0.90 V above it at slow_cold and 0.73 V at fast_slow_passives.

The pull-down is now 16 um wide and holds the pin at 0.05 to 0.13 V at the three corners and at the
crossings, and xqls and xqkick take their collectors from VCC. The peak forward B-C voltage of xqls
during start-up fell to 0.67 V at slow_cold and 0.52 V at fast_slow_passives. These figures come from
ngspice operating points of the whole circuit with EN low and from transients with the startup
bench's stimulus, on the extracted core and tune.

Every crossing's startup run now goes to its end (``make crossings``, runs/crossings/startup.txt,
with the redrawn tune and the 9 ns startup run). Five crossings start in 1.74 to 4.38 ns. At slow_hot
the oscillation grows only after about 5 ns and reaches 0.18 V peak at the output by 8.5 ns, so the
amplitude has not settled when the measured window opens at 7 ns (6.54 ns at -7.1 dBm in a 12 ns run
before the tune was redrawn). With EN high, VBB reaches 1.64 V, above the 1.62 V switched supply, and
the reference still takes only 0.49 mA, so the loop rails with the IREF pin at 2.38 V. The sweep,
which starts every point with EN high, stops at its first point at slow_hot on xqls, whose base then
sits far above its collector.

The headroom at slow_hot comes from the bias design itself. VBB is a VBE above IREF times R_ref, and
the core drops a VBE of its own, so the core's emitter sits near IREF times R_ref. R_ref and R_E are
both rsil, which holds the core current, but rsil moves by 14% over the kit's resistor corners and by
3100 ppm/K (the kit's resistor models), so at 125 C with wcs resistors V_E is about 1.5 times its
value at tt, and VBB follows it above the switched supply at 1.71 V. At the other end V_E is lowest at
-40 C with bcs resistors, which is where the peak VCE is highest. Two changes of the resistors were
run with the sweep machinery (``explore`` configuration in build/, not committed) on copies of the
netlist with the extracted core and tune, at band codes 0 and 7 and Vtune of 0 V and VCC:

.. list-table::
   :header-rows: 1

   * - Change
     - ff, -40 C, 1.89 V: peak VCE, forward B-C
     - ss, 125 C, 1.71 V
     - fast_hot: peak VCE
     - slow_cold: forward B-C, start
   * - none
     - 1.70 to 1.74 V, 0.05 to 0.14 V
     - stops at the first point
     - 1.49 to 1.57 V
     - 0.02 to 0.12 V, all start
   * - R_ref, R_E and the mirror's R_x in rppd (170 ppm/K)
     - 1.65 to 1.72 V, 0.21 to 0.28 V
     - runs, no point settles within 1.5 ns and code 7 does not grow
     - 1.51 to 1.58 V
     - 0.15 to 0.24 V, all start
   * - R_E 20% longer
     - 1.66 to 1.72 V, 0 to 0.04 V
     - stops at the first point
     - 1.44 to 1.54 V
     - 0 to 0.05 V, code 7 at 0 V not settled

An rppd reference holds V_E at the corners, but its higher V_E at -40 C brings more current and
swing, so the peak VCE falls by only 0.05 V while the forward B-C voltage breaks its 0.2 V row at
slow_cold. At slow_hot the core then has headroom but too little gain to start promptly. A longer R_E lowers
the swing everywhere and costs the start-up margin at code 7 at slow_cold, which comes first. Neither
was kept, and the slow_hot start-up and the crossing VCE stay listed in signoff/pending. Holding both
ends needs the swing, not V_E, to fall at the extremes, which is amplitude control of the core
current.

Wiring inductance of the drawn tank
-----------------------------------

The drawn build signed off with a tank that was not the simulated one. Capacitance-only extraction
shows no inductance, and near 77 GHz L_B was 13.2 pH, so every picohenry in a tank current path counts.
Estimated on the old drawing with Grover's formulas for straight bars (F. W. Grover, Inductance
Calculations, the chapter on straight conductors), the p and n varactor cathodes met only through the
VTUNEP wiring round the tuning cell, about 190 pH and 13 ohm in each side's differential path, the
farthest bank unit hung on about 43 pH, and the two C_E plates returned to ground through a 1 um by
52 um Metal1 bar, about 35 pH and 2.8 ohm per side. Lumped into copies of the extracted netlist, the
varactor loop moved band 4 to 86.7 GHz with no tuning left, 30 pH on the bank moved it by -1.24 GHz, and
the C_E return stopped the oscillation.

The tank was redrawn as leaf cells whose differential currents close locally: lobar_core, lobar_var,
and the bank as a unit cell and a level cell under a schematic lobar_bank. The layout script prints
every tank current path with its Grover estimate, mutuals of parallel runs included, and the netlist
carries each estimate as a lumped strap at a cell port (``paths`` bench, rows path_inductance and
paths_carried). The mutual of two bars is taken at the geometric mean distance of their sections,
because at the distance of their middles two wide plates stacked a few micrometres apart couple more
strongly than either bar's own self-inductance, which gave the first C_E estimate as 0.02 pH.

Every cell was drawn more than once, and the largest path inside a leaf cell is still over the plan's
1.5 pH. The figures are those that the layout script printed for each drawing with the mean-distance
mutual, except where stated.

.. list-table::
   :header-rows: 1

   * - Cell and drawing
     - Largest path inside the cell
     - Result
   * - lobar_core, C1 on the HBT at the axis, C_E above it, both C_E bottom plates joined on the axis
     - 9.4 pH (emitter to L_EE); emitter to the C_E strap 8.6 pH, which joins two inner nodes and could
       not be carried (centre-distance mutual)
     - with 8.6 pH in series with each C_E, band 4 fell from 81.6 to 76.8 GHz and the output from
       3.4 to -0.55 dBm, the base swing from 0.32 to 0.15 V (schematic core, what-if)
   * - lobar_core, HBTs turned along the axis, C_E over its own HBT fed from the axis side, C1 outboard
       fed from one edge, one C_E return port per side
     - 5.69 pH (collector to its port); base 3.53 pH, emitter 4.08 pH, C_E with its feeds 0.99 pH;
       C1's loop 2.19 pH between two inner nodes
     - kept; C_E is now a series branch carried whole at its return port
   * - lobar_var, one row per junction under its own coupling plate
     - 10.7 pH
     - with the straps band 4 fell to 73.0 GHz at -2.4 dBm and band 7 took 9.7 ns to start
   * - lobar_var, six columns per side under one coupling plate, cathodes on a Metal3 sheet stacked under
       the base feed
     - 4.80 pH (mean 2.63 pH)
     - the sheet put 65 fF from each anode to VTUNEP, and the varactor change fell to 6.26% at tt
   * - lobar_var, the same columns with the cathodes on Metal1 bands and two end bars
     - 11.45 pH (mean 6.77 pH)
     - kept; 26 fF from each anode to VTUNEP, varactor change 9.79% at tt and 8.49% at slow_cold
   * - bank as one cell, sixteen rows on one pair of buses
     - 32.4 pH to the farthest unit (13.2 pH half the differential loop)
     - one strap could not give each unit its own share of the bus
   * - bank as a unit cell on a ladder of bus straps
     - 1.18 pH in the unit cell; 0.79 to 0.92 pH per bus segment, 12.1 pH to the farthest unit
     - kept

Six npn13G2 Nx=10 junctions per side cover about 37 um of row, and the C_E return and C1 of an Nx=10
HBT span its 18.5 um emitter. A short path there needs its feed and return stacked close together, and
that stacking puts tens of femtofarads on the varactor anodes, which dilutes the varactor's change. The
varactor row at slow_cold came first, so the longer cathode path was kept. The rows path_inductance and
paths_carried stay in signoff/pending with these attempts. C1's loop is the one path that no strap
carries. By the tank's sensitivity (the core's 121 fF behind C1 in series with C_E, in a tank of about
390 fF), 2.19 pH in series with C1 lowers the frequency by about 0.4%.

With the straps in the netlist the tank bench's resonance at band code 4 and tt fell from 81.4 GHz with
every cell from its schematic to 70.2 GHz with every cell from its extraction (78.4 with the core alone
extracted, 73.8 with the varactor cell alone, 79.8 with the bank alone), and the start-up ratio at code
7 from 1.48 to 1.28. L_B came down from 13.2 to 10.15 pH to bring band 4 back near 76.5 GHz; that raised
the ratio at code 7 to 1.37 at tt (1.22 at slow_cold, whole run of a111b07), because the core's negative
conductance grows with frequency faster than the inductor loss does.

Frequency read with the transient step's error
----------------------------------------------

The 0.5 ps trapezoidal step read every transistor frequency about 0.48% low, and the bands, the
coverage margins and the model inherited the error. Every transient bench now corrects its frequency
by f = tan(pi f_sim h) / (pi h) with its own step, and the sweep repeats band 4 at Vtune = VCC/2 at a
0.125 ps step at every corner and prints the difference (``step_error_pct``). A run that falls back to
gear, whose error the relation does not describe, runs at 0.125 ps and is printed as read. On the
schematic the relation left 0.006% at tt; on the drawn cells with their straps it over-corrects by
0.069% at tt, 0.048% at slow_cold and 0.091% at fast_hot (whole run of a111b07). The corrected
frequencies are therefore good to about 0.07 GHz, which the coverage margins carry.

Start-up window still settling
------------------------------

The startup bench measured its last 2 ns of a 10 ns run. In a 16 ns run at tt the output amplitude
still fell by 0.8% and the frequency rose by 0.12% over 8 to 10 ns, against 0.1% from 10 to 12 ns,
while the self-heating and the varactor anodes settled. The bench now prints the amplitude change
across its window (row startup_settled). With a 12 ns run measured from 10 ns, the whole run of commit
1675ad2 gave 0.58% at slow_cold, where the anode bias resistors are slower, so the run now lasts 14 ns
and is measured from 12 to 14 ns.

Peak VCE during enable
----------------------

The sweep's peak VCE rows start from the EN-high operating point. Over the startup run, counted from the
moment V_E reaches a tenth of its settled level (about 0.6 mA per side in R_E), the core and buffer HBTs reach
1.75 V at tt, because VCE is still VCC less a small V_E while the current rises through the first
nanosecond. Before that moment the HBTs are off and their VCE is the supply itself. Row vce_enable
holds this figure at 1.6 V and stays in signoff/pending. The junction sees that voltage at low current
with its base held by L_B and the VBB decoupling, which is between the open-base and the open-emitter
breakdown, but the specification's figure is the peak VCE, so the row stands as missed. A soft start of
the core's collector supply or a pre-charged emitter would remove it.

Varactor anodes forward biased at enable
----------------------------------------

At Vtune = 0 V and 125 C the whole circuit started late: at tt, 125 C and 1.71 V band codes 0 and 7
took 6.59 and 6.75 ns (``make crossings``, runs/crossings/startup.txt of commit ffd6b92). VBB and the
base nodes are up about 2 ns after EN, and the varactor anodes, coupled to the bases through 1.36 pF,
were carried up with them to about 1.57 V while the cathodes sat near 0.95 V on VTUNEP. The B-C
junctions were forward biased and loaded the tank until the anodes had come down through their
2.5 kohm bias resistors, and the hot junction conducts at a lower voltage, so the start moved out with
temperature. At Vtune = VCC the same kick leaves the junctions reverse biased.

Each anode now has an npn13G2 to ground in lobar_var (the anode hold), whose base is fed through
5.6 kohm from the hold node. The hold node follows the rise of VBB through 254 fF into 12 kohm, so the
two switches saturate while the base nodes charge and let go 1 to 2 ns after VBB settles; the anodes
then return to VTUNEN through their bias resistors from below, with the junctions reverse biased. A
first version fed the hold from the switched-supply edge. It pulled the anodes down before VBB rose,
VBB then overshot, and the reference HBT saturated, which stopped the startup deck at ff, -40 C,
1.89 V and at ff transistors against wcs passives. Driven from VBB, tt, 125 C and 1.71 V starts in
3.15 ns at code 0 and 3.38 ns at code 7 (runs/crossings/startup.txt of commit df00aec). Each switch
adds about 3 fF to its anode when off, which L_B (10.02 pH) takes back, and the tuning change at
slow_cold fell to 5.66% on the extracted tune (row tune_change, whole run of commit f791835, listed in
signoff/pending).

Start-up at ss and 125 C
------------------------

With wcs passives at 125 C the rsil reference lifts V_E and VBB, and the core has little gain over the
tank loss. In the crossings run of commit df00aec, ss, 125 C, 1.71 V takes 6.89 ns at band 4 and
VCC/2 and 6.55 ns at code 0 with Vtune 0 V, and code 7 with Vtune 0 V has not settled when the
window opens (13.79 ns); at 1.89 V the figures are 5.01 and 5.16 ns, and code 7 again does not settle.
With an ideal anode hold and an ideal 4 mA more in each emitter leg at the present VBB, a copy of the
same netlist (run by hand, not kept) started in 3.9, 3.2 and 4.4 ns at 1.71 V, so the core current at that corner, not the anodes
alone, sets the start. Three changes were run with the drawn cells, the first two on copies of the
netlist by hand (runs not kept), the last in the crossings run:

.. list-table::
   :header-rows: 1

   * - Change
     - ss, 125 C, 1.71 V: band 4, code 0, code 7 (Vtune 0 V)
     - cost elsewhere
   * - none (commit ffd6b92, before the anode hold)
     - 8.66, 12.85, 13.71 ns (code 7 not settled)
     -
   * - a knee of two VBEs from VBB through 2 kohm that takes current out of R_ref and puts twice it,
       times 96, into each emitter leg
     - 5.48, 5.76, 10.57 ns
     - peak VCE 1.579 V at fast_hot; 0.956 GHz/V pushing at tt, 125 C, 1.71 V
   * - the same knee as a VBE multiplier, 100 times into the legs
     - 7.0, 7.2, 10.0 ns
     - 1.04 GHz/V pushing at tt, 125 C, 1.71 V
   * - the hot compensation below, three times into R_ref and 90 times into each leg (kept)
     - 6.89, 6.55 ns, code 7 not settled (6.86, 6.50 ns and not settled with the VBB loop's zero,
       runs/crossings/startup.txt)
     - none; pushing 0.728 GHz/V at tt, 125 C, 1.71 V

The circuit keeps the hot compensation below ("Pushing at 125 C and 1.71 V"), which holds pushing
with margin, and the start-up rows at ss and 125 C stay in signoff/pending with these figures. A
larger core current at that one corner would raise the swing and the peak VCE at ff, -40 C, which is
already the highest; amplitude control of the core current is the change that would serve both ends.

Pushing at 125 C and 1.71 V
---------------------------

At tt, 125 C and 1.71 V band 0 reaches 76.5 GHz near Vtune = 1.35 V, and the pushing there was
1.057 GHz/V at -2.84 dBm (``make crossings``, runs/crossings/midtune.txt of commit 274af65). The rsil
reference lifts VBB to about 1.55 V at 125 C, so at 1.71 V the core's collector sits only about
0.16 V above its base, and the swing peaks bring the B-C junction near forward bias. Holding the bias
and buffer supplies fixed while VCC moved left the pushing unchanged, so it comes through the core's
collector alone (transients on a copy of the netlist, run by hand and not kept, as are the other
trials and the VBB figures of this entry). Above about 90 C a VBE multiplier on VBB now conducts: three times its current is
taken out of R_ref, which holds VBB about 0.13 V lower at tt, 125 C, 1.71 V, and 90 times it enters
each core emitter node behind its choke, which keeps the core current; a copy adds to the buffer's
gate reference. It is off below about 60 C. Pushing there fell to 0.728 GHz/V at -1.89 dBm (runs of
commit df00aec; 0.735 GHz/V at -1.86 dBm with the VBB loop's zero, runs/crossings/midtune.txt). Without the emitter legs the pushing fell to 0.55 GHz/V but the output power to
-6.6 dBm; a separate mirror for the R_ref current gave 0.74 GHz/V and cost start-up (6.05 ns at
tt, 125 C, 1.71 V).

Startup deck stopped at the 0.5 ps step
---------------------------------------

With the anode hold and the hot compensation, the trapezoidal step stalled at ff transistors against
wcs passives while the reference HBTs saturate for a moment after enable, and the gear repeat that
completed the run left the error in its log, which voids the run (crossings runs before commit
c31ec82). The startup deck now steps at
0.25 ps, and its post script corrects the frequency for that step.

VBB ringing after the start-up kick
-----------------------------------

With the anode hold, ss transistors with wcs passives at -40 C and 1.89 V on the 1.08 V logic rail
started in 5.07 ns at band 4 and VCC/2 and in 5.81 ns at codes 0 and 7 with Vtune 0 V (``make
crossings``, runs/crossings/startup.txt of commit 8481ba8). The output grew from about 2.4 ns after
EN, overshot to 140% of its final amplitude at 4.4 ns and sagged to 83% at 5.6 ns, following VBB,
which overshot to 1.62 V and sagged to 1.31 V against its final 1.45 V (traces of the same deck rerun
by hand with VBB, the IREF pin and the hold node saved; these and the trials below were run on copies
of the netlist and not kept). While VBB rises the IREF pin
stands a VBE above it (2.5 V at that corner) to drive the start-up follower, and the shunt follower's
gate, a VBE below the pin, holds the shunt off. Once VBB arrives the pin comes down only as fast as
the reference's small excess current discharges it, and the shunt's gate then followed through the
39 kohm load of the shift follower, about 1 ns late; the pull-up meanwhile carried VBB past its
level, and the late shunt then pulled it below. The hold, which makes VBB charge the coupling
capacitors as well, moved this sag from about 4.1 ns to past 5 ns. With the hold node grounded the
same corner took 4.79 ns.

The IREF capacitor now sits behind 2 kohm of rppd, a zero near 0.8 GHz that lifts the VBB loop's
phase margin from 52 to 57 degrees to 85 to 93 degrees (``loopgain``), and the shift follower's load
is 20 kohm, which adds about 30 uA (``bias``: 1.96 mA at fast_hot against 2 mA, whole run of commit
f791835). On the copies, a 13 kohm load alone or the 2 kohm zero alone took code 0 to 2.84 and
2.87 ns (with the zero alone VBB still dipped 0.05 V below its final level); a 60 um shunt follower
made it worse (7.20 ns), because its larger gate discharged more slowly still; the IREF capacitor
halved to 50 fF gave 5.41 ns, a weaker hold pulse 5.66 ns and a 0.23 mA pull-up 5.89 ns. Start-up at that corner is now 3.12 ns at band 4 and 2.89 and 3.68
ns at codes 0 and 7, and ff, -40 C, 1.89 V fell from 3.15 to 1.58 ns (runs/crossings/startup.txt);
tt, 125 C, 1.71 V stays at 3.10 and 3.31 ns.
