# rearm-aqc

rearm-aqc is an active quench and reset front end for one pixel of a single-photon avalanche diode
(SPAD) line sensor for time-resolved fluorescence, in IHP SG13G2. It senses an avalanche on the SPAD
anode, quenches it by pulling the anode to the 3.3 V rail, holds the diode below breakdown for a
dead time set by the control voltage V_DT, and then resets the anode to ground. The dead time trades
count rate against afterpulsing. The design follows the voltage-mode quench circuit of the 0.35 um
line sensor in *Development of an Active Single-Photon Avalanche Diode Line Sensor* (diploma thesis,
TU Wien, 2022, section 2.4), with the anode swing cut from 9.9 V to the 3.3 V that sg13_hv MOS can
switch. Every block is at transistor level. Layout, the Python model and the pixel's mask logic are
not built yet (see Status).

```
   V_BD + 2.5 V                                VDDH 3.3 V
      |                                          |
    [SPAD]                         quench PMOS (hv) <-- QN_H --[lshift]<-- Q --+
      |                                          |                             |
   ANODE o-------------+-------------------------+-------+                     |
                       |                                 |                     |
              clamp NMOS (hv)                 reset NMOS (hv) <-- R_H --[lshift]<-- R --+
              gate VCLAMP 1.6 V               keeper NMOS (hv, weak)           |        |
                       | SENSE                                    QOFF, ROFF   |        |
                  [skewed inverter]--[inverter]-- DET -->[ seq ]--------------+--------+
                                                           |  ^   \-- OUT
                                                 GATE -----+  |
                                                     START v  | TEND
                                              [ timer: V_DT starving NMOS, MIM ramp, Schmitt ]
```

## Results

Every figure below is from the schematic (transistor level, with junction areas and estimated wire
loads), from `signoff run signoff/aqc.toml`, and is the worst over the corners tt, ss_cold and
ff_hot, each at -20 C, 27 C and 85 C, unless a single point is named. No figure is from an extracted
layout yet.

| figure | limit | result | worst point |
|---|---|---|---|
| Detection delay, avalanche 50% to DET 50% | 1.5 ns or less | 0.32 ns | ss_cold, 85 C |
| Quench, DET 50% to anode within 10% of VDDH | 3 ns or less (stretch 1.5 ns) | 1.43 ns | ss_cold, 85 C |
| Reset, TEND 50% to anode below 125 mV | 4 ns or less | 3.14 ns | ss_cold, 85 C |
| Dead time at V_DT = 1.08 V | 10 ns or less | 8.45 ns | ss_cold, 85 C |
| Dead time at V_DT = 0 V | 100 ns or more | 128 ns (up to 500 ns) | ff_hot, -20 C |
| Dead-time mismatch sigma/mean at 50 ns, 50 samples | 5% or less | 1.12% | tt |
| Supply current, 10 Mcount/s, 20 ns dead time | 300 uA or less | 31.7 uA | tt |
| Photon train, 2 us with a gated window | 0 errors | 0 | tt |
| Scripted sequence cases | 0 errors | 0 | every point |
| Start-up to armed, either supply first | 1000 ns or less | 489 ns | ss_cold, -20 C |
| Model against transistors, detection delay | 10% or less | not built | |
| Jitter, model estimate from .noise | stretch 20 ps | not built | |

The project's own rows hold the design review's cases:

| figure | limit | result | worst point |
|---|---|---|---|
| VDDH charge per event with both switches on | 0.1 pC or less | 0 pC | every point |
| VDDH current while VDD is absent | 10 uA or less | 0.026 uA | ff_hot, -20 C |
| Highest SENSE level, 1 us GATE hold included | 1.32 V or less | 1.11 V | ff_hot, 85 C |
| Quench at VDD 1.08 V, VDDH 3.63 V | 3 ns or less | 1.65 ns | ss, 85 C |
| Reset at VDD 1.08 V, VDDH 3.63 V | 4 ns or less | 3.10 ns | ss, 85 C |
| Dead time at V_DT = 1.08 V, VDD 1.08 V, VDDH 3.63 V | 10 ns or less | 8.42 ns | ss, 85 C |
| Quench, reset and short dead time at VDD 1.32 V, VDDH 2.97 V | as above | 0.77, 1.82, 4.71 ns | ff, 85 C |
| Scripted sequence cases at both supply crossings | 0 errors | 0 | ss and ff, -20 C and 85 C |

The stretch quench of 1.5 ns is met at the three corners but not at the VDD 1.08 V, VDDH 3.63 V
crossing (1.65 ns).

CI time on 8 cores: 1011 s (17 minutes), `.ci/run` in a fresh clone with an empty HOME, of which `signoff run` took 1007 s.

## Quick start

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off
command of this workplace. `signoff` judges every row; its last line alone says what is signed off,
and only `SIGNOFF PASS` is. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the main job, one photon through the pixel at the typical corner:

    make event

Run the project's tests and the whole sign-off, as CI does:

    make check

## Pins

| pin | level | function |
|---|---|---|
| ANODE | 0 V to VDDH | SPAD anode |
| VCLAMP | 1.6 V | clamp gate bias, no DC current |
| VDT | 0 V to 1.08 V | dead-time control, a MOS gate |
| GATE | 1.2 V logic | high holds the pixel quenched and uncounted |
| OUT | 1.2 V logic | high from a detection to the timer's end, a count is its rising edge |
| VDD | 1.2 V | logic, detector and timer supply |
| VDDH | 3.3 V | quench rail and level shifters |
| VSS | 0 V | ground |

Apply VDDH before the SPAD bias. With the SPAD biased and VDDH absent, the quench PMOS's drain
junction clamps the anode, at about 1.6 V with the avalanche current through it (`startup`, tt,
27 C, schematic), and an avalanche cannot quench. The pixel recovers to armed
once VDDH rises (the `startup` testbench runs this case).

## Operation

Armed, the anode is at ground, held by a weak keeper, and the diode is 2.5 V above breakdown. An
avalanche lifts the anode through the diode's 500 ohm series resistance. The sg13_hv clamp passes
the anode to SENSE up to VCLAMP less its threshold, and the skewed inverter (trip near 0.42 V on
SENSE) raises DET. The sequencer sets its hold latch H, which drives Q (the quench shifter's input)
and starts the timer. The quench PMOS then takes the anode to VDDH, 0.47 V below breakdown at
2.97 V.

When the timer ends (TEND), H is cleared and Q falls. The reset command R rises only once the quench
shifter reports its PMOS gate at VDDH (QOFF), and the quench drive likewise waits for the reset
shifter's OFF (ROFF), so the switches never conduct together. R pulls the anode to ground. When DET
falls, the re-arm flag F is set, which lets a new detection set H at once, and R ends a short tail
later. If DET never falls (an avalanche before the anode passes the trip), R ends at a time-out and
the still-high DET sets H, so that avalanche is counted at the end of R.

GATE high holds Q high and H cleared: the anode sits at VDDH and nothing is counted. Releasing GATE
runs a reset.

## Files

| path | contents |
|---|---|
| `cells/` | the blocks det, seq, lshift, switch and timer, and `aqc_pixel.sp`, which joins them with estimated wire loads |
| `benches/` | the ngspice testbenches, the SPAD bench model, the bench fixture and `measure.py`, which reads each testbench's waveforms and prints its figures |
| `tables/` | gm/ID, current density, intrinsic gain and Vth against L, and inverter delays, with their generator (`make tables`) |
| `tools/photon_train.py` | the seeded photon train of the `train` testbench (`make train-photons`) |
| `signoff/` | the locked limits, the configuration with the project's own rows, and `pending` |
| `doc/` | the design review table and the design failures met |
| `tests/` | tests of the measurements and of the photon train generator |

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| `event` | one photon at V_DT = 1.08 V | detection delay, quench, reset, dead time, shoot-through charge |
| `hold_long` | one photon at V_DT = 0 V | dead time |
| `matching` | one photon at the V_DT that gives 50 ns at tt, 50 mismatch samples | dead time |
| `power` | a photon every 100 ns at the V_DT that gives 20 ns at tt | mean current from VDD and VDDH over ten events |
| `train` | a seeded Poisson train at 25 Mcount/s for 2 us, gated off from 1.2 us to 1.4 us | errors |
| `sequence` | gate release, photons in hold, in reset before and after DET falls, at the restored anode plus 0.2 ns, a burst, GATE in hold and in reset, a GATE pulse shorter than the reset, a 1 us GATE hold | errors, highest SENSE level |
| `startup` | VDDH first with both shifters forced on and forced off, VDD first with a photon before VDDH | time to armed, VDDH current while VDD is absent |

Each testbench writes its waveforms, and `benches/measure.py` prints the figures. A count error is
a photon that met an armed pixel (anode below 125 mV, or F set) with no OUT edge within 1.5 ns, an
avalanche in reset before the trip with no OUT edge within 1.5 ns of the end of R, or an OUT edge
that no such photon explains.

## Status

`signoff/pending` lists every row not met and every part not built, and CI prints it. Not built
yet: the Python model with its `.noise` jitter estimate, the mask-bit logic and its flow, the
layout of the blocks and of the whole pixel, the planted faults, the crossings run and the
datasheet.
