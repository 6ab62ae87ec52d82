Design notes
============

Short notes on what went wrong during the design, why, and what we changed. Figures name
the run that made them and whether they come from the schematic, an extracted layout or
the model. The first cut's figures are all from the schematic, and later ones say which.

Lower pair too weak in ``nfet_01v8``
------------------------------------

The first lower pair was ``nfet_01v8``, 32 fingers of 6 um at L = 0.15 um. An operating
point of one device at 1.5 mA gave 21.9 mS, but inside the cell the drain node and the
quad's input impedance take about 9 % of that. With the stand-in reference the full-scale
current was 0.59 mA on I and 0.52 mA on Q with about 30 mV at the gates (AC probe at
tt_27C_1v80, schematic). We moved the pair to ``nfet_01v8_lvt`` of the same size
(26.6 mS at 1.5 mA, 8 % less gate capacitance) and raised the attenuator shunt leg from
30 to 45 ohm, which puts 40 mV on the I gate at 0 dBm. The lower Vgs also gives the
stack about 0.1 V more room. The ``vcm`` replica finger in ``bias`` follows the pair and is
``nfet_01v8_lvt`` too.

Axis maps do not add exactly
----------------------------

The calibration maps each axis with the other at zero and predicts a pair by adding the
two effects. The first calibration run picked I +27 and Q +24 with a predicted 44 dB, but
the transient gave 25.9 dB, only just above the 25 dB row (stand-in bias and DAC, schematic,
tt_27C_1v80). An AC run of that very pair showed 26.2 dB, so the prediction was at fault,
not the transient. The lower-pair gate capacitance changes as its tail current turns on,
which changes the load on the attenuator and so the drive of the other arm. The error was
4.6 % of the leakage vector. We keep the map search for the first pick and then search a
7 x 7 window of code pairs around it by direct AC runs, recentring up to four times. The
same run then gave 37.0 dB on the transient against 38.9 dB predicted.

Leakage network drew DC from the tank
-------------------------------------

The first generated fixture joined the tap to the tank through R and L only. The tank
sits at ``vdd`` and the tap at 0 V DC, so 3.2 mA flowed through the leakage resistor and
the supply bench read 8.5 mA. A real coupling path carries no DC, so the generator now
puts a 100 pF block in series and sizes the reactive element around it.

DAC unit headroom at ss_85C_1v62
--------------------------------

With a W = 16 um, L = 1 um unit and the bias 1.7 times high, Vdsat of the unit reached
0.21 V and left about 20 mV for each of the unit and the cascode under a 0.4 V tail (DAC
harness, schematic). Doubling the width to 32 um brings Vdsat to 0.16 V at that corner and
0.11 V at tt. The MSB gate line grows to about 6 pF, which settles in about 80 ns after a
code step. That is harmless because codes only change between calibration steps.

Start-up too slow at ss_n40C_1v62
---------------------------------

The first start-up circuit fed ``ngate`` from a weak kick device. At ss_n40C_1v62 the
pfet threshold is about 1.05 V, so ``pgate`` slewed slowly through the mirror's turn-on
region and the reference took 0.62 us to start (bias harness, schematic). The start-up
device now pulls ``pgate`` down directly, and the mirror pfets are shorter (L = 0.5 um)
and lighter. Start-up is now 17 ns or less at every corner on the harness.

Bench and script faults
-----------------------

* The start-up post script read its waveforms from the project root instead of the run
  folder, so it found no file. It now reads ``$SIGNOFF_DIR``.
* ``onoise_spectrum`` of a one-point ``.noise`` run is a scalar in ngspice, so indexing
  it is an error that voids the run.
* ngspice only warns when ``print`` names a vector that does not exist. The runner
  treats that warning as an error, so a misspelt probe can never read as a figure.

Cascode squeezed at the slow corners
------------------------------------

The first ``make headroom`` with the real reference left the output cascodes 21 mV of
Vds - Vdsat at ss_85C_1v62 and 35 mV at ss_n40C_1v62, while the DAC units had 82 to
137 mV. We moved the split between them: the tail level resistor in ``bias`` went from
l = 37.3 um to 40 um (tail up by about 7 %) and the DAC drain level resistor from 23.8 um
to 22.5 um. The least margin is now 62 mV (target 50 mV). ``make headroom`` gives, in mV
over the settled 0 dBm transient with both weights at +63 (schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - ss_n40C_1v62
     - ss_85C_1v62
   * - I quad, on half (QI1, QI3)
     - 686
     - 569
   * - I lower pair (MIP, MIN)
     - 395
     - 115
   * - I cascode (MCI)
     - 62
     - 63
   * - Q quad, on half (QQ1, QQ3)
     - 690
     - 570
   * - Q lower pair (MQP, MQN)
     - 399
     - 137
   * - Q cascode (MCQ)
     - 65
     - 72
   * - I DAC units
     - 75
     - 126
   * - Q DAC units
     - 76
     - 127

The quads keep more than half a volt, so a later pass can lower ``vcm`` and the tail a little
and give the lower pair more room at ss_85C_1v62.

A dead reference gave no figure
-------------------------------

With the start-up device removed the reference settles near zero, and the start-up script
printed nothing, as the plan's definition asks. ``signoff`` counts a run that prints no
figure as one that could not be judged, not as a caught fault, so the planted fault did not
count. The script now prints how long the record waited after the supply reached 90 %
(6 to 7 us) for a reference that never starts. That is a lower bound of the start-up time
and fails the 1 us limit, so a dead reference is still never a pass.

DNL bench with a floating tap
-----------------------------

The first DNL deck had no TX source, so the tap node hung on the DC block and the leakage
network alone. Every operating point then needed gmin stepping after a singular matrix at
``tap``. The deck now ties the tap to ground through the 50 ohm source, like every other
bench.

Reference noise beside the carrier
----------------------------------

Each full-scale tail is the reference current mirrored up about 220 times (221 at
tt_27C_1v80 in the signed-off design), and the first cut had no filter
on the way. With the TX on, the Gilbert cell mixes the tail's noise current into sidebands
around 2.44 GHz, where ``.noise`` without a carrier cannot see it. We put a 200 kohm
``res_high_po`` in series with ``vbn`` and with ``vcasc``, into their existing MIM
capacitors, which places the ``vbn`` corner near 90 kHz with the DAC gates at full scale.
The reference resistor moved to ``res_generic_po`` and the PMOS mirrors to W/L = 16/1 um.
The I tail's noise current, from ``.noise`` with a sense source spliced into the tail
(harness of the whole canceller, I at +63, schematic), in nA/rtHz:

.. list-table::
   :header-rows: 1

   * - Bias and corner
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - First cut, tt_27C_1v80
     - 4.21
     - 2.04
     - 0.66
   * - Filtered, tt_27C_1v80
     - 2.20
     - 0.30
     - 0.10
   * - Filtered, ss_n40C_1v62
     - 1.88
     - 0.30
     - 0.05
   * - Filtered, ss_85C_1v62
     - 2.73
     - 0.45
     - 0.12
   * - Filtered, ff_85C_1v98
     - 2.78
     - 0.40
     - 0.12

The ``carrier_noise`` bench turns these into output noise with a conversion that it
measures at each corner. Its figures are in the README. At 100 kHz the filter does little,
because its corner is close, so that offset stays far above 80 pA/rtHz.

A filter makes the bias lines slow to come up, so a timer shorts both filter resistors
with transmission gates for about 10 us after the reference starts (long enough to outlast
a 10 us supply ramp). The gates are ``lvt`` and 5 um wide, because standard devices barely
conduct with the body effect at ss_n40C_1v62. The ``vcm`` generator now runs at three DAC
unit currents, so ``vcm`` settles behind its 22 pF in well under a microsecond. Note that a
weight-code step now recovers through the filter on ``vbn``, where the first cut settled in
about 80 ns (see the weight settling below).

Corner spread and noise margin
------------------------------

The first cut met the noise row by 1 pA/rtHz at ff_85C_1v98, and full scale spread from
0.695 mA (I, ss_n40C_1v62) to 1.277 mA (I, ff_85C_1v98). We aimed at a weaker-axis full
scale of at least 0.75 mA and a noise of at most 72 pA/rtHz at every corner, with
compression at most 0.3 dB, ``cancel_p0_db`` at least 29 dB and supply current at most
7 mA. The attempts, each with the runs that gave its figures:

1. Reference resistor in ``res_generic_po``, whose larger temperature coefficient should
   lower the hot corners' current. Noise 62.9, 46.9, 71.5 and 77.8 pA/rtHz at tt, ss_n40,
   ss_85 and ff (noise bench, schematic). The tail at ss_n40C_1v62 did not move (1.985
   against 1.993 mA, operating point of a bias harness), because the resistor's process
   spread at that corner cancels its temperature gain. Full scale missed.
2. Attempt 1 with the PMOS mirrors at L = 1 um, which removes their supply sensitivity at
   1.98 V. Full scale 0.722 mA (I, ss_n40C_1v62), compression 0.262 dB, noise 76.4 pA/rtHz
   at ff_85C_1v98 (linearity and noise benches, schematic). Both missed.
3. Attempt 2 with the reference resistor 2.5 % lower. Full scale 0.743 mA at ss_n40C_1v62,
   compression at most 0.255 dB, noise 77.8 pA/rtHz at ff_85C_1v98, supply 6.63 mA at tt
   (schematic). The resistor and mirror levers moved the ratio of hot fast to cold slow
   tail current by only about 10 %, where both aims need about a third.
4. The lower pairs gave 64 % of the noise power, and they make the same noise whatever the
   gate signal. The attenuator went from 250 and 45 ohm to 270 and 60 ohm, which put about
   11 % more signal on the gates at an unchanged noise (AC run of the whole canceller at
   +63, outputs held, schematic). It also lifts the input resistance at ff_85C_1v98 from
   261 ohm to 285 ohm (AC, schematic), above the 270 ohm the tap loss needs. Full scale
   0.811 mA at ss_n40C_1v62 with compression 0.308 dB (linearity bench, schematic), noise
   78.2 pA/rtHz at ff_85C_1v98 (AC run, schematic).
5. The shunt leg to 70 ohm and the DAC unit current from 48 to 42 uA, trading the new range
   for less gm. Noise 72.7 pA/rtHz at ff_85C_1v98, full scale 0.750 mA at ss_n40C_1v62 with
   compression 0.382 dB, and ``cancel_p0_db`` 27.7 dB at tt_27C_1v80 (noise, linearity and
   calibrate benches, extracted core).
6. The I arm's MIM from 450 to 420 fF, so ``omega RC`` sits a little under 1 at tt and the I
   axis gains about 3 % at ss_n40C_1v62, where it is the weaker one, for about 0.4 pA/rtHz
   more noise (AC run, schematic). This is the design now signed off. Noise 73.0 pA/rtHz at
   ff_85C_1v98, full scale 0.774 mA, compression 0.388 dB and ``cancel_p0_db`` 26.3 dB, all
   three at ss_n40C_1v62, and supply 5.84 mA at tt_27C_1v80 (CI run of 2026-12-20, extracted
   core). Full scale and supply meet their aims, noise misses by 1.0 pA/rtHz, and
   compression and ``cancel_p0_db`` are worse than their aims.

The noise and range aims pull against compression. A larger gate signal with less gm
helps noise for a given range, but compression grows as the square of the gate amplitude
over the pair's overdrive, and the cold slow corner has the least overdrive. A reference
whose current falls with temperature by a third more than now would serve all the aims at
once (a CTAT branch in the beta multiplier, for example). It is not tried. The figures of
the signed-off design at every corner are in the README, and the aims that they miss are
listed under open points below.

With the signed-off design, ``make headroom`` gives a least margin of 53 mV, on the I
cascode at ss_85C_1v62 (schematic), against the 50 mV target. The lower pairs keep at least
178 mV and the DAC units 72 mV.

Input resistance at the low-resistance corners
----------------------------------------------

The first cut's attenuator gave 285 ohm at tt_27C_1v80 but 261 ohm at ff_85C_1v98 (AC,
schematic), under the 270 ohm that keeps the tap's loss on a matched 50 ohm line under
0.8 dB. The series leg's poly is at its low corner there. The series leg is now 270 ohm.
With the 70 ohm shunt leg of the signed-off design the input resistance is 287 ohm at
ff_85C_1v98, the lowest of the four corners, and 313 ohm at tt_27C_1v80 (AC, schematic).

The drawn core
--------------

``layout/vm_core.tcl`` draws ``vm_core`` from the kit's device generators. The two Gilbert
cells are the same tile, side by side in the same orientation. Each lower pair is one strip
of 64 fingers in two-finger units around shared drains, ordered ABBA eight times, with a
dummy finger on ``vss`` at each end. Each quad device is split into two halves of 10
fingers, placed Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1, so the two devices on ``outp`` and the two on
``outn`` share one centroid. The outputs run as 3 um of met3 each across both cells, with a
``vss`` shield outside each, and every drain strap crosses both buses. A p+ guard ring
surrounds the core, with two tap rows between the device rows.

The failures met on the way to a clean ``signoff run signoff/vm_core.toml``:

* LVS: the sign drivers' NMOS reached ``vss`` only through the substrate, because their
  p-tap had no metal path. They are now tied to the guard ring on met2, and the MIM bottom
  plates reach the ring on met3.
* DRC m2.3ab: the 3 um tail track stood 0.2 um from the ``i_dn`` track, under the wide-metal
  spacing. The gap is now 0.4 um.
* DRC m3.6: via pads under the minimum area. Met3 and met4 pads are now at least 0.5 um
  square.
* DRC m3.2: a via pad too close to a shield line. The shields moved.
* DRC capm.8, capm.11 and via3.1_b: Magic had reloaded an earlier run's ``vm_core.mag`` and
  drawn over it. The script now deletes stale ``.mag`` files first. Two real faults showed
  up with it: a via2 under a MIM (removed, the bottom plates now reach ``vss`` outside the
  capacitor) and the two tiles' capacitors 1.24 um apart (moved apart).
* DRC licon.9 and psdm.5a: the tap row's p+ came 0.23 um from a poly contact. The tap
  diffusion now overhangs its contacts at the row ends only.
* Latch-up LU.2: the quads and cascodes stood more than 15 um from a p-tap, which the two
  tap rows fixed.

The core is 7536 um2, with 1125 fF of extracted wiring capacitance. The outputs carry about
163 fF each against the 12 fF that the schematic estimated, of which about 100 fF couples to
``i_dp`` and ``i_dn`` inside the quads. The bench's LNA-output tank is now tuned with the
extracted core attached (``make fixture`` takes ``build/extracted/vm_core.spice``), which
moved its capacitor from 1.171 to 1.108 pF.

Magic extracts every finger as its own transistor, about 420 in the core, and the transient
benches ran about nine times slower on the extracted core than on the schematic. KLU gave
the same AC points and fundamentals as the default solver to 1e-7 and ran about a third
faster, so the AC and transient decks now use it. It breaks ``.noise``, so the noise decks
keep the default solver.

Schematic against extracted core
--------------------------------

The same design at each corner, from ``signoff sim signoff/canceller.toml ... --schematic``
(schematic) and from the CI run of 2026-12-20 (extracted core, the other blocks
schematic). Full scale is the weaker axis in mA peak, noise is in pA/rtHz, cancellation in
dB at -10 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale, schematic
     - Full scale, extracted
     - Noise, schematic
     - Noise, extracted
     - Cancellation, schematic
     - Cancellation, extracted
   * - tt_27C_1v80
     - 0.978
     - 0.938
     - 60.6
     - 59.9
     - 45.6
     - 39.5
   * - ss_n40C_1v62
     - 0.806
     - 0.774
     - 46.1
     - 45.5
     - 39.8
     - 41.2
   * - ss_85C_1v62
     - 0.952
     - 0.913
     - 69.9
     - 69.1
     - 36.5
     - 43.0
   * - ff_85C_1v98
     - 1.049
     - 1.007
     - 73.9
     - 73.0
     - 37.0
     - 57.5

The extracted core gives about 4 % less full scale, from the 163 fF on each output and the
extra drain capacitance inside the quads, and about 1 % less noise. Cancellation moves by
several dB either way, because it depends on where the nearest code pair happens to fall.
Note that the schematic runs use the fixture tuned with the extracted core.

A planted fault lost with the drawn core
----------------------------------------

``tests/faults/sign_driver_stuck.patch`` wires the input of the I sign driver's ``i_pos``
stage to ``vss`` in ``netlist/vm_core.spice``. Once ``signoff/canceller.toml`` simulated the
core from its layout, the patched schematic no longer reached any run, and the full-scale
row stayed at 0.774 mA, so the fault was not caught (first CI run of 2026-12-20 with the
drawn core). The patch now plants the same slip in ``layout/vm_core.tcl`` too: in the I
tile only, the strap that should bring ``sign_d`` to that inverter's gate runs the other
way, onto the decoupling capacitor's bottom plate, which is ``vss``. LVS of the patched
pair still matches, so the stuck driver reaches the extracted netlist, and the fault entry
rebuilds the layout (``build = "make layout"``). ``signoff run signoff/canceller.toml
--only faults`` on 2026-12-20 caught it with a full scale of 0.00025 mA at tt_27C_1v80. The
layout's own planted fault, ``tests/faults/quad_drain_swapped.patch`` (the drain straps of
one quad device on the wrong output), is caught by LVS in ``signoff/vm_core.toml``.

CI time with the drawn core
---------------------------

The whole of ``.ci/run`` took 35 min 37 s on 8 cores on a clean clone (CI run of
2026-12-20), against 3 min 36 s for the first cut on the schematic and the 30 min aim. The
canceller's spec rows took 25 min of it and its planted faults 9 min. The extracted core
has every finger as its own transistor, 438 devices where the schematic core has 34, and
a DNL sample (129 operating points, each needing gmin stepping) takes about 2.5 min, so its
30 samples are the largest single share. KLU in the AC and transient decks and a 10 ns step
limit in the start-up records were in place for both CI runs of that day. Running two
transients at a time in the Python benches took the run from 41 min 55 s, where it stopped
after the canceller's configuration, to 35 min 37 s for the whole. A ``.dc`` sweep of the
codes in place of 129 separate operating points ran 33 % faster on one DNL sample and is not
in the bench yet.

Mismatch at the slow corners
----------------------------

``make mismatch`` runs the dnl, linearity and calibrate benches with mismatch through
``signoff sim ... --samples N``, outside CI, and prints the worst figure of each sweep
(run of 2026-12-20 on the signed-off design, extracted core, the other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Sweep
     - Worst figures
   * - dnl, ss_n40C_1v62, 30 samples
     - DNL 0.209 LSB (sample 27), INL 0.666 LSB
   * - dnl, ss_85C_1v62, 30 samples
     - DNL 0.138 LSB (sample 27), INL 0.472 LSB
   * - linearity, ss_n40C_1v62, 10 samples
     - full scale 0.660 mA, compression 0.440 dB (both sample 7), sign error 0.058 deg
       (sample 4)
   * - calibrate, ss_n40C_1v62, 3 samples
     - cancellation 37.6 dB at -10 dBm, 41.7 dB at -30 dBm and 24.9 dB at 0 dBm (all
       sample 3), with codes from I +33 to +39 and Q +34 to +41

Every figure holds its row's limit, but mismatch takes a good share of the margins. Full
scale ranges from 0.660 to 0.832 mA over the ten samples (0.774 mA without mismatch), which
follows the reference current's spread noted below, and compression reaches 0.440 dB
against the 0.5 dB limit in the sample with the least current. The bench leakage takes 83
to 93 % of full scale at that corner, so a sample with less current needs codes close to
full scale, where compression costs the 0 dBm row most.

The target exits with an error although every sample gave its figures, because ``signoff
sim --corner`` also moves the typical-corner row ``leak_share_typical`` to ss_n40C_1v62,
where the leakage takes 88 % of full scale without mismatch, and reports that row as
missed. The summary itself fails only on a missing sample or figure. An earlier,
interrupted run on an intermediate state of the design (bias and input network partly
changed) gave full scale down to 0.502 mA in one of seven linearity samples.

The same sweep on the passive output (``make mismatch``, run of 2026-12-20, extracted core,
the other blocks schematic, DNL with the swept deck):

.. list-table::
   :header-rows: 1

   * - Sweep
     - Worst figures
   * - dnl, ss_n40C_1v62, 30 samples
     - DNL 0.226 LSB (sample 16), INL 0.686 LSB (sample 24)
   * - dnl, ss_85C_1v62, 30 samples
     - DNL 0.149 LSB (sample 16), INL 0.477 LSB (sample 24)
   * - linearity, ss_n40C_1v62, 10 samples
     - full scale 0.665 mA (sample 2), compression 0.431 dB (sample 10), sign error
       0.045 deg, fine ratio 0.239 to 0.256 on either axis
   * - calibrate, ss_n40C_1v62, 3 samples
     - cancellation 39.3 dB at -10 dBm, 43.3 dB at -30 dBm and 25.8 dB at 0 dBm (all
       sample 2), with codes from I +36 to +43 and Q +37 to +43, and the common mode of the
       -10 dBm record at 5.88 to 5.99 mV peak to peak at its start and end

Every figure again holds its row's limit, and the target again exits with an error only
because ``leak_share_typical`` is judged at ss_n40C_1v62 (90.4 % without mismatch). The
first table is of the design before the DACs were rebuilt, so its samples do not compare
one by one with these. The calibrate bench's AC prediction is 0.9 to 5.7 dB more optimistic
than its transient over these samples, and 2.2 dB at tt_27C_1v80 without mismatch, where it
was 0.19 dB before the mend. The transients now reach 38 to 55 dB, and at that depth the
record's discretisation probably weighs more. No row judges the prediction.

The commands of ``make mismatch`` ran again on the design with the compression mend (run of
2026-12-21 from a script with the same commands, extracted core, 61 min on a machine shared
with other sweeps), now with the linearity bench at the fifth corner too:

.. list-table::
   :header-rows: 1

   * - Sweep
     - Worst figures
   * - dnl, ss_n40C_1v62, 30 samples
     - DNL 0.189 LSB (sample 16), INL 0.322 LSB (sample 1)
   * - dnl, ss_85C_1v62, 30 samples
     - DNL 0.155 LSB (sample 16), INL 0.593 LSB (sample 24)
   * - linearity, ss_n40C_1v62, 10 samples
     - full scale 0.878 mA (sample 4), compression 0.240 to 0.295 dB (sample 8 the worst),
       sign error 0.045 deg, fine ratio 0.290 to 0.306 on either axis
   * - linearity, ss_n40C_1v62_low, 10 samples
     - full scale 1.119 mA (sample 2), compression 0.272 to 0.312 dB (sample 10 the worst),
       sign error 0.022 deg, fine ratio 0.308 to 0.332 on either axis
   * - calibrate, ss_n40C_1v62, 3 samples
     - cancellation 39.1 dB at -10 dBm, 42.0 dB at -30 dBm and 26.2 dB at 0 dBm

Every figure holds its row's limit, and compression at the fifth corner holds the 0.4 dB aim
in every sample. No row missed in any sweep: ``leak_share_typical``, which the slow corner's
calibrate runs judge outside its own corner, now reads 74.4 % there.

The Verilog-A model
-------------------

``model/canceller.va`` is a behavioural model of the whole canceller at 2.44 GHz for
OpenVAF. Its tap is a conductance and a capacitance. Each gate voltage is the tap voltage
times a complex transfer. OpenVAF has no delay or phase operator, so the model builds the
transfer from the tap voltage and a copy lagged by a first-order pole at the carrier,
(1 - j)/2 there. A tanh law with its own knee voltage compresses each gate voltage, and a
complex transconductance against the code magnitude turns it into output current, again
from the signal and its lagged copy. A high sign
pin turns the code-dependent part by a measured ratio of about -1. The code pins are read
through tanh steps at vdd/2, and the outputs carry the DAC's DC current, a conductance and
a capacitance.

The parameters come from block runs at the same corner, never from the whole-chain figure
that the model is compared with (``python3 -m canceller.model``, the ``model`` bench):

* The input network loaded by the core, its DACs and the bias, in AC at the four corners of
  the code plane (I and Q at 0 or 63). The lower-pair gate load moves the I gate's drive by
  about 8 % between codes 0 and 63 (tt_27C_1v80, extracted core), so the model interpolates
  the tap admittance and both transfers bilinearly between those corners.
* The impedance seen back into each gate node of the network with the tap on its 50 ohm
  source, from the network alone.
* The core with its DACs and the bias, each gate driven from vcm through that impedance:
  AC at codes 0, 4, 8, 16, 32, 48, 63 and -63 for the transconductance table and the sign
  ratio, the output admittance at full scale, and a transient at the gate amplitude that
  0 dBm gives, for the knee. AM to PM at that drive was 0.1 degree, so the model has none.

The first model used a power law in code with a phase that turned linearly. The core's
phase turns by about 90 degrees between code 63 and code 4 (-17 degrees at +63, -106 at +4,
tt_27C_1v80, extracted core), because the lower pairs slow down at small tail currents, so
the transconductance is now a table at seven magnitudes, linear between them. Two compile
errors came first: ``limexp`` is not allowed in an analog function, and ``table`` is a
reserved word. The first two-tone run took a record of 1/(f2 - f1) = 50 ns, which holds
121.5 periods of 2.43 GHz, so the DFT refused it. Both tones and both IM3 products make
whole periods in 100 ns, the reciprocal of their greatest common divisor.

Agreement and IM3 from the model bench in the CI run of 2026-12-20 (commit cd1da0e, model
against the extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Error vector, I
     - Error vector, Q
     - IM3, -6 dBm tones
   * - tt_27C_1v80
     - 0.24 %
     - 0.19 %
     - -42.9 dBc
   * - ss_n40C_1v62
     - 0.29 %
     - 0.29 %
     - -39.4 dBc
   * - ss_85C_1v62
     - 0.26 %
     - 0.14 %
     - -45.5 dBc
   * - ff_85C_1v98
     - 0.19 %
     - 0.11 %
     - -45.4 dBc

IM3 is a stretch row, printed and not judged, and it misses -40 dBc at ss_n40C_1v62, where
the bench leakage needs the codes closest to full scale and the gates see the most signal
against the least overdrive. The planted fault ``dac_outputs_swapped`` swaps the two DAC
outputs where the top cell wires the core. The block runs wire the leaves themselves and
still see the true gains, while the whole chain turns each axis by about 90 degrees, so the
error vector becomes 134 to 156 % (CI run of 2026-12-20, commit cd1da0e).

The first model took the quadrature part from ``ddt()`` of the tap voltage over the
carrier's omega. In AC it was exact, but the model transients of the tap sweep, with the
bench's tank and leakage path on the tap, failed at their first step. The cause was the
tap charge written as a code-dependent capacitance times ``ddt(vt)``, which OpenVAF turns
into an implicit equation. Written as ``ddt(ct * vt)`` it runs, and the lagged copy keeps
every other derivative on a charge with a constant factor. The model is narrowband: its
lagged copy turns with frequency as a first-order pole does, which is close to the RC-CR
arms but not equal, so the ISM sweep below gives the model and the extracted core side
by side. The gate load of each lower pair rises steeply as its tail turns on (87 % of
its move is done by code 4 on I at tt_27C_1v80), so the model interpolates the load
between its code corners by a measured share at each table code, not linearly in code.

CI time with the model bench
----------------------------

The model bench and its fault add about 25 CPU-minutes per CI run. We found three
savings, each checked against the old figures before it went in:

* ngspice in HSPICE mode, as signoff runs it, solves every operating point from the start,
  even in a ``.dc`` sweep. With the DACs on ``vbn`` the beta multiplier then needed gmin
  stepping, 163 iterations an operating point against 8 with an ideal ``vbn`` (schematic,
  tt_27C_1v80). A ``.nodeset`` on ``pgate``, ``ngate``, ``vbnr`` and ``vbn`` inside
  ``netlist/bias.spice`` takes it to about 10 at tt_27C_1v80, ss_85C_1v62 and ff_85C_1v98,
  and to the same solution within the solver's tolerance. Without HSPICE mode the sweep
  would continue from point to point, but our own scripts must run in the same mode as
  signoff.
* The DNL deck kept the plot of each of its 128 operating points. On the extracted core
  those plots slowed the run about fivefold. It now destroys each plot once read, which
  with the node set took one sample from 170 s to 31 s with the same DNL and INL
  (0.0897 and 0.4773 LSB, seed 7, tt_27C_1v80).
* The Python benches take 100 points per carrier period instead of 200. One whole-chain
  transient went from 78 s to 45 s, the full-scale gain moved by 2e-4, and the calibrated
  cancellation at tt_27C_1v80 read 39.52 dB against 39.49 dB at 200 points (I +28, Q +29,
  extracted core). The supply deck takes the same step.

With these, ``.ci/run`` took 24 min 12 s on 8 cores on a clean clone with an empty HOME
(commit cd1da0e, 2026-12-20), against 35 min 37 s before the model bench and its fault. The
canceller's spec rows took 828 s and its three planted faults 535 s, and both
configurations ended in SIGNOFF PASS. The run on the final code (commit ddebb63, which
changed only shared helpers, docs and the pending list) took 24 min 47 s, with 787 s of
spec rows and 612 s of faults, and ended the same way. The fault check reruns each fault's row on the
patched copy at every corner, and ``sign_driver_stuck`` rebuilds and extracts the layout
first. A regenerated fixture was needed once on the way: the node set moved the sized
leakage path by 0.02 %, which ``make check-fixture`` caught.

Weight settling after a code change
-----------------------------------

In the signed-off design (gate-switched DAC units on one shared ``vbn``), ``make
characterise`` stepped each axis from 0 to +63 and back with the other axis at 0 and took
the time until the DC weight current stayed within half an LSB of its final value (runs of
2026-12-20, extracted core). The falling step settled in 10 to 14 ns, but the rising one
took 16.9 to 24.6 us over the corners. Turning every bit on connected the DAC gate lines,
about 6 pF on the MSB alone, to ``vbn`` at once, charge sharing pulled ``vbn`` from 0.66 to
0.71 V down to 0.25 to 0.32 V, and ``vbn`` recovered through its 200 kohm filter. Those
figures hold only with the other axis at 0, and the final value was a late-window mean.
With the other axis at +32 the held axis fell to 0.09 LSB and took 24 to 29 us to return,
and a one-LSB step at the major carry dropped the stepping axis to about 0 for 10 us
(finding R7 of the design review, extracted core, runs outside CI). The
steered DAC below replaces that design, and the ``settling`` bench now measures against
operating points.

The same runs give the tap across a matched 50 ohm line. Full scale falls to 0.54 to 0.55
of the bench figure at every corner (0.425 mA on I at ss_n40C_1v62), compression to 0.06
to 0.11 dB, and the tap's insertion loss is 0.60 to 0.70 dB.

Weights that change in operation
--------------------------------

The signed-off DAC switched each unit's gate between ``vbn`` and ``vss``, so a code step
drew the gate charge from the one filtered ``vbn`` line and collapsed both axes for tens of
microseconds (see the weight settling above). The rebuilt DAC keeps every unit on and only
steers its drain current, through an ``lvt`` switch pair, either to the output cascode or
to a dump. Each DAC has its own filtered gate line (``vbn_i``, ``vbn_q``). The ``settling``
bench judges the step set against an operating point of each segment's pins. The design
failures on the way, all at tt_27C_1v80 on the schematic (``signoff sim ... settling
--schematic``, runs of 2026-12-20):

1. The dump went to ``vdd`` through a copy of the output cascode. The cascode's drain then
   sat at ``vdd`` instead of near 0.42 V, and drain-induced barrier lowering put the dump
   node 60 mV above ``i_dac`` at full scale. A step from 0 to 63 moved every unit's drain by
   60 mV, the drains pulled ``vbn_i`` through their Cgd, and the axis stayed 1.06 LSB low
   for the whole 2 us segment, recovering with the filter's time constant. Fix: the dump
   path repeats the path to the tail, the cascode and then both lower-pair devices of a
   cell with their gates on ``vcm``. The two nodes then agree within 3 mV.
2. The path nodes still move with the current they carry, about 40 mV between 31 and 63
   units, because the cascode's Vgs does. The 0.7 pF of unit Cgd per DAC, on 56 pF of line
   capacitance, left Q 0.76 LSB low after a 0 to 63 step and I 0.31 LSB high after a step
   from 0 to 31, both for the rest of the run. Fix: 110 pF of NMOS gate capacitance on each
   DAC line, under the 40 pF MIM, which takes the worst excursion to 0.21 LSB.
3. The larger lines charged too slowly from the replica. A switched fast replica, eight
   more units while the start-up timer runs, charged them in 0.3 us, but cutting its PMOS
   source at the end of the timer kicked ``pgate`` through 2.6 pF of gate capacitance, and
   ``vcm`` jumped by 12.8 % 4.9 us after start-up, so ``ready_us`` read 5.6 us. Fix: no
   switching. The quiet replica is twelve units and the cascode generator eight, which
   costs 0.5 mA of supply and gives a ready time of 0.59 us at tt and 0.70 us at
   ss_n40C_1v62 (startup bench, schematic).

The fine range splits each unit into four 8/1 um quarters. One quarter follows its bit,
and three follow it only while ``fine`` is low, so ``fine`` changes the steering and never
the gate lines. The switches are 1.2 um per quarter, about 12 mV at ss_85C_1v62, and the
least unit margin of ``make headroom`` fell from 98 to 86 mV there and from 72 to 70 mV at
ss_n40C_1v62. The cascode keeps its 54 mV (schematic).

A quiet reference
-----------------

The noise beside the carrier came from the reference's flicker through the gate lines.
Filtering only the DAC lines at about 700 Hz gave 347, 108 and 17 pA/rtHz at 10 kHz,
100 kHz and 1 MHz (carrier_noise, tt_27C_1v80, schematic), where the 100 kHz figure must
be at most 80. The cascode line carried the reference noise instead, 1.1 uV/rtHz at
10 kHz, and the units sit so close to the edge of saturation that their output conductance
is about 1 mS at full scale, so ``vcasc`` reaches the tail almost as strongly as ``vbn``
does. The cascode line now has the same 4 Mohm filter into 40 pF, and the beta
multiplier's NMOS are 8/2 um instead of 4/1 um at the same W/L, with the reference resistor
trimmed from 244 to 232 um to keep the current. That gave 152, 24 and 10 pA/rtHz, and the
larger line capacitors of the settling fix 75, 20 and 9 pA/rtHz (same bench and corner).
The filter resistors are counted: the bench splits the tail's noise power by block from
the per-device ``.noise`` vectors and fails when the parts do not add up to the total or
when the filter resistors make no noise. At 10 kHz they give 39 % of it, the DAC units 39 %
and the reference 21 %.

The longer reference devices also moved the corners a little. Against the release, the
weaker axis's full scale at ss_n40C_1v62 fell from 0.774 to 0.739 mA, compression there rose
from 0.388 to 0.414 dB (0.015 dB of it from the linearity bench's new small-signal
reference, see the CI time below) and the 0 dBm cancellation fell from 26.2 to 25.1 dB, all
still within their rows (CI runs of 2026-12-20, extracted core). The aims of the corner work
above (0.75 mA, 0.3 dB, 29 dB) are missed by more than before.

A planted fault that was not caught
-----------------------------------

The first fault for the power-down logic deleted ``xmte``, the transistor by which ``en``
resets the filter-bypass timer, expecting a slow wake-up after a short ``en``-low pulse.
It was not caught at any corner (pulse wake-up 0.48 to 0.74 us, powerdown bench,
schematic). At every restart ``kick`` rises for about 30 ns before the reference runs, and
``xmtr`` empties the timer through it. The fault was replaced by one that the benches see:
the gate of the start-up pull-up's enable switch wired to ``en`` instead of ``en_b``. The
pull-up then draws 1.4 uA against ``xmkd`` while powered down, and the reference never
starts at a power-on with ``en`` rising during the supply ramp (``ramp_ready_us`` read as
a failing bound of 9 us at tt_27C_1v80, schematic).

Common-mode oscillation with the bench load
-------------------------------------------

The first settling bench loaded the outputs with the bench's tank, and its transient on the
extracted core never finished: after the I step from 0 to 63 the outputs oscillated in
common mode at 6.95 GHz with 1.8 V peak to peak, and the solver took 6 ps steps. The
fixture's tank has two separate 1.63 nH inductors to ``vdd`` and its 400 ohm resistor only
across the outputs, so the common mode sees an undamped resonance with the core's output
capacitance (about 630 fF for both pins together). The extracted core gives it a negative
common-mode conductance, -0.26 mS at 3 GHz to -0.69 mS at 11 GHz, where the schematic core
gives +1.1 to +6.4 mS (AC with both outputs driven together, I +63, Q +32, tt_27C_1v80).
The release's netlists and fixture oscillate the same way after the same kick, so the cause
is in the drawn core and not in the new DAC. The calibrated codes (I +28, Q +29) oscillate
too after a 200 uA, 50 ps common-mode kick, reaching 1.74 V peak to peak within 20 ns
(tt_27C_1v80, extracted core, no TX). The extraction shows the likely cause: each
output couples about 25 fF to every lower-pair drain (``i_dp``, ``i_dn``, ``q_dp``,
``q_dn``), where the met3 output buses cross the quads' source straps. That is a
drain-to-source capacitance of the common-gate quad, which with the drain nodes'
capacitance to ground forms a Colpitts divider. The settling bench now holds the outputs at
``vdd``, as the linearity bench does, because it judges the DAC currents. The oscillation
itself was mended later in the drawn core, where the coupling turned out to sit inside the
quad devices and not where the buses cross (see a passive output below).

A passive output
----------------

The canceller drives someone else's LNA output, so its outputs must take in power at every
frequency, in every weight state, or some passive load there can make them oscillate. We
judge that with the ``stability`` bench: each output is driven alone from ``vdd``, the
currents into both pins give the 2 x 2 output admittance Y from 10 MHz to 30 GHz, and the
figure is the least eigenvalue of (Y + Y^H) / 2 over 35 states (magnitudes 1, 4, 16 and 63
in both signs, each axis alone and both together, zero codes, full scale with ``fine``
high and ``en`` low). The ``kick`` bench puts 10 fC into ``outp`` on the bench load and
compares the ringing 8 to 10 ns later with the first 2 ns.

Where the coupling sat
~~~~~~~~~~~~~~~~~~~~~~

The extracted core coupled each output to each of the four lower-pair drains by 25.5 fF,
which across a conducting common-gate quad is a Colpitts divider with the drain node's
capacitance. We extracted one quad half (the kit's generator, ten 6 um fingers) alone:
each source finger couples to each neighbouring drain finger by 0.92 fF, 0.37 fF of it
through li and the rest through the metal 1 that the generator draws over the whole
finger, so 9.2 fF a half. With the output buses removed from the core, each lower-pair
drain still coupled 51.0 fF to the quad drains, exactly as much as with them (2 x 25.5 fF).
The buses add nothing, and the coupling is inside the quad devices: 18.4 fF from the
fingers of the two halves of a device and the rest from each metal 2 band lying over the
other terminal's fingers (Magic extraction of the drawn core, 2026-12-20).

The schematic core has a smaller negative part of its own at full scale, -43.5 uS at
0.65 GHz (least eigenvalue, tt_27C_1v80), which vanishes at zero codes. Its cause is the
sign driver. The driver's output resistance R, with the 0.5 pF gate decoupling C_d, lets
the quad gate follow the output through the quads' gate-to-drain capacitance C_gd, and a
conducting quad's source follows its gate, so the lower-pair drain capacitance C_2 draws
a current out of phase. That conductance is about -w^2 C_2 C_gd R at low frequency and
levels off near -C_2 C_gd / (R C_d^2), about -40 uS per conducting quad with the old 1 kohm
driver.

The mend
~~~~~~~~

* The quad fingers are drawn without the generator's full-length metal 1. Each source
  finger has its contact and metal only under the source band and each drain finger only
  under the drain band, so the metal of neighbouring fingers no longer faces. The output
  to lower-pair drain coupling fell from 25.5 to 11.5 fF (``make coupling``). The li along
  the whole finger stays, because it carries the current to the contacts.
* Each quad gate pair is fed from its driver through a 100 kohm ``res_high_po_0p35``
  (snake of eight 13.7 um segments, drawn in a new row below the drivers). The gate then
  rests on its decoupling cap alone above about 1.6 MHz. With it and the damping below, the
  schematic core is passive within 0.3 uS (same probe).
* The outputs' common mode gets loss of its own: a 50 fF MIM cap from each output to one
  node, and 300 ohm (``res_generic_po``, 1 x 6 um) from that node to ``vss``, drawn above
  the output buses in the gap between the two tiles' drain straps. In differential mode the
  node stays still, so the LNA sees only the two caps in series.

Three attempts came before the damping network, each with the thin fingers and the gate
resistors (AC, tt_27C_1v80, extracted core, least eigenvalue at full scale, probe decks
built like the stability bench's, outside the project, 2026-12-20):

1. 100 kohm gate resistors: -5.8 uS at 0.92 GHz. The Colpitts term of the remaining
   11.5 fF is still larger at 1 GHz than the loss that the conducting quads give.
2. 200 kohm: -5.6 uS, so the gate resistor was no longer the limit.
3. Decoupling caps of 8 to 28 um square instead of 16: -20.4 uS at 8 um and -5.9 uS at
   28 um, worse both ways.

The damping network then gave -0.37 uS at worst over ten states at the four corners, and
the stability bench -0.21 uS at tt_27C_1v80, -0.20 uS at ss_n40C_1v62, -0.39 uS at
ss_85C_1v62 and -0.20 uS at ff_85C_1v98 (``signoff sim``, extracted core, 2026-12-20).
Every worst case now sits at 10 MHz, the bottom of the band, where the gate RC corner is
not yet far away. The common-mode conductance at the bench's common-mode resonance
(7.03 GHz) went from -603 uS to +3363 uS at tt_27C_1v80.

What the LNA sees at 2.44 GHz (AC, outputs held at ``vdd``, tt_27C_1v80, extracted core,
before on the core of commit b258ea7 and after on this one):

.. list-table::
   :header-rows: 1

   * - State
     - Differential, before
     - Differential, after
     - Common mode, before
     - Common mode, after
   * - I and Q at +63
     - 203.8 uS, 216.5 fF
     - 194.3 uS, 216.4 fF
     - -170.4 uS, 618 fF
     - +904.5 uS, 695 fF
   * - codes 0
     - 1.1 uS, 197.8 fF
     - 1.1 uS, 199.0 fF
     - +167.1 uS, 639 fF
     - +699.7 uS, 641 fF
   * - ``en`` low
     - 1.1 uS, 197.9 fF
     - 1.1 uS, 199.0 fF
     - +166.5 uS, 639 fF
     - +699.6 uS, 641 fF

The damping caps add about 25 fF across the pins, and the thinner finger metal takes
about as much away, so the differential load is the same within 1.2 fF and 10 uS. The
regenerated fixture moved by 0.04 fF of tank capacitance, and its leakage network by
2 % (``make fixture``).

The gate resistors slow a change of sign. The quad gates swing rail to rail through
100 kohm into about 1 pF, and they are within 1/128 of their swing 0.42 us after a sign
step at tt_27C_1v80 and 0.49 us at ss_n40C_1v62 (transient of the gate nodes, extracted
core, 2026-12-20). Magnitude steps and ``fine`` are not affected, and the settling bench
still reads 2.95 ns at tt_27C_1v80.

After the mend, at tt_27C_1v80 (``signoff sim``, extracted core, 2026-12-20):

* ``kick``: ``ring_ratio`` 0.00017 against 17.5 before, the common mode decaying with
  0.34 ns and the differential mode (the tank at 2.44 GHz) with 0.91 ns. A kick run pair
  costs about 35 s of wall time on two cores, far less than the 12 minutes of the probe
  that first showed the oscillation, because the bench saves only the two outputs.
* ``calibrate``: the common mode of the -10 dBm record is 5.96 mV peak to peak at its
  start and 5.92 mV at its end, against 6.04 and 17.39 mV before, where a 7 GHz component
  grew through the record. Cancellation at -10 dBm is 49.5 dB against 42.0 dB before, with
  the same codes within one step (I +28, Q +28 against Q +29).
* The noise row of ``signoff/vm_core.toml`` is unchanged at 73.57 pA/rtHz at ff_85C_1v98.

The planted fault ``tests/faults/gate_resistor_shorted.patch`` shorts the four gate
resistors in the layout (and drops them from the schematic so that LVS still passes). The
stability bench then reads -21.9 uS at tt_27C_1v80 with both axes at +63 (probe of the
faulty extraction), twenty times the floor.

CI time with the rebuilt DACs
-----------------------------

The first whole run of the canceller's configuration with the new benches took 40 min 34 s
on 8 cores (1530 s of spec rows and 903 s of planted faults, ``signoff run`` in the work
tree, 2026-12-20), against 24 min for the release. The two steered DACs and the bias have
143 more transistor instances than before (128 and 15), beside the extracted core's 438,
so every whole-chain simulation got slower, and the settling, power-down and fine runs
came on top. A DNL sample now takes about 51 CPU-seconds against 31. Three changes
brought it back:

* The Python benches take 64 points per carrier period instead of 100. At ss_n40C_1v62 the
  linearity bench moved by 0.1 % in full scale and 0.0001 dB in compression, and at
  tt_27C_1v80 the calibration picked the same codes with 42.04 against 41.97 dB (extracted
  core, runs of 2026-12-20).
* The linearity bench takes its -30 dBm currents from one AC session instead of five
  transients. Compression then reads about 0.015 dB higher (0.418 against 0.403 dB at
  ss_n40C_1v62, 0.284 against 0.270 dB at tt_27C_1v80, extracted core), because the 0 dBm
  transient's discretisation is no longer divided out. The figure errs on the safe side.
* The model bench compares the fine range on one whole-chain run with both axes at +63,
  and measures the fine compression knee on the I axis only, whose knee agreed with Q's
  within 0.1 % at tt_27C_1v80 (extracted core).

``.ci/run`` then took 24 min 25 s on a clean clone with an empty HOME (commit 1023c6f), with
1022 s of spec rows and 369 s of planted faults, and both configurations ended in SIGNOFF
PASS. A second run on commit c990288 took 27 min 31 s (1052 s and 502 s) with the same
verdicts, so the margin to the 30 minute aim is about three minutes.

The bias replicas cost supply current: 6.52 mA at tt_27C_1v80 and 9.33 mA at ff_85C_1v98
with full-scale weights (``make characterise``, extracted core). The specification binds
supply at the typical corner only, but ``signoff sim --corner`` applies that row at every
corner it is asked for, so ``make characterise`` now exits 1 at ff_85C_1v98 with its
records complete.

CI time with a passive output
-----------------------------

The two largest costs of the CI run of commit b258ea7 were the calibrate bench's AC map
(212 to 481 s per corner) and the DNL bench's 30 samples at tt_27C_1v80. Both were cut
without changing what they measure:

* The map was 96 % operating points, each failing plain Newton and going through gmin
  stepping (300 to 400 iterations). Every point now starts from a nodeset of the zero-code
  operating point, solved once, and the sessions run at reltol 1e-5, because Newton from a
  close start stops at the first point inside the tolerance, which at 1e-3 left code +32
  0.3 % of full scale off. The map is also split into consecutive runs of points in
  parallel sessions. Over the 256 points the new map agrees with the single-session one
  within 6.4e-6 V/V (0.002 % of the I full scale), with the same codes and figures at
  tt_27C_1v80. ``signoff sim ... calibrate`` at tt_27C_1v80 went from 236 to 91 s with two
  sessions, beside other runs.
* The DNL deck sweeps each DAC's code in one ``.dc`` analysis, each magnitude pin driven by
  a behavioural source at its bit of the rounded code, and the code read back from the pins.
  In HSPICE mode, which ``signoff`` sets, every sweep point starts from a cold operating
  point, so after the canceller is read the deck reads a one-line circuit without that mode
  and runs the sweeps on the canceller from there (``setcirc 2``). The canceller keeps the
  models and the mismatch draw of its own reading. A sample went from about 24 to 7
  CPU-seconds, and over the 30 samples at tt_27C_1v80 each code's current moved by at most
  1.4e-3 LSB against the old deck (on the core before this change). The core's new devices
  shift the draw order, so the sample figures moved with the new layout: the worst DNL at
  tt_27C_1v80 is now 0.176 LSB (sample 16), where it was 0.224 LSB.
* A race in the scripts' own runs came up on the way: every run rewrote ``.spiceinit`` in a
  shared folder, and a session that started while another truncated it ran without
  ``ngbehavior=hsa`` (4 of 8 map sessions in one run, points up to 1.6e-5 V/V off). The file
  is now replaced whole, and a log without a compatibility mode is an error.

``.ci/run`` then took 16 min 44 s on 8 cores on a clean clone with an empty HOME (commit
5481f7d), with the stability and kick benches and the gate-resistor fault in: 566 s of spec
rows and 372 s of planted faults for the canceller, 27 s for ``signoff/vm_core.toml``, and
the rest building, extracting and the unit tests. A second run on commit 15ab836 (docs and
one shared helper) took 20 min 49 s with the same figures, every bench about a third
slower (797 s of spec rows, 384 s of faults), so the margin to 25 minutes is a few minutes
on a busy machine. An earlier run on commit 552d2e6 failed
its fault check on a patch that had lost its header while being regenerated (428 s of spec
rows, 326 s of faults, 13 min 14 s in all, and the core's configuration did not run).
The share of each bench and fault, from the file times of that run's folders
(``python3 -m canceller.runtimes build/signoff/canceller``; the runs overlap, so the sums
exceed the wall time):

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Sum of run times
     - Longest run
   * - calibrate
     - 4
     - 1145 s
     - 389 s
   * - linearity
     - 4
     - 942 s
     - 241 s
   * - model
     - 4
     - 668 s
     - 182 s
   * - startup
     - 8
     - 438 s
     - 77 s
   * - carrier_noise
     - 4
     - 267 s
     - 76 s
   * - dnl
     - 30
     - 265 s
     - 13 s
   * - stability
     - 4
     - 187 s
     - 57 s
   * - settling
     - 4
     - 170 s
     - 47 s
   * - powerdown
     - 4
     - 146 s
     - 40 s
   * - kick
     - 4
     - 99 s
     - 27 s
   * - supply
     - 1
     - 57 s
     - 57 s
   * - noise
     - 4
     - 15 s
     - 5 s
   * - fault dac_outputs_swapped (model_agreement)
     - 1
     - 369 s
     - 369 s
   * - fault sign_driver_stuck (full_scale)
     - 1
     - 346 s
     - 346 s
   * - fault no_startup (startup)
     - 1
     - 324 s
     - 324 s
   * - fault gate_resistor_shorted (output_passivity)
     - 1
     - 147 s
     - 147 s
   * - fault pullup_gate_inverted (ready_during_ramp)
     - 1
     - 128 s
     - 128 s

The calibrate bench is still the longest single run, now mostly its six transients, which
run two at a time in CI. The faults rerun their rows' benches at every corner and overlap
each other, so the fault check costs about the longest fault. The model fault must move a
figure of the model and stays on the model bench, and the sign-driver fault needs the
full-scale row's transients, so neither moved to a shorter bench.

Coverage of the leakage plane
-----------------------------

``make coverage`` picks the code pair for leakage from 5 to 100 % of the weaker axis's
full scale, every 15 degrees, from the AC maps, and checks each pick by a direct AC run of
that pair (extracted core; the table below is the run of 2026-12-20 on the passive output). The first version swapped the fixture's own
leakage for each synthetic one on the residual across the tank. That is biased, because
the canceller's output admittance changes with code and with it the tank's transfer of
the fixture's own leakage. The part of the +-63 response that did not flip with the sign
bit was about 5 % of full scale, and the worst figures came out at 10.8 to 14.1 dB. The
sweep now works on the canceller current with the outputs held, which the tank multiplies
for leakage and canceller alike. There the part that does not flip is 0.05 to 0.07 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst, direct
     - Median, direct
     - Median, map prediction
   * - tt_27C_1v80
     - 13.4 dB (5 %, 225 deg)
     - 31.5 dB
     - 35.9 dB
   * - ss_n40C_1v62
     - 14.1 dB (5 %, 120 deg)
     - 32.4 dB
     - 34.3 dB
   * - ss_85C_1v62
     - 13.2 dB (5 %, 240 deg)
     - 31.8 dB
     - 34.0 dB
   * - ff_85C_1v98
     - 11.7 dB (5 %, 315 deg)
     - 30.3 dB
     - 32.8 dB

At 5 % the leakage is about three code steps of the weaker axis, and the code step sets
the worst figure (a hand estimate gives 11 to 12 dB). At 100 % one code sits at +-63 and
full scale sets it (18 to 19 dB at the worst angle). The direct check lies a median 1.9 to
4.4 dB under the map's prediction because of the interaction between the axes, which the
calibration's refine step corrects and this sweep does not run.

Cancellation against tap level and across the band
--------------------------------------------------

``make tap-sweep`` builds the model at each corner from its block runs, calibrates the
model itself at -10 dBm (the same AC map and refine as the calibration), and runs model
transients from -40 to +5 dBm with that code. Beside it, the calibrate bench runs on the
extracted core at the three levels that CI runs (runs of 2026-12-20 on the passive output):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, -40 / -10 / 0 / +5 dBm
     - Extracted, -30 / -10 / 0 dBm
   * - tt_27C_1v80
     - 37.7 / 36.1 / 28.2 / 21.0 dB
     - 51.3 / 49.5 / 28.5 dB
   * - ss_n40C_1v62
     - 40.6 / 40.6 / 28.1 / 19.0 dB
     - 42.8 / 38.5 / 25.1 dB
   * - ss_85C_1v62
     - 44.3 / 42.2 / 32.2 / 24.1 dB
     - 38.7 / 36.5 / 27.0 dB
   * - ff_85C_1v98
     - 36.1 / 37.3 / 44.2 / 27.0 dB
     - 45.5 / 46.1 / 29.9 dB

Below -15 dBm the figure is flat, and compression takes it down above -5 dBm, to under
20 dB at +5 dBm at ss_n40C_1v62. The model's own pick sits one or two codes away from the
transistors' at ss_n40C_1v62, ss_85C_1v62 and ff_85C_1v98, and its table is linear between
16, 32 and 48, where the transconductance is not (1 to 3 % off the extracted gain between
table codes, ``make gain-sweep``), so its depth at -10 dBm is 36 to 42 dB where the
transistors reach 37 to 50 dB. Its slope against level is the point of the sweep.

``make ism`` calibrates at 2.44 GHz and sweeps the residual across 2.400 to 2.4835 GHz in
AC, on the model and on the extracted core. The extracted core keeps 36.4 to 63.7 dB across
the band at every corner and the model 35.0 to 48.9 dB (runs of 2026-12-20 on the passive
output). The bench leakage passes the same
tank as the canceller current, and its series path and the RC-CR arms turn by similar
amounts over 3.4 % of bandwidth, so one code holds. A coupling path with delay, such as
an antenna and duplexer, will not be so kind, and a wideband mode has to be judged on such
a path.

Crossed corners
---------------

The locked corners pair slow transistors with high-resistance passives at the cold end
and fast ones with low-resistance passives at the hot end. ``make crossed``
(``canceller/crossed.py``) runs each block's short benches once at seven crossings that
the specification's ranges allow and the locked corners leave out: ss at -40 C with 1.62 V
and passives low (slow transistors, fast passives), ss at -40 C with 1.98 V and passives
high (slow and cold at high supply), ff at 85 C with 1.62 V and passives low (fast and hot
at low supply), ff at 85 C and at -40 C with 1.98 V and passives high (fast transistors,
slow passives, at both temperature ends), and sf and fs at 27 C and 1.8 V. The benches are
start-up with ``ready_us`` (bias), DNL without mismatch (weight DAC), ``.noise`` and
linearity (core and input network), the supply, and calibrate at the two crossings that
looked worst after those (run of 2026-12-20, extracted core, other blocks schematic).

Every figure holds its limit. The closest are at ss_n40C_1v62 with passives low, where
the fast RC-CR arm gives the I axis more drive: compression 0.484 dB against 0.5 dB (I full
scale 1.403 mA) and the 0 dBm cancellation 22.2 dB against 20 dB, with 37.8 dB at -10 dBm.
The other extremes are noise 69.7 pA/rtHz (ff, 85 C, 1.62 V), supply 7.61 mA (same), the
weakest full scale 0.713 mA (ff, 85 C, 1.98 V, passives high, where the slow RC-CR arm
takes the I drive), start-up 0.031 us, ready time 0.67 us and DNL 0.040 LSB. No block
stopped working, so no circuit changed and no row was added. The compression margin at
ss_n40C_1v62 with fast passives is the one to watch in the next pass over the input
network. There the I gate sees 58.5 mV at 0 dBm against 43.0 mV at the locked corner, the
lower pair has about 51 mV of overdrive, and the bench leakage takes only 51 % of full
scale, so the calibrated codes run a third less tail current under the same swing (operating
points on the schematic). The mismatch sweep added about 0.05 dB of compression at
ss_n40C_1v62, so this crossing would probably miss 0.5 dB under mismatch, which is an
estimate and was not run.

``make crossed`` ran again on the passive output (run of 2026-12-20, extracted core, other
blocks schematic, 17.6 min), now with the ``stability`` and ``kick`` benches at every
crossing (those two alone took 4.9 min). One figure misses its limit: compression at
ss_n40C_1v62 with passives low reads 0.513 dB against 0.5 dB (I full scale 1.358 mA), with
0 dBm cancellation at 20.9 dB against 20 dB and 32.7 dB at -10 dBm. The steered DACs had
already taken it from 0.484 dB to 0.517 dB before this change, and the compression mend is
the next step's work at that crossing. Every other figure holds. The output is passive
within 0.41 uS at every crossing (worst at the same cold crossing), and the kick's ring
ratio is 0.00014 to 0.00019. The other extremes are noise 70.4 pA/rtHz and supply 8.84 mA
(ff, 85 C, 1.62 V), the weakest full scale 0.724 mA (ff, 85 C, 1.98 V, passives high),
start-up 0.061 us, ready time 0.78 us and DNL 0.043 LSB.

``make crossed`` ran again on the design with the compression mend (run of 2026-12-21,
extracted core, other blocks schematic, 49.7 min on a machine shared with CI and other
sweeps). The slow cold crossing with fast passives is now the configuration's fifth corner,
so six crossings remain. Every judged figure holds (78 of 78). The closest are the weakest
full scale, 0.702 mA at ff 85 C 1.98 V with passives high (the slow RC-CR arm takes the I
drive), and compression 0.300 dB at ss -40 C 1.98 V with passives high. The ready time,
which no row bounds there, reaches 0.959 us at ff 85 C 1.98 V with passives high, against
0.89 us at most at the configuration's corners, so the mend's cost in ready time is largest
at that crossing. The output is passive within 0.28 uS and the kick's ring ratio is at most
0.00019 at every crossing, and the calibrated crossings give 41.3 and 48.6 dB at -10 dBm.

The calibration's modes
-----------------------

The calibration now maps both ranges in one run, 512 AC points, and keeps the range whose
best map pair predicts the smaller residual. The refine and the transients then run in that
range. A weak leakage gains most. On ``bench/fixture_weak.spice`` (about 10 % of the coarse
full scale) the coarse range predicted 25.8 dB and the fine range 31.4 dB, and the
calibration, in the fine range at I -17 and Q +25, gave 42.2 dB (run of 2026-12-21 at
tt_27C_1v80, extracted core, before the compression mend below). The coarse range alone had given 23.1 dB there with I -4 and
Q +6. Note the sign of I: the fixture is sized for weights of 5.7 % on I and 7.7 % on Q of
each axis's full scale, from the full-scale gains, but at codes this small the lower pairs'
gate load moves the tap, and the leakage with it, by a part comparable to the leakage. The
map measures that, so the calibration finds the right sign where a straight-line
reading of the full-scale gains would not.

Doubling the map doubles its cost, so the nodeset was looked at again. It held every named
net at its zero-code value, logic included, and a code that sets a bit high had to pull
that bit's gate nets away from the nodeset. Nets at a rail in the zero-code point are now
left out, with the code, ``fine`` and ``en`` pins. On 44 map points at ss_n40C_1v62 the
points that needed gmin stepping fell from 13 to 8 and the session from 26 to 19 s, with
the same values within 2.1e-6 V/V. Leaving out the nets that move with the code as well
(the DAC outputs, dumps, tails and lower-pair drains) made it worse, 46 s, so those keep the
zero-code value. The 512-point map then took 82 s at tt_27C_1v80 and about 180 s at
ss_n40C_1v62 with two sessions, where the 256-point map took 70 and 180 s in the CI run of
commit b0632b8, and the coarse figures did not move (I +28, Q +28, 49.45 dB at tt, and I +37,
Q +38, 38.47 dB at ss_n40C_1v62, runs of 2026-12-21).

The channel mode runs the map over all 40 channel centres at once, because an AC run with
40 frequencies costs about as much as one. Each channel takes its range and pick from its
own column of the map. The refine then runs the union of the channels' 5 x 5 windows, each
pair once over every frequency, and each channel takes the best pair of its own window at
its own frequency. Rounds repeat only for the channels whose best pair sat on the window's
edge. On ``bench/fixture_delay.spice`` (a 1 ns line, about half the weaker axis's full
scale) at tt_27C_1v80, three channels needed 75 pairs in the first round and 10 in the
second, and gave 39.9, 35.7 and 33.3 dB at 2.402, 2.440 and 2.480 GHz in transients, where
the 2.44 GHz code held 12.8 dB at the edges (AC, same run). The whole bench took 3 min on
two cores.

The first cut chose the range on the map's prediction and refined in that range only. The
first ``make channels`` run (commit d9ed9a7, extracted core, before the compression mend)
showed where that fails: at ss_85C_1v62, ff_85C_1v98 and ss_n40C_1v62_low, 15 to 26 of the
40 channels took the fine range with a code at +63, where the map predicted 40 to 58 dB
against 29 to 40 dB in the coarse range. With both axes running, such a pick is off by more
than the fine range can reach, the refine stopped at the edge of the code range, and those
channels got 24.4 to 24.6 dB. A coarse refine at the same three channels gave 31.1, 32.6 and
30.1 dB. The calibration now refines both ranges' picks (the channel mode runs the union of
both ranges' windows) and keeps the range with the smaller measured residual. The
``channels`` bench at ss_85C_1v62 then gave 37.8, 36.5 and 32.8 dB at the three channels,
all in the coarse range (run of 2026-12-21, extracted core, before the compression mend).
A unit test on the linear stand-in, with a cross term that only a pair of codes shows,
keeps the choice on the refined residual. A range whose best map pair leaves more than a
tenth of the leakage (under 20 dB) is not refined unless it is the better range, because a
refine moves a pick by a few percent of the leakage at most. On the strong bench leakage
the fine range reached only 5 to 20 dB after its refine (CI run of commit fc14c62), where
the coarse range reached 33 to 40 dB, so the fine refine there was wasted time.

The three calibration benches took most of the first CI run with five corners (3193, 2928
and 2851 s summed over the corners, against 1700 s for linearity, CI run of commit fc14c62
on a machine shared with the recorded sweeps). The ``calibrate_weak`` bench therefore
confirms at -10 dBm only (``--levels -10``), which is the level that its row judges. The
user's default stays at all three levels.

Two slips in these modes would pass unseen by the rows at 2.44 GHz with a strong leakage,
and each is a planted fault. ``fine_range_not_confirmed`` runs the confirming transients
with the fine pin low, and ``channel_transient_at_centre`` runs each channel's confirming
transient at 2.44 GHz. The calibration's own tests catch both on a linear stand-in in
seconds, which is what CI runs, because rerunning ``calibrate_weak`` or ``channels`` at
five corners would cost about ten minutes of CI. Each was also run once through its row on
a patched copy at tt_27C_1v80 (extracted core, run of 2026-12-21): ``cancel_weak`` read
-13.2 dB, because the fine code at coarse strength overshoots the leakage, and
``cancel_channel`` read 13.0 dB, about what the 2.44 GHz code keeps at the edges.

CI time with five corners and the calibration's modes
-----------------------------------------------------

The fifth corner and the two new calibration benches add about half to CI's simulation
time. ``.ci/run`` on a clean clone with an empty HOME took 17 min 50 s on 8 cores with the
machine to itself (commit 42bdbc5, 2026-12-21): 675 s of spec rows and 329 s of planted
faults, both configurations in SIGNOFF PASS. The run of commit 623b358, with the same
figures, took 27 min 13 s (1143 s of spec rows and 425 s of faults) while the end of a
``make crossed`` run shared the machine for its first ten minutes. Summed run times of that
run (``python3 -m canceller.runtimes``):

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Sum (s)
     - Longest (s)
   * - bench calibrate
     - 5
     - 2012
     - 470
   * - bench channels
     - 5
     - 1307
     - 345
   * - bench calibrate_weak
     - 5
     - 1223
     - 338
   * - bench linearity
     - 5
     - 1094
     - 249
   * - bench model
     - 5
     - 752
     - 186
   * - other benches
     - 71
     - 1952
     - 133
   * - five circuit faults
     - 5
     - 1468
     - 422
   * - two calibration faults (own tests)
     - 2
     - 12
     - 6

The first run with five corners (commit fc14c62) refined the fine range even where it
could not reach the leakage and confirmed the weak leakage at three levels, and it took
53 min on a machine that the recorded sweeps loaded with about twenty simulations at once,
so its time says little. If CI has to shed time, the fifth corner can move to
``make crossed`` with a mismatch run of the linearity bench, which would save about a fifth
of the spec rows.

Release check
-------------

``signoff run --release`` ran on commit ddebb63 in a clean clone on 2026-12-20, after its
``.ci/run``. Both configurations ended in SIGNOFF PASS with the release bars
(``release: true`` in the report): ``signoff/canceller.toml`` with 15 of 15 spec items and
3 of 3 planted faults caught (25 min 46 s), ``signoff/vm_core.toml`` with DRC, LVS,
extraction, its noise row and its layout fault (21 s). ``signoff/pending`` was empty, and
no row carries ``out_of_reach``. Its spec figures were the same as those of the CI run of
commit cd1da0e that the README and the datasheet quote.

``signoff run --release`` ran again on commit 5481f7d in the clean clone of its CI run, on
the passive output. Both configurations ended in SIGNOFF PASS with ``release: true``:
``signoff/canceller.toml`` with 27 of 27 spec items and 5 of 5 planted faults caught
(13 min 43 s), ``signoff/vm_core.toml`` with DRC, LVS, extraction, its noise row and its
layout fault (17 s). ``signoff/pending`` was empty, no row carries ``out_of_reach``, and the
spec figures were those of the CI run.

Open points
-----------

These are not failures of a row, but the next passes over the blocks should know them.

* The margin aims of the corner work are not all met, as the attempts above show: noise
  and full scale are close to their aims, while compression and ``cancel_p0_db`` are worse
  than before. The README gives the figures of the signed-off design at every corner.
* The reference current moves by about 10 % between mismatch samples (8.1 to 10.0 uA in
  eight samples at ss_n40C_1v62, operating points of the whole canceller, I at +63,
  schematic), and the I tail from 1.55 to 1.97 mA with it. A try with the beta multiplier's
  NMOS at W/L = 16/4 um only narrowed the tail to 1.49 to 1.78 mA, so the PMOS mirrors and
  the DAC replica share the blame. No row judges full scale under mismatch, and the mismatch
  sweep above gives its worst figure.
* The output is passive within 0.4 uS down to 10 MHz, the bottom of the stability bench's
  band. Below that the gate resistors' corner near 1.6 MHz lets the negative term of the
  sign driver back in, a fraction of a microsiemens at full scale, which an LNA load's bias
  network covers. No bench looks below 10 MHz.
* A change of sign takes about half a microsecond, because the quad gates swing through
  the 100 kohm gate resistors (see the passive output above). The settling bench steps
  magnitudes and ``fine`` only.
* The units' drain-to-gate charge still moves the held axis by up to a quarter of an LSB
  after a step of the other, recovering over about a millisecond through the line filter.
* The compression mend at the cold crossing (below) costs ready time and supply current.
  The ready times reach 0.89 us against the 1 us rows, where they were 0.70 us, and the
  supply with full-scale weights is 8.13 mA at tt_27C_1v80 against the 9 mA row, where it
  was 6.53 mA. The ready time during a supply ramp is the closest, at the new corner, because
  ``vcm`` sits higher at -40 C and leaves ``xmpm`` little room while the supply rises, and
  the start-up bench's ready time reaches 0.96 us at the crossing of fast transistors, 85 C,
  1.98 V and slow passives, which no row bounds.
* The model's transconductance table is linear between its codes, 1 to 3 % off the
  extracted gain between them and far off below code 4, where the gain is tiny. The
  agreement row judges full scale only.
* The DACs show an INL bow of up to 0.56 LSB (30 mismatch samples at tt_27C_1v80, CI run of
  the first cut, schematic). At low codes the cascode's Vgs falls, the DAC output rises and
  each unit gives a few percent more current. INL has no row, and DNL stays well under its
  limit.

Compression at the cold crossing
--------------------------------

At the fifth corner of the configuration, ``ss_n40C_1v62_low`` (slow transistors, -40 C,
1.62 V, resistors and capacitors low), compression read 0.513 dB without mismatch and 0.43
to 0.57 dB over 10 mismatch samples, against the specification's 0.5 dB. The fast RC-CR arm
put 58.5 mV on the I lower-pair gate at 0 dBm against 43.0 mV at ss_n40C_1v62, while the
constant-gm reference left the pair 48 mV of Vgs - Vt at 1.32 mA per device (operating
points of the whole canceller, both axes at +63, outputs held, schematic). The fast arm
alone gave the I axis 1.40 mA of full scale there, almost twice what the locked cold corner
gives, from a tail that was not much larger.

For a given tail current, compression grows roughly with the square of the output
fundamental over the tail current, so the crossing needed either less I swing or more
tail current, and the locked cold corner could not lose I range (0.743 mA, the weakest
axis of the release). More current alone buys little in moderate inversion: a shorter
reference resistor with 21 % and 44 % more current took the crossing's compression from
0.526 dB to 0.469 and 0.415 dB (linearity bench, schematic). The mend therefore does both:

* The beta multiplier's resistor is now 2.7 kohm of poly in series with ``xmref``, an lvt
  device in triode whose gate is on ``ngate``. Its channel resistance follows the
  mobility, about 2.2 kohm at -40 C and up to 4.2 kohm at 85 C against 3.1 kohm at
  tt_27C_1v80, so the reference current falls much less from hot to cold than before.
* The I arm's MIM goes from 14.5 to 17 um square, which puts omega RC near 1.1 at tt. The
  I gate swing falls by 12 to 16 % at every corner, and the reference's extra current at
  -40 C gives the I axis its range back at the locked cold corner. The angle between the
  I and Q gates moves from 82 to 88.5 degrees.
* The triode lowers the loop's slope, so offsets in the loop move the current more. The
  PMOS pair of the loop goes from 16/1 to 32/2 um, and the output mirrors stay at L=1.
* ``xrtail`` is 5 % longer, to lift ``vcm`` and keep the cascode's 50 mV at ss_85C_1v62,
  where the tail current is now lower.

Operating points before and after, both axes at +63, outputs held (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail per device, mA
     - Lower-pair Vgs - Vt, mV
     - I gate at 0 dBm, mV
   * - tt_27C_1v80
     - 1.371 to 1.711
     - 77 to 89
     - 49.5 to 42.2
   * - ss_n40C_1v62
     - 0.894 to 1.479
     - 31 to 55
     - 43.0 to 36.0
   * - ss_85C_1v62
     - 1.776 to 1.577
     - 129 to 121
     - 55.2 to 48.0
   * - ff_85C_1v98
     - 1.961 to 1.918
     - 126 to 124
     - 56.3 to 48.9
   * - ss_n40C_1v62_low
     - 1.319 to 1.893
     - 49 to 67
     - 58.5 to 51.4

The attempts, with their runs (all in ``build/work/`` of the work tree, not kept):

1. A gate capacitor (an lvt NMOS to ``vss``) in place of the I arm's MIM, so that the arm's
   RC follows the resistor alone. It took the crossing from 0.526 to 0.478 dB (linearity
   bench, schematic, the capacitor returned to the deck's ground). It needs a ``vss`` pin on
   ``iq_split``, and the model bench instantiates that block with its four pins, so it was
   not taken further.
2. The triode share at 5/1 um with 1.5 kohm of poly, the PMOS pair at 16/1 um and the I arm
   as above. Compression 0.316 dB at the crossing and 0.273 dB at ss_n40C_1v62, with I
   full scale 0.951 mA there and Q full scale 0.768 mA at ss_85C_1v62 (linearity bench,
   schematic). The reference current spread 12.1 % (sigma) over 10 mismatch seeds at the
   crossing, against 7.2 % before (operating points, schematic). That was the failure: the
   triode's resistance falls as ``ngate`` rises with the current, which flattens the loop's
   slope, and the PMOS pair in weak inversion set most of the offset. Moving every PMOS of
   the ``pgate`` family to L=2 and the triode to 10/2 um brought it to 5.9 %.
3. That version with 2.1 kohm of poly. ``make headroom`` first fell to 44 mV on the I
   cascode at ss_85C_1v62, because ``vcm`` fell with the lower hot current, and ``xrtail``
   5 % longer brought it to 62 mV. It then gave 0.283 dB at the crossing and 0.266 to
   0.308 dB over the 10 mismatch samples (linearity bench, extracted core), and 69.6
   pA/rtHz of noise at ff_85C_1v98 (noise bench, extracted core). It failed on the ready
   time, 1.5 to 1.8 us (start-up bench, extracted core): the L=2 output mirrors put four
   times the gate area on ``pgate``, and the weaker loop settles slowly from the start-up's
   overshoot. The output mirrors went back to 14/1 um, and the poly to 2.7 kohm for the new
   mirror ratio. This is the design now, and ``make headroom`` gives 61 mV on the same
   cascode.

The design now, one bench and one corner at a time (``signoff sim signoff/canceller.toml
BENCH --corner CORNER``, extracted core, the other blocks schematic, with the regenerated
``bench/fixture.spice``). Full scale is the weaker axis in mA peak, compression in dB,
noise in pA/rtHz, IM3 in dBc on the model, cancellation in dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - Compression
     - Noise
     - IM3
     - Cancellation at -10, -30 and 0 dBm
   * - tt_27C_1v80
     - 1.060
     - 0.179
     - 64.5
     - -46.4
     - 38.3, 39.7, 28.8
   * - ss_n40C_1v62
     - 0.935
     - 0.282
     - 54.9
     - -44.0
     - 37.0, 38.3, 26.7
   * - ss_85C_1v62
     - 0.803
     - 0.194
     - 64.0
     - -46.7
     - 39.6, 38.3, 34.9
   * - ff_85C_1v98
     - 0.963
     - 0.188
     - 71.2
     - -47.2
     - 40.4, 38.3, 37.3
   * - ss_n40C_1v62_low
     - 1.171
     - 0.289
     - 63.3
     - -43.2
     - 31.4, 33.4, 22.2

Over the 10 mismatch samples at the crossing (``signoff sim signoff/canceller.toml
linearity --corner ss_n40C_1v62_low --samples 10``, extracted core), compression reads
0.272 to 0.312 dB (sample 10 the worst) and full scale 1.119 to 1.205 mA. The tail current
now spreads by 5.2 % (sigma) over 10 seeds of our own at that corner, against 6.2 % before
(operating points, schematic). Two-tone IM3 on the model meets -42 dBc at every corner,
where it was -39.1 dBc at ss_n40C_1v62 in the release and -37.9 dBc at the crossing (model
bench, schematic).

The other rows, from the same runs: supply 8.13 mA at tt_27C_1v80 (6.53 mA before), fine
ratio 0.272 to 0.332 on either axis, sign error at most 0.022 degrees, model error at most
0.31 %, settling at most 0.0035 us with at most 0.241 LSB on the held axis, output noise
beside the carrier at most 25.0 pA/rtHz at 100 kHz and 10.5 pA/rtHz at 1 MHz (both at the
crossing), and start-up at most 0.056 us. DNL over 30 samples is at most 0.189 LSB (sample
16 at ss_n40C_1v62, schematic DAC), and INL reaches 0.593 LSB at ss_85C_1v62, where the
DAC units now run less current. The fixture generator was run again (``make fixture``),
because the typical gains moved, and its leakage resistor went from 425 to 437 ohm. At
tt_27C_1v80 the leakage takes 69.0 % of full scale at 29.6 degrees.

The mend costs ready time. The wake-up and ready times now reach 0.89 us, against 0.70 us in
the release (power-down and start-up benches, extracted core), within the 1 us rows. The loop settles more slowly from the start-up's overshoot, and ``vcm``, which
now sits at 1.29 V at -40 C against 1.05 to 1.10 V before, leaves ``xmpm`` little room while the
supply is still rising, so the ready time during a 10 us ramp is 0.89 us at the crossing.
The typical supply current grows by 1.6 mA, while the noise at ff_85C_1v98 falls from 73.6
to 71.2 pA/rtHz.

Not run for this change: ``make mismatch`` at the locked slow corners, ``make crossed`` at
the other crossings, ``signoff run`` on either configuration and ``.ci/run``. The core is
unchanged, so its own configuration was not run again.

Channel table across the band
-----------------------------

``make channels`` runs the calibration's channel mode on the delayed bench fixture (a 1 ns
matched line before the leakage network, 50 % of the weaker axis's full scale at
20 degrees) at the five corners of the configuration, with the core extracted and the other
blocks as schematics. Each of the 40 channels then keeps its own code while we sweep it in
AC from 10 MHz below to 10 MHz above its centre in 1 MHz steps, against zero codes, and
take the worst point within 1 MHz and within 10 MHz. The channel with the least predicted
depth gets its own pair of -10 dBm transients.

The first run (commit d9ed9a7, before the compression mend) found the range choice that
failed at three corners, described under the calibration's modes above. The run below is
of the design with both ranges refined and the compression mend (the netlists and fixtures
of commit e6882cd, run of 2026-12-21, 35 min with two simulations at once while other
sweeps shared the machine, tables in ``build/channels``). Every figure is from the
extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst channel, predicted / confirmed
     - Edges and centre, confirmed
     - Within 1 MHz
     - Within 10 MHz
     - Fine channels
     - One code at the edges
   * - tt_27C_1v80
     - 2.464 GHz, 31.6 / 32.0 dB
     - 33.8 dB
     - 30.2 dB
     - 21.9 dB
     - 0
     - 12.4 dB
   * - ss_n40C_1v62
     - 2.432 GHz, 32.1 / 32.1 dB
     - 34.8 dB
     - 30.3 dB
     - 21.7 dB
     - 0
     - 12.1 dB
   * - ss_85C_1v62
     - 2.476 GHz, 33.2 / 34.0 dB
     - 35.1 dB
     - 31.7 dB
     - 22.5 dB
     - 0
     - 12.8 dB
   * - ff_85C_1v98
     - 2.452 GHz, 31.2 / 30.6 dB
     - 33.9 dB
     - 30.1 dB
     - 22.1 dB
     - 0
     - 12.8 dB
   * - ss_n40C_1v62_low
     - 2.402 GHz, 28.8 / 27.6 dB
     - 27.6 dB
     - 28.2 dB
     - 21.3 dB
     - 39
     - 12.7 dB

The 10 MHz figure is set by the delay. Over 10 MHz a 1 ns path turns by 3.6 degrees
against the canceller, which leaves about 24 dB however well the centre is cancelled, and
the channels reach 21.3 to 22.5 dB there at every corner. Within 1 MHz the turn is a tenth
of that (about 44 dB), so the worst figure within 1 MHz lies close to the worst centre. The
centre point of every window reproduces the table's predicted figure, because both come
from the same AC bench. The centre channel's code, held at the band edges, keeps only 12.1
to 12.8 dB.

At ss_n40C_1v62_low the fast RC-CR arm and the larger tail current make the fine range
strong enough for this leakage, and 39 of the 40 channels take it. At 2.402 GHz the Q code
would need about 66 fine steps, so that channel stays in the coarse range at I +11, Q +16,
where the leakage is about 19 coarse steps long. A grid of steps leaves at worst half a
diagonal step, 0.71 steps, which is 28.8 dB for 19 steps, and the refine predicts 28.75 dB
there. So the 30 dB aim of ``cancel_channel`` is missed at that one channel and corner
(27.6 dB in the transient) by the coarse code step itself, with a fine range that just
fails to reach. Refining both ranges (above) was the one attempt at it. A wider fine range
(a fine ratio near 0.35 against 0.27 to 0.32 now) or a seventh bit would reach it, and
neither was tried. The 25 dB row holds.

The model was built from its block runs at each corner and compared with the transistors at
2.402 and 2.480 GHz before its band sweep was used. Its full-scale gains agree within about
1 % on both axes, well inside the 5 % of the agreement row, but the depth that it gives
each edge channel's code differs from the transistors' by 4.3 to 10.2 dB, more than our
3 dB bar at every corner. At 30 to 45 dB the residual is about 1 % of the leakage, the size
of the model's gain error itself. The model was therefore used at no corner, and every
window above was swept on the extracted core.

Only the worst channel and the three channels that the calibration confirms were run as
transients, and the windows are AC at small signal. No mismatch was run. The windows of the
first and last channels reach 8 MHz below and 6.5 MHz above the band (2.392 and 2.490 GHz).
