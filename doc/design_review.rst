=====================================
numbat-vref design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work by reading it against the
specification, with hand calculations on the kit's model files. A second
reading added R11 to R15. Every finding below holds for the plan as first
written; the table gives the failing case, its severity, the fix kept in the
design and the run or test that covers it. The status column says where that
run stands in the current tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - R1
     - Every npn13G2 instance carries 10 % area sigma, so a static 1:8 array
       puts about 13 mV (1 sigma, PTAT) on the output, outside the
       calibration.
     - blocks rows 1, 2
     - Nine units rotate the Q1 role every clock after release (DEM); the core
       loop averages the rotation.
     - ``drift`` over the 12 seeds with rotation; a recorded run with the
       rotation stopped.
     - ``drift`` over the 12 seeds in the clean-clone run of bee1255: 0.22 to 0.66 %
       and 10.9 to 27.9 ppm/C, every sample met. ``make review`` r1 on
       commit d3e7a18, one mismatch die (seed 8, schematic leaves, code
       36): 0.254 % and 29.9 ppm/C as the period mean of the nine states,
       1.854 % and 26.6 ppm/C with the rotation stopped in state 0
       (``doc/review-cases.md``)
   * - R2
     - A DAC current into a weak-inversion pair gives a trim step that scales
       with absolute temperature (0.78x at -40 C, 1.33x at 125 C).
     - blocks row 2
     - The trim step is a resistor ratio: DAC current into the pair's rppd
       source degeneration.
     - ``offset`` at codes 0 and 63 over temperature; calibrate cold, read hot.
     - trim span at codes 0 and 63 printed by ``offset`` (15.74 mV at tt);
       the over-temperature check ran only as a block bench (-0.06 % and
       +0.18 %); ``make review`` r2 on commit d3e7a18: calibrated at
       -40 C and at 125 C the die finds code 31 both times and reads
       601.11 mV at 125 C either way
   * - R3
     - The Miller capacitor kept the previous bits' charge, so each strobe
       read the sum of all residues (+1.30 mV ends at code 32, not 34).
     - blocks rows 1, 5
     - Both ends of Cc are reset in cycle 0 of every bit, through the wait and
       through release.
     - ``make cal-check``: +1.3, +3.1, -1.6, -2.6 mV forced, code within one
       of ideal.
     - ``make cal-check`` at tt, ss_cold and ff_hot on commit d3e7a18:
       every code within one of the ideal, 17 of 21 cases with the residue
       within half a step, four listed misses (``doc/cal-check.md``)
   * - R4
     - Switching the inverting input closed the core loop with positive
       feedback.
     - blocks every row
     - The non-inverting input switches (``vb`` in run, ``va`` in
       calibration); the keep rule follows.
     - ``stab_core`` (positive return ratio T at DC means negative feedback)
       and ``startup``.
     - ``stab_core`` in the clean-clone run of bee1255: T positive at DC at the three corners,
       73.6, 75.3 and 73.2 degrees at tt, ss_cold and ff_hot; ``startup``
       met at the three corners, -40 and 125 C
   * - R5
     - With a 1 ms ramp the bits ran while VDDA was below 0.4 V and the code
       ended at 0.
     - risks row 1
     - A ``ready`` flag from the start-up block gates the sequence; its loss
       restarts calibration.
     - ``startup`` (1 ms ramp, ``rst_n`` at 10 us, both temperature ends).
     - ``startup`` met at the three corners, -40 and 125 C; the reset
       test runs ``ready`` late, early and toggling (``make logic``)
   * - R6
     - The system bench read the output inside its own settling window.
     - risks rows 5, function
     - Run to ``done`` + 150 us, final value the mean of the last 20 us,
       ``t_settle`` the last time 6 mV away, no figure without ``done``.
     - ``system``; a copy with Cc ten times larger must report ``t_settle``
       beyond 143 us.
     - ``system`` follows the rule; ``make review`` r6 (Cc ten times larger)
       reported ``t_settle`` 235.0 us on an earlier tree; on commit
       d3e7a18 it stopped at 143.5 us with "timestep too small" in unit 0,
       so no figure (listed miss, pending ``review_cases``)
   * - R7
     - Riso and the loop alone cannot give 30 dB at 100 kHz.
     - risks row 4
     - ``pg`` held to VDDA by C_pg, cascoded mirrors, buffer rejection.
     - ``psrr`` at the three corners.
     - ``psrr`` in the clean-clone run of bee1255: 55.6, 56.6 and 55.6 dB at tt, ss_cold and
       ff_hot
   * - R8
     - The white noise floor is about 80 uVrms at the planned currents.
     - stretch only
     - None within 60 uA; the stretch row prints unmet.
     - ``noise``.
     - ``noise`` in the clean-clone run of bee1255: 129.7, 117.1 and 143.7 uVrms at tt,
       ss_cold and ff_hot with its per-source table; the stretch row
       prints unmet
   * - R9
     - The amplifier's input range missed ``va`` at the hot corner (0.53 V).
     - minor
     - Amplifier designed for 0.45 to 0.85 V.
     - ``offset`` at ``ff_hot`` and ``ss_cold``.
     - ``offset`` at the three corners (row ``offset_corners``) and over
       the 12 seeds (-4.88 to +3.88 mV) in the clean-clone run of bee1255
   * - R10
     - The gain and mirror budget lines were short (g = 5.3, M1/M2 at
       -9.4 mV per %).
     - minor
     - Both mirrors at sigma of 0.06 % or less, 2.0 mV at 3 sigma.
     - The model's sensitivity table against transistor runs.
     - ``doc/yield.md``: M2 +1 % gives -9.418 mV on the model against
       -9.421 mV on transistors, M3 +1 % +5.984 against +5.970 mV, R2
       +1.029 % +6.205 against +6.193 mV, amplifier input +1 mV -5.053
       against -5.075 mV (tt, 27 C)
   * - R11
     - One Miller capacitor cannot give both an 11 kHz core loop and a
       calibration integrator that lifts 0.25 mV past the comparator's offset
       in 14 us.
     - blocks rows 1, 5
     - Split Cc: a small section integrates in calibration; the run section,
       precharged under ``irst``, is connected only in run.
     - ``make cal-check``; ``stab_core``.
     - split Cc in ``vref_ea``; ``make cal-check`` at tt; ``stab_core`` at
       tt 73.6 degrees
   * - R12
     - ``drift`` and ``line`` average static DEM states, so the switches'
       charge injection at each handover is not seen.
     - risks rows 1 to 3
     - Force-and-sense DEM switches of a few um keep the charge small;
       live-rotation transients at the sweep ends are to be added.
     - ``drift`` and ``line`` with live rotation.
     - ``drift`` takes the shift and ripple of one live rotation at the
       calibration temperature beside the static DEM states; since design
       note 49 at both temperature ends with the circuit's own drive:
       half ripple 0.003 mV at tt and 0.11 to 0.40 mV over the 12 seeds,
       ``line`` 0.19 mV at tt, in the clean-clone run of bee1255
   * - R13
     - ``ready`` sensed core current only, so a slow ramp could be calibrated
       while the amplifier was starved.
     - risks row 1
     - ``ready`` also needs a replica of the amplifier's tail and input device
       to carry current, which it does only with headroom to spare.
     - ``startup`` with a planted amplifier offset.
     - ``ready`` needs the replica's current and the kick off; ``make
       review`` r13 (+12 mV planted, 1 ms ramp, tt) on commit d3e7a18:
       600.16 mV, ``done`` at 654.5 us; ``ready`` still lets the search
       start below the 2.3 V minimum (design note 54, pending
       ``ready_settled``)
   * - R14
     - With an NMOS second stage the Miller capacitor ties ``pg`` to ground
       above the dominant pole, so C_pg cannot hold the mirrors' source-gate
       voltage at 100 kHz.
     - risks row 4
     - Second stage referred to VDDA (PMOS common source on ``pg``).
     - ``psrr``.
     - PMOS common-source second stage on ``pg``; ``psrr`` met at the three
       corners (R7)
   * - R15
     - At release the ``pg_cal`` bias was off while ``irst`` still tied the
       amplifier output to it.
     - risks rows 1, 5
     - The calibration bias stays on while ``cal`` or ``irst`` is asserted;
       ``vref_startup`` takes ``irst`` and ``irstb``.
     - ``system`` release and settling.
     - calibration bias on while ``cal`` or ``irst``; ``system`` passes at
       tt and ss_cold

2. Findings on the first cut
============================

The first cut on transistors was reviewed by reading its waveforms and
netlists against the kit's model files; R16 to R23 came from that reading.
The table has the same columns as the one above; the status column names the
runs of this tree that cover each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - R16
     - Whole-circuit transients stop with "timestep too small" in an
       npn13G2 unit a few ns after a clock edge; every solver setting only
       moves the stops.
     - blocks every corner row
     - Circuit: every hv device kept at 20 um or shorter (longer ones drove
       the node between two devices outside the rails in the kit's model),
       the unit keepers removed (their model nodes rang at every step); the
       controller's bridges switch in 0.1 ns and the kit buffers shape the
       edge (the handover stops needed the bridges to drive the circuit);
       a power-up state for the comparator's output latch; a 6-device kick
       pull-up chain with four qs units; one solver setting in ``[spice]
       options`` (design notes 7, 29, 30).
     - ``system`` at tt, ss_cold and ff_hot at their own temperature, -40
       and 125 C; the held points of ``drift``; ``make cal-check``.
     - every ``system`` and ``startup`` run of the clean-clone run of bee1255
       completes, and the held points reach every corner and seed (design
       notes 41, 45, 46, 53 and 54)
   * - R17
     - Each bit's reset shorted ``ea_out`` onto ``pg_cal``, the core's live
       bias in calibration; the core current collapsed and a positive
       offset never calibrated.
     - blocks row 1
     - ``ea_out`` resets to a diode copy of the ``pg`` level (``eref``) that
       runs only in calibration; the comparator takes the level held at the
       end of each reset (``ea_ref``).
     - ``make cal-check`` at tt, ss_cold and ff_hot with 0, +1.3, +3.1,
       -1.6, -2.6, +14 and -14 mV.
     - 21 of 21 cases within one code at the three corners, every
       transient complete, on commit d3e7a18 (``doc/cal-check.md``)
   * - R18
     - Completed, the drift and start-up runs would overrun CI's limit.
     - blocks every landing
     - Held points are DC sweeps of the nine DEM states from the
       calibration transient's last state, with one live rotation at the
       calibration temperature (design note 34); a DC search in place of
       the calibration transient was tried and dropped (design note 36).
     - ``drift``, ``line``; ``doc/cpu-times.md``.
     - the CPU budget is not met (R29); ``doc/cpu-times.md`` and
       ``signoff/pending``
   * - R19
     - Rejection 25.8 dB at 100 kHz: ``pg`` follows VDDA to 3.5 % and M3
       turns that into current.
     - blocks row 4
     - ``pg`` tracking (the core mirror's gates add 15 pF from ``pg`` to
       VDDA), C_bg 40 pF at ``vbg``.
     - ``psrr`` at three corners, with its node table.
     - met at the three corners: 55.6, 56.6 and 55.6 dB at tt, ss_cold and
       ff_hot in the clean-clone run of bee1255
   * - R20
     - Core mirror devices of 64 um2 give about 0.22 % per ratio against
       the plan's 0.06 %.
     - blocks row 1
     - Each branch 2,025 um2, one 45u/45u device (design notes 44, 45).
     - ``drift`` over the 12 seeds.
     - ``core_open`` over the 12 seeds gives 0.039 and 0.050 % per ratio
       in the clean-clone run of bee1255 (rows ``mirror_sigma_m2`` and ``mirror_sigma_m3``
       met); the planted fault ``core_m3_finger`` is caught by
       ``mirror_m3``
   * - R21
     - ``ready`` compares two copies of the same current, so at 125 C
       calibration started while its bias still slewed.
     - risks rows 1, 5
     - The calibration bias OTA runs from a 4 uA tail (was 1 uA).
     - ``system`` and ``startup`` at 125 C; ``make cal-check`` at ff_hot.
     - bias faster; no settled-bias gate on ``ready`` yet, and no supply
       threshold: on the 1 ms ramp the search starts at VDDA = 1.7 to
       2.2 V (design note 54, pending ``ready_settled``)
   * - R22
     - Benches averaged the rotation ripple away; row 1 holds at every
       instant.
     - blocks row 1
     - ``drift`` reports the worst instant over the read periods and the
       ripple beside it; C_bg 40 pF (pole near 28 kHz).
     - ``drift``.
     - half ripple of the live rotations at both temperature ends 0.003 mV
       at tt and 0.11 to 0.40 mV over the 12 seeds in the clean-clone run of bee1255,
       inside the plan's 0.5 mV
   * - R23
     - Smaller repairs: ``noise`` gave no value, ``offset.sp`` drove its
       controls from ideal sources and an ideal 50 fF load, reasons above
       groups instead of beside devices, ``.ci/run`` installed no Debian
       package.
     - minor
     - ``.ci/run`` installs missing tools from Debian; the core, amplifier
       and start-up devices changed in this tree carry their reasons beside
       them; ``offset.sp`` drives its controls through kit buffers and the
       up-shifters and loads the amplifier with the comparator (design note
       27); the other items are listed in ``signoff/pending``.
     - CI on a clean clone; ``offset`` at tt, ss_cold and ff_hot (0.38,
       0.39 and 0.39 mV with the DAC's half leg in run, the clean-clone run of bee1255).
     - partly mended

3. Findings on the calibrated tree
==================================

The tree after the held benches and the model were built was reviewed by
its worst-corner runs; R24 to R31 came from that reading. The table has the
same columns as the ones above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Status
   * - R24
     - ``system`` at ff_hot and -40 C stopped at 2.787 us: the kick's
       six-device pull-up stack sat deep in subthreshold with VDDA near
       1 V, and its inner nodes, set by leakage alone, jumped between
       time steps.
     - blocks rows function, settle
     - The pull-up is one rhigh resistor (9.3 Mohm, about 350 nA at tt),
       so the kick follows VDDA from the start of the ramp; qs release it
       as before (design note 41).
     - ``system`` and ``startup`` at the three corners, -40 and 125 C.
     - every ``system`` run completes in the clean-clone run of
       bee1255 (ff_hot -40 C: 596.89 mV, settled at 129.9 us), and with
       the comparator's tail of design note 54 every ``startup`` run
       completes on its first attempt
   * - R25
     - The calibrated output sat 4 to 9 mV high, and ss_cold met row 1
       only on the nominal die: the residue lay on one side (0 to +1
       step), and the nominal level was 603 mV at tt.
     - blocks row 1
     - A half leg of the trim DAC sits on ``trimn`` in the search and on
       ``trimp`` from release, which centres the residue; one R2 unit is
       drawn 0.121 unit short; the core mirror is 2,025 um2 a branch
       (design notes 42 to 44).
     - ``make cal-check`` with the residue against half a step;
       ``system`` at tt; ``core_open`` over the 12 seeds; ``make yield``
       at the three corners.
     - nominal die 600.10 mV at tt and 27 C; ss_cold 605.76 mV at 125
       C, 3.2 mV inside row 1; mirror sigmas 0.039 and 0.050 %; ``make
       cal-check`` 17 of 21 with the residue inside half a step on commit
       d3e7a18 (four listed misses, 0.004 to 0.082 mV beyond it); ``make yield``
       per corner on the model (``doc/yield.md``), 95.5 % at ss_cold
       before the single mirror devices
   * - R26
     - At ss_cold every DC sweep of the held circuit stopped at its first
       step, and ops far from their nodeset landed on a saddle at 188 mV
       with the kick on.
     - blocks rows 1, 2, model at ss_cold
     - Held points are ops chained from the point before, each checked
       against the reference window, with a short transient of the held
       circuit where an op lands outside it (design note 46).
     - ``drift``, ``line``, ``model`` and ``stab_core`` at ss_cold.
     - rows 1, 2 and model measured at ss_cold in the clean-clone run
       of bee1255 (0.96 %, 43.8 ppm/C, 0.39 mV); ``stab_core`` 75.3
       and 73.2 degrees at ss_cold and ff_hot
   * - R27
     - The held decks rotated the Q1 role with ideal levels behind
       1 kohm, ``selb = vdda - sel``, so the unit changing sides was half
       on at both ends mid-edge.
     - risks row 1
     - The held decks drive the analog top through the kit buffers and
       up-shifters that ``vref_top`` places ahead of it, from VDDL-level
       sources with real edges (design note 48).
     - ``drift`` against ``system`` at the same corner and temperature
       (``doc/held-vs-system.md``).
     - held output within 0.05 mV of ``system`` at every corner and
       temperature end in the clean-clone run of bee1255
   * - R28
     - The live rotation was read 2.5 loop time constants after a start
       in DEM state 0.
     - risks row 1
     - It is read over two whole periods after thirteen (8 tau), at both
       temperature ends (design note 49).
     - ``drift`` ripple beside row 1, over the 12 seeds.
     - half ripple 0.003 mV at tt and 0.11 to 0.40 mV over the 12
       seeds in the clean-clone run of bee1255
   * - R29
     - CI took 332 to 367 CPU-minutes against 240.
     - blocks every landing
     - The stops of note 7 are closed at their cause (the mirror's series
       node and the units' self-heating, design note 45), and the held
       benches end their calibration transient at ``done`` (design note
       50). ngspice's own trtol (``xtrtol=7``) halved the time points but
       stopped start-up runs at DEM handovers and, with make-before-break
       switch drivers, in calibration decisions at VDDA below 2.3 V, so it
       is not used (design notes 45 and 54). The comparator's faster tail
       removed the start-up bench's repeat with 100 ns steps.
     - ``doc/cpu-times.md`` from the CI run.
     - not met: 387.3 CPU-minutes and 57.0 minutes in the clean-clone
       run of bee1255 against 240 and 45 (pending ``cpu_budget``)
   * - R30
     - ``stab_buf`` drove the buffer from an ideal source without C_bg,
       and its planted fault (the 2 pF input capacitor) was caught only
       because of that.
     - risks row 6
     - The bench takes M1, M3, the cascode bias, C_pg and C_bg from
       ``vref_core`` and R2 from the resistor array. No size slip of the
       buffer or of Riso lowered the margin below 62 degrees, so the
       planted circuit fault moved to the amplifier's first-stage load
       (design note 40).
     - ``stab_buf`` at the three corners; fault ``ea_load_fingers``
       against ``offset_corners``.
     - ``stab_buf`` 67.5, 69.1 and 65.9 degrees in the clean-clone run
       of bee1255, where the planted fault was caught by
       ``offset_corners``; the bench still biases the branch copy from an ideal
       4 uA corrected once, not from ``pg`` of the settled circuit
       (pending ``stab_buf_bias``)
   * - R31
     - Smaller repairs: ``make sim`` failed on a fresh clone, command
       benches lost the controller in a path with capital letters, the
       DEM ring had no recovery from an upset, a record named a machine
       path, ``cal-check`` and ``stab_core`` lacked figures.
     - minor
     - ``make sim`` builds the layout; the held benches copy the
       controller into their run folder under a lowercase name and stop
       when it does not load (design note 47); the pointer reloads unit 0
       once a period (design note 39); records name paths relative to the
       checkout.
     - ``make logic`` (three upset cases); CI on a clean clone.
     - mended; ``make cal-check``, ``make crossings`` and ``make review``
       run again on commit d3e7a18 with their records in ``doc/``; one
       review case (r6) and four cal-check residues are listed misses
       (pending)
   * - R32
     - The datasheet gave older runs' yield, model and ss_cold figures, and
       labelled its curves with section 4's run.
     - minor
     - Figures from ``doc/yield.md`` and section 4's run; curves name e6ae8f9.
     - datasheet read against its records
     - mended
