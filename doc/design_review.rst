Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan
followed. Each finding below gives the case that breaks the plan, how serious it is, what
we changed and which test or run now covers it. Severity is *serious* when a good circuit
would fail a row or a bad one would pass, and *minor* when a budget or a number in the plan
was off.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Full scale and cancellation both taken as ``i(outp) - i(outn)`` at the pins. The
       leakage joins outside the pins, so the zero-code run sees only feedthrough and
       cancellation reads about 0 dB on a working circuit, while a full scale read at the
       tank depends on the leakage phase.
     - serious
     - Two quantities. The canceller current through the sense sources serves full scale,
       compression, noise and the fixture generator. The residual across the tank serves
       the AC map, the leakage and every cancellation figure.
     - ``tests/test_measure.py`` (equal residuals read 0 dB) and the project's rows
       ``leak_share_typical`` (65 to 75 %) and ``leak_angle_typical`` (25 to 35 degrees)
       on the calibrate bench at tt_27C_1v80.
   * - DR2
     - The I arm's capacitor returned to ``vss`` while the other shunt elements returned
       to ``vcm``. About 2 mA of RF return current ripples ``vcm`` and the I pair loses 11
       to 15 % of its drive.
     - serious
     - Every shunt element of the attenuator and of both RC-CR arms returns to ``vcm``.
     - ``full_scale_i_ma`` and ``full_scale_q_ma``, printed by the linearity bench at
       every corner, and the full-scale row on the weaker of the two.
   * - DR3
     - At ss_n40C_1v62 the reference resistor is high, so the beta-multiplier gm and the
       RC-CR I arm both drop. From 0.8 mA at tt the I axis lands near 0.6 mA, and
       ``res_xhigh_po`` would take it to 0.46 mA.
     - serious
     - Full scale of about 0.9 mA at tt with 3 mA tails, and ``res_high_po`` or
       ``res_generic_po`` only.
     - ``full_scale_i_ma`` at ss_n40C_1v62 (linearity bench), 0.695 mA on the
       schematic, and the full-scale row at every corner.
   * - DR4
     - On a 10 us ramp the reference settles before the supply reaches 90 %, so a signed
       time is negative, and a ramp never tests the zero-current state at full supply.
     - serious
     - The figure is the larger of zero and the time from 90 % of the supply to the last
       upward crossing of 90 % of the settled current, and a second transient starts the
       reference from its zero-current state by ``.ic``.
     - The startup bench at both ramps and the planted fault
       ``tests/faults/no_startup.patch``, which must fail the startup row.
   * - DR5
     - A signed compression (gain expansion in moderate inversion) or a signed worst DNL
       can fail a good circuit or pass a bad one.
     - serious
     - ``compression_db``, ``dnl_lsb`` and ``inl_lsb`` are largest absolute values.
     - ``tests/test_linearity.py`` and ``tests/test_dnl.py``, each with values of both
       signs in both orders.
   * - DR6
     - Device operating-point probes in signed-off benches break once ``vm_core`` is
       extracted and its devices are renumbered.
     - serious
     - Signed-off benches probe labelled nets only. Stack headroom is the schematic target
       ``make headroom``. The startup bench reads the reference current from the
       labelled net ``xdut.xbias.rref``.
     - Every deck in ``bench/`` and the two Python benches read only labelled nets and
       sense sources.
   * - DR7
     - In moderate inversion the gain is nearly linear in code at low codes, so the bench
       leakage needs codes near I 31 and Q 16, and compression there is near 0.3 dB.
     - minor
     - Quantisation and compression targets corrected, 0.4 dB at any corner.
     - The calibrate bench prints the chosen codes and ``cancel_p0_db``.
   * - DR8
     - At ss_85C_1v62 the tails rise with the reference current and every saturation
       voltage grows, leaving the lower pair about 13 mV.
     - minor
     - Stack budget of 0.30 V for the lower pair, upper quad Vgs at most 0.8 V, cascode
       plus DAC unit at most 0.35 V.
     - ``make headroom`` at both slow corners, recorded in the design notes.
   * - DR9
     - 250 ohm across a matched 50 ohm line costs 0.83 dB.
     - minor
     - The attenuator input is at least 270 ohm and the tap node carries only the
       attenuator and the leakage network.
     - The attenuator schematic (250 ohm series leg plus the loaded shunt leg, about
       280 ohm).
   * - DR10
     - The 20 dB row at -30 dBm is a 1.8 uA residual, while reltol 1e-3 allows about 1 uA
       of error on 1 mA branches.
     - minor
     - The calibrate and linearity transients run at reltol 1e-5, and the calibrate bench
       prints ``prediction_error_db``, the difference between the -10 dBm transient and
       the AC prediction.
     - The calibrate bench.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No row judges an axis with its sign bit high. A sign driver that turns both halves of
       a quad on gives no current with the sign high, the bench leakage needs positive codes
       on both axes, and every row still passes.
     - serious
     - The linearity bench runs both signs of each axis. The full scale of an axis is the
       smaller of the positive weight and the part of the negative weight that lies
       opposite to it, so a dead or turned sign shrinks ``full_scale_ma``. The bench also
       prints ``sign_error_deg``, how far the negative weight lies from 180 degrees.
       ``compression_db`` is the largest change over all five cases.
     - ``tests/test_linearity.py`` (a dead, a turned and a weak negative weight), the
       linearity bench at every corner and the planted fault
       ``tests/faults/sign_driver_stuck.patch``, which holds the I quad's positive gate
       high and must fail the full-scale row.
   * - 2
     - The sense sources also carry the current that the tank voltage drives into the
       canceller's output capacitance, so a weak axis can read above 0.6 mA at a corner
       with the leakage in the figure.
     - serious
     - Full scale, compression and the fixture generator use the canceller current with
       the leakage path disconnected and the outputs held at ``vdd`` by the sense sources,
       as the noise bench does. Compression is taken from the same held-output current.
     - The linearity bench and ``make fixture``. ``make sense`` shows the size of the
       effect: read through the fixture, the full-scale current of Q alone is 48 to 58 %
       high and that of I 8 to 47 % low, against the held outputs (AC at 2.44 GHz,
       schematic, all four corners).

Findings of the review of the first cut
---------------------------------------

The first landed circuit was read as a whole and simulated at single corners (schematic),
including a per-device ``.noise`` breakdown at ff_85C_1v98 and a transient with a modulated
tail current.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise row had 1 pA/rtHz of margin, 79.0 against 80 pA/rtHz at ff_85C_1v98,
       before any layout parasitics. The four lower-pair devices gave 64 % of the noise
       power, the RC-CR resistors 27 % and the attenuator's shunt leg 5 %.
     - serious
     - The lower pairs make the same noise whatever their gate signal, so the attenuator
       now puts about 20 % more signal on the gates and the DAC unit current is 12.5 %
       lower. The reference resistor is ``res_generic_po`` and the mirrors are longer,
       which narrowed the corner spread a little. Compression and the 0 dBm cancellation
       paid for it, as the design notes record.
     - The noise row on the extracted core at every corner, in both sign-off
       configurations (73.0 pA/rtHz at ff_85C_1v98 in the CI run of 2026-12-20).
   * - R2
     - Full scale spread nearly 2 to 1 over the corners (I from 0.695 mA at ss_n40C_1v62
       to 1.277 mA at ff_85C_1v98), so the cold slow corner was short of range while the
       hot fast corner carried more gm, and noise, than it needed.
     - serious
     - As R1, and the I arm's RC sits a little under 1 at tt, so that the I axis gains at
       the cold slow corner. The attempts are recorded in the design notes.
     - ``full_scale_i_ma`` and ``full_scale_q_ma`` of the linearity bench at every corner
       and the full-scale row (0.774 mA at ss_n40C_1v62, against 0.695 mA before, CI run of
       2026-12-20).
   * - R3
     - The reference's noise reaches each tail with a gain of 252 and no filter, and the
       Gilbert cell mixes it into sidebands beside the carrier, about 460, 230 and
       92 pA/rtHz at 100 kHz, 1 MHz and 10 MHz (tt_27C_1v80, I at +63, 0 dBm). The noise
       row, taken from ``.noise`` without a carrier, cannot see this.
     - serious
     - A 200 kohm RC filter on ``vbn`` and ``vcasc`` (about 90 kHz on ``vbn``), a quieter
       reference core, and the command bench ``carrier_noise``, which multiplies the tail's
       noise current from ``.noise`` by the conversion to one output sideband that it
       measures in a transient at the same corner.
     - The own row ``carrier_noise_1mhz`` at every corner (54.9 pA/rtHz at most, at
       ff_85C_1v98, CI run of 2026-12-20).
   * - R4
     - The reference starts in 17 ns, but ``vcm`` behind its 22 pF needed up to 1.7 us to
       settle at ss_n40C_1v62, so the canceller was not ready when the start-up row said.
     - minor
     - The ``vcm`` generator runs at three times the current, and the new line filters are
       bypassed by a timer for about 10 us after start-up. The startup bench prints
       ``ready_us``, the time from 90 % of the supply until ``vcm``, ``vcasc`` and ``vbn``
       are all within 1 % of their settled values.
     - ``ready_us`` of the startup bench at both ramps and every corner, stated in the
       README (0.65 us at most, at ss_n40C_1v62, CI run of 2026-12-20).
   * - R5
     - The tap level is the available power of a 50 ohm source with the tap as its only
       load, as the specification's bench drives it. A tap placed across a matched 50 ohm
       line sees a 25 ohm source at half the open-circuit voltage, about 5.4 dB less tap
       voltage for the same line power. At ss_n40C_1v62 the full scale with a line load on
       the tap was 0.380 mA on I and 0.414 mA on Q, against 0.695 and 0.754 mA without it
       (schematic of the first cut, 0 dBm), so a user reading the bench figures for a line
       tap would expect almost twice the range that the block gives.
     - serious
     - The datasheet states the convention in its first table and gives full scale and
       compression for both connections at every corner, and the tap's insertion loss on
       a matched line. No circuit change: the range on a line is a system choice of tap
       coupling.
     - ``make characterise`` (``canceller/characterise.py``) at the four corners: on a
       line, full scale from 0.425 mA (I, ss_n40C_1v62) and insertion loss at most
       0.70 dB (ff_85C_1v98), extracted core, runs of 2026-12-20.
   * - R6
     - The linearity bench read its records through the calibration script.
     - minor
     - The record reader is one of the shared bench pieces.
     - ``tests/test_commands.py``.

Findings of the review of the signed-off design
-----------------------------------------------

The release (every row met at four corners with ``vm_core`` extracted) was read as a
designer would and measured outside CI: code-step transients, a per-device ``.noise``
breakdown of the tail near the carrier, a coupling path with delay across the ISM band and
compression under mismatch at a crossing of the corner ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Q held at +32 while I steps from 0 to +63: ``vbn`` sags from 676 to 364 mV, Q falls
       to 0.09 LSB and needs 24.3 us (tt) and 28.6 us (ss_n40C_1v62) to return within
       0.5 LSB. A one-LSB step at the major carry drops I to about 0 for 10.9 us. The DAC
       gate lines draw their charge from the one filtered ``vbn``.
     - serious
     - Current-steering DACs whose unit gates never switch, a filtered gate line for each
       DAC, and a dump path that repeats the path to the tail so that a steered unit's
       drain hardly moves. The design notes give the three failures on the way.
     - The ``settling`` bench at every corner with the own rows ``weight_settling`` (at
       most 1 us) and ``weight_crosstalk`` (at most 0.5 LSB), each segment judged against
       an operating point of its pins. In the CI run of 2026-12-20 (commit 1023c6f, extracted core) every step settled within
       3.8 ns and the held axis moved by 0.244 LSB at most.
   * - R8
     - Beside a 0 dBm carrier the output noise is 1480, 392 and 46 pA/rtHz at 10 kHz,
       100 kHz and 1 MHz (tt, estimate). The beta multiplier gives 87 % at 10 kHz, the
       filter corner is near 48 kHz.
     - serious
     - A 4 Mohm filter into about 150 pF on each DAC line and into 40 pF on the cascode
       line, whose noise reaches the tails through the units' output conductance, and
       larger reference devices.
     - The own rows ``carrier_noise_100khz`` (at most 80 pA/rtHz) and
       ``carrier_noise_1mhz`` at every corner, and ``noise_10khz_pa`` printed at every
       corner against the aim of 200 pA/rtHz. In the same run, 65 to 86 pA/rtHz at 10 kHz and at most 21.7 pA/rtHz at 100 kHz
       (estimates, extracted core).
   * - R9
     - A coupling path with 1 ns of group delay keeps only 13 dB at the band edges with one
       code calibrated at 2.44 GHz.
     - serious for the band
     - A channel mode in the calibration, a code table across the band.
     - The ``channels`` bench at every corner on ``bench/fixture_delay.spice`` (a 1 ns
       line, about half the weaker axis's full scale) with the own row ``cancel_channel``
       (at least 25 dB at 2.402, 2.440 and 2.480 GHz with each channel's own code, aim
       30 dB), the planted fault ``tests/faults/channel_transient_at_centre.patch``, and
       ``make channels`` for the 40-channel table at every corner (design notes). In the CI
       run of 2026-12-21 (commit 623b358), 27.6 dB at the worst corner (ss_n40C_1v62_low, 2.402 GHz), where the 2.44 GHz code keeps
       12.1 to 12.8 dB at the edges.
   * - R10
     - Documentation errors: the current density of ``xmn1`` in ``bias.spice``, the tail
       ratio of 252 in the design notes (221 at tt), the settling figure of the datasheet
       (taken with the other axis at 0), the weights-change comment of ``weight_dac.spice``
       and the coverage plot's colour bar over two panels.
     - minor
     - The comments of both rebuilt blocks are new, the design notes give the ratio at tt,
       the datasheet takes settling from the ``settling`` bench, and the colour bar has its
       own column in the plot's layout.
     - ``tests/test_plots.py`` checks that no panel overlaps the colour bar. The recorded
       ``doc/coverage.png`` is of the signed-off design and was not regenerated.
   * - R11
     - At slow transistors, -40 C, 1.62 V and low-resistance, low-capacitance passives,
       compression is 0.430 to 0.568 dB over 10 mismatch samples.
     - serious
     - Mend at the cause, and keep the crossing as a fifth corner with a mismatch run of
       the linearity bench. The reference's resistor takes a triode share whose resistance
       follows the mobility, so the tail current falls less at -40 C, and the I arm's MIM
       grows so that fast passives raise the I swing less (design notes).
     - The fifth corner ``ss_n40C_1v62_low`` of the canceller's configuration, where every
       row holds, and ``make mismatch`` with the linearity bench there over 10 samples. In
       the CI run of 2026-12-21 (commit 623b358), compression 0.289 dB at that corner, and 0.272 to 0.312 dB over the
       10 samples (``make mismatch``, extracted core).
   * - R14
     - A weak leakage is limited by the code step. Held-out leakage vectors cancelled by
       direct AC runs of the best pair in a 5 x 5 window around the map's pick: at 0.15 mA
       of canceller current (0 dBm tap) the worst is 20.9 to 23.9 dB over six angles at
       the four corners, at 0.3 mA 25.6 to 30.7 dB and at 0.55 mA 32.7 to 36.6 dB. ``make
       coverage`` gives 11.4 to 15.2 dB at 5 % of full scale (extracted core).
     - serious for a weak coupling path
     - The calibration maps and refines both ranges and keeps the one with the smaller
       residual, so a leakage inside the fine full scale gets a code step four times
       finer.
     - The ``calibrate_weak`` bench at every corner on ``bench/fixture_weak.spice`` (about
       10 % of the coarse full scale at 50 degrees) with the own row ``cancel_weak`` (at
       least 25 dB, aim 30 dB), and the planted fault
       ``tests/faults/fine_range_not_confirmed.patch``. In the CI run of 2026-12-21 (commit 623b358), 31.2 dB at
       the worst corner, in the fine range at every corner.
   * - R15
     - With ``en`` high on a 100 us supply ramp the timer ends before the supply is up, so
       the lines settle over milliseconds.
     - minor
     - The documents give the ready times for ramps up to 10 us only.
     - No bench.

Review of the plan for weights that change in operation, the fine range, the quiet bias and power-down
-------------------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - One node, ``kick``, both turns the start-up device on and resets the timer, and its
       pull-up runs whenever the reference is off. Held off by clamping ``kick`` low, the
       pull-up's current flows into the clamp and the timer is never reset, so a wake-up
       charges the lines through the slow filter.
     - serious
     - The pull-up is gated by ``en`` through ``xmke``, ``kick`` is held low while powered
       down, and ``en`` resets the timer directly through ``xmte``.
     - The ``powerdown`` bench at every corner with the own rows ``powerdown_current`` (at
       most 1 uA, tt_27C_1v80), ``wake_time``, ``wake_after_pulse`` and
       ``ready_during_ramp`` (each at most 1 us), and the planted fault
       ``tests/faults/pullup_gate_inverted.patch``, which must fail
       ``ready_during_ramp``. In the same run, 0.034 uA at tt_27C_1v80 and ready times of 0.70 us at most.
   * - P2
     - For a 1 kHz corner on 15.6 pF the filter resistor is 10 Mohm, whose thermal noise
       reaches the output as about 255 pA/rtHz at 10 kHz, and two such lines charged from
       the replica take about 1.8 us at ss_n40C_1v62.
     - serious
     - 4 Mohm into about 150 pF per DAC line, and the replica and cascode generators run
       at twelve and eight unit currents, so the lines charge in well under a microsecond
       without a switched source. The ``carrier_noise`` bench splits the tail noise by
       block and fails if the filter resistors make no noise.
     - ``tests/test_carrier_noise.py`` (a silent filter and a left-out device fail), the
       noise rows above, and ``ready_us`` of the startup bench.
   * - P3
     - Dividing the replica current by four moves ``vbn``, which then settles with the
       filter's time constant, so just after a switch to fine the output is about 3.3
       times the intended vector.
     - serious
     - ``fine`` steers three quarters of every unit to the dump inside the DAC, and the
       gate lines never move.
     - The fine steps of the ``settling`` bench, and the own row ``fine_range`` (fine over
       coarse full scale between 0.2 and 0.4) at every corner. In the same run, ``fine_ratio`` 0.241 to 0.286 and the fine steps settled
       within 3.8 ns.
   * - P4
     - A final value taken as the mean of a late window passes a tail of several LSB with a
       time constant of 159 us.
     - serious
     - Every segment of the ``settling`` bench is judged against an operating point of its
       pins.
     - ``tests/test_settling.py`` (a record that sits 0.6 LSB off its operating point never
       settles).
   * - P5
     - Drawing the DAC arrays and the other blocks goes beyond the specification and costs
       CI time.
     - serious for CI
     - The plan says so, draws the units with few fingers and cuts CI time first.
     - The step that draws the blocks. Not built yet.

Findings of the review of the rebuilt DACs and bias
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The drawn core gave its outputs a negative common-mode conductance from 0.1 to
       30 GHz at full scale (-0.85 mS at 11.6 GHz, tt_27C_1v80), and a 200 uA, 50 ps kick
       at the calibrated codes grew from 47 to 619 mV peak to peak at 7.06 GHz on the bench
       load, whose common mode only the leakage branch damps.
     - serious
     - The quad fingers carry metal 1 and contacts only under their own band, which takes
       the coupling from each output to each lower-pair drain from 25.5 to 11.5 fF. A
       100 kohm resistor feeds each quad gate pair from its driver, and two 50 fF MIM caps
       with a 300 ohm resistor to ``vss`` damp the outputs' common mode.
     - The ``stability`` and ``kick`` benches at every corner with the own rows
       ``output_passivity`` (at least -1 uS) and ``kick_ringing`` (at most 0.1), the
       planted fault ``tests/faults/gate_resistor_shorted.patch``, which must fail
       ``output_passivity``, and ``tests/test_coupling.py`` on the extracted core.
   * - R13
     - ``fine_ratio`` is taken on the axis weaker in the fine range, so a ``fine`` input
       dead in one DAC leaves the other axis the weaker one and the row passes.
     - minor
     - The linearity bench also prints ``fine_ratio_i`` and ``fine_ratio_q``.
     - The own rows ``fine_range_i`` and ``fine_range_q`` (0.2 to 0.4) at every corner, and
       ``tests/test_linearity.py`` (a dead input in either DAC reads 1.0 on its own axis).

Review of the plan for a passive output
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The plan blamed the output buses crossing the source straps, which never cross, so
       a reroute would not help and a fault that moved a bus would not be caught.
     - serious
     - Measured first. One quad half alone couples each source finger to its neighbouring
       drain fingers by 0.92 fF (li 0.37 fF, metal 1 the rest), and with the output buses
       removed each lower-pair drain still couples 51.0 fF to the quad drains, exactly as
       with them. The mend takes the metal off the fingers where it sits, and the planted
       fault removes the mend's gate resistors.
     - ``make coupling`` and ``tests/test_coupling.py`` (each output to each lower-pair
       drain under 15 fF, 11.5 fF now), and the design notes' passive-output section.
   * - Q2
     - Full scale and zero codes miss the states where the conducting quads' gm matches
       the source node's reactance, near codes 4 or 5 at 1 GHz.
     - serious
     - The stability bench sweeps magnitudes 1, 4, 16 and 63 in both signs, each axis
       alone and both together in all four sign pairs.
     - ``output_passivity``, which prints the worst state and frequency.
   * - Q3
     - Separate common-mode and differential rows can both pass while the Hermitian part of
       the 2 x 2 admittance has a negative eigenvalue, because the pins are not symmetric.
     - serious
     - Each pin is driven alone and the least eigenvalue of (Y + Y^H) / 2 is judged.
     - ``output_passivity`` and ``tests/test_stability.py`` (an asymmetric matrix with
       lossy modes and a negative eigenvalue fails).
   * - Q4
     - A bare zero limit fails on the off switches' leakage at zero codes or with ``en``
       low, and a short span misses the extracted core's negative part up to 30 GHz.
     - serious
     - 10 MHz to 30 GHz at 20 points a decade, ``en`` low and zero codes among the states,
       and a floor of -1 uS that any real load's own loss covers, stated in the datasheet.
     - ``output_passivity`` at every corner.
   * - Q5
     - The bench load loses common-mode energy only through the leakage branch, so a core
       that is just passive does not decay 10 to 1 in 8 ns.
     - serious
     - The damping network gives about +3.4 mS of common-mode conductance at the bench's
       common-mode resonance near 7 GHz, where +0.2 mS is needed.
     - ``g_cm_res_us`` of the stability bench and ``kick_ringing`` with each mode's decay
       time, at every corner.
