====================================
TIA and post-amplifier design review
====================================

The first plan of the TIA was read three times, each reading looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. The readings worked from the requirements and the plan alone, with hand calculations and small ngspice runs of the schematic on the kit's models at the plan's initial sizes. No layout was extracted, so every number below is pre-layout. Every finding changed the plan, and the fix given is the one that the TARPS architecture now carries.

The TIA is sized by ``tarps.sizing``, with its AGC loop, and drawn as ``tarps_tia``. Signoff holds Magic's extraction of it to every row at all 36 points with the ac, noise, psrr, agc, stb, tc and pwd benches, and to zt_mc and onset_mc over 30 mismatch samples, and every one of those rows is met. Figures below that name the schematic are from the schematic runs that came before the layout, and the TIA design note (Results after extraction) gives both. The last column names the row, bench or test that covers each finding and what it found.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 15 30 8 22 20

   * - id
     - finding
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - A level shift of unity gain cannot drive the AGC devices.
     - Going from the 1 dB onset to 300 ohm at 0.5 mA takes 200 mV to 285 mV of gate travel on MAGC1, depending on the corner, but ``out - in`` moves only about 110 mV over that range. With the onset placed inside the 10 uA to 50 uA window, the feedback resistance at 0.5 mA came down only to 412 ohm to 560 ohm. With MAGC1 sized to reach 300 ohm, it conducted in the dark and pulled zt down to about 2.0 kohm at tt and 1.4 kohm at ff with low resistors at 85 C. The native threshold also moves by 250 mV between 0 C and 85 C, so a fixed shift put the onset at 7.5 uA at ff_rlow and 85 C.
     - blocker
     - An error amplifier with at least 250 mV of gate travel by 0.5 mA compares the averaged ``out - in`` with a set point from a native replica. The sizing code keeps the idle gate 100 mV plus or minus 40 mV below the native threshold at every point (the TARPS architecture, Automatic transimpedance control).
     - The error amplifier drives the gates through a native replica follower whose idle sits 90 mV to 131 mV under the native threshold at the 33 sizing points, with 270 mV or more of gate travel by 0.5 mA. The onset is 13.4 uA to 32.4 uA over the 36 points (agc bench), 15.8 uA to 30.5 uA with the coefficient restored, and 17.5 uA to 30.1 uA over 30 mismatch samples, and zt holds 2980 ohm or more in the dark. The sizing checks the idle margin, the travel, the onset from MAGC1's gds, and 1 mA times the feedback resistance at 0.5 mA against the room at the fs and ss points, each with tests just past its limits (``tests/test_sizing.py``). Open only for the layout.
   * - R2
     - The loop is unstable at the initial sizes, and a capacitor across Rf cannot stabilise it.
     - Stage gains of 6.4, 4.8 and 3.8 put T0 near 100, and the phase margin came out between -24 and +10 degrees at ss_rhigh and tt. At ss_rhigh, 1.65 V and 0 C a 100 ps input kick started a 0.89 V oscillation that never decayed. Any Cf from 40 fF to 150 fF across Rf left it oscillating, 80 fF made tt ring, and the 400 MHz bandwidth row limits Cf to about 80 fF in any case.
     - blocker
     - T0 of 25 or less at the strongest-loop corner and 8 or more at the weakest, stage gains set by resistor ratios, compensation inside the amplifier, and no more than 80 fF of feedback capacitance in total (the TARPS architecture, Loop gain and stability).
     - The pm and pm_tc rows in every AGC state and data level, measured on the schematic by the stb and tc benches at all 36 points: 53.9 degrees and 51.4 degrees at worst. The sizing code checks T0 at the strongest and weakest points (14.2 and 7.68, so the weakest misses 8, pending as ``tarps:sizing:t0_weakest``). The kick transient at ss_rhigh, 1.65 V, 0 C (``tests/test_tia_spice.py``) reads 49.4 degrees from the ringing with a two-pole model against 59.4 degrees from the probe, 10.03 degrees apart, and is kept as a listed miss. The high AGC states needed an input capacitor switched in with MAGC1's gate (MCX, CCX), which doc/tia.rst describes.
   * - R3
     - The loop-gain probe had no place in the extracted netlist.
     - The follower, Rf, MAGC1, the AGC filter and the load all meet on ``out`` in the flat extracted cell. A plain deck then has no branch in which to place the series source of double injection, and the pm row would get no figure at any of the 36 points.
     - serious
     - A res_generic_m1 strap of a few squares of metal 1 between the follower source and ``out`` is the only break point, and the command-form stb bench replaces it with the probe (the TARPS architecture, Signal path).
     - The stb bench, run on the extracted netlist of ``tarps_tia``, where the probe replaces the one strap and gives pm 51.1 degrees at worst, and ``tests/test_probe.py``, where the probe insertion finds exactly one strap in schematic and extracted forms and fails on none or two, and the double injection matches an ideal loop of known gain. The res_generic_m1 generator for the strap is drawn, and its test cells (``tarps_test_rm1_strap``, 1 um by 2 um, and ``tarps_test_rm1_min``) pass DRC and LVS in the primitives sign-off.
   * - R4
     - A loop that never reaches 0 dB would pass the pm row.
     - In the 1 mA state at ss_rlow, 1.35 V and 85 C the loop gain peaked at -28 dB, and the first plan printed pm = 180 for a state like that, which reads as a pass.
     - serious
     - A state without a 0 dB crossing prints no phase margin, and the bench exits non-zero. The AGC states are set more densely through the onset, at 0, 3, 10, 20, 30, 50, 100, 300 and 1000 uA of DC input (the TARPS architecture, Benches).
     - The stb bench prints no pm_deg for a state that never falls through 0 dB and exits non-zero, so the pm row fails there. On the schematic every state and data level now crosses at all 36 points. ``tests/test_probe.py`` checks that a loop that never reaches 0 dB, and one still above 0 dB at the top of the sweep, raise ``NoCrossing``, and ``tests/test_tiabench.py`` that such a state prints no margin and returns 1. The vin_shift stretch row is measured by the agc bench and misses at every point (31 mV to 48 mV).
   * - R5
     - ngspice loses the res_xhigh_po temperature coefficient.
     - A 4 kohm body simulates as 4019 ohm at 0 C and 25 C and 4009 ohm at 85 C. A plain 14.8 kohm resistor with the kit's coefficient reads 15.74, 14.80 and 12.75 kohm at the same temperatures. An Rf that just passes signoff at 2.73 kohm would therefore be 2.39 kohm on silicon.
     - serious
     - The sizing code applies the kit's formula, and the tc bench rescales every res_xhigh_po body for the run's temperature on a copy of the extracted netlist. zt, bw, pm, idd and onset must pass both with and without the coefficient, and the README and the datasheet state the gap (the TARPS architecture, The resistor temperature coefficient in ngspice).
     - The tc bench runs ac and stb on a copy with every body rescaled (``tarps.tempco``), and ``tests/test_tempco.py`` matches a rescaled resistor to a plain one with the kit's coefficient at 0 C and 85 C within 1 %. zt_tc, bw_tc, pm_tc, idd_tc and onset_tc hold at all 36 points (2587 ohm, 541 MHz, 51.4 degrees, 5.12 mA, and 15.8 uA to 30.5 uA). tc stops on its agc part where the AGC loop rings, so a ringing loop voids the tc figures there as well. The sizing code applies the coefficient to Rf (2907 ohm at ff_rlow, 85 C, against 2500). A second gap of the same kind was found: the body has no thermal noise in ngspice, and the noise bench now puts it back (``tarps.tempco.noisy``).
   * - R6
     - The supply current passes 6 mA at the fast corner.
     - At the initial sizes the chain drew 6.1 mA to 6.3 mA in the dark at ff_rlow and 1.65 V, about 7.2 mA once the coefficient is restored, and 6.7 mA to 7.4 mA in the 1 mA state. The slow end drew 2.7 mA, a spread of 2.2x.
     - serious
     - The idd row counts the photocurrent in every AGC state. The chain is budgeted at about 5 mA in the dark at the fast, low-resistor, hot point. If the bandwidth and phase margin cannot close on what that leaves at the slow end, a bias that does not follow VDD/R goes to a review of its own (the TARPS architecture, Supply current).
     - The idd and idd_tc rows from stb and tc in every AGC state and data level (4.68 mA and 5.12 mA at worst, ff_rlow, 1.65 V, 85 C), and the sizing check at sf_rlow and ff_rlow, 1.65 V, 85 C with 1 mA and the coefficient restored (5.12 mA against 6 mA).
   * - R7
     - There is no output headroom at the 1 mA level on the slow-NMOS corners.
     - A 40 um native follower needs 0.36 V to 0.41 V at 1.85 mA. At 1.35 V stage 3 then runs into vdd and the loop opens on every one bit, with a loop gain of -22 dB to -35 dB at ss_rlow and fs. The room above ``in`` was 222 mV to 262 mV where 300 mV is needed.
     - serious
     - A follower at least 160 um wide (about 430 mV of room) with a current-sink pull-down, and a headroom budget in the sizing code at 1.35 V on fs and ss (the TARPS architecture, Output headroom).
     - The sizing check on the room above ``in`` at 1.35 V on fs and ss (368 mV to 451 mV), and on 1 mA times the feedback resistance that the AGC sets at 0.5 mA (250 mV to 274 mV) against it, with a 160 um native follower and a current-sink pull-down in the schematic. The pwd row on the extracted block at every point (signoff run of 20120c2): pwd_pct is 2.5 % to 9.4 % at fs and ss with 1.35 V, 12.4 % at worst (ff_rhigh, 1.35 V, 85 C), every eye open with no lost bit.
   * - R8
     - The corner table left out the slowest NMOS corner.
     - In this kit's parameter files fs raises the lvt threshold by 27 mV and the native threshold by 43 mV, more than ss does, and sf is the fastest NMOS corner. fs with high resistors had 16 dB less loop gain than ss with high resistors, and the first table had no resistor extremes at fs or sf.
     - serious
     - Each process corner is paired with both resistor extremes, which gives 9 corners and, with the supply and temperature extremes, 36 points (the TARPS architecture, Corners).
     - The locked corner list, copied into the project as ``signoff/tia.limits.toml``, which signoff runs at all 36 points.
   * - R9
     - The AGC-off fault would show up as a crash rather than a catch.
     - With the MAGC gates tied to vss, an isolated zero after ones stayed at the clip level, and the waveform had 128 threshold crossings for the 64 transitions of the pattern. A post-processor that rejects garbled input would exit with an error, and signoff would see a failed bench instead of a failing row.
     - serious
     - A readable closed eye prints pwd_pct = 100 and the number of lost bits in lost_bits, and only an unreadable or missing waveform exits non-zero (the TARPS architecture, Benches).
     - The pwd bench prints pwd_pct = 100, ddj_pct = 100 and lost_bits with a comment naming the reason, and exits 0, when the slicer reads a bit wrong, the crossings do not number the pattern's edges, or the one level is not above the zero level. The AGC-off ``[[fault]]`` entry (``tests/faults/agc_off.patch``, the three MAGC gates on vss in the schematic and the layout) runs in every sign-off and is caught by the pwd_nominal row. Its eye is closed with the one level 39.8 mV under the zero level and 64 bits lost. ``tests/test_pwdbench.py`` takes a clipped waveform, in which a lone zero after ones stays above the mid level, as a case, with a flat and an upside-down output, a lost bit and an extra crossing, and a missing or garbled file, which alone stops the bench.
   * - R10
     - ngspice finds a false operating point at some hot corners.
     - From the default operating point at ff with typical resistors, 1.65 V and 70 C to 125 C, ngspice settled with ``in`` at 1.2 V to 1.45 V and 0.22 A drawn from vdd. The cause is the resistor voltage coefficient.
     - minor
     - Every bench sets ``.nodeset`` on ``in``, ``out`` and the stage outputs, and the input DC level is a row of the table (the TARPS architecture, Signal path).
     - Every TIA bench sets ``.nodeset`` on ``in``, ``out``, the stage outputs, the follower source and the AGC nodes. The agc, stb and tc benches take every node from a slow input ramp, since ngspice's DC sweep under HSPICE mode landed on solutions above vdd, and a settled state more than 5 mV off the ramp stops the run. The vin row is met on the schematic (0.686 V to 0.856 V). Plain operating points with short nodesets can still land on a state with the AGC gate near vdd, while a supply ramp from 0 V lands on the idle gate at all 33 points (``tests/test_agc_spice.py`` at two of them).

Two smaller points came up as well. MAGC2's source sits 45 mV to 300 mV above MAGC1's, so one gate voltage cannot serve both, and the plan gives each device its own offset. The schematic feeds all three gates from e with no offset. Separate offsets were tried (MAGC2's gate lifted by about 60 mV and 150 mV, with MAGC2 widened, and MAGC3's gate lifted as well), and each either lost the loop's crossing in the 1000 uA state or broke the loop in most states, so the input capacitor of doc/tia.rst took their place. A preset AGC node in the pwd bench must come from the operating point at the average current, because one PRBS7 period is only about 0.73 of the filter's time constant.

The noise, first-order bandwidth, area, file-size and CI-time budgets closed. The noise was 28 nA to 46 nA before layout and about 100 nA from a hand estimate at the slow corner with 1.3 pF on the input, against a limit of 200 nA. The bandwidth closes with an amplifier gain of 15 or more, the area is about 5000 um2, the cell files stay small with contacts as array references, and CI comes to about 45 to 50 minutes on 2 cores once the pwd points and the fault rebuilds are counted.

Cases from a second review
==========================

A second reading of the plan raised three cases that no row of the specification table would catch. No simulation was run for them, and the numbers are estimates from the plan's own figures. The AGC loop and the benches that carry each rule are now built, and the last column gives what they found.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 15 35 25 20

   * - case
     - finding
     - failing case
     - rule and the part that carries it
     - covered by
   * - 1
     - An AGC loop that oscillates passes every row.
     - Take 0.5 mA of average input and an error amplifier with a gain of 10. MAGC1's conductance moves two decades over about 240 mV of gate voltage, a relative slope of about 19 per volt, and ``out - in`` is 150 mV there. The AGC loop gain is then about 10 x 19 x 0.15, or 28, with the filter pole at 0.57 MHz. If the gate network and the error amplifier add two poles near 3 MHz, the phase reaches 180 degrees near 3.5 MHz with a gain of about 1.9 left, and the gain control oscillates. None of the rows would notice. The stb bench looks only at the crossover of the fast signal loop, DC and AC analyses take an unstable operating point as valid, the pwd bench starts with the AGC node preset and lasts only 408 ns, and the agc bench reports no figure from its step.
     - The agc bench steps the average input from dark to 0.5 mA and back, each step long enough for the loop to settle. It exits non-zero when ``out`` still rings at the end of a step or settles away from its DC value, so the onset row fails. The rule goes into the agc bench's description.
     - The agc bench steps the input from the dark to 0.5 mA and back and exits non-zero if ``out`` still swings more than 3 mV over the last fifth of a step or settles away from its DC value, so the onset, onset_tc and onset_mc rows fail on a ringing loop. ``tests/test_agcbench.py`` checks the rule on a synthetic clean step, a ringing one, a sustained oscillation and steps just inside and outside the band. On the schematic every step settles, in 1.39 us to 2.38 us. The sizing code probes the AGC loop at 0.5 mA at every point: 54.5 degrees at worst with 22.9 dB of gain at 1 kHz, where the filter runs at 2 us. The 1 us filter of the plan gave 44.9 degrees once MCX was in, so we doubled it.
   * - 2
     - The planned tenfold gain cut takes the loop gain below 1.
     - The photodiode is a current source, so the input node has no DC path other than the feedback network. The DC feedback factor is 1 for any Rf or MAGC1 setting, and T0 equals the amplifier gain, which is 8 to 25 in the dark. The TARPS architecture (Loop gain and stability) has MAGC2 and MAGC3 cut that gain about ten times by 300 ohm, which leaves T0 at 0.8 to 2.5. At the weakest corner the loop gain then never reaches 0 dB, and the pm row fails.
     - Every AGC state gets a T0 window whose lower end stays clearly above 1 at the weakest corner, with the stage poles placed for 45 degrees at the strongest. The sizing code checks both ends of the window in every state. The rule goes into the description of the sizing code's loop-gain relation.
     - The sizing check on T0 in every AGC state misses from 100 uA up (1.80 and 1.14 at fs_rhigh, and in the 1000 uA state an operating point that lands off the ramp), pending as ``tarps:sizing:t0_states``, but its hand model treats the AGC gates as AC ground. The probe's loop gain at 1 MHz is 1.48 in the 1000 uA state at fs_rhigh, 1.35 V, 0 C and 1.39 at ff_rlow, 1.35 V, 85 C, so the window of 2 is missed there by the probe too. Every state still crosses 0 dB, and the pm and pm_tc rows are met in every state.
   * - 3
     - Phase margin is never measured at the bias that data bits set.
     - With data from 0 to 1 mA the AGC gate settles to the 0.5 mA average, while the input current is 0 or 1 mA from bit to bit. During a zero bit MAGC1 has almost no drain-source voltage and looks like about 150 ohm, which with the 1 pF on the input puts the input pole near 1 GHz. The loop can then ring in every zero bit while the pm row passes at 0.5 mA of DC input.
     - For each average current up to 0.5 mA, the stb bench holds the AGC filter nodes at their settled values for that average and repeats the probe at zero input current and at twice the average, printing pm_deg for each. The rule goes into the stb bench's description.
     - The stb bench holds ``agc`` and ina at their settled values for each average current from 3 uA to 300 uA and probes at zero input and at twice the average. Without MCX the zero bits read -17 degrees at ss_rhigh, 1.65 V, 0 C in the 300 uA state, so the finding was real. With it the zero bits hold 53.9 degrees and the one bits 61.2 degrees over all 36 points, and ``tests/test_tiabench.py`` checks the order and the held values of these runs. The pwd bench runs the data bias itself, with the AGC set by the 504 uA mean and the input at 0 or 1 mA from bit to bit. On the extracted block no bit was lost at any of its 43 points and the crossings spread by at most 15.7 % of a UI (ddj_pct at ff_rhigh, 1.35 V, 85 C, signoff run of 20120c2), so no zero bit rings through the mid level.

Cases from a third review
=========================

A third reading covered the layout plan, the distortion bench and the views, by hand numbers and one ngspice run on how a nodeset on a missing node is treated. The whole block is now drawn and signoff judges it on Magic's extraction, so L1 to L5 have measured figures.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 15 35 25 20

   * - case
     - finding
     - failing case
     - rule and the part that carries it
     - covered by
   * - L1
     - The wiring budgets did not fit the phase margin.
     - At ss_rhigh, 1.65 V, 0 C in the zero bit of the 50 uA state pm was 54.1 degrees and pm_tc 51.5 degrees on the schematic. The stages and follower give at least 36 degrees of lag at crossover, so 15 fF more on each of n1 to n3 costs about 7 degrees.
     - Budgets on the stage nodes of 10 % of each node's capacitance, with the pm rows as the real budget. The signal path is drawn and extracted first and stb is run on it at the weakest points before the AGC control is drawn.
     - The pm rows on the extracted block (signoff run of d7b2658, see the TIA design note, Results after extraction): pm 51.1 degrees and pm_tc 48.6 degrees at ss_rhigh, 1.65 V, 0 C, against 53.9 and 51.4 on the schematic, so both rows hold. The early study of the signal path alone had already given 51.2 and 48.7 degrees there. The wiring budgets are missed on every fast node of the signal path (n3 has 33 fF against 6 fF), mostly from coupling inside the devices. The budgets are the plan's and no row of the specification or of the locked pending list holds them, so the miss stands in the design note rather than in ``signoff/pending``.
   * - L2
     - The pair generators could not draw the AGC's pairs as the schematic held them.
     - MGR and MGS have separate sources, and the pair generators join the sources on one plate. The interdigitated generator needs an even finger count and the common-centroid one a multiple of 4, where MAP and MAN had one finger each, and the pairs' dummies were not in the schematic.
     - MAP and MAN re-fingered through the sizing code for the common-centroid pair, with its dummies in the schematic. MGR and MGS drawn as two devices side by side.
     - MAP and MAN are 4 fingers of 1 um, written by ``make sizing``, and drawn by the common-centroid generator in ``tarps_tia_control`` with the generator's two dummies on each gate listed in the control sheet (MAPD and MAND). MGR and MGS are two single devices side by side, each with its own source and RGR or RGS under it. LVS of ``tarps_tia`` and of ``tarps_tia_control`` passes with sizes, and ``make check-centroids`` reads the same pair cell written alone as ``tarps_tia_error_pair`` (``build/pairs.list``), with A and B centroids within 5 nm.
   * - L3
     - Under a planted layout fault the benches can lose the inner nets they read.
     - Signoff keeps only the nets labelled in the top cell under a layout fault. The stb and agc code stopped on a missing inner net, which signoff would count as a crash, and plain decks drop a nodeset on a missing node without a word.
     - Benches that need inner nets fall back on the ports when the nets are missing, and say so.
     - ``tarps.nets`` finds each inner net in the sheets, in signoff's flat extraction or on a single sheet, and the command benches fall back on the ports with a comment line where a net is missing, which ``tests/test_nets.py`` and ``tests/test_tiabench.py`` check on a netlist whose inner nets carry other names. The three faults run in every sign-off. Rf halved is caught by spec:zt (1539 ohm to 2240 ohm at the 36 points), and Rf opened by lvs of ``tarps_tia``. The zt row runs the plain ac deck, which cannot say that a nodeset fell away. The AGC-off fault runs the pwd command on a faulted netlist that has lost g2 and g3, so the ramp's first guess falls back on the ports and the bench says so, and pwd_nominal catches it with pwd_pct = 100. ``tests/test_pwdbench.py`` runs the pwd command on a netlist whose inner nets carry other names.
   * - L4
     - CI time was budgeted at the schematic's speed.
     - Magic extracts one device per finger, and a transient with the fingers split took twice the CPU time.
     - The TIA sign-off is held within 90 CPU minutes, measured on the extracted netlist; bench lengths are cut first, then parallel fingers merged.
     - The first full sign-off on the extracted block took 88.4 CPU minutes (4988 s user, 317 s system, 11.6 minutes on 8 cores), against 23.1 on the schematic. The agc bench dominated: its 0.5 mA step and back held for 30 us at 5 ns steps, and its onset read 25 currents from 1 uA to 1 mA. The step now holds 15 us, which gave the same settle_us at every point tried (at most 2.98 us), the onset reads the same grid up to 178 uA, and tc runs one ramp for its agc figures and its stability states. The sign-off then took 68.7 CPU minutes (3862 s user, 258 s system, 9.0 minutes on 8 cores, run of d7b2658). The distortion bench holds its time step to UI/40, which made a run about 18 s of CPU, and with its 43 runs the sign-off of d65f00c came to 96.0 CPU minutes, measured while a study shared the machine. The agc step now holds 10 us and the onset's points end past the 1 dB drop, which left every figure as it was, and the sign-off of 20120c2 came to 81.0 CPU minutes (4608 s user, 253 s system) under the same load. Two clean-clone CI runs of the same benches took 73.3 and 98.4 CPU minutes in all, as the machine's speed varied, and in the slower one the TIA sign-off comes to about 90 minutes, so the budget holds with no margin (TIA design note, CPU time). Nothing has been merged.
   * - L5
     - The distortion bench's preset used the method the design had found unreliable.
     - Plain operating points have landed with the AGC gate near vdd, and the 204 ns settling period cannot correct a wrong preset behind a 2 us filter.
     - Every node preset from the slow ramp at the 0.5 mA average, and the drift of ``agc`` printed and failing beyond 5 mV.
     - The pwd bench runs the agc bench's ramp first and starts every node of the transient from it at the pattern's mean (504 uA), with the input held at that mean at t = 0. It stops when ``in``, ``out`` or ``agc`` starts more than 5 mV off the ramp, and exits non-zero when ``agc`` drifts more than 5 mV over the measured period with the eye open. On the extracted block the drift was at most 1.36 mV over the 43 points of pwd, pwd_nominal and pwd_wide (signoff run of 20120c2). ``tests/test_pwdbench.py`` checks drifts of 4.9 mV and 5.1 mV in both senses, and starts 4.9 mV and 5.1 mV off the ramp. The eye study shows that this preset is still not the state the data settle to. Started from the dark, the same 1 mA data settle with ``agc`` 3.1 mV below the ramp's value at tt, where one period moves it by well under 1 mV, so the 5 mV bound cannot see it. The settled eye reads pwd 3.43 % and 216 mV of swing at tt against the bench's 6.95 % and 274 mV, and 8.71 % and 168 mV at ff_rhigh, 1.35 V, 85 C against 12.45 % and 221 mV (TIA design note, The attack from the dark). At both points the bench overstates pwd, so the rows are not flattered there, but it overstates the swing by 27 % to 31 %, and no other point was compared.

Cases from the crossing study
=============================

The first crossing study ran the extracted block at the points that the locked grid leaves out, and one finding came of it.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 15 35 25 20

   * - case
     - finding
     - failing case
     - fix
     - covered by
   * - C1
     - The phase margin in the zero bits of the middle AGC states falls under 45 degrees where the grid does not look.
     - With the resistor coefficient restored, pm_tc read 43.36 degrees at ss with high resistors and low capacitors, 1.65 V, 0 C (zero bit of the 300 uA state), inside the binding ranges, and 41.23 degrees and 44.07 degrees at ss_rhigh and ss_rlow, 1.65 V, -40 C (runs of a793135 and c1cae3a). Low MIM capacitors shrink CCX, and cold or high resistors raise the loop gain, while on the grid CCX is always high when the resistors are.
     - CCX from 40 um to 45 um square and MCX's fingers from 5 um to 6 um, chosen from trials on the extracted netlist (TIA design note, Phase margin at the crossings). pwd at ff_rhigh, 1.35 V, 85 C rose from 12.33 % to 16.24 % for it.
     - ``make crossing-check`` in CI runs stb and tc_stb at the three slow crossed points at 1.65 V and 0 C, failing under 45 degrees, and prints the three slow points at 1.65 V and -40 C. On 35d79f6's build they read 49.93 degrees and 48.10 degrees at worst, and the whole crossing study of that build is in the TIA design note. ``tests/test_study.py`` checks that ``--strict`` fails on a figure 0.01 degrees under its limit at either point.


Cases from the fourth review
============================

The fourth reading covered the post-amplifier and the receiver, by hand numbers and small schematic runs. The post-amplifier now exists as a schematic, held by signoff to its gain, bw, flow, noise and acquire rows at all 36 points, so P1 and P3 to P5 have figures from the schematic (the post-amplifier design note gives the runs). Nothing is extracted yet, and the receiver is not built.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 15 35 25 20

   * - case
     - finding
     - failing case
     - fix
     - covered by
   * - P1
     - A Miller-multiplied capacitor does not lower the offset loop's corner.
     - ``ref`` must swing 0.55 V to 1.15 V, so it is the Miller amplifier's output, and the current reaches it through the physical 2 pF alone. With A_s = 100 and G_i = 0.3 uS the simulated loop gave f_L = 2.34 MHz against 47.8 kHz for a plain 100 pF, 12 times the 200 kHz row, and a seven-bit run drooped 15 %.
     - f_L = A_s G_i / (2 pi C) with C the physical capacitance on ``ref``. As built, ``ref`` follows ``in`` through RM (1 Mohm) into the gate of MC, so A_s = 1 and G_i = 1 / RM, with no Miller amplifier; the integrator loops tried are in the post-amplifier design note, and the amplifier's own offset is not cancelled yet.
     - The flow row at every point: 51.89 kHz to 95.01 kHz on the schematic with RM at 500 kohm (sign-off run of 6ef06ef). The sizing code's f_L against the ac bench at tt and at the lowest point, +7.6 % and +7.6 %, and ``tests/test_postamp_spice.py`` at tt.
   * - P2
     - The post-amplifier and receiver sign-off could not fit 30 CPU minutes.
     - The draft's rows counted 72 small-signal eye runs at two input levels, 36 large, 30 mismatch, 60 binding rx runs and 18 stretch rx runs, 35 to 89 CPU minutes at 5 s to 36 s a run, before the preset ramps and the fault reruns.
     - The small-signal eye rows at one level, the rx bench on the TIA's merged-finger netlist, the cost per run measured on the schematic first, and a budget of 35 CPU minutes with bench lengths cut before rows.
     - The ac, noise and acquire benches took 9.0 CPU minutes in all on the schematic. One schematic eye run at tt (two PRBS7 periods, 40 steps a UI) took 10.8 s of transient and 1.6 s of power-up, about 21 minutes for the 102 eye runs. The eye and rx benches are not built, and the TIA's merged-finger issue is open.
   * - P3
     - Acquisition is slew-limited and takes milliseconds.
     - Once the sensing point limits, ``ref`` moves at G_i V_lin / C. A behavioural loop with a 0.1 V linear range took 3.2 ms at f_L = 10 kHz and 0.17 ms at 200 kHz to settle within 1 mV after the 0.2 V step, and the draft claimed about 16 us.
     - A new row, acquire, at most 100 us after a 0.2 V step. As built, the level is a linear RC with nothing to slew, so the step settles in about ten time constants.
     - The acquire row at every point: 14.1 us to 26.3 us on the schematic (sign-off run of 6ef06ef), under the sizing code's 50 us. The acquire bench's reader fails a run that rings or has not settled (``tests/test_postamp_readers.py``). The receiver's preset is not built.
   * - P4
     - The gain budget fails at the fast, hot corners.
     - The draft's own minimum was 1.3 x 2.5^4 = 34 dB, not 41 dB, and five stages came to 29 dB to 32 dB at ff, 1.35 V, 85 C with the coefficient restored.
     - More lvt stages, and the sizing code holds the gain at the worst point with the coefficient restored. As built: five lvt stages after the native one, a pre-driver and the output pair; six gave 52 dB to 92 dB in a prototype run but about 10.3 mA at the highest point.
     - The gain row at every point and both input levels: 46.97 dB at worst (ff_rlow, 1.35 V, 85 C, vcm 0.9 V, sign-off run of 6ef06ef), with a constant-gm reference biasing the stages. The sizing code prints each stage's gm R at every point and compares the whole with the bench, +2.3 % at tt, +3.8 % at the least point and +2.2 % at the greatest.
   * - P5
     - The noise row failed with the planned front end, and the bench hid the resistors' noise.
     - A native stage of 20 um at 250 uA with gain 1.6 gave 154 uV at tt and 197 uV to 198 uV at fs_rlow and ff_rlow, 85 C, and the kit's resistor bodies, noiseless in ngspice, hid 15 uV to 20 uV of it.
     - The limit set from the receiver at 200 uV, rx_noise and a stretch sensitivity row, and noise benches that restore the body noise. As built, stage 1 is a native pair of 40 um a side at about 400 uA, and the noise bench puts the body noise back with the TIA's ``tempco.noisy``.
     - The noise row at every point: 166.5 uV at worst (ss_rhigh, 1.35 V, 85 C, sign-off run of 6ef06ef). The sizing code's hand noise against the bench, -15.2 % at tt and -18.2 % at the worst point. rx_noise and the sensitivity row wait for the receiver.


Cases from the fifth review
===========================

The fifth reading covered the offset-cancellation loop. The post-amplifier's gain is now held over the corners by a constant-gm reference and RM is halved, which is the first half of the fix for Q1 (the post-amplifier design note gives the runs). The trim loop itself, its offset bench and its probe, and the eye bench with its faults are not built yet, so the other rows name what will cover them.

.. list-table:: Cases
   :header-rows: 1
   :widths: 5 15 35 25 20

   * - case
     - finding
     - failing case
     - fix
     - covered by
   * - Q1
     - Leakage on the integrator's node sets the duty cycle.
     - Once the output limits, the integrator balances its mean input against its node's leakage, a sensing offset of I_l V_lin / I_max. At the plan's first bound (a tenth of 13 pA) that is 27 mV, 23 % to 27 % of a UI. One 0.29 um2 junction leaked 0.53 pA at ff and sf, 85 C, about 10 % of a UI alone, and ngspice's default gmin adds 0.8 pA per junction.
     - The sensing offset from leakage held under 0.5 mV with nanoampere integrator currents and a narrow linear range, the gain spread narrowed to about 12 dB by a constant-gm bias so that the trim's rate bound rises, leakage read with gmin at 1e-15 S, and a clocked trim as the fallback.
     - The spread: 10.96 dB over the 36 points and both vcm (46.97 dB to 57.93 dB, sign-off run of 6ef06ef), held by the sizing code's ``gain_spread_db`` check, with ``tests/test_postamp_bench.py`` just inside and past 12 dB in both orders. The leakage term and pwd at ff and sf, 85 C with the data-state preset wait for the trim loop's issue and the eye issue.
   * - Q2
     - The eye benches read the trim in a state it never holds with data, and a reversed trim passes every row.
     - The benches start from the operating point, where the trim nulls the level; with data it balances the duty cycle, and over the eye's 408 ns it moves 20 nV. A reversed trim is an operating point too, runs away over 0.4 ms to 24 ms, and has the same ac magnitude.
     - The trim loop's phase margin by the library's probe at every point as our own row (60 degrees or more), the eye, pwd_mc and rx benches preset to the trim's data state, and a planted fault with the integrator's inputs swapped.
     - Not built. The trim loop's issue brings the trim_stb row and a test on a copy with the inputs swapped; the eye issue brings the data-state preset and the reversed-trim fault.
   * - Q3
     - The swing loop undoes the planned driver-tail fault.
     - With the tail device at 20 fingers instead of 40, the loop raised its gate 0.13 V to 0.17 V, and the swing stayed at 456 mV to 479 mV at the five lowest points.
     - The fault moved to the loop's set point: a divider that takes 4.55 % instead of 9.1 % off ``vddo`` asks for half the tail, about 235 mV.
     - spec:swing under that fault, which comes with the eye issue, since the swing row needs the eye bench.
   * - Q4
     - The CPU count left out benches already measured and priced the eye under its measured cost.
     - ac, noise and acquire took 9.0 CPU minutes on the schematic, and an eye run 12.4 s, so the rows' 102 eye runs take 21 minutes and the post-amplifier alone 30, before the receiver's 78 runs, rx_noise, the offset bench, the fault reruns and extraction.
     - Every bench and fault rerun counted, each with a cost target (an eye run with its preset about 5 s, an rx run 10 s on the TIA's merged fingers, acquire stopped once settled with margin), summing under 35 CPU minutes.
     - The CPU table of the post-amplifier design note: 9.2 CPU minutes for the sign-off run of 6ef06ef. The eye, offset, trim_stb and rx benches add their costs with their issues.
   * - Q5
     - The level-network fault tied ``ref`` to a net that the layout does not have.
     - No net of tarps_postamp sits at a fixed 0.6 V, so the layout patch could not be drawn.
     - ``ref`` tied to vss in both views, which shuts the eye at every point.
     - spec:pwd under that fault, which comes with the eye issue.
