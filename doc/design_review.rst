Design review
=============

The plan was reviewed twice before design work, each time by reviewers who were given only the
requirements and the plan. The first review found R1 to R10 and the plan was changed for them. The
second review found S1 to S5 against the changed plan. Every case is kept below with the test or run
that covers it. Benches are run with ``signoff sim signoff/lobar.toml BENCH --corner CORNER`` and the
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
     - ``tank`` bench (net conductance at every corner). A shorted choke does not stop the
       oscillator (Design notes), so its effect waits for the model bench's loaded Q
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
     - ``sweep`` at three corners; crossings not run yet
   * - R5
     - The buffer has too little collector swing to reach the output power.
     - blocks output power
     - L_C below resonance and the series gate inductor. L_G is detuned to 35 pH because the
       resonant value loaded the core too much.
     - ``buffer`` bench at three corners; ``midtune``
   * - R6
     - Worst VCE is at -40 C, 1.89 V and bcs resistors, not at fast_hot.
     - risks VCE, output power
     - Peak VCE printed by every whole-circuit run. The crossing runs are not made yet.
     - ``sweep`` (vce_peak row); crossings listed in signoff/pending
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
     - A frequency correction fitted on three transient points. The model is not built yet.
     - model bench, listed in signoff/pending
   * - R10
     - A single varactor instance per side moves the frequency by about 1 GHz sigma.
     - minor
     - Eight separate varactors and 14 separate bank cells per side, never ``m``.
     - mismatch rows on ``startup`` (10 seeds); a sweep mismatch run is not made yet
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
