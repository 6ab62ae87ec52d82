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
(0.272 to 0.323 of full scale over the corners, extracted core, CI run of 2026-12-21, commit
623b358), and the phase of each axis turns a little, because the lower pairs run closer to
weak inversion. Code, mode and enable pins are static CMOS inputs with no DC load.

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
`en`-low pulse are all under 1 us at every corner for supply ramps of up to 10 us (table
below). A 100 us ramp with `en` high fails, because the timer runs out before the supply is
up and the lines then settle through their filters over milliseconds. With a slower
supply, hold `en` low until the supply has settled, and the wake-up time then applies.

### Power-down

With `en` low the reference is held off with its start-up circuit disabled, every bias
line is pulled to `vss`, and the supply current is leakage only, output bias included
(0.03 uA at tt_27C_1v80 and 4.4 uA at ff_85C_1v98, powerdown bench, CI run of
2026-12-21, commit 623b358, extracted core). The code pins may stay driven. The canceller's output
capacitance changes with the state, which moves the LNA-output tank. Against full-scale
weights, powering down removes 14.5 to 18.5 fF of differential output capacitance (192 to
209 fF off, 210 to 224 fF on), which raises the centre of the bench's tank by 13 to
17 MHz (`make output-capacitance`, AC at 2.44 GHz, extracted core, run of 2026-12-20 on the
passive output, before the reference took its triode share; not run again). With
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
run of 2026-12-20, before the reference took its triode share; the sign drivers and gate
resistors did not change). A calibration loop can read the residual a microsecond after any code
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
at `vdd` (`make admittance`, extracted core, run of 2026-12-21). The common mode is both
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

A code holds only at the temperature and supply at which it was found, and only for that
chip. On silicon the codes are found from the chip's own measured residual, and found again
after a change of temperature or supply. The same holds for every row of a channel table.
The mismatch sweep in the design notes shows the best code moving by several steps from
sample to sample.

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
cancellation of a leakage of a few code steps. For the bench's weak leakage, 10 % of full
scale or about six coarse steps, the coarse range's best pair reaches 19.9 to 26.5 dB over
the corners and the fine range's 30.0 to 36.8 dB (AC), and the calibration, in the fine
range at every corner, gets 31.2 to 36.4 dB (CI run of 2026-12-21, commit 623b358,
extracted core). The calibration picks the range itself,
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
| Corner | Weak leakage, range | Weak leakage (dB) | 2.402 GHz (dB) | 2.440 GHz (dB) | 2.480 GHz (dB) | 2.440 GHz code at the edges (dB) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | fine | 33.3 | 37.8 | 33.8 | 33.9 | 12.4 |
| ss_n40C_1v62 | fine | 31.7 | 34.8 | 35.1 | 37.7 | 12.1 |
| ss_85C_1v62 | fine | 33.2 | 37.1 | 35.1 | 36.6 | 12.8 |
| ff_85C_1v98 | fine | 36.4 | 36.9 | 33.9 | 36.2 | 12.8 |
| ss_n40C_1v62_low | fine | 31.2 | 27.6 | 36.7 | 39.1 | 12.7 |

From the CI run of 2026-12-21 (commit 623b358), extracted core: `calibrate_weak` on `bench/fixture_weak.spice` and `channels` on `bench/fixture_delay.spice`, transients at -10 dBm, the held code from AC.
<!-- end of generated block -->

The 30 dB aim is missed at 2.402 GHz at ss_n40C_1v62_low, where the leakage is just too
large for the fine range and the coarse step leaves 27.6 dB. The whole table on the 1 ns
bench path at every corner is in the design notes (`make channels`, extracted core, run of
2026-12-21): the worst channel predicts 28.8 to 33.2 dB over the corners, and within
1 MHz of each channel centre the cancellation stays above 28.2 dB, within 10 MHz above
21.3 dB, because a 1 ns path turns by 3.6 degrees over 10 MHz.

## Electrical characteristics

Min, typical and max are taken over the five corners, typical at tt_27C_1v80. A row that
the specification binds at one corner only is still given at all five.

<!-- generated by make datasheet: electrical -->
| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Cancellation after calibration | -10 dBm tap | 31.4 | 38.3 | 40.4 | dB | >= 25 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Cancellation, same code | -30 dBm tap | 33.4 | 39.7 | 39.7 | dB | >= 20 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Cancellation, same code | 0 dBm tap | 22.2 | 28.8 | 37.3 | dB | >= 20 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Cancellation, weak leakage | about 10 % of the coarse full scale, -10 dBm, range chosen by the calibration | 31.2 | 33.3 | 36.4 | dB | >= 25 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Cancellation per channel | 1 ns coupling path, own code at 2.402, 2.440 and 2.480 GHz, -10 dBm | 27.6 | 33.8 | 35.1 | dB | >= 25 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Cancellation with one code | same path, 2.440 GHz code at 2.402 and 2.480 GHz, AC | 12.1 | 12.4 | 12.8 | dB |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Full scale, weaker axis | 0 dBm, peak, outputs held | 0.803 | 1.06 | 1.17 | mA | >= 0.6 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Full scale, I | 0 dBm, peak | 0.935 | 1.06 | 1.56 | mA |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Full scale, Q | 0 dBm, peak | 0.803 | 1.06 | 1.17 | mA |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Full scale, fine range, weaker axis | 0 dBm, peak, fine high, code +63 | 0.22 | 0.308 | 0.378 | mA |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Fine over coarse full scale | weaker axis in the fine range | 0.274 | 0.291 | 0.323 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Fine over coarse full scale | I axis | 0.272 | 0.291 | 0.316 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Fine over coarse full scale | Q axis | 0.274 | 0.291 | 0.323 |  | >= 0.2 and <= 0.4 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Gain compression | 0 dBm against -30 dBm, full-scale weights | 0.179 | 0.179 | 0.289 | dB | <= 0.5 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Sign error | negative full-scale weight against positive, turned by 180 deg | 0.00787 | 0.00845 | 0.0161 | deg | <= 5 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output noise current | 2.44 GHz, full-scale weights, .noise | 54.9 | 64.5 | 71.2 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output noise current | 10 kHz from the carrier, 0 dBm, I at +63 (estimate) | 60.7 | 69.1 | 108 | pA/rtHz |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output noise current | 100 kHz from the carrier, 0 dBm, I at +63 (estimate) | 17.1 | 17.9 | 25 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output noise current | 1 MHz from the carrier, 0 dBm, I at +63 (estimate) | 7.39 | 7.98 | 10.5 | pA/rtHz | <= 80 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output noise current | 10 MHz from the carrier, 0 dBm, I at +63 (estimate) | 4.68 | 5.3 | 6.32 | pA/rtHz |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Reference start-up | 0.1 and 10 us ramps and the zero-current state | 0.0308 | 0.0331 | 0.0557 | us | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Ready time | bias lines within 1 %, from 90 % of the supply, 0.1 and 10 us ramps with en high and the zero-current state (a 100 us ramp fails) | 0.803 | 0.803 | 0.892 | us |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Weight settling | full-scale, major-carry and fine steps, to 0.5 LSB of the operating point | 0.00257 | 0.0027 | 0.00348 | us | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Weight cross-talk | held axis during a step of the other | 0.138 | 0.222 | 0.241 | LSB | <= 0.5 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output passivity | least eigenvalue of the Hermitian part of the output admittance, 10 MHz to 30 GHz, every weight state, en and fine | -0.422 | -0.218 | -0.201 | uS | >= -1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Output common-mode conductance | at the bench tank's common-mode resonance, full-scale weights | 3099 | 3279 | 3517 | uS |  | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Ringing after a kick | 10 fC into outp, 8 to 10 ns after over the first 2 ns, bench load | 0.000138 | 0.000167 | 0.000186 |  | <= 0.1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Supply current | full-scale weights, 0 dBm, bound at typical only | 7.04 | 8.13 | 9.1 | mA | <= 9 | extracted core, make characterise |
| Supply current, powered down | en low, output bias included, bound at typical only | 0.0115 | 0.0343 | 4.4 | uA | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Wake-up time | from en rising to ready, after a long power-down | 0.661 | 0.84 | 0.854 | us | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Wake-up time | from en rising after a 200 ns en-low pulse | 0.676 | 0.833 | 0.857 | us | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Ready time | en rising during a 10 us supply ramp, from 90 % of the supply (on a slower supply, raise en once the supply has settled) | 0.354 | 0.44 | 0.892 | us | <= 1 | extracted core, CI run of 2026-12-21 (commit 623b358) |
| Tap insertion loss | tap across a matched 50 ohm line, full-scale weights | 0.6 | 0.652 | 0.764 | dB |  | extracted core, make characterise |
| Model error vector | full-scale I and Q gains at 0 dBm against the transistors | 0.153 | 0.186 | 0.314 | % | <= 5 | model against extracted core, CI run of 2026-12-21 (commit 623b358) |
| Model error vector, fine range | fine full-scale gains at 0 dBm against the transistors | 0.0564 | 0.0564 | 0.316 | % |  | model against extracted core, CI run of 2026-12-21 (commit 623b358) |
| Two-tone IM3 | -6 dBm tones at 2.43 and 2.45 GHz, full-scale weights | -47.2 | -46.4 | -43.2 | dBc | <= -40 (stretch) | model, CI run of 2026-12-21 (commit 623b358) |
| DAC DNL | 30 mismatch samples at tt_27C_1v80, untrimmed | | | 0.161 | LSB | <= 0.5 | DAC schematic through the extracted cascodes, CI run of 2026-12-21 (commit 623b358) |

Every figure meets its specification at every corner where the specification binds it.
<!-- end of generated block -->

The supply current with full-scale weights is bound at the typical corner only. At
ff_85C_1v98 it is 9.10 mA and at ss_n40C_1v62_low 9.01 mA (`make characterise`, extracted
core, run of 2026-12-21), because the bias replicas that charge the filtered lines run at
twelve and eight DAC unit currents, and the reference now gives more current at -40 C so
that the lower pairs keep their overdrive there.

## Full scale and compression by connection

Full-scale current per axis (peak at 0 dBm, code +63) and gain compression at 0 dBm
against -30 dBm with full-scale weights, for the tap driven as the specification's bench
drives it and for the tap across a matched 50 ohm line.

<!-- generated by make datasheet: connection -->
| Corner | I, bench (mA) | Q, bench (mA) | Compression, bench (dB) | I, line (mA) | Q, line (mA) | Compression, line (dB) | Insertion loss (dB) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.061 | 1.060 | 0.179 | 0.577 | 0.576 | 0.048 | 0.65 |
| ss_n40C_1v62 | 0.935 | 1.131 | 0.282 | 0.506 | 0.616 | 0.071 | 0.60 |
| ss_85C_1v62 | 0.970 | 0.803 | 0.194 | 0.530 | 0.436 | 0.052 | 0.69 |
| ff_85C_1v98 | 1.176 | 0.963 | 0.188 | 0.643 | 0.524 | 0.047 | 0.71 |
| ss_n40C_1v62_low | 1.563 | 1.171 | 0.289 | 0.867 | 0.643 | 0.080 | 0.76 |

Bench columns from the CI run of 2026-12-21 (commit 623b358), line columns from `make characterise`, both on the extracted core.
<!-- end of generated block -->

## Figures by corner

Weight settling and cross-talk of the settling bench's step set, ready time and supply
current with full-scale weights at 0 dBm, at each corner.

<!-- generated by make datasheet: corners -->
| Corner | Weight settling (us) | Cross-talk (LSB) | Ready time (us) | Supply (mA) |
|---|---|---|---|---|
| tt_27C_1v80 | 0.003 | 0.222 | 0.803 | 8.13 |
| ss_n40C_1v62 | 0.003 | 0.138 | 0.833 | 7.04 |
| ss_85C_1v62 | 0.003 | 0.208 | 0.812 | 7.50 |
| ff_85C_1v98 | 0.003 | 0.241 | 0.820 | 9.10 |
| ss_n40C_1v62_low | 0.003 | 0.146 | 0.892 | 9.01 |

Settling, cross-talk and ready time (0.1 and 10 us supply ramps with en high) from the CI run of 2026-12-21 (commit 623b358), supply from `make characterise`, all on the extracted core.
<!-- end of generated block -->

## Curves

The curves are recorded sweeps of this design (`make gain-sweep`, `make tap-sweep`,
`make coverage`, `make ism`, runs of 2026-12-21, extracted core and model as each plot
says). The coverage plot has the four locked corners, the others all five.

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
