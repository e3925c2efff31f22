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

Shorted emitter chokes do not stop the oscillator
-------------------------------------------------

The plan's review suggested a planted fault that shorts the emitter chokes. With both chokes entered
as 300 fH the whole circuit still started in 3.8 ns at tt and drew 105 mW instead of 84 mW (``startup``
on a patched copy), because the collector load and the divider leave enough negative conductance over
the extra emitter loss. The choke's effect is on the loaded Q and so on phase noise, which the model
bench will judge. The planted circuit fault is therefore a slow enable inverter, which the start-up row
catches.

Open: bias reference transistors in soft saturation
---------------------------------------------------

A check of the bias block's operating point (``bias`` bench deck at its enabled operating point, three
corners) shows the IREF pin 0.5 to 0.7 V below VBB, because the PMOS shunt follower needs that much
source-gate voltage. The reference npn13G2 therefore runs at only 0.22 to 0.26 V VCE with its B-C
junction forward biased, and the copy transistor for the PMOS mirror sits 0.26 to 0.58 V below VBB on
its collector. The loop still sets the core current (12.4 to 13.4 mA over the corners), but the
reference no longer behaves as a plain diode-connected mirror, so its tracking of R_E over the rsil
corners is not what the plan assumes. A level shift in the follower, or a follower with less gate
voltage, is needed in the next revision of lobar_bias.

Open: tank swing spread across the band codes
---------------------------------------------

The bank adds about 15 mS of loss per side at band code 7 and almost none at code 0, so the tank swing
at code 0 is about 2.3 times that at code 7. Three rows follow from that spread and stay open in
signoff/pending: peak VCE at the low codes, pushing at the corners (mid-tune falls in band 0 there and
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
