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
At tt_27C_1v80 it picks I +28 and Q +29 (CI run of 2026-12-20, extracted core).
It prints its progress on stderr and its figures on stdout. `--fixture FILE` calibrates
against a user's own LNA-output load and coupling path in the form of
`bench/fixture.spice`, and a file without the sense sources or the tank nodes, or one that
does not parse, is refused with no figures. The datasheet, `doc/datasheet.md`, gives the
pins, the code format, the tap-level convention and the figures at every corner.

## The model

`model/canceller.va` is a Verilog-A model of the whole canceller at 2.44 GHz for OpenVAF:
the tap's admittance, a complex transfer to each gate, a tanh compression law and a complex
transconductance against the signed code, summed into the differential output current,
with the output capacitance. The `model` bench (`python3 -m canceller.model`) takes its
parameters from block runs at the same corner (the input network loaded by the core, and
the core with its DACs driven at its gates from the network's output impedance), compiles
the model in its run folder, and compares its full-scale gain per volt of tap at 0 dBm with
a whole-chain transistor run of the same bench. It also prints two-tone IM3 on the model.
The design notes describe the model and its first failures.

## Start-up and ready time

The reference starts within 0.031 us of the supply reaching 90 % at every corner. The
DAC and cascode bias lines are filtered by 200 kohm into their MIM capacitors, and a timer
shorts the filter resistors for about 10 us after the reference starts, so the lines come
up fast. The canceller is ready when `vcm`, `vcasc` and `vbn` are all within 1 % of their
settled values. The startup bench prints that time as `ready_us`, from 90 % of the supply,
and it is at most 0.65 us at every corner, for both supply ramps and from the
zero-current state (CI run of 2026-12-20, extracted core).

| Corner | ready_us, 0.1 us ramp | ready_us, 10 us ramp |
|---|---|---|
| tt_27C_1v80 | 0.470 | 0.460 |
| ss_n40C_1v62 | 0.650 | 0.622 |
| ss_85C_1v62 | 0.401 | 0.538 |
| ff_85C_1v98 | 0.360 | 0.415 |

A change of weight code takes its gate charge from `vbn`, which sags by charge sharing and
then recovers through the filter in about 3 us. A step from code 0 to 63 settles to half an
LSB in 16.9 to 24.6 us over the corners, and the step back in about 12 ns (`make
characterise`, extracted core, runs of 2026-12-20). A calibration loop on silicon must wait for it.

## Noise beside the carrier

With the TX on, the Gilbert cells mix the noise of their tail currents into sidebands on
either side of 2.44 GHz. ngspice has no periodic noise analysis, so the `carrier_noise`
bench gives an estimate from `.noise`: the I tail's noise current at 100 kHz, 1 MHz and
10 MHz from `.noise` (I at +63), times the conversion from tail current to one output
sideband that it measures at the same corner in a transient with a 0 dBm tap and a small
tail modulation. The figures are pA/rtHz of differential output current (CI run of
2026-12-20, extracted core). The bias filter's corner is near 90 kHz, so the 100 kHz figure
stays high.

| Corner | 100 kHz | 1 MHz | 10 MHz | Conversion |
|---|---|---|---|---|
| tt_27C_1v80 | 392 | 45.6 | 8.2 | 0.156 |
| ss_n40C_1v62 | 364 | 42.9 | 8.7 | 0.182 |
| ss_85C_1v62 | 404 | 51.1 | 9.3 | 0.131 |
| ff_85C_1v98 | 437 | 54.9 | 8.4 | 0.138 |

## Results

Every figure below is from the `signoff run signoff/canceller.toml` that `.ci/run` made on
a clean clone on 2026-12-20, taken from `build/signoff/canceller/spec/table.md`.
Every bench there simulates the whole canceller with the extracted netlist of the drawn
core `vm_core` and the schematics of the other four blocks, so each row is an extracted-core
figure, and the model rows compare the Verilog-A model with it. `signoff` words the status
of such rows as "met on the schematic", because the other blocks are schematics.
`doc/datasheet.md` gives the figures at every corner. Both configurations ended in SIGNOFF
PASS, with every planted fault caught.

| Row | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| Cancellation of a -10 dBm leakage, typical corner | at least 25 | 39.5 | dB | tt_27C_1v80 | extracted core |
| Cancellation of a -10 dBm leakage, every corner | at least 25 | 39.5 | dB | tt_27C_1v80 | extracted core |
| Cancellation at a -30 dBm tap with the -10 dBm code | at least 20 | 39.9 | dB | tt_27C_1v80 | extracted core |
| Cancellation at a 0 dBm tap with the -10 dBm code | at least 20 | 26.2 | dB | ss_n40C_1v62 | extracted core |
| Full-scale output current of the weaker axis at 0 dBm, peak | at least 0.6 | 0.774 | mA | ss_n40C_1v62 | extracted core |
| Gain compression at 0 dBm with full-scale weights | at most 0.5 | 0.388 | dB | ss_n40C_1v62 | extracted core |
| Differential output noise current at 2.44 GHz, full-scale weights | at most 80 | 73.0 | pA/rtHz | ff_85C_1v98 | extracted core |
| Weight DAC DNL under mismatch, 30 samples, untrimmed | at most 0.5 | 0.164 | LSB | tt_27C_1v80 sample 27 | DAC schematic, through the extracted cascodes |
| Reference start-up, both ramps and the zero-current state | at most 1 | 0.030 | us | ss_n40C_1v62, 0.1 us ramp | bias schematic, extracted core as its load |
| Supply current with full-scale weights, output bias included | at most 9 | 5.83 | mA | tt_27C_1v80 | extracted core |
| Model against transistors, error vector of the full-scale gains | at most 5 | 0.29 | % | ss_n40C_1v62 | model against extracted core |
| Two-tone IM3 on the model (stretch) | at most -40 | -39.4, missed | dBc | ss_n40C_1v62 | model |
| Cancellation at typical, 35 dB goal (stretch) | at least 35 | 39.5 | dB | tt_27C_1v80 | extracted core |

The stretch row for IM3 is printed and gates nothing. It is met at the other three corners
(-42.9 to -45.5 dBc) and missed by 0.6 dB at ss_n40C_1v62.

Rows of our own check the bench, the sign bits and the noise beside the carrier:

| Row | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| Share of full scale that cancels the bench leakage | 65 to 75 | 69.0 | % | tt_27C_1v80 | extracted core |
| Angle between the I and Q weights that cancel it | 25 to 35 | 29.5 | deg | tt_27C_1v80 | extracted core |
| Phase error of each negative full-scale weight | at most 5 | 0.029 | deg | ss_85C_1v62 | extracted core |
| Output noise 1 MHz from the carrier, 0 dBm tap, I at +63 (estimate) | at most 80 | 54.9 | pA/rtHz | ff_85C_1v98 | extracted core |

The full-scale current of each axis, as the linearity bench prints it (mA peak at 0 dBm,
extracted core), with the schematic's figures from `signoff sim signoff/canceller.toml
calibrate linearity noise --schematic` on the same circuit (an earlier run of 2026-12-20):

| Corner | I extracted | Q extracted | I schematic | Q schematic | Noise extracted, pA/rtHz | Noise schematic, pA/rtHz |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1.051 | 0.937 | 1.092 | 0.978 | 59.9 | 60.6 |
| ss_n40C_1v62 | 0.774 | 0.816 | 0.806 | 0.852 | 45.5 | 46.1 |
| ss_85C_1v62 | 1.212 | 0.913 | 1.260 | 0.952 | 69.1 | 69.9 |
| ff_85C_1v98 | 1.351 | 1.006 | 1.402 | 1.049 | 73.0 | 73.9 |

`signoff run signoff/vm_core.toml` judges the drawn core alone: DRC in the kit's KLayout deck
and in Magic, LVS against `netlist/vm_core.spice`, and the noise row with the core's
extracted netlist in the whole canceller. In the same CI run it ended in SIGNOFF PASS, with
noise from 45.5 pA/rtHz (ss_n40C_1v62) to 73.0 pA/rtHz (ff_85C_1v98).

The corner work aimed at a weaker-axis full scale of at least 0.75 mA and a noise of at most
72 pA/rtHz at every corner, with compression at most 0.3 dB and the 0 dBm cancellation at
least 29 dB. Full scale (0.774 mA) meets its aim. Noise misses it by 1.0 pA/rtHz, and
compression (0.388 dB) and the 0 dBm cancellation (26.3 dB) are worse than their aims, all
at the corners named in the table. The design notes give the attempts and the trade.

## The drawn core

![vm_core layout](doc/vm_core_layout.png)

`layout/vm_core.tcl` draws the core from the kit's device generators in Magic (`make layout`
writes `build/layout/vm_core.gds`). The two Gilbert cells are the same tile, side by side
in the same orientation. Each lower pair is interdigitated in common centroid with a dummy
finger at each end, and each quad device is split in two halves placed Q1 Q2 Q3 Q4 Q4 Q3
Q2 Q1, so the two devices on `outp` and the two on `outn` share one centroid. The outputs
run across both cells as 3 um of met3 each, with a `vss` shield outside each, and a p+ guard
ring with tap rows surrounds the devices. The picture is generated by `make layout-picture`
(`layout/plot.py`).

## Running it

The sign-off is `signoff`, a tool that this project needs and does not contain. It must be
on the machine with ngspice, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine, calibration and cancellation at the typical corner (it draws the core
first, because the benches simulate its extracted netlist):

```
python3 -m pip install -r requirements.txt && make calibrate
```

The tests (it installs what it needs, builds from source, then runs `make test`, which is the
pytest suite followed by `signoff run` on each configuration in `signoff/`):

```
bash .ci/run
```

On 8 cores it took 24 min 47 s on a clean clone with an empty HOME (commit ddebb63,
2026-12-20), and both configurations ended in SIGNOFF PASS with `signoff/pending` empty.
`signoff run --release` on the same commit ended in SIGNOFF PASS for both as well.
The extracted core has every finger as its own transistor, so its transients and operating
points run about nine times slower than the schematic's. The model bench needs OpenVAF
(`openvaf`) on the machine, and the plots need matplotlib from `requirements.txt`.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws `vm_core` into `build/layout/` |
| `make extract` | extracts it into `build/extracted/vm_core.spice` |
| `make fixture` | regenerates the bench load `bench/fixture.spice`, tuned with the extracted core |
| `make layout-picture` | regenerates `doc/vm_core_layout.png` |
| `make headroom` | prints the stack headroom at both slow corners (schematic) |
| `make sense` | compares the full-scale current read with held outputs and through the fixture |
| `make mismatch` | the mismatch sweep at the slow corners, recorded in `doc/design_notes.rst` |
| `make characterise` | weight settling, the tap on a matched line and the supply current at every corner, into `build/characterise/` |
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
| `bench/` | the ngspice decks of the benches and the generated fixture |
| `model/` | the Verilog-A model of the canceller |
| `canceller/` | measurements, calibration search, the fixture generator, the Python benches, the sweeps and the plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the plots |
