Design review
=============

The plan was reviewed twice before design work, each time by reviewers who were given only the
requirements and the plan. The first review found R1 to R10 and the plan was changed for them. The
second review found S1 to S5 against the changed plan. The revision after the first build was
reviewed in the same way and gave T1 to T5, and the first build's own runs gave the repairs B1 to B12
in the second table. The drawn build was reviewed with Grover estimates of its wiring lumped into
copies of its extracted netlist, which gave U1 to U5 and the lesser points L1 to L7, and the plan's
answer was checked again (V1 to V5); the third table holds those that the redrawn tank answers. The crossings runs and the documents gave X1 to X5, at the end of the third table. Every case is kept below with the test or run that covers it. Benches are run with ``signoff sim signoff/lobar.toml BENCH --corner CORNER`` and the
whole set with ``make signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - R_E (46 ohm) directly on the emitter leg holds the tank Q near 2.4.
     - blocks phase noise
     - Each emitter reaches its rsil R_E through a 300 pH choke L_EE.
     - ``tank`` bench (net conductance at every corner). The model bench's phase noise estimate
       (row phase_noise). Shorted chokes lower the swing and the frequency, and stop band 7 at
       fast_hot (Design notes, "Planted model fault")
   * - R2
     - Varactors sized from a C-V change that the junction never sees, on the emitter leg.
     - blocks tuning
     - Varactors sit on the base nodes, AC-coupled, each junction reverse biased by exactly Vtune.
     - ``tune_cv`` bench at three corners, ``sweep``
   * - R3
     - The band bank does not fit on the emitter leg (Ron Coff of the switch).
     - blocks tuning
     - Bank on the base nodes, units at an on/off ratio near 2.5 and Q_on near 2.
     - ``bank`` bench at three corners (vdig 1.08 V at slow_cold)
   * - R4
     - With 0.6 GHz of overlap the 76 to 77 GHz window fits one band only by placement.
     - risks coverage
     - Coverage margin printed at every corner. The project adds a 1.0 GHz overlap row (S1).
     - ``sweep`` at three corners; ``make crossings`` (runs/crossings)
   * - R5
     - The buffer has too little collector swing to reach the output power.
     - blocks output power
     - L_C below resonance and the series gate inductor. L_G is detuned to 35 pH because the
       resonant value loaded the core too much.
     - ``buffer`` bench at three corners; ``midtune``
   * - R6
     - Worst VCE is at -40 C, 1.89 V and bcs resistors, not at fast_hot.
     - risks VCE, output power
     - Peak VCE printed by every whole-circuit run and at every crossing.
     - ``sweep`` (vce_peak row); ``make crossings`` (runs/crossings)
   * - R7
     - Pushing through C_BC was budgeted at the wrong VCB.
     - risks pushing
     - Budget written at the 1.71 V step. Measured, not yet met.
     - ``midtune`` at three corners
   * - R8
     - CPU budget did not close with every sweep point started from EN.
     - blocks CI
     - Only startup begins at EN. Each sweep point starts from its own operating point. The cost
       of a simulated nanosecond is measured (Design, CPU budget).
     - CPU time of each bench printed by CI
   * - R9
     - Model frequency from AC and C-V runs alone differs by 2 to 5%.
     - risks model agreement
     - A scale and a varactor share fitted at each corner on three transistor points of band 4, and
       judged on twelve other points in bands 0, 3 and 7.
     - ``model`` bench (row model_agreement), which prints the error with and without the correction;
       planted fault collector_inductor_copy (row phase_noise)
   * - R10
     - A single varactor instance per side moves the frequency by about 1 GHz sigma.
     - minor
     - Eight separate varactors and 14 separate bank cells per side, never ``m``.
     - mismatch rows on ``startup`` (10 seeds); ``make sweep-mismatch`` (runs/sweep_mismatch.txt)
   * - S1
     - A part between the simulated corners can have no band covering 76 to 77 GHz.
     - risks coverage
     - Project row ``overlap_margin``: adjacent bands overlap by 1.0 GHz at every corner.
     - ``sweep``; unmet rows in signoff/pending
   * - S2
     - The two halves can oscillate in phase, and the EN edge excites that mode.
     - blocks start-up
     - A 20 ohm rsil between decoupled VBB and the joined base-inductor ends damps only the
       in-phase mode.
     - ``startup`` at band codes 0 and 7 (rows ``startup_codes`` and ``inphase``)
   * - S3
     - The tank capacitances exceed the budget, and lowering L_B removes the start-up margin.
     - blocks coverage
     - L_B, divider, core current and buffer coupling were solved together (Design, Tank). The
       band span at tt is 75.2 to 79.0 GHz, and the corners move it by about -3% and +3.6%, so
       coverage is met at tt only.
     - ``tank`` and ``sweep``; open in signoff/pending
   * - S4
     - Start-up is checked only at band code 4, while the bank loss grows with the code.
     - risks start-up
     - Start-up is also run at band codes 0 and 7 with Vtune at 0 V at every corner.
     - ``startup`` rows ``startup_codes``
   * - S5
     - A sweep staircase measures each step before the varactor anodes settle.
     - risks coverage
     - No staircase: every tuning point starts from its own operating point with the pins at
       their final values. The anode bias is 2.5 kohm, a 2.5 ns time constant after enable.
     - ``sweep``
   * - T1
     - C1 sized against the intrinsic C_BE (gm tau_F near 190 fF) makes the tank so large that the
       core does not start. Seen from its terminals at 77 GHz, C_BE is far smaller.
     - blocks start-up
     - The tank is sized from start-up on terminal figures. The ``tank`` bench splits the admittance
       at the bases into the core and the rest, and prints their ratio at band codes 0, 4 and 7, k
       and the HBT's terminal C_BE. The target of 1.5 at code 7 is not reached at slow_cold (Design
       notes, "Start-up margin against tuning span").
     - ``tank`` at three corners (project rows ``start_ratio``, ``c1_ratio``, ``current_shift``);
       ``startup`` at codes 0 and 7 (``startup_codes``)
   * - T2
     - The varactor share sized at code 0 leaves code 7 at slow_cold the narrowest band, with too
       little overlap.
     - risks overlap, coverage
     - Overlap is judged at every corner and the band edges are listed (Design, Band plan). The
       least overlap is between bands 6 and 7 at slow_cold.
     - ``sweep`` at three corners (``band_overlap``, ``overlap_margin``); crossings
   * - T3
     - The bank's ideal Q_on of 3.5 is not reached by real units, so the code-7 loss is larger than
       planned.
     - risks start-up at code 7
     - Units resized with rhigh pull resistors and an off-state level. The legs are set at
       slow_cold, where Q_on is lowest.
     - ``bank`` at three corners on the schematic (``bank_qon``, ``bank_ratio`` at tt); these
       rows stand in signoff/pending after extraction
   * - T4
     - Code-weighted current through an unswitched R_E moves V_E, which breaks VCE or the B-C
       junction at some code.
     - risks VCE, pushing
     - The extra current is sunk at the node between the emitter choke and R_E, so it does not
       flow through R_E. The choke model's series resistance still lowers V_E by about 0.1 V at
       code 7.
     - ``sweep`` (``vce_peak``, ``bc_forward``, ``swing_spread``); ``bias`` (``bias_legs``)
   * - T5
     - A 1.0 V off-state level plus the drain swing puts 1.22 to 1.25 V across an lv gate at -40 C.
     - minor (reliability)
     - voff is a VBE-referred shunt level near 0.85 V at 27 C and 0.96 V at -40 C.
     - ``bank`` at every corner on the schematic (``bank_vdg``); ``bias`` (``bias_off_level``)

Repairs from the first build's runs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - ID
     - Case
     - Repair
     - Test or run
   * - B1
     - The bank and tune_cv benches printed no figures (``.meas ... param=`` failed in ngspice 45).
     - Derived figures are computed in ``.control`` with ``let``. Each bench exits 1 when a measure
       or the transient fails, and its rows are binding.
     - ``bank``, ``tune_cv`` at three corners
   * - B2
     - Start-up margin was judged at code 4 only.
     - The tank bench runs codes 0, 4 and 7 and a project row holds code 7.
     - ``tank`` (``start_ratio``)
   * - B3
     - Nothing measured how well C1 works.
     - k and the resonance change for 10% more core current are printed as project rows.
     - ``tank`` (``c1_ratio``, ``current_shift``)
   * - B4
     - The swing followed the band code.
     - Three binary-weighted NMOS legs per side, switched by BAND[2:0], add current behind each
       emitter choke.
     - ``sweep`` (``swing_spread``); ``bias`` (``bias_legs``)
   * - B5
     - The off bank units sat at 0 V and their junctions conducted on the negative swing peaks.
     - Off units are held at voff, and the units were resized.
     - ``bank`` on the schematic (``bank_qon``, ``bank_ratio``, ``bank_vdg``)
   * - B6
     - The bands spanned 5% at tt.
     - The span at tt is 7.7% on the schematic and 4.3% with the extracted core and tune. The aim
       of 72 to 81 GHz is out of reach with a start-up margin (Design notes).
     - ``sweep``; ``tuning_coverage`` in signoff/pending
   * - B7
     - The forward B-C voltage and the peak VCE were not both printed at every point.
     - The sweep prints both at every point, with a project row at 0.2 V.
     - ``sweep`` (``bc_forward``, ``vce_peak``)
   * - B8
     - Spare output power was not traded for collector swing.
     - The collector swing is 0.16 to 0.29 V, not 0.1 V, because a smaller L_C removes negative
       conductance that start-up needs (Design notes). The output is -0.93 to 2.53 dBm in the
       startup runs, against the specification's -3 dBm.
     - ``startup``, ``midtune``
   * - B9
     - The startup deck could not start at ss, 125 C and 1.71 V.
     - The deck repeats a run that stops short with gear and reltol 1e-4, and start-up followers run
       with self-heating off. The cause was the IREF pin floating to 0.97 V while disabled, which
       drove the IREF followers into the grounded switched supply. The pull-down is now 16 um and the
       followers take their collectors from VCC, so every crossing's startup run goes to its end. At
       ss, 125 C and 1.71 V start-up is still too slow and the sweep stops at its first point,
       because VBB rises above the switched supply there (Design notes).
     - crossing ``slow_hot`` (``make crossings``); listed in signoff/pending
   * - B10
     - The bias reference HBT ran in soft saturation.
     - An npn level shift between IREF and the shunt PMOS gate. qref now has 0.10 to 0.14 V of
       reverse B-C bias. The cascode reference qc is still forward biased, because the same shift on its
       follower costs VCAS headroom at slow_cold (Design notes); listed in signoff/pending.
     - ``bias`` (``bias_qref_reverse``)
   * - B11
     - ``make run`` and ``.ci/run`` needed Python packages installed by hand.
     - Both create build/venv from the system python3 and install requirements.txt into it.
     - ``.ci/run`` from a fresh clone
   * - B12
     - The stability of the bias loops was never shown.
     - A loop-gain bench breaks each loop in its own copy of the netlist (double injection) at
       codes 0 and 7.
     - ``loopgain`` at three corners (``loop_vbb``, ``loop_vcas``, ``loop_voff``)

Review of the drawn build
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - U1
     - The p and n varactor cathodes met only through about 190 pH of VTUNEP wiring round the tuning
       cell, so band 4 ran at 86.7 GHz with no tuning left; the farthest bank unit hung on about 43 pH.
     - blocks every extracted row
     - The varactors sit back to back on the axis, their cathodes joined there by two end bars, with
       VTUNEP on a thin line; the bank is a unit cell on a ladder of bus straps; every path is
       estimated by the layout script and carried as a strap at a cell port. The largest path inside a
       leaf cell is 11.45 pH (a varactor column) against the plan's 1.5 pH, in signoff/pending with the
       attempts (Design notes, "Wiring inductance of the drawn tank").
     - ``paths`` bench (rows path_inductance, paths_carried); every whole-circuit bench with the straps
   * - U2
     - The C_E plates returned to ground through a 35 pH Metal1 bar, which stopped the oscillation.
     - blocks oscillation
     - C_E sits over its own HBT, fed from the axis side, with one return port per side; the returns
       join on the axis and rise to ground on TopMetal1 (5.04 pH, common mode only).
     - ``paths`` bench; ``sweep`` (emitter 2f0 common mode); ``startup``
   * - U5
     - The 0.5 ps trapezoidal step read frequencies 0.48% low.
     - risks coverage and the model row
     - Every transient frequency is corrected by tan(pi f h) / (pi h); a gear fallback runs at
       0.125 ps and is taken as read.
     - ``sweep`` prints ``step_error_pct`` against a 0.125 ps run at every corner; ``model`` refits its
       correction on the corrected points
   * - V3
     - C_E/2 between the emitters would force the 2f0 common-mode current through C1, L_B and C_BC.
     - risks vce_peak, bc_forward
     - C_E returns to ground on a shared strap, not between the emitters.
     - ``sweep`` prints the emitter 2f0 common mode at every point (``emitter_2f0_mv``)
   * - V4
     - A 1.5 pH path left out of the simulation shifts the core or varactor capacitance by about 4%.
     - risks coverage and the model row
     - Every path of 0.5 pH or more is a strap at a cell port; C1's loop (2.19 pH, about 0.4% of
       frequency) joins two inner nodes of the core and is the one left out.
     - ``paths`` bench (row paths_carried, in signoff/pending)
   * - L1
     - The peak VCE rows saw settled points only; the core reaches 1.78 V near 1 mA during enable.
     - minor (reliability)
     - The startup bench prints the peak VCE of the core and buffer from the moment the core carries
       a tenth of its current; 1.75 V at tt, in signoff/pending.
     - ``startup`` (row vce_enable)
   * - L2
     - The 8 to 10 ns start-up window was still drifting.
     - minor
     - The run lasts 14 ns and is measured from 12 ns; the amplitude change across the window is
       printed.
     - ``startup`` (row startup_settled)
   * - L3
     - The second harmonic at each output pin had no figure on the datasheet.
     - minor
     - The startup bench prints it at OUTP and OUTN, and the datasheet holds both.
     - ``startup``; ``make datasheet``
   * - L4
     - The buffer cascode's B-C junction is about 0.33 V forward at slow_cold.
     - minor
     - Not answered in this step; listed in signoff/pending for the step that revises the bias.
     - listed in signoff/pending
   * - L5
     - The bank bench could not run on the extracted tuning cell.
     - blocks the bank rows
     - The bank bench drives the schematic lobar_bank of extracted unit and level cells, with no
       schematic parameter.
     - ``bank`` at three corners
   * - L6
     - The crossing start-up record came from an older 9 ns deck.
     - minor
     - ``make crossings`` was rerun with the present decks.
     - runs/crossings/startup.txt
   * - L7
     - Records under runs/ carried the machine's absolute paths.
     - minor
     - The make targets write project-relative paths.
     - runs/
   * - X1
     - Anodes kicked above their cathodes at enable delayed start-up at 125 C and Vtune 0 V.
     - blocks start-up
     - Anode hold switches in lobar_var; ss, 125 C remains open.
     - ``make crossings`` (startup, codes 0 and 7); signoff/pending
   * - X2
     - Pushing 1.06 GHz/V at tt, 125 C, 1.71 V.
     - blocks pushing
     - Hot compensation in lobar_bias: 0.73 GHz/V.
     - ``make crossings`` (midtune)
   * - X3
     - VBB rang after the start-up kick; 5.8 ns at ss, -40 C, 1.89 V.
     - blocks start-up
     - 2 kohm zero on the IREF capacitor, 20 kohm shift load.
     - ``make crossings`` (startup); ``loopgain``
   * - X4
     - IREF needs a source that drives above VCC; ss, 125 C start-up was listed as unbuilt.
     - minor
     - Pin tables and operating conditions say so; the pending row lists it as unmet.
     - doc/datasheet.rst; signoff/pending
   * - X5
     - IREF's compliance came from the bias bench, whose peaks are too low for the whole circuit.
     - minor
     - The startup bench prints the pin's peak; the source must reach 2.5 V.
     - ``startup``; ``make crossings``
