Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan added four more cases (S1 to S4). The table keeps each case, what was done about it, and the run or row that covers it. Rows named here are rows of ``signoff/quadclk.toml`` and its locked limits, and runs are ``signoff run`` or ``signoff sim`` runs of that configuration. Cases found while building the first cut are D1 to D3. A review of the first cut added F1 to F3, a review of AC coupling as a fix for F1 added C1 to C4, and a review of the offset servo added V1 to V4. Cases found while building the servo are D4 to D8, those found while drawing the core and closing the crossings are D9 to D12, and the jitter attempts are D13. A review of the drawn core, the model and the first release added L1 to L4, M1 to M4, H1 to H4 and N1. The clean-clone run after those repairs found D14 and D15, the skew at the servos' running lock is D16, the documents' claims on long power-downs and the first lock are D17, and the running-lock skew at slow_cold is D18. A review of the long power-down repairs added W1 to W5, Q1, Q2 and S1 (its G1 to G4 come with the drawn signal path), and a review of the revised plan added Y1 to Y5, of which Y1 and Y2 are here and Y3 to Y5 come with the trim. These are the last rows of the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - Two followers of 32 units per polyphase node would leave 75 to 87 mV at each buffer input, under the planned 120 mV.
     - blocks the design
     - One follower per node, shared by buffers k and k+2, four Nx=1 units per device, stage impedances rising 200, 400 and 500 ohm. About 130 mV arrives at every CML1 input at typical.
     - ``ppf_signal`` row (``ppf_ac`` bench, every corner and band edge)
   * - R2
     - A bench source that starts as a cosine charges its DC blocks at the operating point and leaves up to 250 mV of decaying offset.
     - blocks the benches
     - The source is DC-coupled at VCC through 50 ohm per leg, starts at zero phase and ramps its amplitude over 1 ns. The quad window starts 4 ns after time zero (D3).
     - ``cml1_offset`` and ``cml1_offset_wake`` rows, under 0.3 mV
   * - R3
     - The skew budget left out the real signal, CML2's offset and the 13% standard error of a 30-sample sigma.
     - costs a requirement
     - Not fixed in the first cut. Every device is four repeated units, which gives 2.2 to 2.7 degrees of sigma. The unit counts are to be set from the measured time per simulated nanosecond.
     - ``skew_sigma_*`` rows, pending
   * - R4
     - At the plan's run lengths a wake run took about 27 minutes and CI passed its 30-minute aim.
     - blocks the CI aim
     - The whole macro simulates at about 2 s of CPU time per nanosecond at typical. The quad window is 4 ns of settling and four cycles, and wake runs 53 ns.
     - Time per nanosecond in the README, and the CI log
   * - R5
     - HBT tails would see 1.8 to 2.6 V of Vce in power-down, and the Vce rows ran only in a bench that never powers down.
     - costs a requirement
     - Every tail is an hv NMOS. The Vce rows come from the wake bench, which runs, powers down and wakes.
     - ``vce_max_cold``, ``vce_max_hot``
   * - R6
     - 100 µA alone recharges 3 pF of tail lines in 20 to 33 ns.
     - costs a requirement
     - A 1 mA reference branch drives the line, and a cap_cmim kick from a strong inverter lifts it at wake. The line settles in 1.2 to 2.4 ns in the bias block testbench.
     - ``wake_time`` at every corner
   * - R7
     - Opening IREF in power-down leaves a current-source reference with no DC path.
     - blocks ``wake``
     - An hv PMOS ties IREF to VCC while down, and an NMOS series switch opens the mirror.
     - wake bench operating point and the ``pd_current`` row
   * - R8
     - A powered THA pair at rest draws its base current through the output loads, 5 to 8 µA at fast and 85 C.
     - costs a requirement
     - The THA clock input powers down with PD. The testbench cell switches its tail off with PD.
     - ``pd_current``
   * - R9
     - A polyphase model loaded on two nodes by one buffer shifts I against Q by about 2.6 degrees.
     - costs ``model_agreement``
     - The ``model`` bench takes the polyphase devices and their wiring from the extracted core and simulates every device size at the corner as a two-port. It loads all four P nodes with the input admittance of four lim_in followers, simulated at the same corner with the extracted wiring of the emitter nodes and with the negative real part kept (-42.6 kohm in parallel with 7.9 fF at 2 GHz, typical). Each buffer's input then becomes a sampling time through the buffer's simulated delay against amplitude. The model is within 0.041 deg of the extracted transistors at typical and 2 GHz, and the model's SNDR with a 1.9 GHz input at 8 GS/s is 47.6 dB (whole run of commit e1c35ea).
     - ``model_agreement``, ``sndr`` (stretch)
   * - R10
     - A 0.55 V CML1 rail drop forward-biases the on device by 0.28 to 0.39 V at slow and 85 C.
     - costs ``edge_time``
     - Rail drops are set from simulated base-emitter drops. Each pair's drop plus swing exceeds its driver's drop by no more than 0.2 V (D1).
     - ``vbc_running`` and ``vce_running`` rows, ``levels`` bench at every corner
   * - R11
     - At 87 mV of signal the noise gives about 229 fs of jitter.
     - costs a stretch row
     - The signal fix of R1. The estimate from ``.noise``, taken stage by stage where the chain is still linear, reads 285 to 287 fs at typical and 253 to 315 fs over the corners (whole run of commit e1c35ea), so the stretch row is unmet (D13).
     - ``jitter`` (stretch)
   * - S1
     - With the tails at 10% during wake or power-down, the CML1 rail drop collapses while each Vbe falls only 46 mV per decade, so the off device reaches about 1.6 V of Vce at fast and -40 C.
     - costs a requirement
     - An hv PMOS per follower holds its emitter, which is a CML1 base, at VCC while PD is high. The bias block releases it about 5 ns after PD falls, once the tails carry their current.
     - ``vce_max_cold``, ``vce_max_hot`` (wake bench)
   * - S2
     - A bootstrapped follower has no headroom, current or stability row, and adds a positive feedback loop through the collector-base capacitance.
     - costs a requirement
     - Not built, because the plain followers leave 126 to 142 mV at every CML1 input against the 90 mV budget, and the offset servo, not the follower, closes the skew rows.
     - ``ppf_signal``
   * - S3
     - Buffer k pairs followers from two ``lim_in`` cells, so the pair cannot be common-centroid, and the wires from ppf3 to the followers lie in neither extraction.
     - costs a requirement
     - The drawn core is one cell, ``core``, drawn by ``layout/core.py``: ppf3 with each stage's resistors and capacitors in one interlocked row, followers E0/E2 and E1/E3 common-centroid, each CML1 pair common-centroid, dummies at the row ends, and P0 to P3 and E0 to E3 routed on equal channels. Its extraction replaces the schematic in every row of the macro. The P nodes carry 24.6 to 25.9 fF and the E nodes 62.7 to 63.3 fF of extracted wiring (``make node-caps`` after the core's run of commit eb0b9c7).
     - ``signoff run signoff/core.toml`` (DRC, LVS, extraction, ``core_quadrature``, layout fault ``swapped_taps``), and every row of the macro on the extracted core
   * - S4
     - A bench that starts in power-down never shows the turn-off, so a floating mirror gate would pass.
     - costs a requirement
     - The wake bench starts running, raises PD at 3 ns, holds it for 20 ns, reads the supply current over the last 5 ns of that, and wakes the macro for 30 ns.
     - ``pd_current``, ``pd_rest``, ``wake_time``
   * - D1
     - CML1 alone cannot square 90 mV at 1.6 GHz at slow. The edge at the THA input was 39 to 46 ps, because the level window caps the CML1 swing and so its gain.
     - costs ``edge_time``
     - A third pair, ``lim_mid``, sits between CML1 and CML2. The follower current fell to 0.75 mA and CML2's to 2.75 mA to keep the power budget.
     - ``edge_time``, ``power``
   * - D2
     - The tail line of 104 hv NMOS units settled in 5.6 ns with the 1 mA branch alone.
     - costs ``wake_time``
     - A 1.25 pF cap_cmim kick on NB and a 0.09 pF kick on the reference gate. With MOS and capacitor corners crossed the line still takes up to 3.8 ns, which stays inside the 20 ns wake limit.
     - ``wake_time`` at every corner
   * - D3
     - The CML1 inputs carried a start-up offset that decayed with about 0.6 ns, 0.75 mV at 1.6 GHz with 1.5 ns of settling.
     - costs a project row
     - The quad window starts after 4 ns.
     - ``cml1_offset``
   * - F1
     - Skew sigma of 2.14 to 2.63 deg over 30 samples at typical, over 95% of it static offset of the followers and CML1 pairs. Averaging would need about 128 units per device.
     - costs a requirement
     - An offset servo per buffer: the output mean, low-passed and integrated, steers 0.25 mA between the emitters of a split-tail CML1 pair degenerated by 140 ohm. Skew sigma is 0.42 to 0.51 deg over 30 samples with the core extracted (whole run of commit 78c75c7), and 0.447 to 0.472 deg over 300 samples (commit f674977). The split before and after is in the skew split note.
     - ``skew_sigma_*``, ``servo_stability``, and the 300-sample run in the README's results
   * - F2
     - Noise at the load over the slope at the load overstates jitter about three times.
     - costs a stretch row
     - Noise over slope at the CML1 input for everything ahead of it, plus each later stage's own noise over its own slope, summed as a root sum of squares.
     - ``jitter`` (stretch)
   * - F3
     - Every swing was IREF times fixed ratios times an rppd. At ss, hbt wcs, 2.375 V with the passives at bcs the swing fell to 233 to 239 mV, at 80% IREF to 243 mV, and at ff, hbt bcs, 2.625 V, 85 C with the passives at wcs CML1 reached 0.273 V of forward collector-base bias. The servo's loop gain scales the same way, and its phase margin fell to 54 deg at ff, 2.625 V, -40 C with the passives at wcs.
     - costs a requirement
     - Tails that track 1/R. IREF biases an HBT diode, whose Vbe over an rppd plus a Vbe difference over a second rppd sets the current into the tail line's mirror, so every swing and rail drop is a resistor ratio times a voltage. Over every crossing the swing is 262.8 to 296.8 mV, the forward bias at most 0.176 V and the phase margin at least 63.8 deg. IREF now sits at 1.75 to 2.05 V while running.
     - ``make crossings`` (the corner crossings table), and the rows ``crossing_swing``, ``crossing_vbc`` and ``crossing_servo_margin`` of ``signoff/crossings.toml``
   * - C1
     - AC coupling after CML1 removes only 26 to 47% of the edge shift, because CML1 limits.
     - blocks the design
     - Coupling not built. The offset servo integrates the output mean, so the gain at the crossing does not enter.
     - ``skew_sigma_*``
   * - C2
     - More units on a high-impedance node add delay-like skew as the square root of the unit count.
     - costs a requirement
     - Every stage keeps four units per side. The residual at the load is 85% delay-like, which matches the 0.40 deg that the budget carries.
     - ``skew_sigma_*``
   * - C3
     - A common-mode step through a coupling capacitor at wake takes the middle pair to 1.6 to 1.7 V of Vce.
     - costs a requirement
     - Moot, no coupling was built.
     - ``vce_max_cold``
   * - C4
     - A high-pass corner under 2 deg of phase settles neither in the wake budget nor in the quad window.
     - costs a requirement
     - Moot, no coupling was built.
     - none needed
   * - V1
     - A correction at CML1's loads acts after the limiter and over-corrects by 48 to 87%.
     - blocks the design
     - The correction is a differential current into the two emitter nodes of CML1, ahead of its limiting, so the null at the balanced point is the switching null. Each sampling edge drifts by at most 0.034 deg over the measured cycles at any corner.
     - ``skew_sigma_*``, ``edge_drift``, ``edge_drift_samples``
   * - V2
     - CML2 load mismatch with 5 um2 bodies shifts the nulled output mean by 1.1 mV.
     - costs a requirement
     - CML2 loads of 14 by 5.12 um (72 um2).
     - ``skew_sigma_*``
   * - V3
     - A correction tail through CML1's rail resistor raises the forward collector-base bias at slow and 85 C.
     - costs a requirement
     - The split tails sink 0.75 mA each and the steering pair returns its 0.25 mA into them, so the pair's total current and the level at its loads do not change with the correction. The levels bench nulls a swept input offset, reads the range and the levels at both ends.
     - ``correction_range``, ``levels_vce``, ``levels_vbc_full``, ``vbc_running``
   * - V4
     - The held correction droops through leakage in a long power-down, and the running loop recovers far slower than the wake limit.
     - costs a requirement
     - A 60 by 0.45 um PMOS switch holds 9 pF. It leaks 14 to 17 pA at fast and 85 C, so a power-down of up to about 36 ms keeps the 20 ns wake, an estimate from leakage and slope. The first lock from a rail was run once: several microseconds, with the integrator at VCC the slowest start. The timed acquire was not built. A lock near 20 ns would need a loop crossover about 500 times higher while the chain switches, a useful gain boost does not fit the sense stage's headroom, and a second amplifier would move every held correction by its own offset at each wake. Five mismatch samples wake in 5.54 to 5.66 ns with the held correction. The first lock after power-up stays open and is stated in the datasheet.
     - ``wake_time``, ``wake_time_samples``, and the rail-start run in the first lock note
   * - D4
     - With the servos in, the operating point failed at typical in every stepping method, every node NaN.
     - blocks every bench
     - A 1 Tohm shunt on every node, 2.5 pA per node.
     - every bench's operating point
   * - D5
     - The servo bench read positive feedback, because CB carried the loop too.
     - blocks ``servo_stability``
     - CB comes from a static copy of the integrator's mirror diode, and each level-shift leg has its own power-down switch.
     - ``servo_stability``
   * - D6
     - Phase margin of 28 deg from the sense pair's transit time, the mirror doublet and the hold switch's resistance.
     - costs ``servo_stability``
     - Short-channel sense pair of the same area, a mirror with its doublet a decade below crossover, a wider switch and 9 pF. 66 to 71 deg at the four corners.
     - ``servo_stability``
   * - D7
     - 1 kohm sense resistors loaded the outputs and cut the swing at typical from 288 to 270 mV.
     - costs ``edge_swing``
     - 6 kohm sense resistors.
     - ``edge_swing``
   * - D8
     - CML1's degeneration slowed the edge at slow and 1.6 GHz to 23.9 ps.
     - costs ``edge_time``
     - 1 pF across the degeneration resistor, 20.0 ps.
     - ``edge_time``
   * - D9
     - The first drawn core, with its channel buses and VSS shields on a 0.7 um pitch, put 32 fF on each polyphase output and left 110 to 124 mV at the CML1 inputs at typical.
     - costs ``ppf_signal``
     - A 1.0 um pitch. The P nodes carry 24.6 to 25.9 fF.
     - ``ppf_signal``, ``core_quadrature``, ``make node-caps``
   * - D10
     - In the first extraction each first pair's P output carried 36.8 fF and its N output 27.5 fF, because OUTP ran beside TA under both unit rows.
     - costs ``skew_sigma_*``
     - The lines run OUTN, TA, TB, OUTP, the same order read from either side, and the load lines are mirror images.
     - ``skew_sigma_*`` on the extracted core
   * - D11
     - At PD entry the 20 um hold switches lifted every CML1 base by 0.5 V within 0.3 ns while the tails still ran, and a middle pair reached 1.570 V of Vce at fast, -40 C.
     - costs ``vce_max_cold``
     - Hold switches of 10 by 0.45 um, which lift the follower outputs about three times slower, so the tails are off first. A weaker switch lets the follower outputs drop when the tails come on at wake.
     - ``vce_max_cold``, ``pd_rest``, ``wake_time``, and ``crossing_vce_wake`` of ``signoff/crossings.toml``
   * - D12
     - With the tracking reference, RG swings about 1.8 V at wake, and the tail line reached 1% of its running level 6.78 ns after PD fell at typical, against 5.91 ns with the plain mirror.
     - costs ``wake_time``
     - Kicks of 13 um square on RG and 16 um square on PG bring it to 5.66 ns.
     - ``wake_time``, ``wake_time_samples``
   * - D13
     - At slow the committed design reads 329 to 333 fs of jitter on the schematic (253 to 315 fs extracted over the corners). The polyphase resistors give about 148 fs at the CML1 input, and CML1, the middle pair and CML2 add about 143 fs, so slow stays near 206 fs even with silent followers.
     - costs a stretch row
     - None adopted. Three attempts on lim_in (more follower current, a capacitor between partner follower outputs, a larger CML1 emitter capacitor, more CML1 current with smaller loads) brought slow to 235 to 237 fs and typical to 209 to 211 fs at 78.6 mW. A lower polyphase impedance cost more signal than noise. The record is in the jitter attempts note, and the row stays in ``signoff/pending``.
     - ``jitter`` (stretch)
   * - L1
     - The P nodes had equal wire length but not equal neighbours. P2's resistor drop ran beside P1's follower drop, so P1 to P2 coupled 1.96 fF against 1.06 to 1.37 fF for the other pairs, worth about 0.37 deg of quadrature at typical.
     - costs margin
     - The last stage's drops sit in fixed slots halfway between the follower taps, each with a VSS line 1 um to either side, so every P node has the same neighbours. The P to P coupling now spans 1.28 to 1.69 fF (0.41 fF against 1.13 fF before), and the extracted quadrature at typical and 2 GHz moved from 90.27 to 89.85 deg (``make node-caps`` and ``signoff sim signoff/core.toml core_ac --corner tt`` of commits 16b9fb8 and ffb463f). The E ring still couples unevenly (5.98 to 9.03 fF between neighbours), because the E drops were not given slots.
     - ``core_quadrature``, and the coupling matrix that ``make node-caps`` prints
   * - L2
     - ``mos()`` drew its straps at fixed heights for 5 um fingers, so a 24 um first-pair tail gave 1040 DRC errors in eight rules, and trunk and steering positions were typed in.
     - costs margin
     - Strap heights come from the PCell's extents and every row, trunk and steering position from the device sizes. A scratch copy with 24 um tails draws with no DRC error (``signoff run --only drc`` on a scratch configuration of commit ffb463f, design note on tail size and the straps).
     - ``signoff run signoff/core.toml`` (DRC), the scratch run in the note
   * - L3
     - HOLDB, NB, INP and INN did not reach the cell boundary, and no boundary was drawn.
     - blocks the macro assembly
     - INP and INN are on Metal4 at the top edge, HOLDB on Metal5 at the left edge, NB and every other port on Metal4 at the bottom edge, each with a pin shape and label, and a prBoundary box covers the cell (148.5 by 201.3 um).
     - LVS of ``signoff run signoff/core.toml``
   * - L4
     - The P buses were 0.3 um Metal3 of about 26 ohm end to end, with the last stage's drops 34 um from P0 and P2's followers and 23 um from P1 and P3's.
     - costs margin
     - P and E buses of 1 um with two cuts at each drop. The mean bus resistance to the followers is 2.0 to 3.2 ohm (6.8 to 10.3 before). Added to the extracted core at typical and 2 GHz, the P buses move quadrature by +0.03 deg and all P resistance together by -0.13 deg. These are hand estimates from the drawn shapes, because the sign-off extracts capacitance only (design note on wire resistance in the core).
     - the estimate runs in the wire resistance note; ``core_quadrature``
   * - M1
     - The transistors deviate from 90 deg by at most 0.315 deg, so a model that returns 90 deg would pass ``model_agreement``.
     - costs a requirement
     - A kit cap_cmim of 10 fF on P1 in both views. The transistors' adjacent spacing moves by up to 0.676 deg, the model's by 0.633 deg, and the largest difference over the four spacings is 0.044 deg. At 1.6 and 2.4 GHz the model agrees within 0.027 and 0.049 deg (``signoff sim signoff/quadclk.toml model --corner tt`` of commit 11acf34). A model that returns 90 deg now misses by 0.68 deg.
     - ``model_probe`` (0.1 deg max) and ``model_band`` (0.15 deg max), project rows
   * - M2
     - The SNDR row uses the mismatch-free typical run, while with the measured skew sigma about 2% of dice fall under 40 dB.
     - costs margin
     - Not built here. The SNDR spread over mismatch samples before and after trim comes with the skew trim and its search.
     - ``trim_search``, when the trim is built
   * - M3
     - The model's tests missed a flipped coupling sign, doubled wiring capacitance, a wrong follower load sign or scale, a flipped admittance sign, a delay independent of amplitude and a wrong clock-to-buffer map.
     - costs margin
     - Known-answer tests for each, in ``tests/test_model_network.py``. Each slip was applied to a scratch copy of the model and failed its test.
     - ``tests/test_model_network.py``
   * - M4
     - The polyphase reader dropped a device multiplier m silently.
     - costs margin
     - The reader takes m as a whole number of at least 1, multiplies the device's two-port by it and fails on any other value.
     - ``tests/test_model_network.py``
   * - H1
     - In power-down the servo's reference diode gate XR and mirror gate X1 floated and drifted towards VCC (+0.20 V after 1 µs, +0.63 V after 36 ms at typical). Woken from that state, every falling edge stayed 6.3 deg off for at least 390 ns, and the 20 ns power-down of the ``wake`` bench never showed it.
     - costs a requirement
     - X1 and XR are held like the integrator: MHX (a copy of the integrator switch) between the mirror's drain and its gates, MHR on the reference gate, and half-size dummies on HOLDB. A first cut with pull-ups on the diode drains lifted the held gates by 74 and 80 mV at entry and missed the drift row (0.086 deg), so the pull-ups were removed (held gates note). The ``wake_long`` bench reads the held nodes 17 ns into a power-down, then wakes from the powered-down operating point with them held by ``.ic``. Those first figures, 0.022 to 0.032 deg of drift, came from held nodes read 17 ns into the power-down, before they had settled (D15). The bench now reads them after 600 ns, and the servo has 9 pF on X1 and XR (D15).
     - ``wake_time_long`` and ``wake_drift_long``, project rows at every corner. A wake watched for 0.5 µs was not simulated.
   * - H2
     - The hold switch stepped the integrator +10.4 mV at entry and -4.4 mV at release, so fast power-down cycles stack up.
     - costs margin
     - Half-size dummies on HOLDB for every hold switch. Four 25 ns cycles at typical leave +12.3 mV at entry, -8.8 mV at release and about 3 mV (0.25 deg) per cycle, which the loop removes with its 1.7 µs time constant, so the datasheet asked for at least 1 µs between power-down entries (an estimate, pedestal note). Runs of twenty power-downs of the whole macro replaced that rule (W5).
     - ``pd_cycles`` of ``runs/servo.toml``, outside CI
   * - H3
     - The first-lock note put the level shift off above 2.2 V and the integrator's slew at 0.14 V/µs, both wrong.
     - costs margin
     - The first lock is rebuilt from runs with every integrator forced by ``.ic`` to 0.6 to 2.2 V while the clock runs, at slow_cold, tt and fast. The slope points to the lock from both sides everywhere, and the lock from VCC takes about 1.6 to 1.8 µs (estimate to about 30%). The longest power-down now counts every held node: the integrator droops 61 mV/ms at fast and 85 C, about 1 ms for 5 deg, against the 36 ms that counted the integrator alone at a lower leakage.
     - ``first_lock`` and ``servo_leak`` of ``runs/servo.toml``, first lock note
   * - H4
     - The Vce reader left out the bias cell's HBTs, and the bias mirror had 0.27 V of drain-source voltage at slow_cold.
     - costs margin
     - The reader takes QR and Q2 of the bias cell too. The mirror has 0.277 V at slow_cold, 84 mV above the point where NB moves by 0.1% (bias mirror headroom note).
     - ``vce_max_cold``, ``vce_max_hot``, ``vce_running``, and ``bias_headroom`` of ``runs/servo.toml``
   * - N1
     - For an integrator and a new user: only the core is drawn, the datasheet had no output load range, PD pin levels, supply current at fast or area, and the README's 300-sample command emptied the whole run's folder.
     - blocks adoption
     - ``make`` stops when ``$PDK_ROOT`` holds no ihp-sg13g2, ``make typical`` names its view and commit, ``make plots`` names the command for a missing run, a waveform file that ends inside its window fails by name, the symbol's inputs are inputs, and the README gives its commands first. The datasheet gives the load range (1.4 times the testbench line and track-and-hold input meets the edge row at slow, 1.5 times does not), the PD levels and capacitance (``pd_pin`` bench with three project rows), the supply current at fast and the core's area. The trim and the drawn macro with its abstract come later.
     - ``tests/test_make.py``, ``tests/test_typical.py``, ``tests/test_symbol.py``, ``pd_input_*`` rows
   * - D14
     - Without the drain pull-ups, each servo's diode drains charge to VCC through the held mirrors over some hundreds of ns, and the ``wake`` bench read the supply 15 to 20 ns after PD rose: 6.04 µA at fast and 85 C against 5 µA, in the clean-clone run of commit a361291. The current falls to 0.53 µA 97 ns after PD rose and 0.065 µA after 437 ns (held drains note).
     - costs a requirement
     - The ``wake`` deck reads the power-down current from a second transient that starts at the operating point with PD high, and fails if the two halves of its window disagree. It reads 0.0216 µA at fast and 85 C. The early figure is printed as ``pd_current_early_ua``, and the datasheet gives both.
     - ``pd_current``, ``tests/test_post.py``
   * - D15
     - The held gates follow their drains: as the held mirrors leave saturation, their channel charge lifts X1 by 44 to 61 mV and XR by 54 to 71 mV over about 300 ns. The ``wake_long`` hold run read them after 17 ns, when X1 had moved 2 to 6 mV. Read after 600 ns, the wake after a long power-down drifted 0.058, 0.069 and 0.066 deg over its last 10 ns at tt, slow and slow_cold, against 0.05.
     - costs a requirement
     - The hold run keeps PD high for 600 ns and fails if a held node still moves by 1 mV in its last 100 ns. Each servo has a 9 pF cap_cmim on X1 and on XR (CX1, CXR), which roughly halves the lifts. This was the third attempt: pull-ups read 0.086 deg, none read up to 0.069 deg (held drains note).
     - ``wake_time_long`` and ``wake_drift_long`` at every corner, ``tests/test_wake_long.py``
   * - D16
     - Running-lock skew read 0.63 to 0.78 deg at slow. Low integrators pushed the sense pair near triode.
     - costs a requirement
     - Sense pair of 1620 µm² at 1 µA, mirror of 40/20 µm lifting XR by 90 mV (running lock note).
     - ``skew_lock_*``, ``lock_residual``, ``lock_drift``
   * - D17
     - Documents called the 20 ns wake met after any power-down and gave a first lock run before the held-gate caps.
     - costs a requirement
     - Long power-downs stated as failing, first lock as not simulated.
     - ``wake_long_power_down`` in ``signoff/pending``
   * - D18
     - Running-lock skew at slow_cold reached 0.670 deg, 0.717 in another search. The 4/0.5 µm steering source's 3.6% mismatch moved every CML1 tail.
     - costs a requirement
     - Source copies a tail unit, diode copies MCT (steering source note).
     - ``skew_lock_*`` at slow_cold
   * - W1
     - The wake benches took the final phase from the end of their own run, which still carries the held nodes' lift, so an edge 1 deg off its lock 20 ns after a long power-down read as settled and no row showed it.
     - costs a requirement
     - Every wake figure is taken against the lock of the same corner and sample running without a power-down: the last four cycles before PD rises in ``wake``, and a 6 ns run with PD low at the wake run's step in ``wake_long``. The project row ``wake_error_long`` holds the error 20 ns after a wake from 600 ns down to 1 deg, and the bench prints the change of adjacent spacing at the same moment. With the servo of commit a183c0c it reads 1.161, 0.923, 1.156 and 1.402 deg at tt, slow, slow_cold and fast, with the outputs together within 0.014 deg (wake against the lock note).
     - ``wake_error_long`` at every corner, ``wake_time``, ``wake_time_long``, ``wake_time_samples``, ``tests/test_measure.py``, ``tests/test_wake_long.py``, ``tests/test_post.py``
   * - W2
     - The hold switches took HOLD from a 2/1 µm inverter driving about 124 µm of PMOS gate while their dummies took HOLDB, so at entry every dummy turned on while its switch was still closed, and at release the order was wrong again.
     - costs margin
     - A static CMOS sequencer in each servo drives the switches from HOLD = NAND(HOLDB, HBD) and the dummies from HOLDBD = OR(HOLDB, HBD), where HBD is HOLDB delayed by two inverters. At tt the switches open 0.19 ns after HOLDB falls with a 0.19 ns edge, the dummies turn on 1.5 ns later, and at release the dummies turn off 0.35 ns before the switches close (hold sequencer note). Every deck converges at every corner, and ``wake_error_long`` falls from 1.161, 0.923, 1.156 and 1.402 deg to 1.037, 0.851, 1.113 and 1.219 deg at tt, slow, slow_cold and fast (``make signoff`` on commit 0523a63), still over 1 deg at three corners. An earlier sequencer, built with the drain restore (W3) and 8 µm switches, failed an operating point even with the restore buffers taken out (drain restore note). This one keeps the switches as they were.
     - ``wake_error_long``, ``servo_stability``, ``levels_vce``, ``wake_time``
   * - W3
     - Held gates are lifted by their own mirror leaving saturation while its drain rises to VCC, and the 9 pF caps on X1 and XR halve the lift but slow its recovery.
     - costs margin
     - Not built in. Restoring each drain at wake on a unity-gain copy of its held node, with the servo's own release about 10 ns after HOLDB, takes the error 20 ns after a wake from 600 ns down to 0.05 to 0.16 deg at every corner, 0.27 deg after 1 ms at fast and 85 C, removes both caps and halves the servo's area. Three ways of keeping the restore buffers while the servo runs each fail the operating point of a CI deck (drain restore note), so the servo keeps its caps. With the sense stage of D16 the row is met, 0.30 to 0.55 deg (clean-clone CI of commit cf1463a).
     - ``wake_error_long``
   * - Y1
     - Keeping the held drains near their held level while down would draw about 24 µA for four servos against 5 µA, and the INT and XR steps at wake are charge shared from drains at VCC.
     - costs a requirement
     - The restore of W3 draws nothing while down (its buffers are biased from the tail line only between its return and the release). Not built in, as W3.
     - ``pd_current``, ``wake_error_long``
   * - W5
     - The datasheet's longest power-down and its 1 µs between power-downs came from droop rates and a sensitivity measured before the caps on X1 and XR, not from runs of the whole macro.
     - costs margin
     - Whole-macro runs outside CI from the states that 1 µs and 1 ms of power-down leave, at tt and at fast and 85 C, and twenty power-downs of 10 ns at 25 ns intervals at the same corners, before and after the hold sequencer (W2). With the sequencer the error 20 ns after wake is 1.04 and 1.05 deg at typical and 1.04 and 3.65 deg at fast and 85 C, which puts the longest power-down for a 20 ns wake at about 1.5 ms at fast and 85 C, extrapolated. After twenty short power-downs every edge is within 1.08 deg at typical and 1.22 deg at fast and 85 C and the stack levels off, so the datasheet no longer asks for a spacing between power-downs (long power-down note).
     - ``wake_long`` and ``pd_repeat`` outside CI, the datasheet's section on longer and repeated power-downs
   * - W4
     - The settled power-down current came from a transient that started at its own operating point with PD high, so its two halves agreed by construction and its held nodes sat where the 1 TΩ rshunt put them.
     - costs margin
     - The ``wake`` deck's second transient starts from the running balanced point, raises PD and runs 600 ns, and ``pd_current_ua`` is the mean over its last 100 ns. The test of the two halves is gone. The figure 15 to 20 ns after PD rose is now 4.6 to 9.6 ns after, because the deck powers down for 10 ns, and is still printed as ``pd_current_early_ua``.
     - ``pd_current``, ``tests/test_post.py``
   * - Q1
     - The model's rows could not see its follower loads or its delay against amplitude, because equal loads on all four P nodes leave quadrature unchanged.
     - costs margin
     - The project row ``model_amplitude`` compares the model's signal at every CML1 input with the fundamental of E(k) minus E(k+2) in the transistor run, within 1%. It reads 0.10% at tt and 2 GHz. With the follower loads removed it reads 2.06% and with them doubled 1.88%, so both fail (model lane fit note).
     - ``model_amplitude``, ``tests/test_model_lanes.py``
   * - Q2
     - Buffer k+2's input was the exact negative of buffer k's and all four buffers shared one delay fit, so the model always gave spacing 01 equal to 23, which floored its agreement at about 0.06 deg.
     - costs margin
     - The follower and buffer benches take each lane's followers and first pairs from the extracted core with the polyphase left out, and every buffer gets its own quadratic fit from five amplitudes in one run. The agreement at tt and 2 GHz went from 0.058 to 0.021 deg, the band from 0.039 and 0.068 to 0.023 and 0.028 deg, and the model's fs/4 images from -89 to -70 dBc against the transistors' -70 dBc (model lane fit note). Swapping the fits of buffers 0 and 2 and of 1 and 3 raises the error to 0.111 deg.
     - ``model_agreement``, ``model_band``, ``tests/test_model_lanes.py``
   * - S1
     - CI simulated about 244 run-minutes (wake-type runs 157, ``quad`` 65, the rest 22), 35 to 40 minutes on 8 cores and about two hours on 2.
     - blocks the CI aim
     - ``make check`` ends with a run-minute table per bench from the run folders' file times (``quadclk.runtime``). The ``wake`` deck runs 38 ns at a 10 ps step limit instead of 53 ns at 2 ps, with its lock inside the same run, both 600 ns holds take a 10 ns limit, and the crossings' wake runs fall from 587 to 180 s. Each change was compared with the earlier deck at typical and at the binding corners (time step note). The clean-clone CI of commit ac3fe42 simulated 150.1 run-minutes (wake-type 72.7, ``quad`` with its faults and crossings 54.6) in 24 minutes 53 seconds. Since then the crossings' wake runs end 12 ns after wake without the 600 ns power-down, and the long wake's wake run takes KLU and wakes at 1 ns, about 9 run-minutes at that machine's speed (time step note, KLU note). The clean-clone CI of commit 5b7ec31 simulated 105.6 run-minutes in 16 minutes 44 seconds, within the 130 of the budget, but unchanged decks ran about 27% faster there, so at the earlier machine's speed the same content would take about 140 to 145. ``quad`` keeps its 2 ps SPARSE deck and ``wake_long`` its 2 ps wake run, for the reasons in Y2.
     - run-minute table in the README, ``tests/test_runtime.py``
   * - Y2
     - 110 run-minutes cannot be reached under the accuracy rules, and the wake repairs add a lock reference and a longer hold.
     - blocks the CI aim
     - The budget is 130 run-minutes, and a coarser step may read an edge slower by a recorded amount. Two levers on the largest benches fail their comparisons: KLU loses the operating point at slow or slow_cold in every deck where it was tried, and a 2.5 or 3 ps ``quad`` step moves the adjacent phase at fast and 2.4 GHz by 0.013 or 0.023 deg. In ``wake_long`` a 3 ps step adds 0.007 deg and a 5 ps step 0.026 deg of late drift, and reads every edge 0.08 or 0.26 deg late, so its lock has a deck of its own at the wake run's step. KLU does serve the long wake's wake run, whose operating point has the macro powered down (KLU note). What would be left above the budget on the machine of commit ac3fe42's CI is mostly the 42 ``quad`` runs and the four 53 ns long wakes.
     - time step note, KLU note, CI run-minutes note
