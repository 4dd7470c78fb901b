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

The top level `cedrim` (cells/cedrim.spice) holds the five blocks and the lumped peaking coils. The peaking coils stay outside the drawn core.

| cell | contents |
|---|---|
| cedrim_ref | delta-Vbe PTAT core (1 against 8 units, rppd), HV PMOS cascode mirror, four 200 uA outputs, start-up |
| cedrim_bal | CE stage under a cascode (outn) and emitter follower (outp), 72 ohm rppd termination |
| cedrim_lim | pair of 16 separate units a side, cascodes, 20 ohm rsil loads, degenerated tail |
| cedrim_sq | quad of 4 units a device, lower pair of 8 units a side with rppd degeneration, CR and RC port networks |
| cedrim_buf | Nx=6 pair with separate tails, cascodes on cap_cmim, rsil loads on a centre-tapped coil |

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and the `signoff` command. `signoff` is the sign-off tool of this project. It runs the benches at every corner and mismatch sample and holds each figure to its limit. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the verdict is `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh clone:

```
make sim      # the whole circuit at tt and 17 GHz, with its figures
make check    # the Python tests, then signoff run on every configuration in signoff/
```

Both create a virtual environment in build/venv with the packages in requirements.txt. `make sim CORNER=slow_hot FIN=21e9` runs another corner or tone. CI runs `bash .ci/run`, which installs what it needs, calls `make check` and prints the open items.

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
| benches | the sign-off decks (tran, s11, stab, startup) and the offset deck |
| benches/blocks | block testbenches at tt, run with `SPICE_USERINIT_DIR=sim ngspice -b` from that folder |
| scripts | post scripts that turn a run into figures |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | pytest tests of the scripts, and planted faults under tests/faults |
| doc | the design review and the design failures |
