# Transmit-leakage canceller

An active transmit-leakage canceller for a 2.44 GHz full-duplex transceiver on SKY130
(sky130A). It samples the transmitter output through a resistive tap, splits the sample into
I and Q with a single RC-CR section, weights each path with a double-balanced Gilbert cell
and injects the sum as a differential current at the LNA output, anti-phase to the leakage.
The sign bit of each axis steers its upper quad, and a 6-bit binary current-steering DAC
sets its tail current through an output cascode. The DAC units are always on and a code
only steers their current between the cascode and a dump, so the weights can change while
the receiver listens. A `fine` pin divides every unit's output current by four, and `en`
powers the canceller down. A beta-multiplier reference with start-up biases the DACs, the
cascodes and the lower-pair common mode, and each DAC line and the cascode line are
filtered near 1 kHz so that the reference's noise is not mixed around the carrier. The
weight codes are pins, and the codes are chosen off chip by a Python calibration. The
outputs are passive in every weight state, so any passive LNA load keeps them stable. The
vector-modulator core (`vm_core`) is drawn and signed off on its extracted netlist, and the
other blocks are schematics.

```
 TX, 50 ohm                                          i_sign   q_sign
    |                                                   |        |
   tap --> tap_attenuator --att--> iq_split --i--> +----+--------+----+ --outp--> LNA output
                                            --q--> |     vm_core      | --outn--> (tank at vdd)
 i_mag[5:0] --> weight_dac (I) --i_dac-----------> | 2 Gilbert cells  |
 q_mag[5:0] --> weight_dac (Q) --q_dac-----------> | sign drivers     |
 fine --------------^   ^                          | DAC cascodes     |
                        | vbn_i, vbn_q             +------------------+
 en --> bias (beta multiplier, start-up, power-down) --vbn_i, vbn_q, vcasc, vcm--> every block
```

| Port | Direction | Meaning |
|---|---|---|
| tap | in | TX sample, driven from the 50 ohm TX output |
| outp, outn | out | differential current into the LNA output, whose load feeds their DC from vdd |
| i_sign, q_sign | in | 1.8 V CMOS, low for a positive weight |
| i_mag5 to i_mag0, q_mag5 to q_mag0 | in | unsigned magnitude, bit 5 is the MSB |
| en | in | 1.8 V CMOS, high for on. Low holds the reference off and pulls every bias line to vss |
| fine | in | 1.8 V CMOS, high divides every DAC unit's output current by four |
| vdd, vss | supply | 1.8 V within 10 %, -40 to 85 C |

## Calibration

`python3 -m canceller.calibrate` calibrates at one corner. It maps the residual across the
LNA-output tank at 2.44 GHz for all 128 signed codes of each axis with the other at zero,
in the coarse and the fine range (512 AC points in one run), and takes the leakage from the
zero code. In each range it picks the pair whose summed effects leave the least residual.
The lower-pair gate load of one axis changes the drive of the other, so the sum is off by a
few percent of the leakage, and we settle the last codes with direct AC runs of the pairs
around each range's pick. The range with the smaller residual is kept. Transients at -10,
-30 and 0 dBm with the chosen code and with zero codes then give the cancellation figures.
The bench prints the range (`fine`, 0 or 1), the codes, and each range's predicted
cancellation.

A code holds only at the temperature and supply at which it was found, and only for that
chip. On silicon the codes are found from the chip's own measured residual, and found again
after a change of temperature or supply. The same holds for every row of a channel table.
The mismatch sweep in the design notes shows the best code moving by several steps from
sample to sample.

The fine range serves a weak coupling path. The `calibrate_weak` bench runs the
calibration on `bench/fixture_weak.spice`, a leakage of about 10 % of the coarse full
scale, whose row `cancel_weak` asks for 25 dB at every corner (aim 30 dB). There the
coarse range's best pair reaches 19.9 to 26.5 dB over the corners and the fine range's 30.0
to 36.8 dB (AC), and the calibration, in the fine range at every corner, gets 31.2 to
36.4 dB (CI run of 2026-12-21, commit 623b358, extracted core). On the strong bench
leakage it stays in the coarse range and picks I +27 and Q +24 at tt_27C_1v80.

`--frequency F` calibrates one channel of the band (2.400 to 2.4835 GHz), and `--channels`
makes a code table for the 40 channel centres from 2.402 to 2.480 GHz: one AC map over every
channel in the same run, each channel's pick refined by direct AC runs, and transients at
2.402, 2.440 and 2.480 GHz. The table (`channel_table.csv` in the run folder, or `--table
FILE`) gives each channel's frequency, range, codes and predicted cancellation, and the
transients' figure at the three confirmed channels. The `channels` bench runs the mode at
those three channels on `bench/fixture_delay.spice`, a coupling path with a 1 ns line, and
its row `cancel_channel` asks for 25 dB at each with its own code (aim 30 dB). The same run
gives 27.6 to 35.1 dB, the aim missed only at 2.402 GHz at ss_n40C_1v62_low (see the
design notes). It also prints `cancel_one_code_db`, what the 2.44 GHz code keeps at the two
edges, 12.1 to 12.8 dB.
`make channels` records the whole table at every corner with the cancellation around each
channel centre.

Each AC point starts its operating point from a nodeset of the zero-code operating point,
which is solved once, with the nets at a rail (logic) and the code, `fine` and `en` pins left
out. From ngspice's own start every point went through gmin stepping and spent 96 % of its
time there. The AC sessions run at reltol 1e-5, because a Newton run from a close start
stops at the first point inside the tolerance, and a point whose operating point fell back
to ngspice's transient start is refused. `--jobs` (default `$CALIBRATE_JOBS`, else 2)
sets how many AC sessions and transients run at once, and `make calibrate` gives its one
corner every core. The bench also prints `cm_start_mv` and `cm_end_mv`, the peak-to-peak of
the outputs' common mode, (v(outp) + v(outn)) / 2, over 1 to 3 ns and over the last 2 ns
(13.2 to 15.2 ns) of the -10 dBm record with the chosen code.
It prints its progress on stderr and its figures on stdout. `--fixture FILE` calibrates
against a user's own LNA-output load and coupling path in the form of
`bench/fixture.spice`, and a file without the sense sources or the tank nodes, or one that
does not parse, is refused with no figures, as are a frequency outside the band and a
table that cannot be written. The datasheet, `doc/datasheet.md`, gives the pins, the code
format, the tap-level convention, the modes and the figures at every corner.

## The model

`model/canceller.va` is a Verilog-A model of the whole canceller at 2.44 GHz for OpenVAF:
the tap's admittance, a complex transfer to each gate, a tanh compression law and a complex
transconductance against the signed code, summed into the differential output current,
with the output capacitance. Each code-dependent table has a second copy for the fine
range, and with `en` low the output current and the DACs' DC current are zero. The `model`
bench (`python3 -m canceller.model`) takes its parameters from block runs at the same
corner (the input network loaded by the core, and the core with its DACs driven at its
gates from the network's output impedance), compiles the model in its run folder, and
compares its full-scale gain per volt of tap at 0 dBm with a whole-chain transistor run of
the same bench. The `model_agreement` row judges the coarse range axis by axis
(`model_error_pct`). The fine range is compared on one run with both axes at +63
(`model_error_fine_pct`), which is printed and not judged. The bench also prints two-tone
IM3 on the model. The design notes describe the model and its first failures.

## Start-up, power-down and ready time

The reference starts within 0.056 us of the supply reaching 90 % at every corner, after
0.1 and 10 us supply ramps. The DAC and cascode lines are filtered by 4 Mohm into about
150 pF (DAC lines) and 40 pF (cascode line), and a timer shorts the filter resistors for
about 5 us after the reference starts. The DAC replica runs at twelve unit currents and
the cascode generator at eight, so the lines charge in a few hundred nanoseconds with no
switched source. The canceller is ready when `vcm`, `vcasc`, `vbn_i` and `vbn_q` are all
within 1 % of their settled values.

`en` low gates the start-up pull-up off, holds the reference off, resets the timer and
pulls every bias line to `vss`. The canceller then draws 0.034 uA at tt_27C_1v80 and at most
4.40 uA (ff_85C_1v98), all of it leakage, output bias included. The ready time is
measured from 90 % of the supply (`ready_us`, 0.1 and 10 us ramps with `en` high and the
zero-current state), from `en` rising after a long power-down (`wake_us`) and after a 200 ns
`en`-low pulse (`pulse_wake_us`), and from 90 % of a 10 us supply ramp during which `en`
rises (`ramp_ready_us`). Every one is under 1 us at every corner (CI run of 2026-12-21,
commit 623b358, extracted core). They grew by up to 0.2 us when the reference took its
triode share (see the design notes):

| Corner | ready_us | wake_us | pulse_wake_us | ramp_ready_us |
|---|---|---|---|---|
| tt_27C_1v80 | 0.803 | 0.840 | 0.833 | 0.440 |
| ss_n40C_1v62 | 0.833 | 0.721 | 0.822 | 0.833 |
| ss_85C_1v62 | 0.812 | 0.854 | 0.857 | 0.439 |
| ff_85C_1v98 | 0.820 | 0.821 | 0.845 | 0.355 |
| ss_n40C_1v62_low | 0.892 | 0.661 | 0.676 | 0.892 |

These ready times hold for supply ramps of up to 10 us. A 100 us ramp with `en` high fails,
because the timer starts with the reference early in the ramp and runs out before the
supply is up, and the lines then settle through their filters over milliseconds. With a
slower supply, hold `en` low until the supply has settled, and the wake-up time (`wake_us`)
then applies.

## Weights that change in operation

A code change, or a change of `fine`, only steers DAC current, so no bias line supplies its
charge and each DAC has its own gate line. The `settling` bench steps each axis from 0 to
+63 and back, and from +31 to +32 and back, with the other axis at +32, and toggles `fine`
with both axes at +40, with 1 ns edges through 1 kohm. Each segment is judged against an
operating point of its pins, so a slow tail cannot hide. `settle_us` is the worst time until
the stepping axis stays within 0.5 LSB, and `cross_lsb` the held axis's largest excursion
(CI run of 2026-12-21, commit 623b358, extracted core). A change of sign is slower, about
half a microsecond, because each quad gate pair swings through its 100 kohm gate resistor
(see the datasheet).

| Corner | settle_us | cross_lsb |
|---|---|---|
| tt_27C_1v80 | 0.0027 | 0.222 |
| ss_n40C_1v62 | 0.0032 | 0.138 |
| ss_85C_1v62 | 0.0035 | 0.208 |
| ff_85C_1v98 | 0.0026 | 0.241 |
| ss_n40C_1v62_low | 0.0031 | 0.146 |

What is left of `cross_lsb` is the units' drain-to-gate charge: the cascode's Vgs, and so
the units' drains, move with the current that a path carries, and the DAC line gives that
charge back through its filter over about a millisecond. The 110 pF of gate capacitance on
each DAC line keeps it near a fifth of an LSB.

With `fine` high each DAC gives a quarter of its current. The fine full scale of the weaker
axis is 0.220 to 0.378 mA at 0 dBm, 0.27 to 0.32 of the coarse one (linearity bench,
same run). The calibration chooses the range (see above).

## Noise beside the carrier

With the TX on, the Gilbert cells mix the noise of their tail currents into sidebands on
either side of 2.44 GHz. ngspice has no periodic noise analysis, so the `carrier_noise`
bench gives an estimate from `.noise`: the I tail's noise current at 10 kHz, 100 kHz,
1 MHz and 10 MHz from `.noise` (I at +63), times the conversion from tail current to one
output sideband that it measures at the same corner in a transient with a 0 dBm tap and a
small tail modulation. Every device is counted, the filter resistors too, and the bench
prints each block's share of the tail noise. The figures are pA/rtHz of differential output
current (estimates, CI run of 2026-12-21, commit 623b358, extracted core). The 10 kHz aim is 200 pA/rtHz,
the offset of the receiver in "A 4.6-5.35GHz Transceiver with 38dB On-Chip
Self-Interference Cancellation at 10kHz Offset Frequency".

| Corner | 10 kHz | 100 kHz | 1 MHz | 10 MHz | Conversion |
|---|---|---|---|---|---|
| tt_27C_1v80 | 69 | 17.9 | 8.0 | 5.3 | 0.118 |
| ss_n40C_1v62 | 61 | 17.1 | 7.4 | 4.7 | 0.116 |
| ss_85C_1v62 | 77 | 17.7 | 8.0 | 5.2 | 0.122 |
| ff_85C_1v98 | 82 | 20.4 | 9.1 | 5.7 | 0.120 |
| ss_n40C_1v62_low | 108 | 25.0 | 10.5 | 6.3 | 0.141 |

## Output passivity

The outputs take in power at every frequency and in every weight state, so any passive
LNA load with a little loss of its own keeps them stable. The `stability` bench drives each
output alone from `vdd` and forms the 2 x 2 output admittance Y from 10 MHz to 30 GHz at 20
points a decade, in 35 states: zero codes, magnitudes 1, 4, 16 and 63 in both signs on
each axis alone and on both axes in all four sign pairs, full scale with `fine` high, and
`en` low. `g_min_us` is the least eigenvalue of (Y + Y^H) / 2 over all of them, judged
against a floor of -1 uS, which any real load's own loss covers. Separate common-mode and
differential figures would not prove this, because the two pins are not symmetric. The
bench also prints the common-mode conductance at the bench tank's common-mode resonance
(its two 1.63 nH inductors with the canceller's common-mode capacitance). The `kick` bench
puts 10 fC into `outp` on the bench load, at full scale and at I +28, Q +29, and
`ring_ratio` is the larger over the two modes and states of the peak-to-peak swing 8 to
10 ns after the kick over that in its first 2 ns.

Three changes to the drawn core made the output passive (the design notes give the cause
and the attempts): the quad fingers carry metal 1 only under their own band, which takes
each output's coupling to each lower-pair drain from 25.5 to 11.5 fF (`make coupling`), a
100 kohm resistor feeds each quad gate pair from its sign driver, and a damping network of
two 50 fF caps and 300 ohm loads the outputs' common mode only. In the CI run of 2026-12-21, commit 623b358, extracted core:

| Corner | g_min_us | Worst state | Common-mode resonance | Its conductance | ring_ratio | Common-mode decay |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | -0.218 | I +4, Q +4 at 10 MHz | 7.01 GHz | 3279 uS | 0.00017 | 0.35 ns |
| ss_n40C_1v62 | -0.209 | I +4, Q +4 at 10 MHz | 6.92 GHz | 3099 uS | 0.00019 | 0.38 ns |
| ss_85C_1v62 | -0.388 | I +4, Q +4 at 11 MHz | 6.83 GHz | 3340 uS | 0.00018 | 0.36 ns |
| ff_85C_1v98 | -0.201 | I +1, Q +1 at 10 MHz | 7.10 GHz | 3517 uS | 0.00014 | 0.32 ns |
| ss_n40C_1v62_low | -0.422 | I +4, Q +4 at 13 MHz | 6.79 GHz | 3118 uS | 0.00018 | 0.39 ns |

Before the change the drawn core gave -506 uS (both axes at -63, near 15 GHz) and a ring
ratio of 17.5 at tt_27C_1v80, with the common mode growing at 7.05 GHz. The calibrate bench
prints the common mode of its -10 dBm record at the start and the end (`cm_start_mv`,
`cm_end_mv`): 6.09 and 6.05 mV at tt_27C_1v80 in this run, 5.85 to 6.27 mV over the
corners, where it grew from 6.04 to 17.39 mV before. The datasheet plots the output
admittance for an integrator's own load.

## Results

Every figure below is from the `signoff run signoff/canceller.toml` that `.ci/run` made on
a clean clone on 2026-12-21 (commit 623b358), taken from
`build/signoff/canceller/spec/table.md`, at the five corners.
Every bench there simulates the whole canceller with the extracted netlist of the drawn
core `vm_core` and the schematics of the other four blocks, so each row is an extracted-core
figure, and the model rows compare the Verilog-A model with it. `signoff` words the status
of such rows as "met on the schematic", because the other blocks are schematics.
`doc/datasheet.md` gives the figures at every corner. Both configurations ended in SIGNOFF
PASS, with every planted fault caught. One stretch row misses: the channel table's 30 dB
aim at 2.402 GHz at ss_n40C_1v62_low (27.6 dB, see the design notes).

| Row | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| Cancellation of a -10 dBm, 2.44 GHz leakage after calibration, typical corner | at least 25 | 38.3 | dB | tt_27C_1v80 | extracted core |
| Cancellation of a -10 dBm, 2.44 GHz leakage after calibration, extracted core | at least 25 | 31.4 | dB | ss_n40C_1v62_low | extracted core |
| Cancellation at a -30 dBm tap with the -10 dBm code | at least 20 | 33.4 | dB | ss_n40C_1v62_low | extracted core |
| Cancellation at a 0 dBm tap with the -10 dBm code | at least 20 | 22.2 | dB | ss_n40C_1v62_low | extracted core |
| Full-scale output current of the weaker axis at 0 dBm, peak | at least 0.6 | 0.803 | mA | ss_85C_1v62 | extracted core |
| Gain compression at 0 dBm with full-scale weights, extracted core | at most 0.5 | 0.289 | dB | ss_n40C_1v62_low | extracted core |
| Differential output noise current at 2.44 GHz with full-scale weights, from .noise, extracted core | at most 80 | 71.2 | pA/rtHz | ff_85C_1v98 | extracted core |
| Weight DAC DNL under mismatch, schematic, untrimmed | at most 0.5 | 0.161 | LSB | tt_27C_1v80 sample 16 | DAC schematic, through the extracted cascodes |
| Reference start-up after 0.1 and 10 us supply ramps and from its zero-current state | at most 1 | 0.0557 | us | ss_n40C_1v62 ramp_us=0.1 | bias schematic, extracted core as its load |
| Supply current with full-scale weights, output bias included | at most 9 | 8.13 | mA | tt_27C_1v80 | extracted core |
| Error vector of the model's full-scale I and Q gains against the transistors | at most 5 | 0.314 | % | ss_n40C_1v62_low | model against extracted core |
| Two-tone IM3, -6 dBm tones at 2.43 and 2.45 GHz, on the model | at most -40 | -43.2 | dBc | ss_n40C_1v62_low | model |
| Cancellation of a -10 dBm leakage, extracted core, typical corner | at least 35 | 38.3 | dB | tt_27C_1v80 | extracted core |

The stretch rows are printed and gate nothing. IM3 now meets its stretch goal at every
corner, -43.2 dBc at worst, where it missed at ss_n40C_1v62 before the compression mend.

Rows of our own check the bench, the sign bits, the noise beside the carrier, the weight
steps, the fine range, the power-down, the output's passivity and the calibration's modes
(the aims are stretch rows):

| Row | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| Share of full scale that cancels the bench leakage, from the AC map | at least 65 and at most 75 | 69 | % | tt_27C_1v80 | extracted core |
| Angle between the I and Q weights that cancel the bench leakage, from the AC map | at least 25 and at most 35 | 29.6 | deg | tt_27C_1v80 | extracted core |
| Phase error of each negative full-scale weight against the positive one turned by 180 degrees | at most 5 | 0.0161 | deg | ss_85C_1v62 | extracted core |
| Output noise 1 MHz from the carrier, 0 dBm tap, I at +63, estimated from .noise of the tail and a measured conversion | at most 80 | 10.5 | pA/rtHz | ss_n40C_1v62_low | extracted core |
| Output noise 100 kHz from the carrier, 0 dBm tap, I at +63, estimated from .noise of the tail and a measured conversion | at most 80 | 25 | pA/rtHz | ss_n40C_1v62_low | extracted core |
| Worst settling to 0.5 LSB of the operating point after a full-scale, major-carry or fine step, other axis at +32 | at most 1 | 0.00348 | us | ss_85C_1v62 | extracted core |
| Largest excursion of the held axis during a step of the other, against its operating point | at most 0.5 | 0.241 | LSB | ff_85C_1v98 | extracted core |
| Full scale with fine high over full scale with fine low, 0 dBm, on the axis weaker in the fine range | at least 0.2 and at most 0.4 | 0.274 |  | ss_85C_1v62 | extracted core |
| Full scale with fine high over full scale with fine low, 0 dBm, I axis | at least 0.2 and at most 0.4 | 0.272 |  | ss_85C_1v62 | extracted core |
| Full scale with fine high over full scale with fine low, 0 dBm, Q axis | at least 0.2 and at most 0.4 | 0.274 |  | ss_85C_1v62 | extracted core |
| Supply current with en low, output bias included, from a transient | at most 1 | 0.0343 | uA | tt_27C_1v80 | extracted core |
| Ready time from en rising, after a long power-down | at most 1 | 0.854 | us | ss_85C_1v62 | extracted core |
| Ready time from en rising at the end of a 200 ns en-low pulse | at most 1 | 0.857 | us | ss_85C_1v62 | extracted core |
| Ready time from 90 % of a 10 us supply ramp, with en rising during the ramp | at most 1 | 0.892 | us | ss_n40C_1v62_low | extracted core |
| Least eigenvalue of the Hermitian part of the 2 x 2 output admittance, 10 MHz to 30 GHz, over every weight state, en and fine | at least -1 | -0.422 | uS | ss_n40C_1v62_low | extracted core |
| Peak-to-peak 8 to 10 ns after a 10 fC kick into outp over that in the first 2 ns, worse mode and state, on the bench load | at most 0.1 | 0.000186 |  | ss_n40C_1v62 | extracted core |
| Cancellation of the weak bench leakage (about 10 % of the coarse full scale), -10 dBm, after the calibration's choice of range | at least 25 | 31.2 | dB | ss_n40C_1v62_low | extracted core |
| Aim for the weak bench leakage | at least 30 | 31.2 | dB | ss_n40C_1v62_low | extracted core |
| Worst cancellation at 2.402, 2.440 and 2.480 GHz with each channel's own code, delayed leakage path, -10 dBm transients | at least 25 | 27.6 | dB | ss_n40C_1v62_low | extracted core |
| Aim for the channel table on the delayed leakage path | at least 30 | 27.6, missed | dB | ss_n40C_1v62_low | extracted core |

The full-scale current of each axis in both ranges, as the linearity bench prints it (mA
peak at 0 dBm, same run):

| Corner | I coarse | Q coarse | I fine | Q fine | fine_ratio_i | fine_ratio_q |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.061 | 1.060 | 0.308 | 0.308 | 0.291 | 0.291 |
| ss_n40C_1v62 | 0.935 | 1.131 | 0.279 | 0.334 | 0.298 | 0.295 |
| ss_85C_1v62 | 0.970 | 0.803 | 0.264 | 0.220 | 0.272 | 0.274 |
| ff_85C_1v98 | 1.176 | 0.963 | 0.338 | 0.278 | 0.287 | 0.289 |
| ss_n40C_1v62_low | 1.563 | 1.171 | 0.494 | 0.378 | 0.316 | 0.323 |

`signoff run signoff/vm_core.toml` judges the drawn core alone: DRC in the kit's KLayout deck
and in Magic, LVS against `netlist/vm_core.spice`, and the noise row with the core's
extracted netlist in the whole canceller. In the same CI run it ended in SIGNOFF PASS.

`signoff/weight_dac.limits.toml` holds the locked DNL row of the drawn weight DAC, judged on
its extracted netlist under mismatch. The drawn DAC and its configuration are not built
yet, so that row stands in `signoff/pending` and is not run.

`make headroom` gives a least Vds - Vdsat of 61 mV, on the I cascode at ss_85C_1v62
(schematic, run of 2026-12-21 with the new reference; see the design notes).

## The drawn core

![vm_core layout](doc/vm_core_layout.png)

`layout/vm_core.tcl` draws the core from the kit's device generators in Magic (`make layout`
writes `build/layout/vm_core.gds`). The two Gilbert cells are the same tile, side by side
in the same orientation. Each lower pair is interdigitated in common centroid with a dummy
finger at each end, and each quad device is split in two halves placed Q1 Q2 Q3 Q4 Q4 Q3
Q2 Q1, so the two devices on `outp` and the two on `outn` share one centroid. The outputs
run across both cells as 3 um of met3 each, with a `vss` shield outside each, and a p+ guard
ring with tap rows surrounds the devices. The quad fingers carry metal 1 and contacts only
under their own band, a row of four 100 kohm gate resistors sits below the sign drivers, and
the common-mode damping (two 5 x 5 um MIM caps and a 1 x 6 um poly resistor) sits above the
output buses between the two tiles. The picture is generated by `make layout-picture`
(`layout/plot.py`).

## Running it

The sign-off is `signoff`, a tool that this project needs and does not contain. It must be
on the machine with ngspice, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine, calibration and cancellation at the typical corner (it draws the core
first, because the benches simulate its extracted netlist, shows the calibration's progress
on the terminal and leaves its run in `build/calibrate/`):

```
python3 -m pip install -r requirements.txt && make calibrate
```

On 8 cores it took 39 s with an empty HOME in the clone of the CI run of commit 623b358
(2026-12-21, requirements already installed), drawing and extracting the core included.
The map of both ranges, 512 AC points in eight sessions, took 14 s of that.

The tests (it installs what it needs, builds from source, then runs `make test`, which is the
pytest suite followed by `signoff run` on each configuration in `signoff/`):

```
bash .ci/run
```

On 8 cores it took 17 min 50 s on a clean clone with an empty HOME (commit 42bdbc5,
2026-12-21): the canceller's spec rows at five corners 675 s and its seven planted faults
329 s, and both configurations ended in SIGNOFF PASS with `signoff/pending` empty and the
same figures as the run of commit 623b358 that the tables quote. That run took 27 min 13 s
while the end of `make crossed` shared the machine. The three calibration benches take
45 % of the spec rows' simulation time, and the design notes give each bench's and fault's
share.
The extracted core has every finger as its own transistor, so its transients and operating
points run about nine times slower than the schematic's. The model bench needs OpenVAF
(`openvaf`) on the machine, and the plots need matplotlib from `requirements.txt`.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws `vm_core` into `build/layout/` |
| `make extract` | extracts it into `build/extracted/vm_core.spice` |
| `make fixture` | regenerates the three bench loads, `bench/fixture.spice`, `fixture_weak.spice` and `fixture_delay.spice`, tuned with the extracted core |
| `make channels` | the 40-channel table on the 1 ns coupling path at every corner, with the cancellation around each channel centre, into `build/channels/` |
| `make layout-picture` | regenerates `doc/vm_core_layout.png` |
| `make headroom` | prints the stack headroom at both slow corners (schematic) |
| `make coupling` | prints the extracted capacitance from each output to each lower-pair drain |
| `make sense` | compares the full-scale current read with held outputs and through the fixture |
| `make mismatch` | the mismatch sweep at the slow corners, recorded in `doc/design_notes.rst` |
| `make characterise` | the tap on a matched line and the supply current at every corner, into `build/characterise/` |
| `make output-capacitance` | the output capacitance with `en` high and low and the move of the bench tank, every corner, into `build/characterise/` |
| `make admittance` | the output admittance against frequency, on and off, every corner, into `build/characterise/admittance.csv` for the datasheet plot |
| `make coverage` | cancellation over the leakage plane at every corner, into `build/coverage/` |
| `make tap-sweep` | cancellation against tap level on the model, with the extracted core's three CI levels, into `build/sweeps/` |
| `make ism` | cancellation across the ISM band with the 2.44 GHz code, model and extracted core |
| `make gain-sweep` | gain and phase of each axis against every signed code, extracted core and model |
| `make plots` | regenerates the datasheet's plots in `doc/` from the recorded sweeps |
| `make crossed` | the short benches at crossings of the corner ranges that the locked corners leave out |
| `make datasheet` | fills the generated tables of `doc/datasheet.md` from a `signoff run` folder and `build/characterise/` |

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit per block, and the top `canceller.spice` |
| `layout/` | the Magic script of the drawn core and the script of its picture |
| `bench/` | the ngspice decks of the benches and the three generated fixtures |
| `model/` | the Verilog-A model of the canceller |
| `canceller/` | measurements, calibration search, the fixture generator and checker, the Python benches, the sweeps and the plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the plots |
