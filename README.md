# Transmit-leakage canceller

An active transmit-leakage canceller for a 2.44 GHz full-duplex transceiver on SKY130
(sky130A). It samples the transmitter output through a resistive tap, splits the sample into
I and Q with a single RC-CR section, weights each path with a double-balanced Gilbert cell
and injects the sum as a differential current at the LNA output, anti-phase to the leakage.
The sign bit of each axis steers its upper quad, and a 6-bit binary NMOS current DAC sets
its tail current through an output cascode. A beta-multiplier reference with start-up biases
the DACs, the cascodes and the lower-pair common mode, and the DAC and cascode bias lines
are low-pass filtered so that the reference's noise is not mixed around the carrier. The
weight codes are pins, and the codes are chosen off chip by a Python calibration. The
vector-modulator core (`vm_core`) is drawn and signed off on its extracted netlist, and the
other blocks are schematics.

```
 TX, 50 ohm                                          i_sign   q_sign
    |                                                   |        |
   tap --> tap_attenuator --att--> iq_split --i--> +----+--------+----+ --outp--> LNA output
                                            --q--> |     vm_core      | --outn--> (tank at vdd)
 i_mag[5:0] --> weight_dac (I) --i_dac-----------> | 2 Gilbert cells  |
 q_mag[5:0] --> weight_dac (Q) --q_dac-----------> | sign drivers     |
                     ^                             | DAC cascodes     |
                     | vbn                         +------------------+
 bias (beta multiplier, start-up) --vbn, vcasc, vcm--> every block
```

| Port | Direction | Meaning |
|---|---|---|
| tap | in | TX sample, driven from the 50 ohm TX output |
| outp, outn | out | differential current into the LNA output, whose load feeds their DC from vdd |
| i_sign, q_sign | in | 1.8 V CMOS, low for a positive weight |
| i_mag5 to i_mag0, q_mag5 to q_mag0 | in | unsigned magnitude, bit 5 is the MSB |
| vdd, vss | supply | 1.8 V within 10 %, -40 to 85 C |

## Calibration

`python3 -m canceller.calibrate` calibrates at one corner. It maps the residual across the
LNA-output tank at 2.44 GHz for all 128 signed codes of each axis with the other at zero
(256 AC points in one ngspice session), takes the leakage from the zero code and picks the
pair whose summed effects leave the least residual. The lower-pair gate load of one axis
changes the drive of the other, so the sum is off by a few percent of the leakage, and we
settle the last codes with direct AC runs of the pairs around that pick. Transients at -10,
-30 and 0 dBm with the chosen code and with zero codes then give the cancellation figures.
At tt_27C_1v80 it picks I +28 and Q +25.

## Results

Every figure below is from the schematic (no layout is extracted yet), taken from
`build/signoff/canceller/spec/table.md` of the `signoff run signoff/canceller.toml` that
`.ci/run` made on a clean clone on 2026-12-19. That run ended in SIGNOFF OPEN, because the
rows and parts in `signoff/pending` are not built yet.

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Cancellation of a -10 dBm leakage, typical corner | at least 25 | 41.4 | dB | tt_27C_1v80 |
| Cancellation of a -10 dBm leakage, every corner | at least 25 | 34.6 | dB | ff_85C_1v98 |
| Cancellation at a -30 dBm tap with the -10 dBm code | at least 20 | 35.2 | dB | ff_85C_1v98 |
| Cancellation at a 0 dBm tap with the -10 dBm code | at least 20 | 29.3 | dB | ff_85C_1v98 |
| Full-scale output current of the weaker axis at 0 dBm, peak | at least 0.6 | 0.695 | mA | ss_n40C_1v62 |
| Gain compression at 0 dBm with full-scale weights | at most 0.5 | 0.264 | dB | ss_n40C_1v62 |
| Differential output noise current at 2.44 GHz, full-scale weights | at most 80 | 79.0 | pA/rtHz | ff_85C_1v98 |
| Weight DAC DNL under mismatch, 30 samples, untrimmed | at most 0.5 | 0.159 | LSB | tt_27C_1v80 sample 21 |
| Reference start-up, both ramps and the zero-current state | at most 1 | 0.017 | us | ss_n40C_1v62 |
| Supply current with full-scale weights, output bias included | at most 9 | 6.32 | mA | tt_27C_1v80 |
| Model against transistors, full-scale gains | at most 5 | not built | % | |
| Two-tone IM3 on the model (stretch) | at most -40 | not built | dBc | |
| Cancellation at typical, 35 dB goal (stretch) | at least 35 | 41.4 | dB | tt_27C_1v80 |

Three rows of our own check the bench and the sign bits:

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Share of full scale that cancels the bench leakage | 65 to 75 | 69.1 | % | tt_27C_1v80 |
| Angle between the I and Q weights that cancel it | 25 to 35 | 29.4 | deg | tt_27C_1v80 |
| Phase error of each negative full-scale weight | at most 5 | 0.025 | deg | ss_85C_1v62 |

The full-scale current of each axis, as the linearity bench prints it (mA peak at 0 dBm):

| Corner | I | Q |
|---|---|---|
| tt_27C_1v80 | 0.959 | 0.873 |
| ss_n40C_1v62 | 0.695 | 0.754 |
| ss_85C_1v62 | 1.130 | 0.864 |
| ff_85C_1v98 | 1.277 | 0.965 |

The rows for cancellation at every corner, compression and noise are to hold on the
extracted core. Until the core is drawn they are judged on the schematic, and the drawn
core stands in `signoff/pending`. The noise row has only 1 pA/rtHz of margin at
ff_85C_1v98.

## Running it

The sign-off is `signoff`, a tool that this project needs and does not contain. It must be
on the machine with ngspice and the sky130A PDK under `$PDK_ROOT`. Its last line is the
verdict, and only SIGNOFF PASS is signed off.

On a fresh machine, calibration and cancellation at the typical corner:

```
python3 -m pip install -r requirements.txt && make calibrate
```

The tests (it installs what it needs, builds from source, then runs `make test`, which is the
pytest suite followed by `signoff run` on each configuration in `signoff/`):

```
bash .ci/run
```

Other targets: `make fixture` regenerates the bench load `bench/fixture.spice`, `make
headroom` prints the stack headroom at both slow corners and `make sense` compares the
full-scale current read with held outputs and through the fixture.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit per block, and the top `canceller.spice` |
| `bench/` | the ngspice decks of the benches and the generated fixture |
| `canceller/` | measurements, calibration search, the fixture generator and the Python benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
