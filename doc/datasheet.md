# Transmit-leakage canceller, datasheet

The canceller takes a sample of the TX output at `tap`, splits it into I and Q with an
RC-CR section, weights each axis with a Gilbert cell whose tail current is set by a sign
bit and a 6-bit magnitude DAC, and injects the sum as a differential current at the LNA
output (`outp`, `outn`). A calibration picks the range and the two signed codes that make
this current cancel the TX leakage at 2.44 GHz, or a code pair for each channel of the ISM
band. The DACs steer always-on unit currents, so the codes
can change while the receiver listens, and the block has a fine range and a power-down
pin. The block is built on SKY130 at 1.8 V. Every figure
below says whether it comes from the extracted core (the drawn `vm_core` with the other
blocks as schematics), the schematic or the Verilog-A model, and names the run that made it.

## Tap level convention

| Quantity | Convention |
|---|---|
| Tap level (dBm) | available power of a 50 ohm source whose only load is the tap, as the specification's bench drives it |
| 0 dBm | 632 mV peak open circuit behind 50 ohm, about 550 mV peak at the tap |
| Tap across a matched 50 ohm line | the tap then sees a 25 ohm source at half the open-circuit voltage, about 5.4 dB less tap voltage for the same line power |

A tap placed across a matched line costs that line a small insertion loss and gives the
canceller less signal, so full scale and compression are given below for both
connections.

## Pins

| Pin | Direction | Description |
|---|---|---|
| tap | in | TX sample, DC blocked inside, input resistance about 290 ohm |
| outp, outn | out | differential canceller current into the LNA output; the LNA load supplies their DC from vdd |
| i_sign, q_sign | in | 1.8 V CMOS, low for a positive weight |
| i_mag5 to i_mag0 | in | I magnitude, unsigned, i_mag5 is the MSB |
| q_mag5 to q_mag0 | in | Q magnitude, unsigned, q_mag5 is the MSB |
| en | in | 1.8 V CMOS, high for on, low for power-down |
| fine | in | 1.8 V CMOS, high for the fine range: every DAC unit gives a quarter of its current |
| vdd, vss | supply | 1.62 to 1.98 V |

A weight is a signed code from -63 to +63: the sign pin high makes it negative, and the
magnitude pins give its size. Code 0 steers the axis's whole DAC current to the dump, so its
tail carries none. With `fine` high the same codes give about a quarter of the current
(0.24 to 0.29 of full scale over the corners), and the phase of each axis turns a little,
because the lower pairs run closer to weak inversion. Code, mode and enable pins are static
CMOS inputs with no DC load.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency, one code | | 2.44 | | GHz |
| Carrier frequency, channel table | 2.402 | | 2.480 | GHz |
| Tap level, cancellation rows | -30 | -10 | 0 | dBm |
| LNA-output load for the bench figures | | 400 ohm differential tank at 2.44 GHz, Q of 8, fed from vdd | | |

The corners are tt_27C_1v80, ss_n40C_1v62 (resistors and capacitors high),
ss_85C_1v62, ff_85C_1v98 and ss_n40C_1v62_low (resistors and capacitors low). The fifth
is the slow cold corner with fast passives, where the fast RC-CR arm gives the I lower
pair the most swing.

## Use

### Start-up and ready time

The beta-multiplier reference starts by itself once the supply rises with `en` high, or
once `en` rises. Its start-up time is a row of the specification. A timer then shorts the
4 Mohm filters of the DAC and cascode lines for about 5 us, so the lines come up in a few
hundred nanoseconds, and the block is ready when `vcm`, `vcasc`, `vbn_i` and `vbn_q` are
within 1 % of their settled values. Codes can be applied before that, and the weights
follow the bias lines. The ready times from the supply, from `en` and after a short
`en`-low pulse are all under 1 us at every corner (table below).

### Power-down

With `en` low the reference is held off with its start-up circuit disabled, every bias
line is pulled to `vss`, and the supply current is leakage only, output bias included
(0.03 uA at tt_27C_1v80 and 4.4 uA at ff_85C_1v98, powerdown bench, CI run of
2026-12-20, extracted core). The code pins may stay driven. The canceller's output
capacitance changes with the state, which moves the LNA-output tank. Against full-scale
weights, powering down removes 14.5 to 18.5 fF of differential output capacitance (192 to
209 fF off, 210 to 224 fF on), which raises the centre of the bench's tank by 13 to
17 MHz (`make output-capacitance`, AC at 2.44 GHz, extracted core, run of 2026-12-20 on the
passive output). With
the codes at zero the capacitance is the same as when powered down, within 2 fF.

### Weight settling

A code change, or a change of `fine`, only steers DAC current between the output and a
dump, so no bias line supplies charge and each DAC has its own gate line. The new weight
settles within a few nanoseconds, and the other axis moves by about a fifth of an LSB at
most while its own line gives back the units' drain charge over about a millisecond.
The settling bench judges every step against an operating point of its code (table below).
A change of sign is slower, because each quad gate pair swings rail to rail through its
100 kohm gate resistor. The gates are within 1/128 of their swing 0.42 us after a sign step
at tt_27C_1v80 and 0.49 us at ss_n40C_1v62 (transient of the gate nodes, extracted core,
run of 2026-12-20). A calibration loop can read the residual a microsecond after any code
change.

### Output admittance and stability

The outputs are passive: in every weight state, with `fine` high and with `en` low, the
least eigenvalue of the Hermitian part of the 2 x 2 output admittance is at least -1 uS
from 10 MHz to 30 GHz (table below). So the canceller cannot make a passive LNA load
oscillate if that load, seen at the two pins, has at least 1 uS of loss in every mode,
which any real load's bias network and losses give. The outputs' common mode is damped by
a network of its own, about 3.4 mS at the bench tank's common-mode resonance near 7 GHz,
and a 10 fC kick into one output on the bench load dies away within a few nanoseconds.

The plot gives the admittance that an LNA designer needs to check a load, both pins held
at `vdd` (`make admittance`, extracted core, run of 2026-12-20). The common mode is both
pins driven together, and the differential figures are per volt across the pins.

![output admittance](output_admittance.png)

### Calibration

The calibration is `python3 -m canceller.calibrate`. It maps the residual on the LNA
output for all 128 signed codes of each axis with the other at zero, in the coarse and in
the fine range, and keeps the range whose best pair predicts the smaller residual. It then
refines that pick by direct AC runs of the neighbouring pairs and confirms it with
transients at -10, -30 and 0 dBm. It prints its progress on stderr and its figures on
stdout: the range (`fine`, 0 or 1), the signed codes `code_i` and `code_q` to set on the
pins with `en` high, and the cancellation at each level.

| Option | Meaning |
|---|---|
| `--fixture FILE` | the LNA-output load and leakage network to calibrate against, in the form of `bench/fixture.spice` (sense sources `vsense_p` from `tank_p` to `outp` and `vsense_n` from `tank_n` to `outn`, a load between `tank_p` and `tank_n`, and a coupling path from `tap`); default `bench/fixture.spice` |
| `--frequency F` | calibrate one channel at F, from 2.400 to 2.4835 GHz (`2.426G`, `2426M` or `2.426e9`); default 2.44 GHz |
| `--channels [LIST]` | a channel table: every channel centre from 2.402 to 2.480 GHz in 2 MHz steps, or the centres listed (`2.402G,2.44G`) |
| `--table FILE` | where `--channels` writes its table, default `channel_table.csv` in the run folder |
| `--workdir DIR` | run folder, default `build/calibrate` |
| `--jobs N` | AC sessions and transients run at once, default `$CALIBRATE_JOBS` or 2 |

A fixture file that is missing, lacks the sense sources or the tank nodes, or does not
parse, a frequency outside the band, a channel list that names a frequency that is not a
channel centre, and a table that cannot be written are refused with a message and no
figures, before any simulation.

### The fine range

With `fine` high every DAC unit gives about a quarter of its current (table below), so the
code step is four times finer. Use it for a weak coupling path. The code step sets the
cancellation of a leakage of a few code steps: in the coarse range the bench's weak leakage,
10 % of full scale or about six steps, got 23.1 dB at tt_27C_1v80, and 42.2 dB in the fine
range (runs of 2026-12-21, extracted core). The calibration picks the range itself,
and prints both ranges' predicted cancellation (`predicted_coarse_db`,
`predicted_fine_db`). A leakage larger than the fine full scale stays in the coarse range.

### Channel table

A coupling path through an antenna and a duplexer has a group delay of a nanosecond or so,
so one complex weight matches it at one frequency only. With a 1 ns path the 2.44 GHz code
keeps about 13 dB at the band edges. The channel mode gives each channel its own code:

```
python3 -m canceller.calibrate --fixture my_load.spice --channels --jobs 8
```

It runs one AC map over all 40 channel centres in the same run (the operating points cost
the time, so 40 frequencies cost about as much as one), refines each channel's pick, and
confirms the two band edges and the centre with transients. The table, one row a channel,
holds the frequency in GHz, the range, `code_i`, `code_q`, the predicted cancellation (AC)
and, at the three confirmed channels, the cancellation from the transients. On a channel
change the transceiver sets that row's codes and `fine`. A magnitude or `fine` change
settles within a few nanoseconds, and a change of sign within half a microsecond (see
weight settling above), so a new channel's code is in place well inside a channel switch.

<!-- generated by make datasheet: modes -->
<!-- end of generated block -->

The whole table on the 1 ns bench path at every corner, with the cancellation around each
channel centre, is in the design notes (`make channels`).

## Electrical characteristics

Min, typical and max are taken over the five corners, typical at tt_27C_1v80. A row that
the specification binds at one corner only is still given at all five.

<!-- generated by make datasheet: electrical -->
| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Cancellation after calibration | -10 dBm tap | 36.5 | 49.5 | 49.5 | dB | >= 25 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Cancellation, same code | -30 dBm tap | 38.7 | 51.3 | 51.3 | dB | >= 20 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Cancellation, same code | 0 dBm tap | 25.1 | 28.5 | 29.9 | dB | >= 20 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Full scale, weaker axis | 0 dBm, peak, outputs held | 0.743 | 0.927 | 1.02 | mA | >= 0.6 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Full scale, I | 0 dBm, peak | 0.743 | 1.04 | 1.37 | mA |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Full scale, Q | 0 dBm, peak | 0.784 | 0.927 | 1.02 | mA |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Full scale, fine range, weaker axis | 0 dBm, peak, fine high, code +63 | 0.184 | 0.251 | 0.297 | mA |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Fine over coarse full scale | weaker axis in the fine range | 0.247 | 0.27 | 0.29 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Fine over coarse full scale | I axis | 0.247 | 0.268 | 0.287 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Fine over coarse full scale | Q axis | 0.247 | 0.27 | 0.29 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Gain compression | 0 dBm against -30 dBm, full-scale weights | 0.223 | 0.282 | 0.41 | dB | <= 0.5 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Sign error | negative full-scale weight against positive, turned by 180 deg | 0.0133 | 0.016 | 0.0201 | deg | <= 5 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output noise current | 2.44 GHz, full-scale weights, .noise | 44.3 | 59.3 | 73.6 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output noise current | 10 kHz from the carrier, 0 dBm, I at +63 (estimate) | 64.3 | 73.3 | 85.3 | pA/rtHz |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output noise current | 100 kHz from the carrier, 0 dBm, I at +63 (estimate) | 18.5 | 19.8 | 21.6 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output noise current | 1 MHz from the carrier, 0 dBm, I at +63 (estimate) | 8.42 | 9.15 | 10 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output noise current | 10 MHz from the carrier, 0 dBm, I at +63 (estimate) | 5.54 | 6.21 | 6.58 | pA/rtHz |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Reference start-up | 0.1 and 10 us ramps and the zero-current state | 0.0343 | 0.0376 | 0.0669 | us | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Ready time | bias lines within 1 %, from 90 % of the supply | 0.51 | 0.594 | 0.697 | us |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Weight settling | full-scale, major-carry and fine steps, to 0.5 LSB of the operating point | 0.00251 | 0.00295 | 0.00405 | us | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Weight cross-talk | held axis during a step of the other | 0.182 | 0.234 | 0.245 | LSB | <= 0.5 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output passivity | least eigenvalue of the Hermitian part of the output admittance, 10 MHz to 30 GHz, every weight state, en and fine | -0.392 | -0.213 | -0.202 | uS | >= -1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Output common-mode conductance | at the bench tank's common-mode resonance, full-scale weights | 3211 | 3363 | 3528 | uS |  | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Ringing after a kick | 10 fC into outp, 8 to 10 ns after over the first 2 ns, bench load | 0.000139 | 0.000172 | 0.000191 |  | <= 0.1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Supply current | full-scale weights, 0 dBm, bound at typical only | 4.26 | 6.53 | 9.33 | mA | <= 9 | extracted core, make characterise |
| Supply current, powered down | en low, output bias included, bound at typical only | 0.0133 | 0.034 | 4.4 | uA | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Wake-up time | from en rising to ready, after a long power-down | 0.491 | 0.553 | 0.553 | us | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Wake-up time | from en rising after a 200 ns en-low pulse | 0.511 | 0.567 | 0.664 | us | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Ready time | en rising during a 10 us supply ramp, from 90 % of the supply | 0.306 | 0.306 | 0.697 | us | <= 1 | extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Tap insertion loss | tap across a matched 50 ohm line, full-scale weights | 0.598 | 0.65 | 0.702 | dB |  | extracted core, make characterise |
| Model error vector | full-scale I and Q gains at 0 dBm against the transistors | 0.183 | 0.246 | 0.302 | % | <= 5 | model against extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Model error vector, fine range | fine full-scale gains at 0 dBm against the transistors | 0.0374 | 0.257 | 0.964 | % |  | model against extracted core, CI run of 2026-12-20 (commit 5481f7d) |
| Two-tone IM3 | -6 dBm tones at 2.43 and 2.45 GHz, full-scale weights | -45.5 | -42.9 | -39.1 | dBc | <= -40 (stretch) | model, CI run of 2026-12-20 (commit 5481f7d) |
| DAC DNL | 30 mismatch samples at tt_27C_1v80, untrimmed | | | 0.176 | LSB | <= 0.5 | DAC schematic through the extracted cascodes, CI run of 2026-12-20 (commit 5481f7d) |

Two-tone IM3 (-6 dBm tones at 2.43 and 2.45 GHz, full-scale weights) misses <= -40 (stretch) at ss_n40C_1v62: -39.1 dBc.
<!-- end of generated block -->

The supply current with full-scale weights is bound at the typical corner only. At
ff_85C_1v98 it is 9.33 mA (`make characterise`, extracted core), because the bias replicas
that charge the filtered lines run at twelve and eight DAC unit currents.

## Full scale and compression by connection

Full-scale current per axis (peak at 0 dBm, code +63) and gain compression at 0 dBm
against -30 dBm with full-scale weights, for the tap driven as the specification's bench
drives it and for the tap across a matched 50 ohm line.

<!-- generated by make datasheet: connection -->
| Corner | I, bench (mA) | Q, bench (mA) | Compression, bench (dB) | I, line (mA) | Q, line (mA) | Compression, line (dB) | Insertion loss (dB) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.037 | 0.927 | 0.282 | 0.568 | 0.506 | 0.077 | 0.65 |
| ss_n40C_1v62 | 0.743 | 0.784 | 0.410 | 0.408 | 0.432 | 0.115 | 0.60 |
| ss_85C_1v62 | 1.207 | 0.912 | 0.228 | 0.661 | 0.495 | 0.062 | 0.69 |
| ff_85C_1v98 | 1.367 | 1.022 | 0.223 | 0.749 | 0.556 | 0.061 | 0.70 |

Bench columns from the CI run of 2026-12-20 (commit 5481f7d), line columns from `make characterise`, both on the extracted core.
<!-- end of generated block -->

## Figures by corner

Weight settling and cross-talk of the settling bench's step set, ready time and supply
current with full-scale weights at 0 dBm, at each corner.

<!-- generated by make datasheet: corners -->
| Corner | Weight settling (us) | Cross-talk (LSB) | Ready time (us) | Supply (mA) |
|---|---|---|---|---|
| tt_27C_1v80 | 0.003 | 0.234 | 0.594 | 6.53 |
| ss_n40C_1v62 | 0.004 | 0.230 | 0.697 | 4.26 |
| ss_85C_1v62 | 0.003 | 0.182 | 0.517 | 8.45 |
| ff_85C_1v98 | 0.003 | 0.245 | 0.510 | 9.33 |

Settling, cross-talk and ready time from the CI run of 2026-12-20 (commit 5481f7d), supply from `make characterise`, all on the extracted core.
<!-- end of generated block -->

## Curves

The curves are recorded sweeps of this design, with the steered DACs and the passive
output (`make gain-sweep`, `make tap-sweep`, `make coverage`, `make ism`, runs of
2026-12-20, extracted core and model as each plot says).

Gain of each axis against its signed code (extracted core, with the model's dots):

![gain against code](gain_vs_code.png)

Cancellation against tap level with the -10 dBm code, on the model at each corner, with
the extracted-core figures of the three levels that CI runs:

![cancellation against tap level](cancel_vs_tap.png)

Cancellation over the leakage plane, from the canceller current on the extracted core with
the map's pick and no refinement (`make coverage`). At 5 % of full scale the leakage is
about three code steps, and the 6-bit step sets the worst figures there:

![coverage of the leakage plane](coverage.png)

Cancellation across the ISM band with the 2.44 GHz code. This is not a row of the
specification. It shows what a later wideband mode has to beat.

![ISM band](ism_band.png)

The drawn core:

![vm_core layout](vm_core_layout.png)
