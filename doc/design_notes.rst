Design notes
============

Short notes on what went wrong during the design, why, and what we changed. Figures name
the run that made them and whether they come from the schematic, an extracted layout or
the model. So far every figure here is from the schematic.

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

Open points
-----------

These are not failures, but the next passes over the blocks should know them.

* The noise row is met with 1 pA/rtHz to spare at ff_85C_1v98 (79.0 pA/rtHz, CI run of
  2026-12-19, schematic). Extraction will add capacitance and may push it over.
* The reference starts in under 20 ns, but ``vcm`` behind its 22 pF takes up to 1.7 us to
  come within 1 % at ss_n40C_1v62 (bias harness, schematic). The start-up row judges the
  reference current only, so the canceller as a whole is ready later than the figure says.
* The DACs show an INL bow of up to 0.56 LSB (30 mismatch samples at tt_27C_1v80, CI run,
  schematic). At low codes the cascode's Vgs falls, the DAC output rises and each unit gives
  a few percent more current. INL has no row, and DNL stays under 0.16 LSB.
