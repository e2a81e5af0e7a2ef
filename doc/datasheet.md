# aqc: active quench and reset front end, datasheet

aqc is the front end of one pixel of a SPAD line sensor for time-resolved fluorescence, in IHP
SG13G2. It senses an avalanche on the SPAD anode, quenches the diode by pulling the anode to the
3.3 V rail, holds it there for a dead time that you set with the control voltage V_DT, and then
resets the anode to ground. Each detection gives one rising edge on OUT. A mask bit in a serial
configuration chain turns a noisy pixel off.

Every figure below names the testbench that made it and whether it comes from the model, the
schematic or the extracted layout. "Extracted leaves" means that det, switch and timer are simulated
from their extracted layouts (capacitance only), while seq, lshift and the mask logic are schematic
and the wiring between blocks is estimated. No figure comes from an extracted whole pixel yet.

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
photon (`startup_gated` with GATE tied low, schematic seq and lshift, extracted leaves). With GATE
held high through ramps of about 1 us, no OUT edge appears at any of the three corners, and the
pixel is armed 1.8 ns to 3.1 ns after GATE falls (`startup_gated`, row startup_gated, extracted
leaves).

Apply VDDH before the SPAD bias. With the SPAD biased and VDDH absent, the quench PMOS's drain
junction clamps the anode at about 1.6 V with the avalanche current through it, and an avalanche
cannot be quenched. The pixel recovers to armed once VDDH rises (`startup`, tt).

The testbenches raise the SPAD bias in 5 ns together with VDDH, and the junction couples that edge
into the anode, which overshoots VDDH for about 2 ns (to 3.93 V at ss_cold with VDDH 2.97 V, and
3.95 V at ff_hot, in `mask`). Ramp the bias over 1 us or more once VDDH is up. The coupled current
is then about 3 uA, which the quench PMOS holds at VDDH (an estimate from 0.25 pF times 12.5 V over
1 us, not simulated).

With GATE low during the ramps, the pixel still ends armed within 569 ns of the second supply at
V_DT = 0 V, either supply first (`startup`), but OUT can give edges with no photon meanwhile.

## Operation

Armed, the anode is at ground and the diode is 2.5 V above breakdown. An avalanche lifts the anode
through the diode's series resistance. The sg13_hv clamp passes the anode to SENSE, and a skewed
inverter raises DET. The sequencer sets its hold latch, raises OUT, starts the timer and turns the
quench PMOS on, which takes the anode to VDDH. When the timer ends, OUT falls, the quench PMOS turns
off, and once its gate is sensed at VDDH the reset NMOS pulls the anode to ground. The reset ends
as soon as the detector sees the anode restored, and the next avalanche is counted at once.

An avalanche that starts in the reset before the anode has passed the detector's trip is counted
and quenched within 1.70 ns, with at most 4.67 pC through the diode (`sequence`). A replica of the
reset path ends such a reset early, with a delay that tracks both supplies.

GATE high holds the anode at VDDH, and nothing is counted. Releasing GATE runs a reset, and the
pixel is armed a few nanoseconds later.

## Characteristics

Worst case over the corners tt, ss_cold (ss, 1.08 V, 2.97 V, worst-case passives) and ff_hot (ff,
1.32 V, 3.63 V, best-case passives), each at -20 C, 27 C and 85 C, unless a point is named. Every
figure is from `signoff run signoff/aqc.toml`.

| parameter | condition | min | typ (tt, 27 C) | max | unit | testbench | source |
|---|---|---|---|---|---|---|---|
| Detection delay, avalanche 50% to DET 50% | | 0.185 | 0.243 | 0.341 | ns | `event` | extracted leaves |
| Quench, DET 50% to anode within 10% of VDDH | | 0.77 | 1.04 | 1.43 | ns | `event` | extracted leaves |
| Quench at the supply crossings | VDD 1.08 V, VDDH 3.63 V | | | 1.66 | ns | `event` | extracted leaves |
| Reset, TEND 50% to anode below 125 mV | | 1.51 | 2.13 | 3.21 | ns | `event` | extracted leaves |
| Dead time, DET 50% to anode below 125 mV | V_DT = 1.08 V | 3.48 | 5.10 | 7.95 | ns | `event` | extracted leaves |
| Dead time | V_DT = 0 V | 137 | | 580 | ns | `hold_long` | extracted leaves |
| Dead-time mismatch, sigma over mean | 50 ns at tt, 50 samples | | 1.06 | | % | `matching` | extracted leaves |
| Re-arm lag, anode at 125 mV to R_H below 0.5 V | | | 0.66 | 1.06 | ns | `event` | extracted leaves |
| Photon in the reset before the trip, to its OUT edge | | 0.74 | | 1.70 | ns | `sequence` | extracted leaves |
| Avalanche charge of that photon | | 3.13 | | 4.67 | pC | `sequence` | extracted leaves |
| VDDH charge per event with both switches on | | | 0 | 0 | pC | `event` | extracted leaves |
| Supply current, both supplies | 10 Mcount/s, 20 ns dead time | | 34.2 | | uA | `power` | extracted leaves |
| Start-up to armed, either supply first | V_DT = 0 V, GATE low | 115 | | 569 | ns | `startup` | extracted leaves |
| VDDH current while VDD is absent | | 0.019 | | 0.026 | uA | `startup` | extracted leaves |
| Highest SENSE level | 1 us GATE hold included | | | 1.11 | V | `gate_hold` | extracted leaves |
| Mask update SCLK edge to the pixel's GATE pin | | 0.20 | 0.28 | 0.44 | ns | `mask` | extracted leaves, kit cells |
| Jitter, circuit only, rms | estimate from `.noise` | 0.095 | 0.097 | 0.106 | ps | `model` | model |
| Model against transistors, detection delay | | 0.10 | 0.10 | 0.70 | % | `model` | model, extracted leaves |
| Mask logic setup slack at 50 MHz, 5% derate | slow Liberty | 0.155 | | | ns | `flow` | routed |
| Mask logic hold slack, 5% derate | fast Liberty | 0.201 | | | ns | `flow` | routed |

Every scripted case of `sequence`, the 2 us seeded photon train of `train` (tt), the gated photon of
`gate_hold` and the mask cases of `mask` end with no count error at every point where they run.

## Dead time against V_DT

![Dead time against V_DT](datasheet_dead_time.png)

The dead time runs from DET's rise to the anode's return within 125 mV of ground. V_DT sets the
timer's starving NMOS, which is in weak inversion over most of the range, so the dead time moves
steeply with V_DT between 0.2 V and 0.4 V and spreads over process and temperature. The curves are
the model (`model/aqc.py`) with its parameters from block runs at each corner and temperature, and
the points are the transistor pixel's one-photon runs (`hold_long` at each V_DT, `event` at
1.08 V), both on extracted leaves (`make model-record`, `doc/data/model_dead_time.csv`). The model
is within 1.2% of the transistors at 0 V, 0.2 V and 1.08 V, within 3.1% from 0.3 V to 0.5 V, and
within 5.3% at 0.7 V.

V_DT cannot be set from one number for every chip. To set a dead time, take the V_DT that the
model gives at your corner and temperature, and trim it on the part. The model's V_DT for 20, 50
and 100 ns (`doc/data/model_corners.csv`):

| corner | temperature (C) | 20 ns | 50 ns | 100 ns |
|---|---|---|---|---|
| tt | -20 | 0.412 V | 0.319 V | 0.268 V |
| tt | 27 | 0.404 V | 0.297 V | 0.236 V |
| tt | 85 | 0.393 V | 0.265 V | 0.192 V |
| ss_cold | -20 | 0.478 V | 0.374 V | 0.324 V |
| ss_cold | 27 | 0.476 V | 0.354 V | 0.295 V |
| ss_cold | 85 | 0.468 V | 0.324 V | 0.254 V |
| ff_hot | -20 | 0.352 V | 0.263 V | 0.198 V |
| ff_hot | 27 | 0.342 V | 0.238 V | 0.162 V |
| ff_hot | 85 | 0.326 V | 0.202 V | 0.111 V |

At V_DT = 0 V a minimum current alone sets the hold, and the dead time is 137 ns or more at every
point. The mismatch of the dead time at 50 ns is 1.06% sigma over mean at tt (`matching`, 50
samples), so pixels of one chip share one V_DT.

## Count rate

![Count rate against photon rate](datasheet_count_rate.png)

The pixel is non-paralysable: a photon in the dead time is lost, and the next photon after it is
counted. The count rate m at a photon rate n is m = n / (1 + n tau), where tau is the time from a
photon to the moment when a new avalanche would hold and be counted. At V_DT = 0.401 V (20 ns dead
time at tt) the model gives tau = 20.2 ns (`doc/data/model_curve.csv`). The points are seeded
Poisson trains of 1 us on the transistor pixel at tt (`make count-rate`, `doc/data/count_rate.csv`),
each with no count error. They lie up to 12% above the model's curve. A 1 us train holds only 19
to 171 photons, so each point is a single draw with a spread of that order. On the `model`
testbench's own short train at tt, the model counts what the transistors count (9 of 12 photons).

## One event

![One event at tt](datasheet_event.png)

One photon at 40 ns with V_DT = 1.08 V at tt, 27 C (`event`, extracted leaves). The anode rises
through the trip, DET follows, the quench gate QN_H falls and the anode goes to VDDH. At the timer's
end (TEND), QN_H returns to VDDH, the reset gate R_H rises, the anode falls to ground, and R_H falls
again as soon as DET falls.

## Layout

![det](layout_det.png) ![switch](layout_switch.png) ![timer](layout_timer.png)

The core is drawn: det (12.8 um by 12.8 um), switch (23.3 um by 12.9 um) and timer (22.5 um by
23.7 um), with zero DRC errors in the kit's KLayout deck and an LVS match in `signoff run` on
`signoff/det.toml`, `switch.toml` and `timer.toml`. The sequencer, the level shifters and the top
cell are not drawn yet.

## Changes from the 0.35 um design

The pixel follows the triple-voltage quench circuit of *Development of an Active Single-Photon
Avalanche Diode Line Sensor* (diploma thesis, TU Wien, 2022, section 2.4). These are the changes.

| change | reason |
|---|---|
| The anode swings 3.3 V instead of 9.9 V, and the diode's bias sits below breakdown by VDDH less the excess bias. | sg13_hv MOS takes 3.3 V (3.63 V at the top of its range); there is no 5 V device for a 9.9 V swing. |
| The quench and reset switches are sg13_hv FETs, with no bipolar device on the quench path. | npn13G2 breaks down near 1.6 V, below the anode swing. The 0.35 um design also returned to FETs after trying bipolar variants (section 2.4.1), for their current and their breakdown risk. |
| An sg13_hv series NMOS clamp and a skewed sg13_lv inverter detect the avalanche, in place of a biased two-stage differential amplifier with a reference voltage. | The clamp keeps SENSE within the 1.2 V device's rating whatever the anode does. The inverter draws no bias current and needs no reference, and its trip near 0.42 V on SENSE gives a 0.34 ns detection delay at worst. |
| One V_DT pin sets the dead time, in place of V_DE, V_DT, V_RT and an optional external R_DE. | A current-starved timer sets the hold, and the reset is ended by the anode itself, so only the hold needs a control. Fewer analog pins suit a line of pixels. |
| Break-before-make by sensing, in place of a current-starved delay between the quench and reset pulses (block E in section 2.4). | Each level shifter reports its switch off (gate sensed past threshold), and the other switch waits for it, at any corner and supply. A fixed delay would have to cover the slowest corner and waste time at the fastest. |
| The reset ends on the anode, with a re-arm flag, instead of lasting a set time. | The pixel is armed as soon as the anode is restored, and an avalanche in the reset after the trip is counted at once. |
| A reset in which the anode does not fall past the trip is aborted by a replica of the reset path. | An avalanche that starts in the reset before the trip would otherwise be held by the reset NMOS until a time-out, and counted about 12 ns late with about 25 times a normal avalanche's charge, a wrong arrival time for fluorescence timing. |
| The mask bit sits in a serial chain with an update latch and a reset. | The 0.35 um design's digital input interface (section 2.6.1) is a plain shift register; here bits passing through the chain never reach a pixel, and a reset leaves every pixel unmasked. |

## Not covered yet

The sequencer, the level shifters and the top cell are not drawn, so no figure includes the top
level's own wiring. The stretch quench of 1.5 ns is missed at VDD 1.08 V with VDDH 3.63 V
(1.66 ns at ss, 85 C). `signoff/pending` lists every open item.
