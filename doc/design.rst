LOBAR design
============

LOBAR is a differential Colpitts VCO near 77 GHz in IHP SG13G2. Each half is one npn13G2 whose base
tank is L_B to VBB and whose emitter carries the capacitive divider C1 (base to emitter) and C_E
(emitter to ground). The emitter current flows through a lumped choke L_EE into an rsil resistor R_E,
and the collector returns to VCC through L_C. The varactors and the band bank sit between the two base
nodes. Three binary-weighted NMOS legs per side, switched by the band pins, add core current behind
each choke, so the tank swing holds over the band codes. The output is taken from the collectors
through a series gate inductor into a MOS-HBT cascode buffer that drives 100 ohm differential. The core
and the tuning block are drawn (layout/lobar_layout.py) and every bench simulates them from their
extracted netlists. The bias and the buffer stay schematic. Rows that are not met are listed in
signoff/pending.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - lobar_core
     - circuits/lobar_core.spice
     - npn13G2 Nx=10 per side, C1 124 fF (4.5 um x 17.95 um), C_E 254 fF (8 um x 21.1 um) to its own
       return port, R_E 76 ohm (rsil 4 um x 40 um); drawn
   * - lobar_var
     - circuits/lobar_var.spice
     - 6 npn13G2 Nx=10 B-C varactors per side behind a 1.36 pF coupling capacitor (37 um x 24.5 um),
       2.5 kohm anode bias, and an npn13G2 Nx=1 on each anode that holds it low during enable (the
       anode hold); drawn
   * - lobar_bank_unit, lobar_bank_level
     - circuits/lobar_bank_unit.spice, circuits/lobar_bank_level.spice
     - one bank unit (5.2 fF cap_cmim on each side of a 2.3 um sg13_lv_nmos, rhigh pulls), and the three
       off-level resistors and switches; drawn
   * - lobar_bank
     - circuits/lobar_bank.spice
     - schematic: 14 units per side in binary groups and two dummy rows on a ladder of base-bus straps,
       the level cell and the buses' wire loads
   * - lobar_tune
     - circuits/lobar_tune.spice
     - schematic: lobar_var and lobar_bank joined to the base nodes through their straps
   * - lobar_bias
     - circuits/lobar_bias.spice
     - HBT reference from IREF with a level-shifted PMOS shunt follower on VBB, start-up followers,
       PMOS mirror for VGB and VCAS, the bank's off level VOFF, code-weighted NMOS core-current legs,
       the anode hold's drive, the hot compensation, resistor-load enable inverter and hv NMOS
       pull-downs
   * - lobar_buffer
     - circuits/lobar_buffer.spice
     - sg13_lv_nmos 40 um / 0.13 um common source and npn13G2 Nx=4 common base per side, 216 fF input
       coupling, 2 kohm gate bias resistors, 216 fF on VCAS
   * - lobar
     - circuits/lobar.spice
     - L_B 10.02 pH, L_EE 300 pH, L_C 13 pH, gate 35 pH, source 20 pH and load 250 pH inductors, the
       20 ohm in-phase damping resistor, decoupling, the straps of the core's port paths and of the C_E
       return, and wire loads for the undrawn reach between the drawn cells, the inductors and the pins
   * - strap
     - circuits/inductor.spice
     - series L and R of a drawn path, from the layout script's estimate
   * - inductor
     - circuits/inductor.spice
     - lumped inductor with a series resistor for Q = 10 at 77 GHz

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Range
     - Function
   * - VCC
     - 1.71 to 1.89 V
     - supply of every block
   * - GND
     - 0 V
     - ground and substrate
   * - IREF
     - 0.5 mA into the pin, from a source that can drive the pin to at least 2.5 V during enable
     - reference current; the pin runs near VBB + 0.1 V and rises above VCC while VBB charges (Bias
       and enable). Fed from the VCC rail the VCO fails to start within 5 ns
   * - EN
     - 1.2 V CMOS
     - enable; low turns every branch off
   * - BAND2, BAND1, BAND0
     - 1.2 V CMOS, static
     - band code, code 0 is the highest band
   * - VTUNEP, VTUNEN
     - 0 V to VCC
     - Vtune = VTUNEP - VTUNEN reverse biases every varactor junction
   * - OUTP, OUTN
     - 100 ohm differential
     - LO output

Core and tank
-------------

The kit's npn13G2 reaches its peak transit frequency of 345 GHz at 2.46 mA per Nx at VCE = 1.0 V and
27 C (``ft``). The core's negative conductance at 77 GHz, however, follows the emitter area and hardly
the current, because the base resistance rotates the transconductance (Design notes). The core is
therefore the largest single device, Nx = 10, and runs at 7 mA per side at band code 0 and about 12 mA
at code 7. C1 is a 9 um cap_cmim (124 fF at 77 GHz) and C_E a 13 um one (254 fF). The HBT's terminal
C_BE at its operating point is 51 to 54 fF, so k = (C1 + C_BE) / C_BE is 3.1 to 3.7 over the corners.

The ``tank`` bench (a command bench, lobar/tank.py) runs an AC analysis of the whole circuit at its
operating point with an ammeter in each core base lead, in its own copy of the top level. It splits
the admittance at the bases into the core and the rest of the tank, and prints the ratio of the
core's negative conductance to the rest's loss at band codes 0, 4 and 7 (Vtune = VCC/2), k, the
resonance change for 10% more core current, and the tank's noise current. The last sizes the seeded
noise that the startup bench injects; the sweep and mid-tune points start from a fixed kick instead
(Design notes, "Simulation cost"). Its figures, extracted core and tune, L_B = 13.2 pH
(``signoff sim signoff/lobar.toml tank``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - negative conductance against loss, code 0 / 4 / 7
     - 1.96 / 1.66 / 1.47
     - 1.80 / 1.46 / 1.28
     - 1.96 / 1.76 / 1.60
   * - k
     - 3.33
     - 3.69
     - 3.11
   * - resonance change for 10% more current
     - 0.27%
     - 0.18%
     - 0.33%

The plan's ratio of 1.5 at code 7 is met at fast_hot only. Start-up, the tuning span and the collector
swing were traded in the order given in the Design notes ("Start-up margin against tuning span").
L_C is 13 pH, well below resonance with the collector node. Its inductive load supplies part of the
negative conductance through C_BC, and larger values raise the collector swing beyond what the peak
VCE allows.

Tuning
------

Each side has six varactors behind a 1.36 pF cap_cmim, each a B-C junction of npn13G2 Nx=10 with its
emitter tied to its base. The cathodes sit on VTUNEP and the anodes are biased from VTUNEN through
2.5 kohm of rppd, so every junction is reverse biased by exactly Vtune. When the base nodes rise at
enable the coupling capacitors would carry the anodes up with them, above their cathodes at low
Vtune, and the forward-biased junctions would load the tank until the anodes came back down. An
npn13G2 Nx=1 on each anode, saturated from the hold node of the bias while VBB rises, keeps the
anodes low, and they return to VTUNEN from below through their bias resistors once it lets go (Design
notes, "Varactor anodes forward biased at enable"). On the extracted tune the
branch capacitance falls from 0 V to VCC by 9.54% at tt, 8.39% at slow_cold and 12.72% at fast_hot
(``tune_cv``, whole run of commit f791835). The bank has 2, 4 and 8 equal units for BAND0, BAND1 and BAND2. Each unit is a 5.2 fF
cap_cmim on either side of a 2.3 um sg13_lv_nmos in two fingers, with rhigh pull resistors from its
switch nodes to a level node of its bit. The subcircuit parameters unit_side and unit_width set the unit,
and the width follows the cap area, so Q_on and the on/off ratio hold while the step moves. An off bit's
level node sits at VOFF through 20 kohm of rppd, so its switch nodes stay near 0.8 V and its junctions
stay reverse biased over the swing. An on bit's level is pulled to ground by a small NMOS gated by the
band pin. The ``bank`` bench drives 0.25 V peak on each base at 77 GHz. Every figure below is per side
and comes from the schematic tune (``signoff sim ... bank --schematic``), because the bench cannot run
on the extracted one (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - LSB step
     - 5.51 fF
     - 4.84 fF
     - 4.93 fF
   * - Q_on of the LSB units
     - 2.75
     - 2.04
     - 2.97
   * - on/off ratio of the LSB units
     - 2.93
     - 2.65
     - 2.76
   * - whole bank on (code 7), Q
     - 58.5 fF, 2.76
     - 54.6 fF, 2.05
     - 54.0 fF, 2.96
   * - whole bank off (code 0), Q
     - 20.0 fF, 29
     - 20.5 fF, 37
     - 19.6 fF, 20
   * - peak drain to gate of an off switch
     - 0.97 V
     - 1.05 V
     - 0.86 V

The benches hold VOFF with a diode-connected npn13G2 fed from 100 uA, which gives 0.79 V at tt, 0.86 V
at slow_cold and 0.68 V at fast_hot. With the 1.0 V level planned at -40 C the peak drain-to-gate
voltage rises by about 0.14 V to near 1.19 V, close to the 1.2 V row.

Band plan
---------

Band code 0 is the highest band. Each band is measured over seven tuning points from 0 V to VCC,
every point from its own EN-high operating point (``sweep``, extracted core and tune). The band edges
at every corner are the first table of the datasheet (doc/datasheet.rst), generated from the whole run.

The bands span 74.97 to 77.61 GHz (3.5%) at tt and overlap by at least 0.64 GHz at every corner, but
after extraction most bands are narrower than the 1 GHz window, so the window lies inside one band only
at tt (coverage margin +0.01 GHz at tt, -1.89 GHz at slow_cold and -1.43 GHz at fast_hot, in the
whole run of commit f791835). The schematic with estimated wiring spanned 7.7% at tt. The corners move
the bands by about -3% and +3.4%. Widening the span costs start-up margin at code 7 (Design notes), and
the tune's extracted anode wiring takes about a quarter of the varactor's change.

Bias and enable
---------------

IREF flows into an npn13G2 reference whose emitter resistor is rsil of the same family as R_E. A PMOS
shunt follower holds VBB. An npn follower shifts the IREF pin down by a VBE before the follower's gate,
so the pin settles 0.10 to 0.15 V above VBB and the reference keeps its B-C junction reverse biased.
100 fF on IREF behind 2 kohm is the VBB loop's dominant pole with a zero near 0.8 GHz. A 0.42 mA PMOS pull-up supplies the core's base
current while it oscillates. While VBB is low the IREF pin rises and an npn follower from the pin
charges the base nodes. The level-shift and start-up followers take their collectors from VCC,
because the switched supply rises late and droops under the start-up pulse. While EN is low a 16 um
hv NMOS holds the IREF pin below 0.15 V, so neither follower is forward biased. A 0.4 mA copy of
the reference feeds a PMOS mirror that sets VGB (through a diode-connected NMOS) and VCAS (a VBE
above about 0.56 V at tt, with its own start-up follower and a 96 fF pole on its reference). EN
drives an sg13_hv_nmos inverter with an rhigh load. Its output switches an sg13_hv_pmos header for
the mirror and the hv NMOS pull-downs on every bias node, so no lv gate sees the full rail. When the
header turns on, its edge couples through 24 fF into a small NMOS that pulls the PMOS mirror gates
down for about 1.5 ns, so VBB, VGB and VCAS charge at several times their static currents. The
pulse draws no static current.

While VBB rises after enable the IREF pin stands about a VBE above it. In the whole circuit, where
VBB also charges the tank's capacitance on the base nodes that the ``bias`` bench's core stand-in
leaves out, the pin peaks at 2.25 to 2.43 V at tt, slow_cold and fast_hot and at up to 2.48 V at
the crossings (at ss, -40 C, 1.89 V with wcs passives), so IREF's source must drive the pin to at
least 2.5 V (``startup`` and ``make crossings`` of commit 95446c2; Datasheet, "Operating
conditions"). The shunt follower's gate stands a VBE below the pin, so the shunt is off. When VBB
arrives the pin falls back to about 0.1 V above VBB and the gate must follow it down through the
shift follower's 20 kohm load; with 39 kohm the gate lagged, the shunt turned on late, and VBB
overshot and then sagged below its final level, which took the oscillation's amplitude with it
(Design notes, "VBB ringing after the start-up kick").
The 2 kohm zero and the 20 kohm load let VBB settle without an undershoot.

The same rise drives the anode hold: VBB's edge couples through 254 fF into the hold node, which
discharges through 12 kohm, and the hold node feeds the switch bases in lobar_var through 5.6 kohm
each. A small NMOS drain diode catches the negative edge when VBB falls at disable.

Above about 90 C a hot compensation conducts: a follower from VBB into a VBE multiplier set near
2.2 VBE feeds a PMOS mirror whose NMOS copy takes three times its current out of R_ref, which holds
VBB down, and puts 90 times it into each core emitter node behind its choke, which holds the core
current. At tt, 125 C and 1.71 V VBB sits 0.13 V lower with it (operating points run by hand, not
kept), and the core's collector keeps its
B-C junction out of forward bias at the swing peaks (Design notes, "Pushing at 125 C and 1.71 V").
Below about 60 C it carries no current.

A 0.1 mA copy feeds an NMOS diode that mirrors into three legs per side of one, two and four units,
each behind a series NMOS gated by its band pin. The legs sink current at the node between each
emitter choke and R_E, so the added current does not flow through R_E. The unit is 0.77 mA per side at
0.4 V, which takes code 7 to about 12 mA per side. The series resistance of the lumped choke model
still lowers V_E by about 0.1 V at code 7.

VOFF, the bank's off level, is a shunt npn13G2 set to about 1.09 VBE by two rhigh resistors and fed with
0.2 mA. It is 0.89 V at tt, 0.96 V at slow_cold and 0.77 V at fast_hot, and pulled to ground while EN
is low (``bias``).

The ``loopgain`` bench (lobar/loopgain.py) breaks each of the three local loops (VBB, VCAS and VOFF)
in its own copy of the netlist and finds the loop gain by double injection at band codes 0 and 7.
Every loop has at least 45 degrees of phase margin at the three corners.

The joined ends of the two L_B connect to VBB through 20 ohm of rsil. The differential mode carries no
current there, while the in-phase mode of the two halves sees it in series with L_B/2 and cannot
start. The startup bench reports the in-phase output swing against the differential swing.

Output buffer
-------------

The gate inductor is detuned to 35 pH. At resonance the buffer input loaded each collector with about
28 ohm, which cost the core about 9 mS of negative conductance. Driven from 0.14 V of collector swing
the buffer gives 2.8 to 4.2 dBm over the three corners (``buffer``). In the whole circuit the output
power is 4.5 to 7.6 dBm at tt, so there is room to trade output power for collector swing.

Changes from the published design
---------------------------------

The published design (Nicolson et al., "Design and Scaling of W-Band SiGe BiCMOS VCOs", sections II
and III) places MOS or HBT varactors on the emitter leg. Here the kit's B-C junction changes by only
10%, so the varactors and the band bank sit between the bases, where their whole change reaches the
tank. The core is the largest single npn13G2 and runs below the peak-fT density, because its negative
conductance at 77 GHz follows the emitter area. The core current is weighted by the band code. The
buffer's gate inductor is detuned, and VCAS sets about 0.56 V on the buffer's NMOS drain at tt to keep
the cascode below the VCE limit.

Layout
------

The leaf cells lobar_core, lobar_var, lobar_bank_unit and lobar_bank_level are drawn by
layout/lobar_layout.py (with layout/core.py, layout/var.py and layout/bank.py) from the kit's PCells
(``make layout`` writes build/gds). Each cell mirrors about the differential axis, and each has its
kit DRC and LVS in a configuration of kind analog (signoff/lobar_core.toml, signoff/lobar_tune.toml).
The varactor cell sits under the core's base ports, and the bank's sixteen rows under the varactor
cell, with their TopMetal2 buses running up over it to the core. L_B lands on the core's base ports,
L_C on its collector ports and L_EE on its emitter ports, all at the bottom edge.

.. image:: layout.png

Near 77 GHz the wiring is part of the tank, and the extraction that signoff simulates is capacitance
only. The layout script therefore prints every tank current path from the coordinates that it draws:
its length, narrowest width and layers, and its inductance and resistance by Grover's formulas for
straight bars (F. W. Grover, Inductance Calculations, the chapter on straight conductors), with the
mutuals of parallel runs taken at the geometric mean distance of their sections. A MIM plate crossed by
the current counts 0.353 pH per micrometre of its length and 0.486 pH times its length over its width,
the series inductance of the kit's RF model of the same capacitor. Via stacks are not counted. Every
path of 0.5 pH or more is carried as a ``strap`` (series L and R) at a cell port, and the ``paths`` bench
redraws the cells, prints the largest path inside a leaf cell and counts the paths that no strap
carries or whose strap differs from the estimate.

.. list-table::
   :header-rows: 1

   * - Strap
     - Path, one side
     - L (pH)
     - R (ohm)
   * - xs_core_base
     - core base port to the HBT's base bar
     - 3.53
     - 0.053
   * - xs_core_col
     - HBT collector to the L_C port
     - 5.69
     - 0.315
   * - xs_core_emit
     - HBT emitter to the L_EE port
     - 4.08
     - 0.181
   * - xs_ce
     - emitter through C_E to its return port
     - 0.99
     - 0.019
   * - xs_ce_return
     - both C_E returns to ground, common mode
     - 5.04
     - 0.063
   * - xs_var_base
     - base port through each varactor column to the axis, mean of six
     - 6.77
     - 0.603
   * - xs_bank_join
     - bank buses over the varactor cell to the core
     - 6.55
     - 0.092
   * - xs_bank_bus_1 to 14
     - bank bus, one row each
     - 0.79 to 0.92
     - 0.011 to 0.019
   * - xs_bank_unit
     - a bank unit's pad through its plate to the switch
     - 1.18
     - 0.468

C1's loop inside the core (2.19 pH) joins the HBT's base and emitter, so no port can carry it, and it
is left out (about 0.4% of frequency by the tank's sensitivity). The largest path inside a leaf cell
is 11.45 pH, to the outermost varactor column, against the 1.5 pH that the plan asks for (Design notes,
"Wiring inductance of the drawn tank").

Verification
------------

Every bench is listed in signoff/lobar.toml and runs at tt, slow_cold and fast_hot, with the bias and buffer as schematics
and the drawn leaf cells from their extracted netlists with the straps of their paths. Every
transient frequency is corrected for the trapezoidal step (Design notes, "Frequency read with the
transient step's error"). The whole-circuit benches are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it runs
   * - startup
     - deck and post script
     - the whole circuit from EN for 14 ns (the last 2 ns measured) at band code 4 and Vtune = VCC/2, and at codes 0 and 7 with
       Vtune = 0 V for the project rows; a run that stops short is repeated with gear integration,
       and an output still growing when the window opens is printed with the time that its start-up
       is known to exceed
   * - sweep
     - command
     - every band at 7 tuning points from 0 V to VCC, each from its own EN-high operating point and
       a 20 fC differential kick for 1.0 ns, the last 0.3 ns measured; prints the base and collector swing, V_E, the peak VCE,
       the peak forward B-C voltage and the emitters' 2f0 common mode at every point, and band 4 at
       mid-tune again at a 0.125 ps step against its step-corrected frequency
   * - midtune
     - command
     - band and Vtune for 76.5 GHz at the corner's VCC, then the same pin voltages at 1.71, 1.755,
       1.80, 1.845 and 1.89 V. Where no band comes within 0.1 GHz of 76.5 GHz it prints no figure and
       reports the nearest point
   * - tank
     - command
     - AC admittance at the bases split into the core and the rest, at codes 0, 4 and 7, k, the
       resonance change for 10% more current, and the tank noise
   * - loopgain
     - command
     - loop gain of the VBB, VCAS and VOFF loops of lobar_bias by double injection at codes 0 and 7
   * - model
     - command
     - AC runs of the whole tank at every band code, at 1.71 and 1.89 V and at 25 C from the corner,
       the lobar_tune C-V, .noise at every code and of the core HBT, then transistor points: three on
       band 4 for the frequency correction, twelve judged in bands 0, 3 and 7, the pushing at the
       model's mid-tune point and one run with a 30 mV, 2 GHz sine on VCC; prints the model's
       frequency error with and without the correction, Leeson's phase noise estimate and the FM
       spur (datasheet, "Model")

The block benches (ft, tune_cv, bank, buffer, bias) drive one block through real source impedances.
The bank bench drives lobar_bank, the extracted unit and level cells on their bus straps, at codes 0,
1, 2, 4 and 7, with code 0 as the off reference; it probes the switch nodes of the units nearest and
farthest from the ports by the names that the unit cell's labels keep through extraction. The
``paths`` bench is described under Layout.

Frequency comes from interpolated zero crossings of v(OUTP) - v(OUTN) and power from the fundamental
of that difference into 100 ohm (lobar/measure.py). A sweep point counts as oscillating when its
differential output is at least 0.1 V peak and its amplitude changes by less than 5% between the last
two 0.3 ns windows. Points of the extracted circuit reach their full swing within about 0.3 ns of the
kick.

Two longer runs are make targets outside CI, with their printed results under runs/: ``make
crossings`` runs startup, midtune and sweep at the thirteen corners of runs/crossings.toml, which with
tt, slow_cold and fast_hot cover every crossing of 1.71 and 1.89 V with -40 and 125 C for tt, ss and
ff transistors (ss with wcs and ff with bcs passives, on the logic rail of its process, ff at 1.71 V
on the slow one), and add ss, -40 C, 1.89 V with bcs resistors and ss or ff transistors against the
opposite passives at 27 C. ``make sweep-mismatch`` runs the sweep on ten fixed seeds at tt.

The record (runs/crossings, drawn leaf cells with their straps) was made at commit f791835, its
startup part at commit 95446c2, with the present decks. Start-up at band 4 and VCC/2 takes 1.58 to
3.13 ns, and at codes 0 and 7 with Vtune 0 V 1.52 to 4.15 ns, at eleven of the thirteen corners. At ss transistors with wcs passives and 125 C
the core has too little gain: 6.86 ns at 1.71 V and 5.01 ns at 1.89 V at band 4, 6.50 and 5.14 ns
at code 0, and code 7 at Vtune 0 V has not settled by the end of the 14 ns run at either supply
(signoff/pending; Design notes, "Start-up at ss and 125 C"). Other band codes and Vtune = VCC are
not timed at the crossings. A band reaches 76.5 GHz at six of the
corners, where the pushing is 0.36 to 0.73 GHz/V and the mid-tune output power -2.36 to 2.50 dBm; the
largest pushing is at tt and 125 C (0.735 GHz/V at 1.71 V, 0.726 at 1.89 V).

The sweep keeps every band oscillating at every tuning point at eleven corners; at ss transistors
with wcs passives and 125 C only one band does, at both supplies. No band covers 76 to 77 GHz at any
of them, for the coverage reason of the three corners: the margin is -0.02 GHz with ss transistors
against bcs passives, -0.09 to -0.27 GHz at tt at -40 and 125 C, -0.15 GHz with ff transistors
against wcs passives and -1.74 to -3.46 GHz at the ss and ff crossings. The peak VCE is 1.673 V at
ff, -40 C, 1.89 V and 1.604 V at ss, -40 C, 1.89 V with bcs resistors, where V_E is lowest, and 1.32
to 1.57 V elsewhere. The least overlap is 0.51 GHz, the largest forward B-C voltage 0.18 V (ff
transistors against wcs passives), and the swing spread reaches 39.9% at ss, -40 C, 1.89 V with bcs
resistors and 32.7% at tt, 125 C, 1.89 V. The misses are listed in signoff/pending. The ten-seed
sweep's record (runs/sweep_mismatch.txt) predates the anode hold and the bias changes and was not
rerun (signoff/pending).

CPU budget
----------

A sweep point of 1.0 ns costs about 9 s of one core on the drawn leaf cells with their straps, and
the sweep runs four points at a time. A 14 ns startup run at the 0.25 ps step costs about 3.7
CPU-minutes when it has a core to itself (``signoff sim runs/crossings.toml startup --corner
slow_cold_high``, three runs on three cores). ``.ci/run`` from a fresh clone of commit 35e6387 took 36
minutes on 8 cores and counted 220 CPU-minutes of simulation (startup 132, sweep 49, model 19,
midtune 11; ``python3 -m lobar.cputime build/signoff/lobar``, whose times grow when more runs share
the cores than there are cores); its spec stage took 26 minutes and the two planted faults 5.6
minutes, and its longest single ngspice run took 13.6 minutes (a startup run), close to the
15-minute limit. ``.ci/run`` prints the CPU time of every bench after the run.
