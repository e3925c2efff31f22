LOBAR 77 GHz VCO
================

LOBAR is a differential Colpitts VCO for the LO of a 76 to 77 GHz automotive radar transceiver in
IHP SG13G2. It runs from the 1.8 V rail that it shares with the PLL's logic, so its frequency is held
against supply by a cap_cmim capacitor across each base-emitter junction of the core. A 3-bit static
band code and differential npn13G2 base-collector varactors tune it, and a MOS-HBT cascode buffer
drives 100 ohm differential. The core (lobar_core), the varactors (lobar_var) and the bank's unit and
level cells are drawn, and every whole-circuit figure below comes from their capacitance-only
extraction with the estimated inductance and resistance of their wiring as straps at the cell ports.
The bias and the buffer are schematics.

Block diagram
-------------

::

                 VCC
      +-----------+--------------------------+
      |  L_C                                 |  L_D
   +--+-------------------------+      +-----+-----------+
   |  lobar_core  npn13G2 Nx=10 |--L_G-|  lobar_buffer   |--> OUTP, OUTN
   |  C1 base-emitter, C_E, R_E |      |  MOS-HBT cascode|    100 ohm differential
   +--+-------------------------+      +-----------------+
      |  BASEP, BASEN
   +--+-------------------------+
   |  lobar_var, lobar_bank     |<-- VTUNEP, VTUNEN
   |  B-C varactors, 7-step bank|<-- BAND2..0
   +--+-------------------------+
      |  L_B to VBB
   +--+-------------------------+
   |  lobar_bias                |<-- IREF, EN, BAND2..0
   |  VBB, VCAS, VOFF, legs     |
   +----------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VCC
     - supply
     - 1.71 to 1.89 V
     - supply of every block
   * - GND
     - supply
     - 0 V
     - ground and substrate
   * - IREF
     - input
     - 0.5 mA into the pin, from a source that can drive the pin to at least 2.5 V during enable
     - reference current; fed from the VCC rail, the VCO fails to start within 5 ns
   * - EN
     - input
     - 1.2 V CMOS
     - enable, high to run; low turns every branch off
   * - BAND2, BAND1, BAND0
     - input
     - 1.2 V CMOS, static
     - band code, code 0 is the highest band
   * - VTUNEP, VTUNEN
     - input
     - 0 V to VCC, common level VCC/2
     - Vtune = VTUNEP - VTUNEN; frequency rises with Vtune
   * - OUTP, OUTN
     - output
     - 100 ohm differential load
     - LO output

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply VCC
     - 1.71 to 1.89 V
   * - junction temperature
     - -40 to 125 C
   * - reference current
     - 0.5 mA into IREF, from a source that can drive the pin to at least 2.5 V during enable. In the
       whole circuit the pin peaks after enable at 2.39 V at tt, 2.43 V at slow_cold and 2.25 V at
       fast_hot (highest of band 4 and codes 0 and 7), at 2.36 to 2.40 V over the ten mismatch
       samples at tt and band 4 (``signoff sim signoff/lobar.toml startup`` of commit 95446c2), and
       at 2.21 to 2.48 V at the thirteen crossings, highest at ss, -40 C, 1.89 V with wcs passives
       (``make crossings``, runs/crossings/startup.txt of commit 95446c2). Once settled it runs at
       1.48 to 1.57 V (``bias``, whole run of commit f791835). Fed from the VCC rail the VCO fails to
       start within 5 ns: with IREF from a 1:1 sg13_hv_pmos mirror (40 um / 0.45 um) on VCC in place
       of the bench source, the startup decks of the whole run of commit f791835, rerun once by hand
       at band 4 and Vtune = VCC/2, had not settled when the window opened at 12 ns at tt and
       slow_cold and took 9.2 ns at fast_hot
   * - logic high on EN and BAND
     - 1.08 to 1.32 V
   * - tuning voltage Vtune
     - 0 V to VCC
   * - load
     - 100 ohm differential
   * - corners simulated
     - tt (1.80 V, 27 C), slow_cold (ss, wcs passives and HBTs, 1.71 V, -40 C), fast_hot (ff, bcs, 1.89 V,
       125 C)

Results
-------

Every figure below names the bench that made it and its source. Extracted figures come from the
whole circuit with the drawn cells from their extraction and their wiring straps, and the bias and
buffer as schematics. Model figures are estimates of the Python model (lobar/model.py), whose parameters come
from block runs at the same corner. Phase noise is Leeson's estimate from the tank's loaded Q and the
.noise run of the circuit at its operating point, because ngspice has no periodic noise analysis and
its devices are silent in transient. The sweep and mid-tune benches integrate with a 0.5 ps step, which
reads every frequency about 0.5% low, and the startup bench with 0.25 ps; each corrects its frequency
by tan(pi f h) / (pi h) with its own step h; the sweep checks
the corrected figure against a 0.125 ps run at every corner (design notes, "Frequency read with the
transient step's error").
The specification's limits and the figures that miss them are listed in README.md and
signoff/pending.

.. include:: datasheet_figures.rst

Tuning
------

.. image:: sweep_bands.png

.. image:: kvco.png

.. image:: output_power.png

Frequency falls with the band code and rises with Vtune. At slow_cold and fast_hot no band reaches
the whole of 76 to 77 GHz, because the bands are narrower after extraction than the corners move them
(signoff/pending).

Supply
------

.. image:: pushing.png

The pushing is the largest slope of frequency against VCC between 1.71 and 1.89 V at mid-tune, with
the tuning pins held. At a corner where no band reaches 76.5 GHz it is given at the nearest point.

Phase noise and FM spur
-----------------------

.. image:: phase_noise.png

.. image:: fm_spur.png

The phase noise follows Leeson's formula, L(df) = 10 log10[(2 F k T / P_s) (f0 / (2 Q_L df))^2
(1 + f_c / df)]. Q_L is the loaded Q of the tank without the core, from the AC run at the mid-tune
code, F the noise factor that the .noise run gives at a base node against the thermal noise of that
loss, P_s the power that the measured base swing dissipates in it, and f_c the flicker corner of the
core HBT's collector noise at its operating point. The estimate leaves out the upconversion that a
periodic noise analysis would show, and noise on the tuning pins.

A sine of amplitude V_r at f_r on VCC gives narrow-band FM with beta = K_push V_r / f_r, and each
sideband lies at 20 log10(beta / 2) below the carrier. The plot uses the pushing that the model bench
measures on the transistors at its mid-tune point. That bench also runs the transistors with a 30 mV,
2 GHz sine on VCC and prints the sideband that it measures beside the model's. At 2 GHz the on-chip
decoupling and the bias network already lower the sideband by 3 to 9 dB, so the model's figure is an
upper bound at high ripple frequencies.

Model
-----

lobar/model.py holds the tank at one base node as a function of the band code, Vtune, VCC and
temperature:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source at each corner
   * - L and the load capacitance per band code
     - susceptance of the whole tank without the core, fitted from 65 to 90 GHz in an AC run at each
       code (Vtune = VCC/2)
   * - core capacitance
     - susceptance of the core at 77 GHz, through an ammeter in each base lead
   * - varactor branch against Vtune
     - AC C-V of lobar_tune, with its straps, at 77 GHz from 0 V to VCC at band code 0
   * - supply and temperature
     - AC runs at band code 4 at 1.71 and 1.89 V, and 25 C from the corner
   * - frequency correction
     - a scale and a varactor share fitted on three transistor points of band 4 (Vtune 0, VCC/2 and VCC)
   * - loss, loaded Q, noise factor
     - the AC and .noise runs at each code

The corrected model is judged on twelve other transistor points, at Vtune of 1/8, 3/8, 5/8 and 7/8 of
VCC in bands 0, 3 and 7, and the model bench prints its largest error with and without the correction
(row model_agreement). A PLL designer can call ``Tank.frequency(band, vtune, vcc, temp_c,
correction)`` for the frequency, ``leeson_dbc_hz`` for the phase noise and ``fm_sideband_dbc`` with
``fm_index`` for the supply spur, with the parameters that the model bench prints at each corner.

Layout
------

.. image:: layout.png

lobar_core sits above the varactor cell and the bank, every cell mirror-symmetric about the
differential axis, with the inductor ports at the core's bottom edge. The inductors are lumped models
outside the drawn cells. The wiring of each drawn tank path is estimated from the layout and carried
in the netlists as a series inductance and resistance (design description, "Layout"); the largest path
inside a drawn cell is 11.45 pH, to the outermost varactor column. The C_E returns must meet the
ground of the chip at the core's top edge, as drawn, because their common-mode path is part of the
simulated circuit.
