# rearm-aqc

rearm-aqc is an active quench and reset front end for one pixel of a single-photon avalanche diode
(SPAD) line sensor for time-resolved fluorescence, in IHP SG13G2. It senses an avalanche on the SPAD
anode, quenches it by pulling the anode to the 3.3 V rail, holds the diode below breakdown for a
dead time set by the control voltage V_DT, and then resets the anode to ground. The dead time trades
count rate against afterpulsing. The design follows the voltage-mode quench circuit of the 0.35 um
line sensor in *Development of an Active Single-Photon Avalanche Diode Line Sensor* (diploma thesis,
TU Wien, 2022, section 2.4), with the anode swing cut from 9.9 V to the 3.3 V that sg13_hv MOS can
switch. Every block is at transistor level, and the core (det, switch and timer) is drawn and
extracted. A mask bit in a serial configuration chain (`rtl/pixel_ctrl.sv`, synthesised to the
kit's standard cells) turns a noisy pixel off, and a Python model (`model/aqc.py`) gives detection
delay, dead time, the V_DT for a wanted dead time, count loss and a jitter estimate. The layout of
seq, lshift and the top cell is not drawn yet (see Status). The datasheet is `doc/datasheet.md`.

```
   V_BD + 2.5 V                                VDDH 3.3 V
      |                                          |
    [SPAD]                         quench PMOS (hv) <-- QN_H --[lshift]<-- Q --+
      |                                          |                             |
   ANODE o-------------+-------------------------+-------+                     |
                       |                                 |                     |
              clamp NMOS (hv)                 reset NMOS (hv) <-- R_H --[lshift]<-- R --+
              gate VCLAMP 1.6 V               keeper NMOS (hv, weak)           |        |
                       |                      reset replica -- RLATE --+       |        |
                       | SENSE                                         |  QOFF, ROFF    |
                  [skewed inverter]--[inverter]-- DET -->[ seq ]<------+-------+--------+
                                                           |  ^   \-- OUT
                                                 GATE -----+  |
                                                     START v  | TEND
                                              [ timer: V_DT starving NMOS, MIM ramp, Schmitt ]
```

## Results

The figures below come from `signoff run` on the configurations in `signoff/`, and each is the worst
over the corners tt, ss_cold and ff_hot, each at -20 C, 27 C and 85 C, unless a single point is
named. The source column says what was simulated. "Extracted leaves" means that det, switch and
timer are simulated from their extracted layouts (capacitance only), while seq and lshift are
schematic with junction areas and the wiring between blocks is estimated in `cells/aqc_pixel.sp`.
No figure comes from an extracted whole pixel yet.

| figure | limit | result | worst point | source |
|---|---|---|---|---|
| Detection delay, avalanche 50% to DET 50% | 1.5 ns or less | 0.34 ns | ss_cold, 85 C | extracted leaves |
| Quench, DET 50% to anode within 10% of VDDH | 3 ns or less (stretch 1.5 ns) | 1.43 ns | ss_cold, 85 C | extracted leaves |
| Reset, TEND 50% to anode below 125 mV | 4 ns or less | 3.21 ns | ss_cold, 85 C | extracted leaves |
| Dead time at V_DT = 1.08 V | 10 ns or less | 7.95 ns | ss_cold, 85 C | extracted leaves |
| Dead time at V_DT = 0 V | 100 ns or more | 137 ns (up to 580 ns) | ff_hot, 85 C | extracted leaves |
| Dead-time mismatch sigma/mean at 50 ns, 50 samples | 5% or less | 1.06% | tt | extracted leaves |
| Supply current, 10 Mcount/s, 20 ns dead time | 300 uA or less | 34.2 uA | tt | extracted leaves |
| Photon train, 2 us with a gated window | 0 errors | 0 | tt | extracted leaves |
| Scripted sequence cases | 0 errors | 0 | every point | extracted leaves |
| Start-up to armed, either supply first | 1000 ns or less | 569 ns | ss_cold, -20 C | extracted leaves |
| Model against transistors, detection delay | 10% or less | 0.70% | ss_cold | model, against extracted leaves |
| Jitter, model estimate from .noise | stretch 20 ps | 0.106 ps (estimate) | ff_hot | model, .noise on extracted leaves |
| Mask logic, self-checking testbench | 0 failures | 0 | RTL in Icarus | RTL |
| Mask logic, reset test | 0 unknown outputs | 0 | RTL in Icarus | RTL |
| Mask logic, setup and hold slack with a 5% derate | 0 ns or more | 0.155 ns setup, 0.201 ns hold | slow setup, fast hold | routed, OpenROAD flow |
| Mask logic, routed violations | 0 | 0 | | routed, OpenROAD flow |

The project's own rows hold the design review's cases and the blocks' budgets:

| figure | limit | result | worst point | source |
|---|---|---|---|---|
| Photon in the reset before the trip, to its OUT edge | 3 ns or less | 1.70 ns | ss_cold, 85 C | extracted leaves |
| Avalanche charge of that photon | 6 pC or less | 4.25 pC | ss_cold, -20 C | extracted leaves |
| The same at VDD 1.08 V, VDDH 3.63 V | 3 ns, 6 pC | 1.48 ns, 4.67 pC | ss, 85 C and -20 C | extracted leaves |
| The same at VDD 1.32 V, VDDH 2.97 V | 3 ns, 6 pC | 1.02 ns, 3.18 pC | ff, 85 C | extracted leaves |
| VDDH charge per event with both switches on | 0.1 pC or less | 0 pC | every point | extracted leaves |
| VDDH current while VDD is absent | 10 uA or less | 0.026 uA | ff_hot, -20 C | extracted leaves |
| Highest SENSE level, 1 us GATE hold included | 1.32 V or less | 1.11 V | ff_hot, 85 C | extracted leaves |
| OUT edges while the supplies ramp over 1 us with GATE held high | 0 | 0 | every corner | extracted leaves |
| Synthesised mask logic on the pixel: masked silent, unmasked counting, mask set in a hold | 0 errors | 0 | every corner | extracted leaves, kit cells from their SPICE |
| Photon gated off in a 1 us hold | 0 errors | 0 | every point | extracted leaves |
| Quench at VDD 1.08 V, VDDH 3.63 V | 3 ns or less | 1.66 ns | ss, 85 C | extracted leaves |
| Reset at VDD 1.08 V, VDDH 3.63 V | 4 ns or less | 3.17 ns | ss, 85 C | extracted leaves |
| Dead time at V_DT = 1.08 V, VDD 1.08 V, VDDH 3.63 V | 10 ns or less | 7.91 ns | ss, 85 C | extracted leaves |
| Quench, reset and short dead time at VDD 1.32 V, VDDH 2.97 V | as above | 0.77, 1.84, 4.37 ns | ff, 85 C | extracted leaves |
| Scripted sequence cases at both supply crossings | 0 errors | 0 | ss and ff, -20 C and 85 C | extracted leaves |
| Quench, reset and short dead time, 30 mismatch samples | 3, 4, 10 ns in every sample | 1.46, 3.23, 8.03 ns | ss_cold, 85 C | extracted leaves |
| det: anode step 50% to DET 50% | 0.5 ns or less | 0.33 ns | ss_cold, 27 C | extracted det, schematic seq as its load |
| switch: RLATE delay over the anode's fall to the trip | 1.7 or more | 2.13 | ff_hot, 85 C | extracted |
| timer: START to TEND at V_DT = 1.08 V | 5 ns or less | 4.28 ns | ss_cold, 85 C (also run at ss with bcs passives) | extracted |
| lshift: A to the quench gate's fall | 0.8 ns or less | 0.70 ns | ss_cold, 85 C | schematic |
| seq: outputs of a driven state sequence | 0 errors | 0 | every point | schematic |

The stretch quench of 1.5 ns is met at the three corners but not at the VDD 1.08 V, VDDH 3.63 V
crossing (1.66 ns). Two figures are printed with no row. The re-arm lag, from the anode at 125 mV to
R_H below 0.5 V, is 1.06 ns at worst (`event`, ss_cold, 85 C), and a photon at the restored anode
plus 0.2 ns is counted within 0.79 ns (`sequence`, ss_cold, -20 C). The block testbenches were also
run once at the crossings that the specification's ranges allow, outside CI: every block met its
figures there (`doc/crossings.md`, `make crossings`).

The model (`model/aqc.py`) takes its parameters from block runs that the `model` testbench makes at
each corner: the detector's trip and delay and its anode load, the timer's current against V_DT,
the charge that its sink takes and its trigger's delay, and the delays of seq, lshift and switch.
In the same run it simulates the whole pixel's `event`. The model's dead time at V_DT = 1.08 V is
within 0.25% of the event's at the three corners, and on a 12-photon train at tt both count 9. The
jitter estimate is the circuit's own: 0.53 mV rms at SENSE from `.noise`, over SENSE's slope of 5.0
to 5.8 V/ns at the trip. It leaves out the diode's avalanche build-up, which the bench SPAD does not
model. `make model-record` writes the model at all nine corner and temperature points and its dead
time against the transistors' at seven V_DT (`doc/data/`, plotted in the datasheet).

`.ci/run` in a fresh clone with an empty HOME took 1719 s (29 minutes) on 8 cores, within CI's
aim of 30 minutes. Of that, `signoff run signoff/aqc.toml` took 1647 s for its rows and 35 s for its
faults, and the three analog configurations ran beside it. The machine's load moves these times by
10% to 20% from run to run, so the margin is small. `sequence` is the largest share. Its maximum
step could not be raised from 0.1 ns to 0.2 ns, because the run then stopped with 'timestep too small'
at tt, -20 C, VDDH 2.97 V.

Each testbench's run time, summed over its runs in that `signoff run signoff/aqc.toml`
(`python3 tools/bench_times.py build/signoff/aqc/spec`):

| testbench | runs | summed run time (s) | share |
|---|---|---|---|
| sequence | 13 | 4053 | 31% |
| startup | 9 | 2108 | 16% |
| event | 43 | 1621 | 13% |
| matching | 50 | 1512 | 12% |
| gate_hold | 9 | 759 | 6% |
| hold_long | 9 | 593 | 5% |
| train | 1 | 453 | 4% |
| mask | 3 | 449 | 3% |
| model | 3 | 400 | 3% |
| startup_gated | 3 | 265 | 2% |
| seq | 9 | 236 | 2% |
| power | 1 | 211 | 2% |
| flow | 1 | 164 | 1% |
| lshift | 9 | 100 | 1% |
| logic | 1 | 1 | 0% |
| all | 164 | 12923 | 100% |

## Quick start

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3, a Python with the `klayout`
module in `$PYTHON_EXE` (the layout script loads the kit's PCells through it and installs gdstk from
PyPI into `build/pylib`), yosys with its built-in `read_slang`, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command of this workplace. `signoff` judges every row; its last line alone says what is signed off,
and only `SIGNOFF PASS` is. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the main job, one photon through the pixel at the typical corner (it draws the core first):

    make event

Run the project's tests and the whole sign-off of every configuration in `signoff/`, as CI does:

    make check

These targets are run outside CI, and their records are committed:

| target | what it does |
|---|---|
| `make crossings` | each block testbench at the four supply, process and passive crossings, into `doc/crossings.md` |
| `make model-record` | the model testbench at every corner and temperature and the pixel's dead time at seven V_DT, into `doc/data/model_*.csv` |
| `make count-rate` | Poisson trains at four photon rates on the transistor pixel at tt, into `doc/data/count_rate.csv` |
| `make datasheet` | the datasheet's curves from those records and one `event` run (matplotlib from PyPI into `build/pyplot`) |

`make flow` runs the mask logic through the OpenROAD flow alone, and `make logic` writes its
synthesised netlist of kit cells (`build/logic/pixel_ctrl.sp`), which the `mask` testbench includes.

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
falls, the re-arm flag F is set and R ends at once. DET falls 0.1 ns to 0.2 ns after the anode
passes 125 mV and the shifter takes another 0.4 ns to 0.7 ns, so the reset switch opens with the
anode within a few tens of millivolts of ground. From then on a new detection sets H at once.

An avalanche that starts in the reset before the anode has passed the trip is held by the reset
NMOS near 1.5 V, and DET stays high. A replica of the reset path in the switch block (a twentieth of
the reset NMOS on the same gate, discharging a MIM from VDDH) raises RLATE 1.4 to 1.7 times later
than a normal reset's DET fall, at any corner and supply, because it tracks both VDDH and the gate
drive. RLATE ends R and enables the set, so that avalanche is counted and quenched within about
1.7 ns. RLATE falls whenever R_H falls, so its delay starts again with every reset pulse. The
sequencer's slow time-out t_R remains only as the last resort.

GATE high holds Q high and H cleared: the anode sits at VDDH and nothing is counted. Releasing GATE
runs a reset.

The pixel's GATE input comes from the mask logic (`rtl/pixel_ctrl.sv`), which ORs the column's GATE
line with a mask latch. The latch loads from a one-bit stage of a serial chain (SDI to SDO, clocked
by SCLK) only on a rising SCLK while UPDATE is high, when the chain holds, so bits passing through
the chain never reach the pixel. RST_N clears the chain and the latch, which leaves the pixel
unmasked. The datasheet lists its pins and how to load a mask.

| signal | function |
|---|---|
| H | hold latch, set by DET and not GATE and not TEND and (not Qd, or F, or RLATE), cleared by TEND or GATE (clear wins) |
| Q | H or GATE, passed to the quench shifter only while ROFF is high |
| Qd | H or GATE with a fast rise and a slow fall (t_R) |
| F | re-arm flag, set by DET low while H and GATE are low and ROFF or Qd is low, cleared by H or GATE |
| R | Qd and QOFF and not (H or GATE) and not F and not RLATE |
| START, OUT | H |

## Files

| path | contents |
|---|---|
| `cells/` | the blocks det, seq, lshift, switch and timer, and `aqc_pixel.sp`, which joins them with estimated wire loads |
| `layout/` | the core's layout script (`make layout`, GDS into `build/gds/`) and its pictures (`make layout-png`) |
| `benches/` | the pixel testbenches, the SPAD bench model, the bench fixture and `measure.py`, which reads each testbench's waveforms and prints its figures |
| `benches/blocks/` | one short testbench a block |
| `signoff/` | the locked limits, the pixel's configuration with the project's own rows, one analog configuration for each drawn block, and `pending` |
| `crossings/` | the configuration of the crossings run (`make crossings`), kept out of `signoff/` because CI runs every configuration there |
| `tables/` | gm/ID, current density, intrinsic gain and Vth against L, and inverter delays, with their generator (`make tables`) |
| `model/` | the Python model `aqc.py`, the `model` testbench that feeds it from block runs, and its records (`make model-record`) |
| `benches/model/` | the decks that the `model` testbench runs |
| `rtl/` | the mask logic `pixel_ctrl.sv`, its testbenches and its synthesis script (`make logic`) |
| `flow/` | the OpenROAD flow's configuration, constraints and script (`make flow`) |
| `curves/` | the configuration of the count-rate record (`make count-rate`), kept out of `signoff/` |
| `tools/` | the seeded photon train of `train` (`make train-photons`), the logic testbench's runner, the kit netlist writer, the crossings and count-rate records' writers, the datasheet's plots and the run-time summary |
| `doc/` | the datasheet with its curves and records (`doc/data/`), the design review table, the design failures met, the crossings record and the layout pictures |
| `tests/` | tests of the measurements and the tools, their cases, and the planted faults |

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| `event` | one photon at V_DT = 1.08 V | detection delay, quench, reset, dead time, shoot-through charge, re-arm lag |
| `hold_long` | one photon at V_DT = 0 V | dead time |
| `matching` | one photon at the V_DT that gives 50 ns at tt, 50 mismatch samples | dead time |
| `power` | a photon every 100 ns at the V_DT that gives 20 ns at tt | mean current from VDD and VDDH over ten events |
| `train` | a seeded Poisson train at 25 Mcount/s for 2 us, gated off from 1.2 us to 1.4 us | errors |
| `sequence` | gate release, photons in hold, in reset early, midway and late before the trip and just after it, at the restored anode plus 0.2 ns, a burst, GATE in hold and in reset with a photon gated off, a GATE pulse shorter than the reset, a 0.8 ns GATE pulse 0.3 ns after R_H rises | errors, latency and avalanche charge of photons in the reset before the trip, latency of the re-armed photon |
| `gate_hold` | a photon before, in and after a 1 us GATE hold | errors, highest SENSE level |
| `startup` | VDDH first with both shifters forced on and forced off, VDD first with a photon before VDDH | time to armed, VDDH current while VDD is absent |
| `startup_gated` | each supply first, VDD ramped over 1 us, GATE held high until both are up and then released | OUT edges during the ramps, time to armed after GATE falls |
| `mask` | the synthesised mask logic (kit standard cells) driving the pixel's GATE: reset, a 1 shifted through, masked, unmasked, the mask set during a hold | errors, GATE delay from the update edge |
| `model` | `model/bench.py`: block runs of det, timer, seq, lshift and switch, a `.noise` run at SENSE, the whole pixel's event and, at tt, a short photon train, feeding the model | model against transistors on detection delay, jitter estimate, model and event dead time, count loss |
| `logic` | `tools/logic_bench.py`: the mask logic's self-checking testbench and its reset test in Icarus | failures, unknown outputs |
| `flow` | `flow/flow.py`: the mask logic through the kit's OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate | setup and hold slack at each corner, routed violations |
| `det`, `switch`, `timer`, `lshift`, `seq` | each block alone, driven and loaded like its neighbours (`benches/blocks/`) | the block's own delays, levels and errors |

Each pixel testbench writes its waveforms, and `benches/measure.py` prints the figures. A count error
is a photon that met an armed pixel (anode below 125 mV, or F set) with no OUT edge within 1.5 ns, an
avalanche in the reset before the trip with no OUT edge from the photon to 1.5 ns after the end of R,
or an OUT edge that no such photon explains. A photon that arrives while an avalanche is already under
way belongs to that avalanche and needs no count of its own.

## Status

`signoff/pending` lists every row not met and every part not built, and CI prints it. Not built
yet: the layout of seq, lshift and the top cell, so no figure comes from an extracted whole pixel.
The stretch quench of 1.5 ns is missed at the VDD 1.08 V, VDDH 3.63 V crossing.

Four faults are planted, each a patch applied to a copy of the project, and `signoff run` must
catch each one:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/lshift_narrow_pulldown.patch` | the shifter's pull-down XM6 at 0.62 um instead of 6.2 um | row lshift_quench_edge (`signoff/aqc.toml`) |
| `tests/faults/timer_mim_double_area.patch` | the timer's MIM entered and drawn at twice its length, which moves the model's dead time | row timer_short (`signoff/timer.toml`) |
| `tests/faults/layout_timer.patch` | the Via1 onto the minimum-current device's drain left out of the timer's layout | LVS (`signoff/timer.toml`) |
| `tests/faults/logic_mask_while_shifting.patch` | the mask loads from the chain on every SCLK, not only on update | row logic_bench (`signoff/aqc.toml`) |
