Design review findings
======================

This is the project's own table of the twenty-seven findings of the design
review of the plan. Findings R1 to R10 come from the first round of that
review, R11 to R13 from one more reviewer of the collector-current servo that
the first round introduced, R14 to R18 from one reviewer of the LNA's gain
decision, which put the package into every RF bench, R19 to R22 from checks of
the sized core in its package, and R23 to R27 from one reviewer of the
re-centring that followed. The fixes are the ones the
architecture plan now carries, and each row names the test or run that must
cover its finding.

Status
------

R10 is covered by built tests, and R4 to R7 and R14 to R27 by tests and rows
at schematic level, with their rows on the drawn core and the laid-out tile
still open. None of R1 to R3, R8, R9 or R11 to R13 is covered yet. The library
so far holds the technology table, the Mos, GuardRing, NpnUnit,
ResistorString and MimCap primitives, the RingedMos, Pair, Mirror and HbtArray
blocks, the SPICE, CDL, GDS and LEF writers, the own guard-ring, symmetry,
dummy and centroid checks and the mirror bench. HbtArray gives the drawn
segments of its emitter strap and their resistance, but the strap's inductance
and the include that hands both to the sp bench (R8) are not built, and neither
is the pad check of R5. Each row that is not
covered names the part that its test belongs to and the row of
``signoff/pending`` that lists that part, or says that it has no row of its
own.

The failing cases and their numbers are the review's own, from its schematic
ngspice runs on the kit's models without layout or extraction. We have not
rerun any of them. The runs that cover R14 to R17 are our own, and the noise
study gives their figures and the commit that made them.

Findings R1 to R27
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The open-loop replica sat at a VCB of 0.7 to 0.8 V while Q1 sat near
       0 V, so weak avalanche cancelled most of the replica's base current.
       With an ideal flat reference, Q1 carried 0.69, 0.81 and 0.92 of the
       intended current at -40, 27 and 125 C. That gives an ic_drift of -15
       and +13 percent and an ic_error of -19 percent.
     - High
     - The open-loop replica is dropped for the collector-current servo of R2.
     - The bias bench at every corner with the ic_drift and ic_error rows.
       Not built yet. Listed as ``gps_lna:spec:ic_drift`` and
       ``gps_lna:spec:ic_error`` in signoff/pending.
   * - R2
     - The kit's mismatch library gives every npn13G2 instance its own area
       factor with a 10 percent sigma, whatever its Nx. A 1 to 4 device copy
       has about 11 percent sigma, and 4 to 7 of 16 seeds fell outside the
       ic_error limit.
     - High
     - A slow DC loop compares the drop across RL with a reference-current
       copy in a matched rppd and drives Q1's base through Riso. The PTAT
       core uses many units (8 against 64).
     - The 16-sample ic_error row, the servo_pm row and a loop step run in the
       datasheet. Not built yet. The rows are listed as
       ``gps_lna:spec:ic_error`` and ``gps_lna:spec:servo_pm``, and the
       datasheet is not written.
   * - R3
     - The follower sat at a VCE of 1.68 V at tt and up to 2.06 V at 2.8 V,
       and the replica at 1.71 V at -40 C. All of these exceed the 1.6 V
       vce_max of npn13G2, and signoff does not check device voltages.
     - Medium
     - Every HBT stays under its own model card's vce_max, with an npn13G2V
       where more is needed. The bias bench prints the smallest margin as the
       vce_margin row.
     - The vce_margin row at every corner, and a unit test of the margin
       computation with a case just past the limit. Neither is built. The row
       is listed as ``gps_lna:spec:vce_margin``, and the unit test has no row
       of its own.
   * - R4
     - Riso was sized against its own thermal noise only, and the undecoupled
       follower output put replica shot noise at its far end. NF at tt rose
       from 0.98 to 2.07 dB, and slow_hot reached 2.86 dB against a 290 K
       source, which fails the nf row.
     - High
     - At least 5 pF of cap_cmim decouples the servo amplifier's output, which
       feeds Riso. The noise sizing code includes the bias node's noise.
     - At schematic level, ``test_decoupled_bias_node_keeps_its_noise_out_of_the_base``
       in ``tests/test_bipolar.py`` and the sizing's NF, which counts the bias
       node's noise, against plain ngspice in
       ``test_sizing_figures_agree_with_plain_ngspice`` of ``tests/test_sizing.py``.
       The sp bench's ideal bias source carries no noise, so the bench does not
       yet see R4. The nf row on the laid-out tile stays listed as
       ``gps_lna:spec:nf``.
   * - R5
     - ngspice takes the source at the circuit temperature. A matched 3 dB pad
       reads 3.00 dB at -40, 27 and 125 C, where a 290 K source gives 2.55,
       3.07 and 3.74 dB. An LNA with a true 2.5 dB at slow_hot would print
       1.95 dB and pass.
     - Medium
     - The sp bench prints nf_db = 10 log10(1 + (F_T - 1) T / 290 K), with F_T
       the noise factor at the circuit temperature T.
     - ``test_pad_reads_its_loss_at_its_own_temperature_and_more_against_290_kelvin``
       in ``tests/test_sp_bench.py`` runs the bench's own correction on the pad
       at -40, 27 and 125 C. The nf row on the laid-out tile stays listed as
       ``gps_lna:spec:nf``.
   * - R6
     - At the preliminary point of 2.2 mA, slow_hot with rppd at wcs gave
       15.09 dB of S21, and 14.58 dB with Ic at the drift limit, against the
       specification's 15 dB. Constant Ic makes gm fall as 1/T.
     - High
     - The sizing code designs at the corners. S21 is sized at slow_hot with
       Ic 10 percent low, near 3 mA (16.4 dB in the review's run), with a
       schematic target of 17 dB.
     - At schematic level, ``test_sizing_figures_agree_with_plain_ngspice`` of
       ``tests/test_sizing.py`` compares the sizing with ngspice at slow_hot, and
       ``test_s21_meets_its_target_at_slow_hot`` holds the 17 dB target, which
       the sizing meets with 17.26 dB and the sp bench reads as 17.23 dB with
       Ic 10 percent low, both at commit 02c9531 as the noise study gives
       them. The core's own row ``core_s21`` holds the schematic
       through its ``/schematic`` item. The s21 row on the laid-out tile stays
       listed as ``gps_lna:spec:s21``.
   * - R7
     - With constant Ic, Re(Zin) = gm Ls / Ctot scales as 300 K / T, and the
       bcs capacitor corner detunes the match. The preliminary LNA gave
       58 - j16 ohm (-15.7 dB) at tt and 78 - j32 ohm (-9.8 dB) at fast_cold.
     - Medium
     - The sizing code centres the match over temperature and the capacitor
       corners, with Re(Zin) a little under 50 ohm at 27 C and a schematic
       target of -12 dB at fast_cold.
     - At schematic level,
       ``test_s11_meets_its_target_at_every_corner_and_over_the_capacitor_spread``
       and ``test_match_is_centred`` in ``tests/test_sizing.py``, and the core's
       own row ``core_s11`` through its ``/schematic`` item. The s11 row on the
       laid-out tile stays listed as ``gps_lna:spec:s11``.
   * - R8
     - Magic extracts no resistance on wires to an npn13G2 and no inductance
       anywhere. An extra 0.1 nH in the emitter, about 100 um of narrow line,
       costs 0.7 dB of S21, and each 0.1 ohm lowers Ic.
     - Medium
     - Q1 sits at the emit pin. Our own code computes the strap's L and R from
       the drawn shapes, and the sp bench adds them through a generated
       include. The datasheet states what sign-off leaves out.
     - A hand check of the strap formula against a textbook wire-inductance
       value, and the sp bench. Only the strap's resistance is built so far,
       compared with the squares of the drawn wires in
       ``test_emitter_strap_resistance_equals_the_squares_of_the_drawn_wires``
       of ``tests/test_hbt_array.py``. The inductance has no row of its own,
       and the sp bench is listed under ``gps_lna:spec:s21``.
   * - R9
     - A 25 percent error in the helper or stack copy moved Ic by under
       0.02 percent, and ic_drift cannot see a constant ratio error.
     - Medium
     - The planted patch changes the servo's reference copy from 4 to 5 units,
       which ic_error catches once the clean design passes with margin.
     - The ``[[fault]]`` entry with ``fails = "spec:ic_error"``. Not written
       yet. Listed as ``release1:fault:misratioed_mirror``.
   * - R10
     - Two groups of odd count cannot share a centroid in one row. With a
       ratio of 1:3 the single unit sits half a pitch off, and no check would
       notice.
     - Medium
     - Mirror raises ValueError in one row only for a ratio whose groups have
       no exact common centroid there, such as 1:3 and 3:5, unless two rows
       are allowed, with counts doubled and cross-placed. Ratios such as 3:3:3
       that have one are placed by an exact search. The own layout check
       compares the centroids of each matched group named in the constraints
       file.
     - ``test_one_row_refuses_a_ratio_without_a_common_centroid``,
       ``test_several_odd_groups_share_the_middle_in_one_row``,
       ``test_search_agrees_with_trying_every_split`` and
       ``test_two_rows_double_every_group`` in ``tests/test_matched.py`` cover
       these ratios, and the catalogue's 3:3:3 mirror in one row passes the
       centroid check in ``make check-layout``. The centroid check's tests in
       ``tests/test_matching_check.py`` include an offset at its tolerance and one
       just past it, and the catalogue's (3, 5) mirror in two rows passes
       it in ``make check-layout``.
   * - R11
     - Riso and Q1's input resistance load the 5 pF to a pole near 2.7 MHz,
       and the real first pole (0.2 to 0.6 MHz) comes from the off-tile 100 pF
       DC block. A plain transconductance amplifier gave either 47 degrees
       with a 4.9 percent error or a 1 percent error with 30 degrees. A 30 pF
       capacitor gave 25 degrees, and with the source open the loop was
       unstable.
     - High
     - The servo is an integrator crossing well below the base pole, a
       two-stage amplifier with Miller compensation. In the review's run,
       2 uS, 20 pF and 1 mS gave 50 to 86 degrees with an error under
       0.05 percent. The 5 pF stays for noise only.
     - The servo_pm row at every corner, with a 50 ohm source and with the
       source open. Not built yet. Listed as ``gps_lna:spec:servo_pm``.
   * - R12
     - The amplifier output drives about 12 kohm from a higher impedance, so a
       voltage break there removes the real load. At fast_cold it read 90 dB
       and 9.5 degrees where the exact break read 46 dB and 47 degrees.
     - Medium
     - The servo bench breaks the loop at the amplifier's sense input, which is
       a gate.
     - A one-time comparison of that break with a Middlebrook two-injection
       measurement, recorded in the datasheet. Not run, and it has no row of
       its own. The servo bench is listed under ``gps_lna:spec:servo_pm``.
   * - R13
     - The amplifier inputs sit 0.75 V below vdd (1.45 to 2.05 V), and the
       output must reach 0.75 to 0.87 V. A PMOS pair's source would need
       2.45 V at 2.2 V, ss and -40 C. An NMOS five-transistor OTA's tail sat
       at 0.96 to 1.37 V, above that output, and forced about 120 uA into Q1's
       base at ff and 125 C.
     - Medium
     - An NMOS-input first stage with 0.37 V of tail room at that slow and cold
       corner, and a second stage that swings the output down to the base
       voltage.
     - The bias bench's headroom figures at the crossings, and the ic_error
       row. Not built or run yet. Listed as ``release1:run:crossings`` and
       ``gps_lna:spec:ic_error``.
   * - R14
     - With Q2's base decoupled to a tile ground behind a 1 nH wire, and 1 nH
       wires on rf_in and rf_out, a 0.1 mA kick at rf_out grew into a sustained
       130 mV swing at 30 GHz at tt, and the collector's DC level moved by
       0.14 V. The stability factor was at least 1.16 from 0.1 to 6 GHz and -1
       at 26.6 GHz, so the specification's row passed.
     - High
     - The tile's ground is the paddle through several down bonds (0.1 nH),
       every decoupling capacitor returns there, the signal bond wires are in
       the off-tile include, and our own stability row runs from 0.1 to 60 GHz
       beside a transient kick that must die away.
     - The LNA core's own rows ``core_stability_wide`` and ``core_kick`` on the
       sp and kick benches, held on the schematic through their
       ``/schematic`` items at all three corners. The rows on the extracted
       core are listed as ``gps_lna:spec:core_stability_wide`` and
       ``gps_lna:spec:core_kick`` until the core is drawn.
   * - R15
     - With both 0.15 pF pads returning behind a 1 nH ground wire, mu fell to
       -0.04 at 5.96 GHz at fast_cold, and a passive load of 12.3 + j49 ohm at
       rf_out sustained a 0.74 V oscillation at 4.8 GHz. mu at fast_cold was
       0.62, 0.94 and 1.13 for 0.5, 0.3 and 0.1 nH of ground wire.
     - High
     - The 0.1 nH paddle ground of R14, with the pads in every RF bench.
     - ``core_stability`` and ``core_stability_wide`` with the pads of
       ``benches/offtile.inc`` in place, and the paddle ground at 0.3 nH in the
       sensitivity table of the noise study. Our runs found the same mechanism
       at 13 GHz with 0.1 nH, which the core's collector snubber now holds.
   * - R16
     - With 1 nH on each rail, 0.5 to 20 pF from vdd to gnd gave mu from 0.31
       to 0.87 at fast_cold, and 5 pF gave 0.53 at 1.68 GHz and S22 of
       -0.77 dB at tt. The bias blocks add such capacitance whether planned or
       not.
     - High
     - The tile's decoupling is damped by a series resistor, and the sp bench
       runs with the tile's real capacitance between the rails.
     - The core's damped decoupling (a cap_cmim in series with an rppd from vdd
       to gnd) is in its netlist, and ``core_stability`` and
       ``core_stability_wide`` hold it. The bench with the extracted core's
       own capacitance between the rails belongs to the drawn core and is
       listed under ``release1:block:lna_core``.
   * - R17
     - Three 25 um wires of 0.6 mm at 100 um pitch give 0.26 nH with their
       mutual inductance, so 0.3 nH needs wires of at most about 0.65 mm. An
       rf_in wire beside them has about 0.15 nH of mutual inductance, and
       either sign broke S11 (-8.5 dB at slow_hot, -9.4 dB at fast_cold).
     - Medium
     - A ground pad between the rf_in and emit pads, 0.05 nH of coupling in
       the off-tile include, and plus or minus 0.15 nH in the sensitivity
       runs.
     - The coupling in ``benches/offtile.inc`` and its test in
       ``tests/test_sp_bench.py``, and the sensitivity table of the noise
       study. The pad placement of R24 has since replaced the ground pad, and
       the include takes 0.02 nH at the sign of R19. At plus and minus
       0.15 nH S11 still breaks the row, and
       ``test_s11_meets_the_specification_with_the_rf_in_coupling_at_either_end``
       lists both cases as misses.
   * - R18
     - Two tones at -40 dBm gave IIP3 of -13.2, -12.8 and -13.0 dBm at the
       three corners with the pads, against the stretch row's -12 dBm.
     - Low
     - None, since a stretch row gates nothing. The iip3 bench prints it.
     - The iip3 bench prints the figure for the core, and R20 made it a row
       of the core's own. The stretch row on gps_lna stays not measured until
       the tile is assembled, and has no pending row, since sign-off only
       notes it.

   * - R19
     - The benches wrote the rf_in wire's coupling to the Ls wires so that it
       added to Ls, while the base current runs in beside the emitter current
       running out. At the physical sign S11 was -9.46 dB at slow_hot and
       -9.67 dB at ff, 125 C and 2.8 V.
     - High
     - The coupling subtracts in the off-tile include and in the sizing's
       model, with the geometry that fixes the sign beside it, and the match
       meets the row with the coupling at 0 and at 0.05 nH.
     - ``tests/test_sp_bench.py`` reads the sign at the open emit pad,
       ``test_rf_in_wire_coupling_subtracts_twice_its_reactance_from_the_input_loop``
       holds the model's sign, and
       ``test_subtracting_coupling_lowers_re_zin_in_the_model_and_in_the_bench_alike``
       compares the two. The sizing's ends hold S11 at 0 and 0.05 nH, and
       ``core_s11`` holds the plan's 0.02 nH on the schematic. Plus and minus
       0.15 nH miss the row in the sensitivity table of the noise study, and
       the sizing's test lists both as misses.
   * - R20
     - At the physical sign the core's IIP3 by two tones was -16.55, -15.25 and
       -16.70 dBm at tt, slow_hot and fast_cold, 4.7 dB under the stretch row.
     - High
     - A longer effective Ls and more current, the iip3 bench, the core's own
       row ``core_iip3`` of -12 dBm and IIP3 in the sizing.
     - The iip3 bench and ``core_iip3``, held on the schematic through
       ``core_iip3/schematic`` at all three corners in every ``signoff run``,
       with the row on the extracted core listed as
       ``gps_lna:spec:core_iip3``. The sizing's Volterra model with
       ``test_iip3_meets_its_target_with_the_model_margin_at_every_corner``,
       the FFT against a hand-computed cubic in ``tests/test_twotone.py``, and
       the crossing of ff, 125 C and 2.8 V in the noise study.
   * - R21
     - The kick ratio of the swing 8 to 10 ns after the kick over the first
       2 ns passes a mode that decays with a time constant under about
       11.5 ns, and missed a planted mode that grew with a 21 ns time constant.
     - Medium
     - The kick bench watches longer and compares each late window with the
       one before it.
     - The kick bench watches 26 ns in windows 8 ns apart, and ``core_kick``
       judges the largest ratio of a window to the one before it, above a
       stated floor of 50 nV. ``tests/test_kick_bench.py`` feeds it a weak
       mode growing with a 21 ns time constant under a strong decaying one,
       which fails, weak modes decaying just under and just over half in
       8 ns, and windows just each side of the floor. Its
       ``test_bench_fails_a_core_with_the_planted_growing_mode`` runs the
       bench on a copy that ``tests/faults/growing_mode.patch`` makes unstable,
       which fails. The row on the drawn core is listed as
       ``gps_lna:spec:core_kick``.
   * - R22
     - More current at a short Ls left the core unstable with a weaker paddle
       ground, 0.67 to 60 GHz at 0.2 nH for 4.0 mA at 0.30 nH. The sizing's Ls
       ends were fixed at 0.25 and 0.35 nH whatever Ls it chose.
     - High
     - A paddle ground of 0.2 nH is an end at which both stability rows must
       hold, and the Ls ends follow the chosen Ls.
     - ``stable()`` in the sizing runs the sp bench at 0.1 and 0.2 nH on every
       trial that it would take, and ``sensitivity_ends()`` puts the Ls ends at
       the chosen wires 0.1 mm shorter and longer, with
       ``test_sensitivity_ends_follow_the_chosen_ls_wires``. The sensitivity
       table reads 1.0025 at 0.2 nH and a miss of 0.942 at 0.3 nH.
   * - R23
     - Every resistor-defined current rises by 1.111 at fast_cold, so a 4.0 mA
       core drew 5.20 mA there at the 5 percent drift target.
     - High
     - The sizing's current limit is (Ic + 0.45 mA) x 1.111 x 1.05 of at most
       5 mA.
     - ``q1_budget_ma`` with ``test_present_budget_caps_q1_near_3p8_ma`` and
       the cases of
       ``test_q1_budget_is_the_target_or_the_limit_at_fast_cold_whichever_binds``.
       The idd row on the tile is listed as ``gps_lna:spec:idd``.
   * - R24
     - With both pads on one edge the coupling grows with the wires' length, to
       about 0.08 nH for wires of 0.85 mm, which ate the IIP3 margin.
     - High
     - The rf_in pad sits on the neighbouring edge, so only the rising parts
       of the loops couple, which our code computes from the geometry.
     - ``PadCorner.coupling_nh`` gives 0.014 nH whatever the wires' length,
       and ``tests/test_bondwires.py`` checks it against a hand calculation of
       Grover's formula and against the length.
   * - R25
     - The allowed range held a point that read 0.986 to 60 GHz with a 0.2 nH
       ground.
     - High
     - The range is what the sizing finds with the ground end held as a
       constraint.
     - ``stable()`` in the sizing, as for R22.
   * - R26
     - The benches held Ic at 0.90 and 1.10 of its design value, which leaves
       out the drift that comes on top of the sheet's shift.
     - Medium
     - The sizing and the benches use 0.864 and 1.167, and the sensitivity
       table runs 0.818 and 1.222.
     - ``test_current_edges_are_the_sheet_corner_times_the_drift``,
       ``test_design_include_follows_the_sizes``, and the Ic row of the
       sensitivity table.
   * - R27
     - Every bond wire had a Q of 20, about five times the skin-effect loss of
       25 um gold, which damps the loops in which the core can oscillate.
     - Medium
     - Every wire carries its skin-effect resistance at 1.575 GHz from its
       length and diameter, held fixed over frequency, and NF at a Q of 20 is
       one run of the sensitivity table.
     - ``tests/test_bondwires.py`` against the hand values, the include's
       wires in ``tests/test_sp_bench.py``, and the stability rows and the
       kick on the schematic in every ``signoff run``.

Later review of the plan
------------------------

A later review read the plan and the specification again and simulated
nothing. It has found one case so far, and that case held for the plan as
written. We answer it as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - What we do
     - Status
   * - S1
     - No run starts the tile at ss, -40 C and 2.2 V, where the reference has
       the least headroom. The startup row runs at tt, slow_hot and fast_cold
       only, so no start-up run is both slow and cold. At the crossings only
       the shortest bench of each block runs, an operating point or a DC sweep
       for the reference. Such a run can carry a conducting solution from one
       point to the next where a supply ramp would leave the reference at zero
       current.
     - When the startup bench is built, it runs both supply ramps at the
       crossings as well, explicitly at ss, -40 C and 2.2 V. The servo and sp
       benches run at that corner too.
     - Not built yet. Listed in signoff/pending under
       ``gps_lna:spec:startup`` and ``release1:run:crossings``, whose reasons
       name the slow and cold ramp.
