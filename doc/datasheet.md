# aqc: active quench and reset front end, datasheet

aqc is the front end of one pixel of a SPAD line sensor for time-resolved fluorescence, in IHP
SG13G2. It senses an avalanche on the SPAD anode, quenches the diode by pulling the anode to the
3.3 V rail, holds it there for a dead time that you set with the control voltage V_DT, and then
resets the anode to ground. Each detection gives one rising edge on OUT. A mask bit in a serial
configuration chain turns a noisy pixel off.

Every figure below names the testbench that made it and whether it comes from the model, the
schematic or the extracted layout. "Extracted" means that the testbench simulated Magic's flat
extraction of the whole drawn pixel (capacitance only), with the wiring between its blocks. The
mask logic is simulated from the kit cells' SPICE.

## Pins

| pin | level | function |
|---|---|---|
| ANODE | 0 V to VDDH | SPAD anode; the cathode goes to the SPAD bias |
| VCLAMP | 1.6 V | gate bias of the detector's clamp, no DC current |
| VDT | 0 V to 1.08 V | dead-time control, a MOS gate |
| GATE | VDD logic | high holds the pixel quenched and uncounted |
| OUT | VDD logic | high from a detection to the timer's end; a count is its rising edge |
| VDD | 1.2 V | logic, detector and timer supply |
| VDDH | 3.3 V | quench rail and level shifters |
| VSS | 0 V | ground |

The mask logic (`rtl/pixel_ctrl.sv`) sits between the column's GATE line and the pixel's GATE pin.

| pin | direction | function |
|---|---|---|
| sclk | in | configuration clock, 50 MHz or slower |
| rst_n | in | asynchronous reset, active low; clears the chain and the mask |
| sdi | in | serial data from the previous pixel's sdo |
| update | in | while high, a rising SCLK loads the mask from the chain and the chain holds |
| gate | in | the column's GATE line |
| sdo | out | the chain flop, to the next pixel's sdi |
| mask | out | the mask latch |
| gate_seq | out | gate or mask, to the pixel's GATE pin |

To mask pixels, shift one bit a pixel into the chain with UPDATE low, the bit for the last pixel of
the chain first, then raise UPDATE for one SCLK edge. A 1 masks its pixel. Bits passing through the
chain never reach a pixel. After reset every pixel is unmasked.

SCLK must reach each pixel no more than 0.2 ns after it reaches the pixel before it in the chain (the
hold slack at the fast corner, `flow`). Where the line's clock skew could be larger, route SCLK
against the direction of the data.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDDH | 2.97 | 3.3 | 3.63 | V |
| temperature | -20 | 27 | 85 | C |
| VCLAMP | | 1.6 | | V |
| V_DT | 0 | | 1.08 | V |
| SPAD excess bias above breakdown | | 2.5 | | V |
| SPAD junction and anode wiring | | 0.25 + 0.1 | | pF |
| SPAD series resistance | | 500 | | ohm |

The pixel was simulated with these SPAD values, which are those of a 1288 um2 diode. With the
quench at VDDH, the diode sits at least 0.47 V below breakdown at VDDH 2.97 V.

## Power sequence

1. Hold the column's GATE line high and rst_n low while the supplies ramp.
2. Apply VDDH and VDD, in either order.
3. Apply the SPAD bias once VDDH is up.
4. Release rst_n, load the mask, and release GATE.

GATE must stay high until both supplies are up. With GATE low, OUT rises while VDD ramps through its
middle: with either supply first and VDD ramped over 1 us at tt, each pixel gave one OUT edge with no
photon as VDD passed half its level (`startup_gated` with GATE tied low at tt, extracted, a run
outside CI). With GATE held high through ramps of about 1 us, no OUT edge appears at any of the
three corners, and the pixel is armed 2.3 ns to 3.8 ns after GATE falls (`startup_gated`, row
startup_gated, extracted). With both supplies ramped over 10 us in either order, at every corner at
-20 C and 85 C, no OUT edge appears either, and the pixel is armed 1.9 ns to 4.2 ns after GATE falls
(`make slow-ramps`, `doc/slow_ramps.md`, extracted).

Apply VDDH before the SPAD bias. With the SPAD biased and VDDH absent, the quench PMOS's drain
junction clamps the anode at 1.57 V with the avalanche current through it (`startup`, tt, 27 C,
extracted), and an avalanche cannot be quenched. The pixel recovers to armed once VDDH rises
(`startup`, tt).

The testbenches raise the SPAD bias in 5 ns together with VDDH, and the junction couples that edge
into the anode, which overshoots VDDH for about 4 ns (to 4.06 V at ss_cold with VDDH 2.97 V, 4.29 V
at tt and 4.03 V at ff_hot, in `mask`, extracted). Ramp the bias over 1 us or more once VDDH is up. The
coupled current is then about 3 uA, which the quench PMOS holds at VDDH (an estimate from 0.25 pF times 12.5 V over
1 us, not simulated).

With GATE low during the ramps, the pixel still ends armed within 456 ns of the second supply
reaching 90% of its level at V_DT = 0 V, either supply first (`startup`, extracted, ss_cold -20 C),
but OUT can give edges with no photon meanwhile.

## Operation

Armed, the anode is at ground and the diode is 2.5 V above breakdown. An avalanche lifts the anode
through the diode's series resistance. The sg13_hv clamp passes the anode to SENSE, and a skewed
inverter raises DET. The sequencer sets its hold latch, raises OUT, starts the timer and turns the
quench PMOS on, which takes the anode to VDDH. When the timer ends, OUT falls, the quench PMOS turns
off, and once its gate is sensed at VDDH the reset NMOS pulls the anode to ground. The reset ends
as soon as the detector sees the anode restored, and the next avalanche is counted at once.

An avalanche that starts in the reset before the anode has passed the detector's trip is counted
and quenched within 1.74 ns, with at most 5.59 pC through the diode (`sequence`, extracted). A replica of the
reset path ends such a reset early, with a delay that tracks both supplies.

GATE high holds the anode at VDDH, and nothing is counted. Releasing GATE runs a reset, and the
pixel is armed a few nanoseconds later. A GATE pulse of any width on an armed pixel gives no count:
a pulse too short to clear the re-arm flag can still turn the quench PMOS on for a moment and lift
the anode through the trip, so the flag is held clear while the quench shifter reports its PMOS on,
and that lift is reset instead. Pulses from 0.15 ns to 0.7 ns at the source, through a kit
sg13g2_buf_1, gave no count and left the next photon counted at tt 27 C, ss_cold 85 C and ff_hot
-20 C (`make gate-pulses`, `doc/gate_pulses.md`, extracted).

## Characteristics

Worst case over the corners tt, ss_cold (ss, 1.08 V, 2.97 V, worst-case passives) and ff_hot (ff,
1.32 V, 3.63 V, best-case passives), each at -20 C, 27 C and 85 C, unless a point is named. Every
figure is from `signoff run signoff/aqc.toml`.

| parameter | condition | min | typ (tt, 27 C) | max | unit | testbench | source |
|---|---|---|---|---|---|---|---|
| Detection delay, avalanche 50% to DET 50% | | 0.224 | 0.301 | 0.421 | ns | `event` | extracted |
| Quench, DET 50% to anode within 10% of VDDH | | 0.85 | 1.17 | 1.66 | ns | `event` | extracted |
| Quench at the supply crossings | VDD 1.08 V, VDDH 3.63 V | | | 1.84 | ns | `event` | extracted |
| Reset, TEND 50% to anode below 125 mV | | 1.73 | 2.49 | 3.80 | ns | `event` | extracted |
| Dead time, DET 50% to anode below 125 mV | V_DT = 1.08 V | 3.73 | 5.51 | 8.61 | ns | `event` | extracted |
| Dead time | V_DT = 0 V | 138 | 255 | 581 | ns | `hold_long` | extracted |
| Dead-time mismatch, sigma over mean | 50 ns at tt, 50 samples | | 1.17 | | % | `matching` | extracted |
| Re-arm lag, anode at 125 mV to R_H below 0.5 V | | 0.58 | 0.87 | 1.39 | ns | `event` | extracted |
| Photon in the reset before the trip, to its OUT edge | | 0.73 | 1.09 | 1.74 | ns | `sequence` | extracted |
| Avalanche charge of that photon | | 3.76 | 4.43 | 5.21 | pC | `sequence` | extracted |
| The same at VDD 1.08 V, VDDH 3.63 V | | | | 1.50, 5.59 | ns, pC | `sequence` | extracted |
| VDDH charge per event with both switches on | | | 0 | 0 | pC | `event` | extracted |
| Supply current, both supplies | 10 Mcount/s, 20 ns dead time | | 43.3 | | uA | `power` | extracted |
| Start-up to armed, either supply first | V_DT = 0 V, GATE low | 107 | 218 | 456 | ns | `startup` | extracted |
| VDDH current while VDD is absent | | 0.028 | 0.032 | 0.96 | uA | `startup` | extracted |
| Highest SENSE level | 1 us GATE hold included | 0.89 | 1.00 | 1.11 | V | `gate_hold` | extracted |
| Largest hv gate voltage, \|VGS\|, \|VGD\| or \|VGB\| | start-up and two photons, VDDH 3.3 V | | 3.56 | | V | `ratings` | extracted |
| The same | VDDH 3.63 V | 3.87 | | 3.88 | V | `ratings` | extracted |
| Mask update SCLK edge to the pixel's GATE pin | | 0.22 | 0.30 | 0.48 | ns | `mask` | extracted, kit cells |
| Jitter, circuit only, rms | estimate from `.noise` | 0.094 | 0.097 | 0.105 | ps | `model` | model |
| Model against transistors, detection delay | | 0.95 | 0.95 | 7.5 | % | `model` | model, extracted |
| Mask logic setup slack at 50 MHz, 5% derate | slow Liberty | 0.155 | | | ns | `flow` | routed |
| Mask logic hold slack, 5% derate | fast Liberty | 0.201 | | | ns | `flow` | routed |

Every scripted case of `sequence`, the 2 us seeded photon train of `train` (tt), the gated photon of
`gate_hold` and the mask cases of `mask` end with no count error at every point where they run.

The VDDH current while VDD is absent is averaged over the 50 ns before VDD rises, in the start-up
runs that force both shifters on or both off. Forced on, both switches conduct until the shifters'
default pulls recover them, which at ss_cold 85 C ends only at about 150 ns. The average from 150 ns
to 200 ns therefore holds the end of that recovery (about 7 uA over its first 10 ns), and the
current after it is below 0.6 uA (`startup`, extracted).

## Dead time against V_DT

![Dead time against V_DT](datasheet_dead_time.png)

The dead time runs from DET's rise to the anode's return within 125 mV of ground. V_DT sets the
timer's starving NMOS, which is in weak inversion over most of the range, so the dead time moves
steeply with V_DT between 0.2 V and 0.4 V and spreads over process and temperature. The curves are
the model (`model/aqc.py`) with its parameters from block runs at each corner and temperature, and
the points are the transistor pixel's one-photon runs (`hold_long` at each V_DT, `event` at
1.08 V). Both are extracted: each block run simulates the block's own layout with the wire loads of
the extracted top, and the pixel runs are the flat extraction of the whole pixel (`make
model-record`, `doc/data/model_dead_time.csv`). The model is within 1.6% of the transistors from
0 V to 0.3 V, within 2.5% from 0.4 V to 1.08 V, and within 3.4% at 0.7 V.

V_DT cannot be set from one number for every chip. To set a dead time, take the V_DT that the
model gives at your corner and temperature, and trim it on the part. The model's V_DT for 20, 50
and 100 ns (`make model-record`, `doc/data/model_corners.csv`, extracted):

| corner | temperature (C) | 20 ns | 50 ns | 100 ns |
|---|---|---|---|---|
| tt | -20 | 0.413 V | 0.320 V | 0.268 V |
| tt | 27 | 0.406 V | 0.297 V | 0.237 V |
| tt | 85 | 0.396 V | 0.266 V | 0.192 V |
| ss_cold | -20 | 0.481 V | 0.375 V | 0.324 V |
| ss_cold | 27 | 0.480 V | 0.355 V | 0.295 V |
| ss_cold | 85 | 0.474 V | 0.325 V | 0.255 V |
| ff_hot | -20 | 0.353 V | 0.263 V | 0.198 V |
| ff_hot | 27 | 0.344 V | 0.238 V | 0.162 V |
| ff_hot | 85 | 0.329 V | 0.203 V | 0.112 V |

At V_DT = 0 V a minimum current alone sets the hold, and the dead time is at least 138.0 ns at every
point (`hold_long`, extracted). The dead time's mismatch at 50 ns (`matching`, in the
Characteristics) is small enough that the pixels of one chip share one V_DT.

## Count rate

![Count rate against photon rate](datasheet_count_rate.png)

The pixel is non-paralysable: a photon in the dead time is lost, and the next photon after it is
counted. The count rate m at a photon rate n is m = n / (1 + n tau), where tau is the time from a
photon to the moment when a new avalanche would hold and be counted. At V_DT = 0.401 V (20 ns dead
time at tt) the model gives tau = 20.6 ns (`make model-record`, `doc/data/model_curve.csv`,
extracted).

The circles are seeded Poisson trains of 1 us on the transistor pixel at tt, 27 C, and the crosses
are the model's counter (`train_counts` in `model/aqc.py`, with tau above) on the same photon times
(`make count-rate`, `doc/data/count_rate.csv`, extracted). A 1 us train holds only 19 to 171
photons, so a train can lie well off the mean curve. The trains lie up to 10.2% above it, and the
model on the same photons lies there too. The model and the transistors give the same count on every
train, with no count error, and on the `model` testbench's own short train at tt they count the
same too (9 of 12 photons at -20 C, 27 C and 85 C, extracted).

| photon rate (Mphoton/s) | photons | transistor counts | count errors | model counts |
|---|---|---|---|---|
| 19 | 19 | 15 | 0 | 15 |
| 46 | 46 | 24 | 0 | 24 |
| 78 | 78 | 33 | 0 | 33 |
| 171 | 171 | 39 | 0 | 39 |

## One event

![One event at tt](datasheet_event.png)

One photon at 25 ns with V_DT = 1.08 V at tt, 27 C, after GATE has released the pixel at 12 ns
(`event`, extracted, `make datasheet`). The anode rises through the trip, DET follows, the quench
gate QN_H falls and the anode goes to VDDH. At the timer's end (TEND), QN_H returns to VDDH, the
reset gate R_H rises, the anode falls to ground, and R_H falls again as soon as DET falls. DET dips
to 1.10 V while QN_H returns, far above its switching point.

## Layout

![The drawn pixel](layout_aqc_pixel.png)

The whole front end is drawn from the kit's PCells: the pixel is 57.2 um wide along the SPAD line,
within the line's 60 um SPAD pitch, and 65.3 um deep (3734 um2). The anode pin faces the SPAD row,
VSS, VDD and VDDH run across the cell as Metal3 straps so that pixels abut, and GATE, OUT, VCLAMP
and VDT leave on the column side. The pixel and each of its blocks (det, switch, timer, seq and
lshift, placed twice) give zero DRC errors in the kit's KLayout deck and an LVS match in
`signoff run` on their own configurations in `signoff/`.

![det](layout_det.png) ![switch](layout_switch.png) ![timer](layout_timer.png)
![seq](layout_seq.png) ![lshift](layout_lshift.png)

## Changes from the 0.35 um design

The pixel follows the triple-voltage quench circuit of *Development of an Active Single-Photon
Avalanche Diode Line Sensor* (diploma thesis, TU Wien, 2022, section 2.4). These are the changes.

| change | reason |
|---|---|
| The anode swings 3.3 V instead of 9.9 V, and the diode's bias sits below breakdown by VDDH less the excess bias. | sg13_hv MOS is rated for VGS up to 3.3 V at L of at least 0.6 um (NMOS) and 0.5 um (PMOS) (SG13G2 process specification, sections 2.4 and 2.5). At VDDH 3.63 V, the top of the supply range, a full-swing gate sees 10% more. There is no 5 V device for a 9.9 V swing. |
| The quench and reset switches are sg13_hv FETs, with no bipolar device on the quench path. | npn13G2 breaks down near 1.6 V, below the anode swing. The 0.35 um design also returned to FETs after trying bipolar variants (section 2.4.1), for their current and their breakdown risk. |
| An sg13_hv series NMOS clamp and a skewed sg13_lv inverter detect the avalanche, in place of a biased two-stage differential amplifier with a reference voltage. | The clamp keeps SENSE within the 1.2 V device's rating whatever the anode does. The inverter draws no bias current and needs no reference, and its trip near 0.42 V on SENSE gives a 0.42 ns detection delay at worst (extracted). |
| One V_DT pin sets the dead time, in place of V_DE, V_DT, V_RT and an optional external R_DE. | A current-starved timer sets the hold, and the reset is ended by the anode itself, so only the hold needs a control. Fewer analog pins suit a line of pixels. |
| Break-before-make by sensing, in place of a current-starved delay between the quench and reset pulses (block E in section 2.4). | Each level shifter reports its switch off (gate sensed past threshold), and the other switch waits for it, at any corner and supply. A fixed delay would have to cover the slowest corner and waste time at the fastest. |
| The reset ends on the anode, with a re-arm flag, instead of lasting a set time. | The pixel is armed as soon as the anode is restored, and an avalanche in the reset after the trip is counted at once. |
| A reset in which the anode does not fall past the trip is aborted by a replica of the reset path. | An avalanche that starts in the reset before the trip would otherwise be held by the reset NMOS until a time-out, and counted about 12 ns late with about 25 times a normal avalanche's charge, a wrong arrival time for fluorescence timing. |
| The mask bit sits in a serial chain with an update latch and a reset. | The 0.35 um design's digital input interface (section 2.6.1) is a plain shift register; here bits passing through the chain never reach a pixel, and a reset leaves every pixel unmasked. |

## Not covered yet

At VDDH 3.63 V, the top of the supply range, hv gates see up to 3.88 V (ff_hot, -20 C) and 3.87 V
(ss, 85 C, VDD 1.08 V) across their oxide at the edges, against the 3.63 V that the
3.3 V rating allows there (`ratings`, extracted). The shifters' X and XB leave the rails by 0.15 V
to 0.25 V at their edges, and other hv nodes by up to 0.15 V. At VDDH 3.3 V the worst is 3.56 V
(tt). Every hv device whose gate swings the whole VDDH is drawn at the rated L. The thin-oxide OFF
gate's XM41 sees up to 1.78 V at ff, -20 C, against the 1.65 V of its rating.

The stretch quench of 1.5 ns is missed at ss_cold (1.53 ns to 1.66 ns) and at VDD 1.08 V with VDDH 3.63 V
(1.84 ns at ss, 85 C), both extracted; it gates nothing. The four-pixel group with a shared timer
bias is not built. `signoff/pending` lists every open item.
