# rearm-aqc

rearm-aqc is an active quench and reset front end for one pixel of a single-photon avalanche diode
(SPAD) line sensor for time-resolved fluorescence, in IHP SG13G2. It senses an avalanche on the SPAD
anode, quenches it by pulling the anode to the 3.3 V rail, holds the diode below breakdown for a
dead time set by the control voltage V_DT, and then resets the anode to ground. The dead time trades
count rate against afterpulsing. The design follows the voltage-mode quench circuit of the 0.35 um
line sensor in *Development of an Active Single-Photon Avalanche Diode Line Sensor* (diploma thesis,
TU Wien, 2022, section 2.4), with the anode swing cut from 9.9 V to the 3.3 V that sg13_hv MOS can
switch. Every block is at transistor level, and the whole front end is drawn from the kit's PCells
and extracted: the pixel is 57.2 um wide along the SPAD line and 65.3 um deep (3734 um2). A mask bit
in a serial configuration chain (`rtl/pixel_ctrl.sv`, synthesised to the kit's standard cells) turns
a noisy pixel off, and a Python model (`model/aqc.py`) gives detection delay, dead time, the V_DT
for a wanted dead time, count loss and a jitter estimate. The datasheet is `doc/datasheet.md`.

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

The figures below come from `signoff run` on the configurations in `signoff/` (`make signoff`,
2026-12-22), and each is the worst over the corners tt, ss_cold and ff_hot, each at -20 C, 27 C and
85 C, unless a single point is named. "Extracted" means that the testbench simulated Magic's flat
extraction of the whole drawn pixel (capacitance only), wiring between the blocks included.
`build/signoff/aqc/netlists/` holds that netlist for the pixel testbenches, and the `model`
testbench's netlist holds the extracted blocks beside it.

| figure | limit | result | worst point | source |
|---|---|---|---|---|
| Detection delay, avalanche 50% to DET 50% | 1.5 ns or less | 0.42 ns | ss_cold, 27 C | extracted |
| Quench, DET 50% to anode within 10% of VDDH | 3 ns or less (stretch 1.5 ns) | 1.66 ns | ss_cold, 85 C | extracted |
| Reset, TEND 50% to anode below 125 mV | 4 ns or less | 3.80 ns | ss_cold, 85 C | extracted |
| Dead time at V_DT = 1.08 V | 10 ns or less | 8.61 ns | ss_cold, 85 C | extracted |
| Dead time at V_DT = 0 V | 100 ns or more | 138 ns (up to 581 ns) | ff_hot, 85 C | extracted |
| Dead-time mismatch sigma/mean at 50 ns, 50 samples | 5% or less | 1.17% | tt | extracted |
| Supply current, 10 Mcount/s, 20 ns dead time | 300 uA or less | 43.3 uA | tt | extracted |
| Photon train, 2 us with a gated window | 0 errors | 0 | tt | extracted |
| Scripted sequence cases | 0 errors | 0 | every point | extracted |
| Start-up to armed, either supply first | 1000 ns or less | 456 ns | ss_cold, 27 C | extracted |
| Model against transistors, detection delay | 10% or less | 7.5% | ss_cold | model, against extracted |
| Jitter, model estimate from .noise | stretch 20 ps | 0.105 ps (estimate) | ff_hot | model, .noise on extracted |
| Mask logic, self-checking testbench | 0 failures | 0 | RTL in Icarus | RTL |
| Mask logic, reset test | 0 unknown outputs | 0 | RTL in Icarus | RTL |
| Mask logic, setup and hold slack with a 5% derate | 0 ns or more | 0.155 ns setup, 0.201 ns hold | slow setup, fast hold | routed, OpenROAD flow |
| Mask logic, routed violations | 0 | 0 | | routed, OpenROAD flow |

The project's own rows hold the design review's cases, the drawn pixel's size and the blocks'
budgets:

| figure | limit | result | worst point | source |
|---|---|---|---|---|
| Pixel width along the SPAD line | 60 um or less | 57.2 um (area 3734 um2) | | layout |
| Detection delay of the drawn pixel alone (`signoff/aqc_pixel.toml`) | 1.5 ns or less | 0.42 ns | ss_cold, 27 C | extracted |
| Photon in the reset before the trip, to its OUT edge | 3 ns or less | 1.74 ns | ss_cold, 85 C | extracted |
| Avalanche charge of that photon | 6 pC or less | 5.21 pC | ss_cold, -20 C | extracted |
| The same at VDD 1.08 V, VDDH 3.63 V | 3 ns, 6 pC | 1.50 ns, 5.59 pC | ss, 85 C and -20 C | extracted |
| The same at VDD 1.32 V, VDDH 2.97 V | 3 ns, 6 pC | 1.09 ns, 3.75 pC | ff, 85 C | extracted |
| VDDH charge per event with both switches on | 0.1 pC or less | 0 pC | every point | extracted |
| VDDH current while VDD is absent | 10 uA or less | 0.96 uA | ss_cold, 85 C | extracted |
| Highest SENSE level, 1 us GATE hold included | 1.32 V or less | 1.11 V | ff_hot, 85 C | extracted |
| Largest hv gate voltage, \|VGS\|, \|VGD\| or \|VGB\|, start-up and two photons | 3.63 V or less | 3.56 V | tt, 27 C | extracted |
| The same at VDDH 3.63 V | 3.63 V or less | 3.88 V, missed | ff_hot, -20 C (3.87 V at ss, 85 C, VDD 1.08 V) | extracted |
| hv MOS below the rated L whose gate swings over 0.9 x VDDH | 0 | 0 | tt 27 C, ff_hot -20 C and 85 C, ss 85 C at VDDH 3.63 V | extracted |
| OUT edges while the supplies ramp over 1 us with GATE held high | 0 | 0 | every corner | extracted |
| Synthesised mask logic on the pixel: masked silent, unmasked counting, mask set in a hold | 0 errors | 0 | every corner | extracted, kit cells from their SPICE |
| Photon gated off in a 1 us hold | 0 errors | 0 | every point | extracted |
| Quench at VDD 1.08 V, VDDH 3.63 V | 3 ns or less | 1.84 ns | ss, 85 C | extracted |
| Reset at VDD 1.08 V, VDDH 3.63 V | 4 ns or less | 3.66 ns | ss, 85 C | extracted |
| Dead time at V_DT = 1.08 V, VDD 1.08 V, VDDH 3.63 V | 10 ns or less | 8.47 ns | ss, 85 C | extracted |
| Quench, reset and short dead time at VDD 1.32 V, VDDH 2.97 V | as above | 0.91, 2.34, 4.91 ns | ff, 85 C | extracted |
| Scripted sequence cases at both supply crossings | 0 errors | 0 | ss and ff, -20 C and 85 C | extracted |
| Quench, reset and short dead time, 30 mismatch samples | 3, 4, 10 ns in every sample | 1.69, 3.83, 8.70 ns | ss_cold, 85 C | extracted |
| det: anode step 50% to DET 50% | 0.5 ns or less | 0.33 ns | ss_cold, 27 C | extracted det, schematic seq as its load |
| switch: RLATE delay over the anode's fall to the trip | 1.7 or more | 2.12 | ff_hot, 85 C | extracted |
| timer: START to TEND at V_DT = 1.08 V | 5 ns or less | 4.28 ns | ss_cold, 85 C (also run at ss with bcs passives) | extracted |
| lshift: A to the quench gate's fall | 0.8 ns or less | 0.78 ns | ss_cold, 85 C | extracted |
| seq: outputs of a driven state sequence | 0 errors | 0 | every point | extracted |

The largest hv gate voltage is missed at VDDH 3.63 V. Every hv device whose gate swings the whole
VDDH is drawn at the rated L, but the shifters' X and XB leave the rails by 0.15 V to 0.25 V at
their edges, and other hv nodes by up to 0.15 V, so at VDDH 3.63 V the worst hv gate sees 3.88 V
(ff_hot, -20 C) against the 3.63 V that the process specification's 3.3 V rating allows at the top
of the supply range. At VDDH 3.3 V (tt) it is 3.56 V. Three attempts are recorded in
`doc/failures.md`, and both rows stand in `signoff/pending`.

The stretch quench of 1.5 ns is missed at ss_cold (1.53 ns to 1.66 ns) and at the VDD 1.08 V, VDDH
3.63 V crossing (1.84 ns); it gates nothing. Two figures are printed with no row. The re-arm lag,
from the anode at 125 mV to R_H below 0.5 V, is 1.39 ns at worst (`event`, ss_cold, 85 C), and a
photon at the restored anode plus 0.2 ns is counted within 0.95 ns (`sequence`, ss_cold, 27 C).
The block testbenches were also run once at the crossings that the specification's ranges allow,
outside CI (`doc/crossings.md`, `make crossings`).

The model (`model/aqc.py`) takes its parameters from block runs that the `model` testbench makes at
each corner: the detector's trip and delay and its anode load, the timer's current against V_DT,
the charge that its sink takes and its trigger's delay, and the delays of seq, lshift and switch.
Each block testbench carries the wire loads between the blocks that the extracted top gives in the
same run. In that run the testbench also simulates the extracted pixel's `event`. The model's
detection delay is within 0.9% of the pixel's at tt and 7.5% at ss_cold. Its dead time at
V_DT = 1.08 V is within 2.5% at the three corners, and on a 12-photon train at tt both count 9.
The jitter estimate is the circuit's own: 0.53 mV to 0.55 mV rms at SENSE from `.noise`, over
SENSE's slope of 5.0 V/ns to 5.8 V/ns at the trip. It leaves out the diode's avalanche build-up,
which the bench SPAD does not model. `make model-record` writes the model at all nine corner and
temperature points and its dead time against the transistors' at seven V_DT (`doc/data/`,
plotted in the datasheet).

### The signoff verdict

`signoff run` ends each configuration with one line, and only `SIGNOFF PASS` is signed off. It
covers every check of that configuration: each locked and project row at every corner, temperature
and supply crossing, the mismatch samples, the planted faults, and for the drawn cells DRC, LVS and
extraction. `signoff/pending` holds the project's own key `stretch` (the stretch quench above),
which no configuration judges, and the two rows hv_gate_max_fast and hv_gate_max_slow, which
`signoff/aqc.toml` judges and misses. That configuration therefore ends with `SIGNOFF OPEN`, and
every other configuration with `SIGNOFF PASS`. A row that failed without a key in `signoff/pending`
would end the run with `SIGNOFF FAIL`.

### Wiring between the blocks

Before the top was drawn, `cells/aqc_pixel.sp` loaded ten nets with estimated wire capacitance for a
20 um by 40 um pixel. The drawn pixel is 57.2 um by 65.3 um. The table compares each estimate with
the extracted top: the whole net, and the net less what the blocks' own extractions already held,
which is the wiring that the estimate stood for (`make wire-loads`, which runs
`python3 tools/wire_loads.py` on `signoff extract signoff/aqc_pixel.toml`, 2026-12-22).

| net | estimated (fF) | extracted, whole net (fF) | extracted, between blocks (fF) |
|---|---|---|---|
| ANODE | 8 | 5.0 | 0.8 |
| QN_H | 6 | 6.3 | 1.3 |
| R_H | 6 | 11.8 | 3.1 |
| RLATE | 3 | 18.7 | 11.0 |
| DET | 3 | 15.7 | 8.1 |
| QOFF | 4 | 8.6 | 2.5 |
| ROFF | 4 | 16.4 | 7.0 |
| START | 3 | 8.8 | 4.7 |
| TEND | 3 | 11.4 | 5.6 |
| VDT | 5 | 6.7 | 1.9 |

The anode and the switch gates come out below their estimates, because the floorplan keeps the
detector, the switch and the shifters next to each other. RLATE, DET, ROFF and TEND cross the pixel
between the anode row and the sequencer, and come out two to four times above theirs. With them the
detection delay at ss_cold is 0.42 ns, against 0.34 ns with the estimates.

### Run time

One `event` at tt, 27 C, run alone in ngspice, takes about 9 s on the extracted pixel. Its 381
devices (the schematic has 230) are the main cost: Magic extracts each finger of a multi-finger
transistor as a device of its own, and the two shifters hold 244 of them.

`.ci/run` in a fresh clone with an empty HOME passed in 1283 s (21.4 minutes) on 8 cores, with
8315 s summed over every configuration's runs and faults (`python3 tools/bench_times.py --all
build/signoff`), within the 9000 s budget that keeps CI on a machine with 2 cores near 70 minutes.
The sums move with the machine's load, because each run's time is its wall-clock time among the
others: the same sequence run took 103 s alone but 278 s among eight parallel runs, and fresh clones
of the design before the last sequencer change summed to 6913 s, 7378 s and once 10692 s. Since
then `hold_long` carries trtol=1, which costs about 60% more time in that testbench. KLU in place of
the Sparse solver gave the same figures on single runs, but it stopped one `matching` sample, so the
decks keep Sparse (`doc/failures.md`). Each testbench's share of the 1283 s run:

| testbench | runs | summed run time (s) | share |
|---|---|---|---|
| sequence | 13 | 2661 | 32% |
| matching | 50 | 984 | 12% |
| startup | 9 | 745 | 9% |
| event | 43 | 704 | 8% |
| gate_hold | 9 | 532 | 6% |
| hold_long | 9 | 423 | 5% |
| train | 1 | 308 | 4% |
| model | 3 | 298 | 4% |
| mask | 3 | 262 | 3% |
| startup_gated | 3 | 183 | 2% |
| power | 1 | 181 | 2% |
| ratings | 4 | 120 | 1% |
| flow | 1 | 74 | 1% |
| logic and its fault | 2 | 2 | 0% |
| analog configurations and their faults | 87 | 838 | 10% |
| all | 238 | 8315 | 100% |

## Quick start

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3, a Python with the `klayout`
module in `$PYTHON_EXE` (the layout script loads the kit's PCells through it and installs gdstk from
PyPI into `build/pylib`), yosys with its built-in `read_slang`, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command of this workplace.
`signoff` judges every row; its last line alone says what is signed off, and only `SIGNOFF PASS` is
(see the verdict above).

Run the main job, one photon through the extracted pixel at the typical corner (it draws the layout
first):

    make event

Run the project's tests and the whole sign-off of every configuration in `signoff/`, as CI does:

    make check

These targets are run outside CI, and their records are committed:

| target | what it does |
|---|---|
| `make crossings` | each block testbench at the four supply, process and passive crossings, into `doc/crossings.md` |
| `make model-record` | the model testbench at every corner and temperature and the pixel's dead time at seven V_DT, into `doc/data/model_*.csv` |
| `make count-rate` | Poisson trains at four photon rates on the transistor pixel at tt, with the model's count on the same photons, into `doc/data/count_rate.csv` |
| `make slow-ramps` | `startup_gated` with 10 us supply ramps in either order at every corner, -20 C and 85 C, into `doc/slow_ramps.md` |
| `make gate-pulses` | one GATE pulse on an armed pixel, 0.15 ns to 0.7 ns wide, at tt 27 C, ss_cold 85 C and ff_hot -20 C, into `doc/gate_pulses.md` |
| `make wire-loads` | each net's estimated wire load against the extracted top's, printed for the table above |
| `make datasheet` | the datasheet's curves from those records and one `event` run (matplotlib from PyPI into `build/pyplot`) |

`make flow` runs the mask logic through the OpenROAD flow alone, and `make logic` writes its
synthesised netlist of kit cells (`build/logic/pixel_ctrl.sp`), which the `mask` testbench includes.
`make layout` draws every block and the pixel into `build/gds/`, and `make layout-png` redraws the
pictures in `doc/`.

## Layout

![The drawn pixel](doc/layout_aqc_pixel.png)

The pixel is 57.2 um wide along the SPAD line, within the line's 60 um SPAD pitch, and 65.3 um deep.
The anode pin (Metal4) sits on the edge that faces the SPAD row. The detector and the switch form the
first row, with their anodes joined by a 4 um Metal2 strap, away from SENSE, DET and VDT. The two
shifters abut above the switch, their VDDH wells merged at the seam, so that QN_H and R_H reach
the switch's gates over about 13 um and 32 um. The sequencer and the timer sit on the column side, where
GATE, OUT, VCLAMP and VDT leave on Metal4. VSS, VDD and VDDH run across the whole cell as Metal3
straps, so that pixels abut, and Metal4 trunks on the left join each supply's straps. Each block is
drawn by its own short script (`layout/det.py` to `layout/aqc_pixel.py`) with the helpers of
`layout/kit.py`, and the probed inner nets (SENSE, F, H, X, XB and the timer's ramp and trip) carry
their schematic names as labels.

| cell | size (um) | configuration |
|---|---|---|
| det | 12.8 by 12.8 | `signoff/det.toml` |
| switch | 23.3 by 14.9 | `signoff/switch.toml` |
| timer | 22.5 by 23.7 | `signoff/timer.toml` |
| seq | 26.5 by 19.6 | `signoff/seq.toml` |
| lshift, placed twice | 28.6 by 22.5 | `signoff/lshift.toml` |
| aqc_pixel | 57.2 by 65.3 | `signoff/aqc_pixel.toml` |

Each configuration gives zero DRC errors in the kit's KLayout deck and an LVS match, and simulates
its own row on its extraction.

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
junction clamps the anode, at 1.57 V with the avalanche current through it (`startup`, tt,
27 C, extracted), and an avalanche cannot quench. The pixel recovers to armed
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
runs a reset. A GATE pulse too short for QI to clear F can still fire the quench shifter and lift the
anode through the trip, so F is also held clear while QOFF is low, and the lift is reset uncounted.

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
| F | re-arm flag, set by DET low while H and GATE are low and ROFF or Qd is low, cleared by H or GATE and held clear while QOFF is low |
| R | Qd and QOFF and not (H or GATE) and not F and not RLATE |
| START, OUT | H |

## Files

| path | contents |
|---|---|
| `cells/` | the blocks det, seq, lshift, switch and timer, and `aqc_pixel.sp`, which joins them |
| `layout/` | one layout script a cell and their shared helpers in `kit.py` (`make layout`, GDS into `build/gds/`), and the pictures' script (`make layout-png`) |
| `benches/` | the pixel testbenches, the SPAD bench model, the bench fixture, `measure.py`, which reads each testbench's waveforms and prints its figures, and `startup.py`, which runs the start-up testbench's three decks (`benches/startup/`) |
| `benches/blocks/` | one short testbench a block |
| `signoff/` | the locked limits, the pixel's configuration with the project's own rows, one analog configuration for each drawn cell and the top, and `pending` |
| `crossings/` | the configuration of the crossings run (`make crossings`), kept out of `signoff/` because CI runs every configuration there |
| `tables/` | gm/ID, current density, intrinsic gain and Vth against L, and inverter delays, with their generator (`make tables`) |
| `model/` | the Python model `aqc.py`, the `model` testbench that feeds it from block runs, and its records (`make model-record`) |
| `benches/model/` | the decks that the `model` testbench runs |
| `rtl/` | the mask logic `pixel_ctrl.sv`, its testbenches and its synthesis script (`make logic`) |
| `flow/` | the OpenROAD flow's configuration, constraints and script (`make flow`) |
| `curves/` | the configurations of the count-rate, slow-ramp and GATE-pulse records (`make count-rate`, `make slow-ramps`, `make gate-pulses`), kept out of `signoff/` |
| `tools/` | the seeded photon train of `train` (`make train-photons`), the logic testbench's runner, the kit netlist writer, the crossings, count-rate, slow-ramp and GATE-pulse records' writers and their shared run reading, the wire-load comparison, the datasheet's plots and the run-time summary |
| `doc/` | the datasheet with its curves and records (`doc/data/`), the design review table, the design failures met, the crossings and slow-ramp records, and the layout pictures |
| `tests/` | tests of the measurements and the tools, their cases, and the planted faults |

## Testbenches

| testbench | what it runs | figures |
|---|---|---|
| `event` | one photon at V_DT = 1.08 V | detection delay, quench, reset, dead time, shoot-through charge, re-arm lag |
| `hold_long` | one photon at V_DT = 0 V | dead time |
| `matching` | one photon at the V_DT that gives 50 ns at tt, 50 mismatch samples | dead time |
| `power` | a photon every 100 ns at the V_DT that gives 20 ns at tt | mean current from VDD and VDDH over ten events |
| `train` | a seeded Poisson train at 25 Mcount/s for 2 us, gated off from 1.2 us to 1.4 us | errors |
| `sequence` | gate release, photons in hold, in reset early, midway and late before the trip and just after it, at the restored anode plus 0.2 ns, a burst, GATE in hold and in reset with a photon gated off, a GATE pulse shorter than the reset, a 0.8 ns GATE pulse 0.3 ns after R_H rises, GATE pulses of 0.29 ns and 0.44 ns on an armed pixel | errors, latency and avalanche charge of photons in the reset before the trip, latency of the re-armed photon |
| `gate_hold` | a photon before, in and after a 1 us GATE hold | errors, highest SENSE level |
| `startup` | `benches/startup.py`: three runs, each a pixel of its own: VDDH first with both shifters forced on, the same forced off, VDD first with a photon before VDDH | time to armed, VDDH current while VDD is absent |
| `startup_gated` | each supply first, VDD ramped over 1 us, GATE held high until both are up and then released | OUT edges during the ramps, time to armed after GATE falls |
| `mask` | the synthesised mask logic (kit standard cells) driving the pixel's GATE: reset, a 1 shifted through, masked, unmasked, the mask set during a hold | errors, GATE delay from the update edge |
| `model` | `model/bench.py`: block runs of det, timer, seq, lshift and switch with the extracted top's wire loads, a `.noise` run at SENSE, the extracted pixel's event and, at tt, a short photon train, feeding the model | model against transistors on detection delay, jitter estimate, model and event dead time, count loss |
| `logic` | `tools/logic_bench.py`: the mask logic's self-checking testbench and its reset test in Icarus | failures, unknown outputs |
| `flow` | `flow/flow.py`: the mask logic through the kit's OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate | setup and hold slack at each corner, routed violations |
| `det`, `switch`, `timer`, `lshift`, `seq` | each block alone, driven and loaded like its neighbours (`benches/blocks/`), in its own configuration | the block's own delays, levels and errors |
| `ratings` | the pixel powered up from 0 V in 10 ns with GATE high to 30 ns, then two photons 25 ns apart at V_DT = 1.08 V, every node saved; `benches/ratings.py` reads every MOS from the run's netlist | largest \|VGS\|, \|VGD\| or \|VGB\| of any hv MOS, hv MOS below the rated L whose gate swings over 0.9 x VDDH |
| `detect` | one photon on the drawn pixel, stopped once DET has risen (`signoff/aqc_pixel.toml`) | detection delay |

Each pixel testbench writes its waveforms, and `benches/measure.py` prints the figures. A count error
is a photon that met an armed pixel (anode below 125 mV, or F set) with no OUT edge within 1.5 ns, an
avalanche in the reset before the trip with no OUT edge from the photon to 1.5 ns after the end of R,
or an OUT edge that no such photon explains. A photon that arrives while an avalanche is already under
way belongs to that avalanche and needs no count of its own.

## Status

`signoff/pending` lists every row not met and every part not built, and CI prints it. Every part
of the specification is built, and every binding row is met on the extracted pixel. The list holds
three rows. Two are the project's gate-voltage rows at VDDH 3.63 V, missed at 3.88 V (ff_hot, -20 C)
and 3.87 V (ss, 85 C, VDD 1.08 V) against 3.63 V. The third is the stretch quench of 1.5 ns, missed
at ss_cold (1.53 ns to 1.66 ns) and at the VDD 1.08 V, VDDH 3.63 V crossing (1.84 ns). The four-pixel
group with a shared timer bias, which the specification names as later work, is not built.

The thin-oxide OFF gate's XM41 sees up to 1.78 V across its gate at ff, when YLO undershoots VSS,
against the 1.65 V of the sg13_lv rating (`ratings`, ff_hot, -20 C, extracted). No row judges
thin-oxide gates yet.

The count-rate record's four trains give no count error (`make count-rate`, extracted).

Four faults are planted, each a patch applied to a copy of the project, and `signoff run` must
catch each one:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/lshift_narrow_pulldown.patch` | the shifter's pull-down XM6 entered and drawn at 1.2 um instead of 12 um | row lshift_quench_edge (`signoff/lshift.toml`) |
| `tests/faults/timer_mim_double_area.patch` | the timer's MIM entered and drawn at twice its length, which moves the model's dead time | row timer_short (`signoff/timer.toml`) |
| `tests/faults/layout_timer.patch` | the Via1 onto the minimum-current device's drain left out of the timer's layout | LVS (`signoff/timer.toml`) |
| `tests/faults/logic_mask_while_shifting.patch` | the mask loads from the chain on every SCLK, not only on update | row logic_bench (`signoff/aqc.toml`) |
