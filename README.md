# Cedrim

Cedrim is a frequency doubler for the local-oscillator chain of a D-band point-to-point radio on IHP SG13G2. It takes a 13 to 21 GHz tone of -10 dBm from a 50 ohm source and delivers a balanced 26 to 42 GHz tone into 100 ohm differential, in parallel with the limiter input of the next doubler of a times-eight chain.

The core is a double-balanced Gilbert cell wired as a squarer. A limiting differential cascode drives it hard, so that the balun's amplitude and phase imbalance and every DC offset ahead of the squarer are removed before its ports. The limiter feeds the quad through a CR high-pass and the lower pair through an RC low-pass and a cap_cmim divider, which puts the two ports 90 degrees apart and keeps the lower pair's drive close to a sine. There is no trim, so every suppression figure is untrimmed.

```
                   +-------+       +-----------+  CR  +-------+       +-------+
 rfin 50 ohm ----> |  bal  | ====> |    lim    | ===> |  sq   | ====> |  buf  | ====> outp, outn
                   | CE/CC |       | limiting  |  RC  | quad  |       |cascode|       100 ohm diff
                   +-------+       |  cascode  | ===> | lower |       +-------+       || next limiter
                                   +-----------+      +-------+
 ref: PTAT core with start-up, one 200 uA output into each block's bias input
```

## Ports

| port | direction | description |
|---|---|---|
| vcc | supply | 3.135 to 3.465 V |
| gnd | supply | ground and substrate |
| rfin | input | single-ended tone, 13 to 21 GHz, -10 dBm from 50 ohm, AC-coupled inside |
| outp, outn | output | balanced 2f tone, DC near vcc, for 100 ohm differential and an AC-coupled next stage |

The top level `cedrim` (cells/cedrim.spice) holds the five blocks and the lumped peaking coils, which stay outside the drawn core. The limiter and the squarer are drawn by layout/draw.py from the kit's PCells, and every row of the whole-circuit sign-off simulates their extracted netlists (capacitance only). The reference, the balun and the buffer are simulated from their schematics.

| cell | contents | simulated as |
|---|---|---|
| cedrim_ref | delta-Vbe PTAT core (4 against 32 units, rppd), HV PMOS cascode mirror, four 200 uA outputs, start-up | schematic |
| cedrim_bal | 68 ohm rppd termination; CE stage under a cascode with a 93 ohm rppd load, followed by an Nx=4 emitter follower (outn); Nx=4 CC follower with a diode drop in its collector (outp) | schematic |
| cedrim_lim | 1.3 pF input coupling, pair of 16 separate units a side in common-centroid, cascodes of 4 units a side, 17.7 ohm rppd loads, tail of four Nx=2 units on 64 ohm of rppd each, dummies | extracted layout |
| cedrim_sq | CR network to the quad and RC network with a cap_cmim divider to the lower pair, both at 19 GHz; quad of 4 units a device in a cross-quad, its bases on a divider over three diodes; lower pair of 8 units a side, each on 242 ohm of rppd, from a vcc-fed replica; 143 ohm rsil load across the outputs, 12.5 ohm rppd drop to the coil's decoupled centre tap (port tap), dummies | extracted layout |
| cedrim_buf | Nx=6 pair with 16 ohm rsil base resistors, 0.8 ohm rsil between the emitters and separate tails, Nx=6 cascodes on cap_cmim, 5 ohm rsil collector resistors, 3 ohm rppd in series with a centre-tapped coil, 210 ohm rppd across each coil half | schematic |

Coils at the top level: 250 pH on the balun's CE load, 700 pH on each limiter load, 100 pH halves (k = 0.6) on the squarer's collectors and 80 pH halves on the buffer's loads.

The specification's block list asks for rsil loads. The balun's CE load and the limiter's loads are rppd, because rsil's temperature coefficient moved the CE side's gain and phase against the follower side over the corners, and cut the limiter's swing when hot. signoff/pending lists both.

## Getting started

You need ngspice 45, KLayout's Python module (installed into build/venv from requirements.txt), the IHP SG13G2 PDK under `$PDK_ROOT` with its KLayout PCell library, Python 3 with venv, and the `signoff` command. `signoff` is the sign-off tool this project needs: it runs DRC, LVS and extraction of the drawn cells, the benches at every corner and mismatch sample, and holds each figure to its limit. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. The items of signoff/pending are the project's own, which no check of `signoff` judges, so they leave the verdict at `SIGNOFF PASS`.

```
make layout     # draw cedrim_lim and cedrim_sq into build/layout (GDS, never committed)
make sim        # the whole circuit at tt and 17 GHz, with the drawn cells extracted
make survey     # Vce of every npn13G2 of the whole circuit at one corner and tone
make between    # the same survey at supplies and temperatures between the locked corners, outside CI
make check      # the layout, the Python tests, then signoff run on every configuration in signoff/
make pictures   # doc/cedrim_lim.png and doc/cedrim_sq.png from the GDS
make crossed    # block testbenches at the crossed corners, outside CI (doc/crossed.rst)
make mismatch   # 64 fixed mismatch seeds at tt and 21 GHz, outside CI
make check-model  # the error model alone at tt, failing where it predicts the fundamental under 30 dBc
make sweep      # the model over -13 to -7 dBm, the band and the corners, against transistors, outside CI
make datasheet  # doc/performance.rst and the datasheet's plots, from a whole run and make sweep (SWEEP= without it)
```

Each creates a virtual environment in build/venv with the packages in requirements.txt. `make sim CORNER=slow_hot FIN=21e9` runs another corner or tone. CI runs `bash .ci/run`, which installs what it needs, refuses to run without the klayout module or the kit's PCell library, calls `make check` and prints the open items.

The configurations in signoff/ are `cedrim.toml` (every row of the specification on the whole circuit), and `cedrim_lim.toml` and `cedrim_sq.toml` (each drawn cell alone: DRC, LVS, extraction and one row of the project's own, plus the planted layout fault on the squarer). sweeps/ holds the configurations that stay outside CI: the block testbenches at the locked corners on schematics (`blocks.toml`) and with the drawn cells extracted (`drawn.toml`), at the crossed corners (`crossed.toml`), the Vce survey at the locked corners and between them (`survey.toml`, `between.toml`), and the error model alone (`model.toml`, for make check-model and make sweep). The datasheet, doc/datasheet.rst, is the user guide of the IP.

## Results

Figures are from the whole `signoff run signoff/cedrim.toml` in `bash .ci/run` on a clean clone of commit c39e035, 2026-12-21 (verdict `SIGNOFF PASS`, with both stretch rows printed as missed). It judges the five locked corners tt, slow_cold, slow_hot, fast_cold and fast_hot, and the datasheet, doc/datasheet.rst, tabulates every row at each of them from the same run. In that run the limiter and the squarer are the extracted layout (capacitance only) in every row; the reference, the balun and the buffer are schematic. Worst over 13, 15, 17, 19 and 21 GHz.

| row | limit | tt | all corners | status | source |
|---|---|---|---|---|---|
| 2f output power | at least -8 dBm | -0.04 dBm (13 GHz) | -5.98 dBm (slow_hot, 21 GHz); best 5.65 dBm (fast_cold, 19 GHz) | met | extracted lim and sq |
| fundamental below 2f | at least 30 dBc | 58.0 dBc (17 GHz) | 52.5 dBc (fast_cold, 21 GHz) | met | extracted lim and sq |
| fundamental below 2f, worst of 16 mismatch samples | at least 25 dBc | 35.8 dBc (21 GHz, sample 4) | | met | extracted lim and sq |
| third harmonic below 2f | at least 25 dBc | 40.1 dBc (13 GHz) | 37.0 dBc (slow_cold, 13 GHz) | met | extracted lim and sq |
| amplitude imbalance at 2f | at most 1 dB | 0.10 dB (13 GHz) | 0.11 dB (slow_cold, 21 GHz) | met | extracted lim and sq |
| phase error at 2f | at most 10 deg | 0.16 deg (13 GHz) | 0.32 deg (slow_hot, 13 GHz) | met | extracted lim and sq |
| input return loss | at least 10 dB | 13.5 dB | 12.2 dB (slow_hot) | met | extracted lim and sq |
| supply power | at most 200 mW | 169.1 mW | 222.2 mW (fast_hot, 17 GHz), which the specification does not bound | met | extracted lim and sq |
| buffer stability, least mu | at least 1 | 1.137 | 1.119 (fast_cold) | met | schematic buffer |
| supply current after start-up | at least 20 mA | 51.2 mA | 41.9 mA (slow_cold) | met | extracted lim and sq |
| model against transistors, 2f output over 13 to 21 GHz | at most 1.5 dB | 0.064 dB | | met | model and extracted lim and sq |
| 2f output power, stretch | at least -3 dBm | -0.04 dBm | -5.98 dBm (slow_hot, 21 GHz) | missed | extracted lim and sq |
| fundamental below 2f met by 99% of the model's mismatch population, stretch | at least 40 dBc | 33.5 dBc (21 GHz) | | missed | model |

The project's own rows hold the findings of the design review, and all are met: no safe-operating-area warning in any tran run or start-up run, the least and most Vce of every RF group and tail (limiter 0.731 to 1.576 V, quad 0.733 to 1.371 V, lower pair 0.868 to 1.395 V, balun 0.859 to 1.545 V, buffer at least 0.743 V, tails at least 0.571 V), output common mode at 2f at least 25 dB below each side's signal (44.2 dB worst, slow_cold 21 GHz), the balun's imbalance at f (2.88 dB and 16.5 deg worst, against 3 dB and 25 deg) and the spread of the reference's outputs under mismatch (sigma/mean 0.035, against 0.05). The Vce of the buffer's cascodes and of the next doubler's limiter, which the tran runs print but no row holds, are in signoff/pending with every other open item.

The drawn cells' own configurations both end in `SIGNOFF PASS` in the same CI run: cedrim_lim swings 610.2 mV (slow_cold) to 973.4 mV (fast_hot) into a stand-in of the squarer's input at 17 GHz, against at least 609 mV, and cedrim_sq gives 231.8 mV (slow_cold) to 333.8 mV (fast_hot) of 2f at 17 GHz, against at least 110 mV. The planted layout fault (one quad emitter route dropped) fails LVS. The planted crossed-quad fault of the whole circuit fails p2f_typical (-50.3 dBm at 21 GHz), with the layout rebuilt from the patched schematic.

The error model (model/, in numpy and scipy) takes every parameter from block testbenches that its bench runs at the corner judged, through the corner's model header and the extracted netlists, and is compared with the tran circuit at all five tones. Its bench took 1757 s of CPU time in the run above. The planted unit slip (one lower-pair degeneration resistor ten times too large) makes `make check-model` fail with a predicted 19.2 dBc at 21 GHz. The datasheet's section Error model has the rest.

`make mismatch`, `make sweep` and `make crossed` have not been run on the shipped cells, so no figures of the longer mismatch run, of the model over input power or of the crossed corners are given.

`bash .ci/run` in a fresh clone with an empty HOME took 2336 s of wall time on 8 cores (commit c39e035, 2026-12-21), of which the rows of `signoff run signoff/cedrim.toml` took 1478 s and its two planted faults 525 s.

![limiter layout](doc/cedrim_lim.png)
![squarer layout](doc/cedrim_sq.png)

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, the top level and the coil models |
| layout | draw.py, the KLayout script that draws cedrim_lim and cedrim_sq from the kit's PCells, and picture.py, which makes the pictures in doc |
| benches | the sign-off decks (tran, s11, stab, startup), the drawn cells' own decks (lim, sq, lim_real, with the limiter's shared measurement), the stand-in of the squarer's input and the offset deck |
| benches/blocks | block testbenches, run through sweeps/ or with `SPICE_USERINIT_DIR=sim ngspice -b` from that folder |
| scripts | post scripts that turn a run into figures, and datasheet.py, which makes the datasheet's table and plots |
| model | the error model in numpy and scipy, one file a block, its bench, its own check and the sweep comparison |
| benches/model | the block testbenches from which the model takes its parameters |
| signoff | the sign-off configurations, the locked limits and the open items |
| sweeps | configurations of the runs outside CI |
| tests | pytest tests of the scripts and the drawing, and planted faults under tests/faults |
| doc | the design review, the design failures, the crossed-corner results and the pictures of the drawn cells |
