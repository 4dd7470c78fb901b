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
| cedrim_ref | delta-Vbe PTAT core (1 against 8 units, rppd), HV PMOS cascode mirror, four 200 uA outputs, start-up | schematic |
| cedrim_bal | 68 ohm rppd termination; CE stage under a cascode with a 93 ohm rppd load, followed by an Nx=4 emitter follower (outn); Nx=4 CC follower (outp) | schematic |
| cedrim_lim | 1.3 pF input coupling, pair of 16 separate units a side in common-centroid, cascodes, 20 ohm rsil loads, 64 ohm-degenerated tail, dummies | extracted layout |
| cedrim_sq | CR network to the quad and RC network with a cap_cmim divider to the lower pair, both at 19 GHz; quad of 4 units a device in a cross-quad, lower pair of 8 units a side with rppd degeneration from a vcc-fed replica, 143 ohm rsil load across the outputs, 12.5 ohm rppd drop to the coil's decoupled centre tap (port tap), dummies | extracted layout |
| cedrim_buf | Nx=9 pair at 10.5 mA a side with separate tails, cascodes on cap_cmim, 5 ohm rsil collector resistors, 3 ohm rppd in series with a centre-tapped coil | schematic |

Coils at the top level: 250 pH on the balun's CE load, 700 pH on each limiter load, 100 pH halves (k = 0.6) on the squarer's collectors and 80 pH halves on the buffer's loads.

The specification's block list asks for rsil loads. The balun's CE load is rppd, because rsil's temperature coefficient moved the CE side's gain and phase against the follower side over the corners; signoff/pending lists it.

## Getting started

You need ngspice 45, KLayout's Python module (installed into build/venv from requirements.txt), the IHP SG13G2 PDK under `$PDK_ROOT` with its KLayout PCell library, Python 3 with venv, and the `signoff` command. `signoff` is the sign-off tool this project needs: it runs DRC, LVS and extraction of the drawn cells, the benches at every corner and mismatch sample, and holds each figure to its limit. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the verdict of the whole circuit is `SIGNOFF OPEN`.

```
make layout     # draw cedrim_lim and cedrim_sq into build/layout (GDS, never committed)
make sim        # the whole circuit at tt and 17 GHz, with the drawn cells extracted
make check      # the layout, the Python tests, then signoff run on every configuration in signoff/
make pictures   # doc/cedrim_lim.png and doc/cedrim_sq.png from the GDS
make crossed    # block testbenches at the crossed corners, outside CI (doc/crossed.rst)
make mismatch   # 64 fixed mismatch seeds at tt and 21 GHz, outside CI
```

Each creates a virtual environment in build/venv with the packages in requirements.txt. `make sim CORNER=slow_hot FIN=21e9` runs another corner or tone. CI runs `bash .ci/run`, which installs what it needs, refuses to run without the klayout module or the kit's PCell library, calls `make check` and prints the open items.

The configurations in signoff/ are `cedrim.toml` (every row of the specification on the whole circuit), and `cedrim_lim.toml` and `cedrim_sq.toml` (each drawn cell alone: DRC, LVS, extraction and one row of the project's own, plus the planted layout fault on the squarer). sweeps/ holds the configurations that stay outside CI: the block testbenches at the locked corners on schematics (`blocks.toml`) and with the drawn cells extracted (`drawn.toml`), and at the crossed corners (`crossed.toml`).

## Results

Figures are from the whole `signoff run signoff/cedrim.toml` of 2026-12-19, on schematic netlists with estimated wire loads. Nothing is drawn or extracted yet. Worst over 13, 15, 17, 19 and 21 GHz.

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| 2f output power | at least -8 dBm | -4.0 dBm (21 GHz) | -11.6 dBm (slow_hot, 21 GHz) | met at tt, open |
| fundamental below 2f | at least 30 dBc | 31.7 dBc (13 GHz) | 29.6 dBc (fast_cold, 13 GHz) | open |
| fundamental below 2f, worst of 16 mismatch samples | at least 25 dBc | 26.9 dBc (13 GHz) | | met |
| third harmonic below 2f | at least 25 dBc | 22.3 dBc (13 GHz) | 19.8 dBc (fast_cold, 13 GHz) | open |
| amplitude imbalance at 2f | at most 1 dB | 0.38 dB | 0.41 dB | met |
| phase error at 2f | at most 10 deg | 3.8 deg | 11.3 deg (slow_hot, 21 GHz) | open |
| input return loss | at least 10 dB | 13.3 dB | 11.8 dB (slow_hot) | met |
| supply power | at most 200 mW | 124.6 mW | | met |
| buffer stability, least mu | at least 1 | 1.11 | 1.076 (fast_cold) | met |
| supply current after start-up | at least 20 mA | 37.7 mA | 28.7 mA (slow_cold) | met |
| model against transistors | at most 1.5 dB | | | not built |
| 2f output power, stretch | at least -3 dBm | -4.0 dBm | -11.6 dBm | missed |

The project's own rows hold the findings of the design review: no safe-operating-area warning in any tran run (met), the squarer's least Vce at least 0.7 V (0.78 V at slow_hot, met), output common mode at 2f at least 25 dB below each side's signal (20.1 dB at slow_hot 21 GHz, open), and a clean start from both supply ramps (met). signoff/pending lists every open row with its cause.

One tran run (the whole circuit with its load copy, 5 ns at a 0.25 ps step limit) takes 87 s of CPU time at tt and 17 GHz, against 90 s in the budget (`make sim`, 85 s of wall time). `bash .ci/run` in a fresh clone with an empty HOME took 883 s of wall time and 106 CPU minutes on 8 cores, and 862 s in a second run. A 2-core machine was not tried; from the CPU time it would need about 55 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, the top level and the coil models |
| layout | draw.py, the KLayout script that draws cedrim_lim and cedrim_sq from the kit's PCells, and picture.py, which makes the pictures in doc |
| benches | the sign-off decks (tran, s11, stab, startup), the drawn cells' own decks (lim, sq, lim_real), the stand-in of the squarer's input and the offset deck |
| benches/blocks | block testbenches, run through sweeps/ or with `SPICE_USERINIT_DIR=sim ngspice -b` from that folder |
| scripts | post scripts that turn a run into figures |
| signoff | the sign-off configurations, the locked limits and the open items |
| sweeps | configurations of the runs outside CI |
| tests | pytest tests of the scripts and the drawing, and planted faults under tests/faults |
| doc | the design review, the design failures, the crossed-corner results and the pictures of the drawn cells |
