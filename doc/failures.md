# Design failures

Each entry is a failure met while the blocks were designed, joined and drawn, with its cause and its
fix. Figures come from block testbenches or the pixel testbench named, and they are schematic unless
an entry says extracted.

## det

**DET fell 1.1 ns to 2.0 ns after the anode was reset.** The first inverter's pull-up was a weak
0.2/1 um PMOS, so SENSEB rose slowly once SENSE fell below the trip. The pull-up is now minimum
length, the pull-down NMOS moved to L = 0.3 um (its lower threshold keeps the 0.42 V trip) with two
fingers sharing a drain, and the output inverter is smaller. The worst case is now 0.25 ns (ss).

**VDD current in the hold state was 1.1 uA at ff 85 C.** A strong bleed held SENSE only 0.36 V
below VDD, so the pull-up PMOS leaked. The pull-up is now a stack of two PMOS, the bleed is four
times weaker and the clamp is twice as wide. The current is now 0.54 uA (0.70 uA with VDD 1.32 V
and VDDH 2.97 V).

**SENSE settled at 1.14 V at ss 85 C, above VDD.** The bleed was an lv NMOS with its gate at VSS,
whose leakage is weaker there than the clamp's subthreshold current. The bleed is now a long hv
NMOS that is always on, with its gate at VDD.

**A 40 um bleed device would not fold into the pixel.** It is drawn as four 10 um devices in
series, and the keeper as two.

## switch

**Quench took 0.66 ns at ss with VDDH 3.63 V**, where 0.9 VDDH lies furthest above the 2.45 V start
of the quench. The quench PMOS was widened from 5 um to 7 um (0.49 ns).

**RLATE came too late once the replica path was at the rated lengths.** With the quench PMOS at
9/0.5 um, the reset NMOS at 8/0.6 um and the replica and its detector at 0.5 um and 0.6 um, RLATE rose
1.71 to 1.85 times as late as DET fell in a normal reset (schematic pixel, every corner), outside the
1.4 to 1.7 window. The longer gates load REPLICA and slow the detector, while the anode falls as
before. The replica MIM is now 5 um square (38 fF), which gives 1.50 to 1.61 (1.53 to 1.61
extracted).

## timer

**The short end took 10.4 ns at ss 85 C.** The Schmitt trigger tripped 4 ns after the ramp reached
0 V, because its PMOS stack (0.3/2 um) was too weak and its feedback devices too large. The stack
is now 0.3/1 um with a small feedback device.

**Crowbar charge was 120 fC on each slow ramp (8 uA peak).** It flowed through the usual PMOS
feedback device. Feedback is now on the NMOS side only (41 fC and 2 uA at tt).

**The 47 ns point sat at V_DT = 0.27 V, deep in weak inversion,** because the short end was too
fast. The starving device's W/L was cut from 1.47 to 0.98 and its area raised to 20 um2, which gives
a mismatch sigma of 1.3% of the ramp time.

**A START 1.5 ns after re-arm made TEND 0.1 ns late,** because the weak Schmitt stack had not
pulled the trip node low yet. The trip node is now cleared, and the Schmitt supply gated, by START
low.

**A quick re-trigger ran 16% long at low V_DT.** The sink node and the channel charge of a long
five-device minimum-current stack took tens of nanoseconds to recover. The minimum current now comes
from one long sg13_hv device, and the sink node is cleared while START is low (under 1%).

**The short end's TEND came 4 ns after the ramp reached the trigger's threshold (5.7 ns in all at ss
85 C, extracted).** The Schmitt trigger's 0.3/1 um PMOS pair barely conducts at the trip, and the
falling ramp first pulls the trip node 0.2 V below ground. Extraction added about 1.2 ns, and the
pixel's dead time at V_DT = 1.08 V reached 9.4 ns against its 10 ns row (block testbench, ss_cold
85 C). The pair is now 1/1 um (4.4 ns at ss 85 C). That raises the trip, which shortened the longest
hold at ff -20 C to 115 ns, so the minimum-current device went from L = 10 um to 12 um (141 ns). The
crossings run had also found the short end at 5.32 ns with ss transistors and bcs passives at 85 C;
it is now 3.93 ns there, and that corner is kept in `signoff/timer.toml`.

## lshift

**With VDD at 1.08 V and VDDH at 3.63 V a plain cross-coupled shifter flipped late.** Its pull-downs
have only VDD of gate drive while the cross-coupled PMOS see the whole of VDDH, so the ratio that works
with both supplies low fails with the opposite pair. The pull-downs are now hv NMOS whose sources are
switched by the input buffer, and whose gates rest at VDD and are kicked about 0.5 V above it by a
30 fF MIM capacitor at the edge that turns them on. The cross-coupled PMOS are weak (0.3/1 um) keepers.

**With weak keepers the outputs rose slowly.** A pull-up assist stack was added on each side, enabled
only while its own node is still low (XD, XBD), so a pull-down never fights it.

**The rising Y lifted the level-down node YLO about 0.5 V above VDD** through the gate-drain capacitance
of its sense devices. An lv NMOS driven from the input (XM40) now holds YLO low while A is high.

**Without VDD the cell had no defined state.** A weak long PMOS pair gated by VDD now lifts XB when VDD
is absent, so the cell settles with Y low and YB high from either state, and the reset switch stays
open.

**Still over the block's own targets at ss** (these are not rows of the specification): the output delay
is 0.64 ns to 0.75 ns against 0.6 ns, and OFF rises in 0.92 ns to 1.09 ns against 0.8 ns, from the
block bench into 60 fF. The pixel's quench, reset and dead-time rows pass with these figures.

**hv gates left the rails by up to 0.5 V, and most hv devices were below their rated length.** The
`ratings` testbench (extracted pixel, a start-up and two photons) found 4.15 V across hv gates at
ff_hot -20 C, 4.09 V at ss 85 C with VDDH 3.63 V and 3.77 V at tt, against the 3.63 V that the
process specification's 3.3 V rating allows at the top of the VDDH range. Each fast edge of YB
coupled the Schmitt sense's light nodes 0.43 V to 0.53 V below VSS (YBN) and 0.6 V below it
(YBM). Also, 122 extracted hv fingers swung the whole VDDH at L 0.4 um (PMOS) or 0.45 um (NMOS),
below the rated 0.5 um and 0.6 um. Every full-swing hv device is now at the rated L, and the YB
sense is a skewed inverter behind an hv pass gate (YBS), which keeps YBN within 0.07 V of the rails.
A Schmitt at the rated L was no better, an XB-gated ratioed sense still left the rails by 0.16 V to
0.2 V, and a pass gate in front of the Schmitt made OFF 0.7 ns late.

**At the rated L the quench edge took 0.93 ns at ss 85 C.** Widening each device by the length
ratio bought nothing, because the hv stages load each other, and the 30 fF kick lifted the longer
pull-downs' gates only to 1.54 V. The kick capacitors are now 96 fF, the lv input buffer is about
twice as strong, and the assists and the output PMOS are narrower (0.735 ns schematic, 0.778 ns
extracted).

**With the larger kick capacitors the pull-downs' gates took up to 15 ns to return to VDD.** The
0.3/1 um restores were sized for 30 fF. They are now 1/1 um (1.4 ns to 4.7 ns).

**X and XB still leave the rails by 0.15 V to 0.25 V** (`ratings`, extracted: 3.88 V at ff_hot
-20 C, 3.87 V at ss 85 C with VDDH 3.63 V, 3.56 V at tt). When X rises, XD follows and turns the
12 um enable XM16 off, whose overlap and channel charge lift X while only the 0.3/1 um keeper holds
it. XB mirrors this through XM14, and at A's fall the downward kick of GXB pulls XB about 0.18 V
below VSS through XM7. AP's fall also gives AN a 0.09 V undershoot, which XB follows through XM7.
Outside the shifters' inner nodes, the anode rises up to 0.07 V over VDDH while R_H dips 0.09 V
below VSS, so the reset NMOS sees 3.78 V at ff_hot -20 C. Three attempts were made, and the first is
kept:
1. Every full-swing hv device at the rated L with the YB sense behind a pass gate, as above: 3.88 V
   at ff_hot -20 C and 3.87 V at ss 85 C with VDDH 3.63 V (extracted). A 1/1 um keeper in this cell
   took the X overshoot only from 0.14 V to 0.11 V and slowed the quench edge by 0.01 ns.
2. Half-size dummy PMOS on X and XB (10/0.5 um), driven in antiphase from XD and XBD through
   inverters whose low level is VDD, so that the dummies absorb the enables' channel charge: X and
   XB overshot by 0.07 V and 0.05 V instead of 0.14 V and 0.12 V, but XB's 0.16 V undershoot at A's
   fall remained (3.81 V at ff_hot -20 C, schematic), and the quench edge rose from 0.735 ns to
   0.786 ns (schematic), which points to about 0.83 ns extracted against the row's 0.8 ns. With
   dummy gates that swung to VSS the dummies themselves saw 3.96 V.
3. The enables moved to the VDDH side of each assist stack: the overshoot barely changed (0.05 V to
   0.11 V), because the enable's charge still reaches the output through the on device, and the
   falling node undershot to -0.39 V through the output-side device (4.06 V at tt with VDDH 3.63 V,
   schematic).
The rows hv_gate_max_fast and hv_gate_max_slow stay in `signoff/pending`. Two levers are left
untried: a kick capacitor driven by a signal that falls only after XB or X has risen, which removes
GXB's downward kick, and a smaller enable with a stronger, later-released hold.

## seq

**An avalanche in the reset before the trip was counted 12 ns late, with 26 pC through the diode
(sequence, ss_cold 85 C).** The reset NMOS held it at 2.1 mA with the anode near 1.45 V, DET stayed
high, and R ended only at the t_R time-out. A replica of the reset path in the switch now raises
RLATE, which ends R and enables the set: 1.7 ns and 4.6 pC at worst over every corner and both
supply crossings.

**The first replica detector fired at 1.5 to 2.1 times the normal fall, and the charge reached
5.8 pC at ss with VDDH 3.63 V, -20 C.** It was an hv PMOS from VDD, which turns on only below
VDD - Vtp, deep in the slow tail of the replica's fall, and is weak at 1.08 V. A VDDH inverter now
trips near 1.2 V and drives the level-down with a full swing (1.39 to 1.66 times the normal fall).

**A 0.8 ns GATE pulse early in the reset gave an extra count at ff_hot -20 C and 27 C**, on the
design as landed too. The anode was restored under GATE, so F was set as GATE fell, and the Q gated
by ROFF left a runt quench pulse that lifted the anode to 0.9 V. The F set now also needs ROFF low or
Qd low.

**The reset gate stayed on 1.76 ns after the anode was restored (ss_cold 85 C).** F came 0.15 ns
after the anode's 125 mV point, and the reset tail and the shifter added the rest. The tail is gone
and R falls from the F set itself (1.07 ns). The anode is within 45 mV of ground when R_H passes
0.5 V at every point.

**The drawn sequencer missed its own testbench at ss_cold** (START at 60.2 ns and R at 83 ns wrong,
at every temperature, extracted). The schematic had only 33 ps and 20 ps to spare there, and the
wiring added 91 ps from RLATE to START and 212 ps from TEND to R. The TEND-to-R chain and START were
placed in one row, which cut QIB from 9.1 fF to 4.4 fF and CLEARB from 4.8 fF to 2.3 fF, and M9,
M41, M46, M49, M50 and M78 were widened. The testbench now gives 0 errors with 37 ps and 50 ps to
spare at ss_cold.

**OUT crossed its count level while the supplies came up in the mask testbench** (ss_cold, on the
extracted pixel). With the fixture's 2 ns ramp every node of the sequencer sits near mid-supply
until VDD passes about two thresholds, and OUT reached 0.55 V against the 0.54 V count level just
as GATE cleared H. It reached 0.51 V before the sequencer was drawn, and the wider HN pull-down (M78)
and the wiring raised it. XM83 now pulls OUT down while GATE is high, so a gated pixel's OUT stays low
in any transient, power-up included: OUT now peaks at 0.38 V during that ramp (`mask`, ss_cold,
extracted).

**A GATE pulse of about 0.4 ns on an armed pixel gave a count with no photon (extracted pixel,
ss_cold 85 C).** `make gate-pulses` found it at 0.385 ns and from 0.426 ns to 0.465 ns at the pin,
and at no width at tt 27 C or ff_hot -20 C in 10 ps steps. QI fell again before it had cleared F,
while the quench shifter stretched Q's runt into a quench pulse that lifted the anode to 1.2 V. DET
rose with F still set, so H set and OUT counted. A lift that stayed below the trip left the anode at
0.25 V with no reset. F is now also held clear while QOFF is low, through a QOFF pull-up on FB and a
QOFF foot under its pull-down. The sweep then gives no count at any width at the three corners. A
further run with source pulses from 0.08 ns to 0.14 ns gave none either; at ss_cold 85 C those below
0.12 ns did not reach half VDD at the pin. The two pulses in `sequence` (0.29 ns and 0.44 ns, with the kit buffer's edges)
gave no count on the old pixel either, because the window is about 40 ps wide and moves with the
fixture's supplies and clamp bias. They stay as cases. The sequencer grew by one routing track
(19.6 um high, 0.5 um more), inside the timer's height.

## Layout

**Only the first PCell of a block reached the GDS.** KLayout writes only the PCell variants that are
placed in a cell. Each variant is now placed in a holder cell before the file is written and read
back with gdstk.

**pSD.b between neighbouring PMOS.** Each PCell draws its own pSD, which left gaps of 0.03 um to
0.13 um. One pSD rectangle now covers each PMOS row.

**M1.d on isolated strips.** The shared strip of abutted series devices (the Schmitt pull-up node,
the NAND series node) and via pads on 0.3 um strips were under 0.09 um2. The strips are wider and
the via pads taller.

**M1.b notches.** A via pad and a gate pad joined by a 0.16 um link left a 0.165 um notch. Tracks
now keep 0.18 um from pad edges, and gate vias land on the gate pad itself.

**NW.e1 at the VDDH wells.** Inside ThickGateOx the n-well must enclose an n+ tie by 0.62 um, not
the 0.24 um of the thin-oxide rule. The VDDH wells are larger.

**TM1.b at the replica MIM.** The cmim PCell insets its TopMetal1 by 0.48 um at 6 um by 6 um but
overhangs by 0.04 um at 10 um by 10 um. The bridge to the plate now overlaps the plate.

**The via_stack PCell raised a TypeError** when its row and column counts were strings. They are
passed as integers.

**V1.b on the ANODE via column.** A 0.40 um pitch left 0.21 um between vias. The pitch is 0.45 um.

**The timer's enable and reset devices were drawn with two fingers.** LVS passed, because it merges
fingers, but the schematic has one finger each and the junction areas differ. They are single
fingers again, and the lower logic row is 3.5 um taller.

**The two shifters, placed 0.6 um apart, broke NW.b and TGO.e.** Each shifter carries its VDDH
well and its thick oxide to both side edges. The two now abut, so the wells and the thick oxide
merge at the seam.

**Via stacks onto the blocks' wires broke M1.b and M2.b.** The lowest pad of a stack was the 0.38 um
square that an isolated pad needs for its area. That is wider than the 0.26 um to 0.29 um wires it
lands on, and it came within 0.18 um of the timer's next wire. The lowest pad is now a 0.29 um via
landing, and only the pads above it take the isolated size.

**Strap vias beyond the shifters' rails broke M1.d.** The search for free places on each strap ran
over the whole width of the pixel, past the end of the rails under it, and left lone Metal1 pads. It
now runs only over the blocks whose rails lie under the strap.

**A layout build failed by chance in a fresh clone** ('the fault's build failed', bondpad_code_pre.py
not found, `signoff/timer.toml`). The kit's PCell library writes some of its modules under fixed
names in the temp directory and deletes them after loading, and signoff builds the layout of each
fault beside the others. Every layout script now runs with a temp directory of its own.

**LVS merged VDD, VSS, X and XB in the redrawn shifter.** The default pull-up's full-length gate
bar touched the end caps of the upper PMOS row's gates. The upper rows moved up 0.2 um.

**pSD.b between the replica's refill PMOS and the detector's PMOS.** At 1.3 um wide, XM6 reached
above the pSD bridge, and the longer PCells left 0.16 um between their pSD. The bridge now runs to
the top of XM6.

**The wider shifters broke the pixel's wiring.** ROFF's Metal4 riser landed on the reset shifter's
AP via stack (LVS merged ROFF with AP), and the switch's VDD trunk came within 0.21 um of the GX
stack (M4.b). The riser now rises on the other side of OFF, and the trunk leaves the switch's VDD
rail 0.7 um further out.

**The pixel's LVS merged DET, TEND, RLATE and two more nets once the sequencer grew by 0.5 um.**
The routes above the sequencer were placed at fixed offsets from its height, so DET's Metal3 run moved
onto TEND's, which leaves the timer at a height of its own. DET now runs above TEND's run (1.17 um
over the sequencer), and the pixel matches again.

## Testbenches

**The start-up testbench stopped with 'timestep too small' at tt and ff_hot -20 C once the reset
replica was added**, at the VDDH-first pixel's timer end. Adding a dangling 1 Gohm resistor at an
unrelated node also let it run, so the trap integrator's step control, not the circuit, was at
fault. trtol=1 (7 by default) ran all nine points.

**The detector's block testbench read 5% faster or slower than the pixel.** DET was first loaded by
a single inverter, not by the stacked gates of the sequencer, and the avalanche came 2.5 ns after
arming, while Qd was still high. DET is now loaded by the sequencer itself, and the avalanche comes
30 ns after arming (0.330 ns against the pixel's 0.338 ns at ss_cold 85 C).

**The timer's ramp time, measured to the Schmitt output, was mostly the trigger's own delay.** The
ramp now ends where it crosses the trigger's threshold, taken from the slow V_DT = 0 V ramp.

**The sequence testbench wrote a constant zero for the avalanche current.** A `save` of a device
current is dropped when `alterparam` and `reset` rebuild the circuit, so it is given again before
the second transient.

**Every mismatch draw was identical.** An `.option seed=N` placed after the corner libraries has no
effect, because the first seed option read wins. The seed is now set ahead of the model libraries;
signoff's own runs do this.

**The start-up testbench's VDD-first pixel took over ten minutes to simulate.** When VDDH rose
and the avalanche current fell below the latching current, the SPAD model's state dropped, the
anode stepped back and the state latched again, at picosecond steps. The avalanche now holds only
while its state is near 1, so once quenched only a new photon starts another (benches/spad.sp);
the same pixel to 450 ns now takes 35 s.

**The start-up testbench did not converge (operating point at ss 27 C, transient at tt 85 C).** The
level shifter's default pull-up was two long PMOS in series, and their middle node floated to
several volts below VSS while VDDH rose with VDD already present. It is now one 0.3/20 um device.

**The start-up testbench still stopped with 'timestep too small' at some corners**, each time at a
regenerative edge: the quench as the VDD-first pixel's avalanche ended, a shifter leaving its forced
state, a timer trip, the end of a hold with VDDH absent. Three causes were found and fixed. The SPAD
model's state was a hard comparison, discontinuous at its threshold; it is now a steep tanh step. The
output buffers drove no load, so their outputs floated while VDD was absent; each now drives 10 fF,
as in the other testbenches. The two VDDH-first pixels ended in the same state and tripped at the
same instant; their VDD ramps are now 20 ns apart. Even then, with gear integration or the default
vntol and abstol, one of the nine corner points or another stopped, at a point that moved with every
change of method, tolerance or step limit (the kit's MOS models in ngspice often stop this way). With
trap, vntol 10 uV and abstol 10 pA, all nine ran; the testbench's figures are hundreds of
nanoseconds and tens of nanoamperes.

**Every probe of an inner net failed on the extracted pixel** ('no column v(xdut.xseq.f)'). signoff
rewrites a probe of the flat extraction to the flat name, v(xdut.xseq_f), and the waveform file
carries that name. `measure.py` now reads either form, and the model's own decks name the flat nets.

**The start-up testbench stopped again at ff_hot -20 C on the extracted pixel** ('timestep too small'
at wrong_vddh, 433 ns, just after the VDDH-first pixel's VDD ramp). With a 0.4 ns step limit in
place of 0.5 ns it ran at all nine points. The supply edges also moved 100 ns earlier, which leaves
the VDDH-absent current 150 ns to settle and the slowest pixel 470 ns to spare.

**Larger steps stopped the pixel testbenches at a supply node.** To save run time, the sequence
testbench was tried with a 0.2 ns or 0.5 ns step limit, with reltol 1e-3, and with trtol 10 or 20.
Each stopped with 'timestep too small' at node vdd or wrong_vddh at some point (at tt, at ff_hot -20 C
with VDDH 2.97 V, in the model's photon train, and in hold_long and gate_hold at ff_hot 85 C), always
at a regenerative edge after a long step. A supply through 1 mohm ran where 0.2 ohm and 2 ohm did
not, and the kit's MIM model is not the cause (plain capacitors stopped too). The testbenches keep
their 0.1 ns and 0.2 ns limits with reltol 1e-4 and the default trtol, except `matching`, which ran
all 50 samples with 0.2 ns and the same sigma as with 0.1 ns.

**A supply ramp of 10 us was reported to stop a pixel run at node vdd (ss_cold -20 C, gear).**
`startup_gated` with 10 us ramps runs at every corner and both temperature ends in either order
(`doc/slow_ramps.md`). The stop was met only in a copy with a 1 ns step limit, at 20.23 us, node
vddh, as the timer's Schmitt trigger tripped: the step control had accepted a 0.49 ns step into the
regenerative edge. trtol=1 or a 0.1 ns step limit ran it, and both testbenches that ramp the
supplies carry trtol=1.

**`hold_long` stopped at ss_cold 27 C with 'timestep too small' at node vdd, 539 ns into the run,**
once the sequencer had its extra track and devices (`make signoff`, extracted). The stop came at the
timer's end after the 0 V hold, a regenerative edge, with the 0.2 ns step limit. The testbench now
carries trtol=1, as the supply-ramp testbenches do, and runs at every corner (517 ns dead time at
that point). A 0.1 ns step limit also ran it, but took 40% longer.

**The summed simulation time of CI rose over its 9000 s budget in one run** after the shifters were
redrawn: 10692 s in a fresh clone's `.ci/run` on 8 cores (1676 s wall), against 7223 s before. The
extracted pixel has 378 devices instead of 342, most of them the fingers of the wider lv input
buffers. The sum moves with the machine's load: the same sequence run took 103 s alone but 278 s
among eight parallel runs, `make signoff` summed to 8961 s, and a later fresh clone of the same
design to 6913 s (1080 s wall). KLU in place of the Sparse solver gave the same figures on a
sequence and an event run, 10% to 13% faster, but in a whole `make signoff` it stopped one of the
50 `matching` samples (tt, sample 9) with 'timestep too small' at node vdd, so the decks keep the
Sparse solver. With the sequencer's flag change and trtol=1 on `hold_long`, a fresh clone summed to
8315 s (1283 s wall). An earlier `make signoff`, with a longer `sequence` deck and `hold_long`
stopped at one point, summed to 9030 s.

**The model record's long-hold run at ff_hot 85 C and V_DT = 0.7 V stopped** with 'timestep too
small' at node vdd, 29.1 ns into the run, near the end of the hold (`make model-record`, extracted,
after the shifters were redrawn). The run outside CI uses the testbench's 0.2 ns step limit, which
the earlier stops of this kind also met at a regenerative edge. `model/record.py` now writes such a
point with no transistor value and the note 'simulator stop', and the datasheet's plot leaves it out.
Since `hold_long` carries trtol=1 (above), that point runs to the end.

**The gate-voltage testbench first found the reset NMOS at 4.12 V** (ff_hot -20 C), gate R_H low
against an anode at 4.1 V. The SPAD bias rose in 10 ns with the supplies and lifted the anode above
VDDH through the junction, which the datasheet's power sequence avoids with a ramp of 1 us or more.
A 1 us ramp in the testbench took six times as long to simulate, so the bias is held from the start.

**The detector's bleed node rises to 4.0 V (extracted) and 4.9 V (schematic)** for about 1 ns
while SENSE falls in the reset (`ratings`, tt), between two 10 um hv NMOS whose other terminals stay
below 1.2 V. No node near it reaches that level, so coupling cannot lift it that far, and the cause
was not traced further. On the extracted pixel the bleed devices see at most 2.8 V across their gates,
within the row's 3.63 V, and at 10 um they are above the rated L.

## Mask logic and its flow

**The Icarus reset test saw no power-up reset, and 21 checks failed at the first SCLK edges.** RST_N
was initialised to 0 in its declaration, so it had no falling edge and the asynchronous reset never
fired in simulation. RST_N now starts unknown and is driven low at 1 ns.

**vvp crashed at start.** An automatic task argument had a default that referred to another argument.
Every argument is now passed explicitly.

**Icarus could not read the kit's cell models** ("sorry: ifnone with an edge-sensitive path"). Their
specify blocks hold only zero delays, so gate-level runs use `-gno-specify`.

**The synthesised netlist's ports came out in another order than the RTL's**, because `read_slang`
reorders them, and yosys's `write_spice` lists a cell's pins in Liberty's order (`or2_1` as A B X)
where the kit's SPICE has X A B. `tools/kit_netlist.py` writes each instance in the order of the
kit's own `.subckt` line and takes the module's port order explicitly.

**yosys's `check -assert` reported the outputs undriven**, because the kit cells were black boxes
without pin directions. The synthesis script reads the Liberty with `read_liberty -lib` first. A
yosys script expands no environment variable, so the Makefile links the Liberty into `build/logic/`.

**A photon in the first mask script met the previous photon's hold at ss_cold.** The dead time at
V_DT 0.401 V is 33 ns at ss_cold against 18 ns at tt. Counted photons are now 45 ns apart or more.

**The floorplan stopped with PDN-0185** (insufficient width for TopMetal1 straps), even with a 45 um
core. The platform's grid puts 2.2 um TopMetal stripes on a 75.6 um pitch, which needs a core over
about 50 um wide. `flow/pdn.tcl` keeps the platform's ring and Metal1 rails and leaves out the
stripes, so the core stays 25 um.

**OpenROAD crashed (signal 11 in `sta::CheckFanouts::check`)** when the report run asked for the
fanout violation count with one corner loaded. The report run counts the violators in
`report_check_types -violators` instead.

## Model

**The ramp came out 48% long at V_DT = 1.08 V (3% at 0 V, tt) from C_T times the swing over the
timer current.** The starving NMOS's drain is cleared while START is low, and its channel (up to
97 fF in triode) takes 5 fC to 39 fC of the ramp's 105 fC when START rises. The model subtracts that
charge, integrated from the sink's small-signal capacitance against its level at each V_DT.

**The trigger's delay from its static trip to TEND was 1.9 ns at 1.08 V but 12.6 ns at 0 V (tt).**
A slow ramp lingers at the trigger's fold, so the delay grows as the slope to the power -1/3. The
model interpolates in that variable between ramps measured at 1.08 V, 0.5 V and 0 V. A ramp forced
from a source read 2 ns to 4 ns long, because the PMOS stack's inner node had not charged as it does
on a ramp from VDD, so the measured ramps come from the timer itself.

**The jitter estimate was half what it should be.** The model's SENSE slope at the trip was
10.8 V/ns against 5.4 V/ns in `event`, because on the avalanche edge SENSE lags the anode through the
clamp although its DC gain is 1.0. The det deck now measures SENSE's slope over the anode's at the
trip (0.50 at tt).

**The anode load read 51 fF on a 0.1 V/ns ramp and 34 fF at 10 V/ns.** Slow ramps also charge the
inner nodes of the long bleed and keeper stacks. The load is taken at 10 V/ns, the avalanche's own
rate.

**The model testbench failed at 2 of 9 points on a garbled figure line.** ngspice's notes on stderr
landed inside stdout lines of a shared log. The two streams now go to separate files, and figures are
read from stdout only. A recovered operating point ("Dynamic gmin stepping failed") was also read as
a failure; only failed measures, errors and missing vectors now count.

**The MIM fault gave no value instead of failing `timer_short`.** Under a layout fault only labelled
nets keep their names, and with twice the MIM the 0 V hold (1065 ns at ss_cold, -20 C) outlasted the
testbench's 1000 ns window. The timer's layout now labels `ramp` and `trip`, and the 0 V case runs to
1300 ns.

**A MIM widened in w left the ramp unconnected in extraction.** The cmim PCell centres its via array,
so its top plate then starts 0.55 um in and misses the strip that ends at x = 10.7 um. Any resize of
this MIM in w must move that strip too.

**The flow stopped after the floorplan in CI** ("No rule to make target 2_1_floorplan.sdc"), once the
configurations ran side by side under `make -j`. The flow script inherited make's jobserver and its
-j and -k, and the stock flow's Makefile is not safe in parallel. `flow/flow.py` now clears MAKEFLAGS
and runs the flow with -j1.

**The model's detection delay moved from 0.7% to 6.9% from the transistors' (ss_cold) on the
extracted pixel.** The model's block testbenches carried the estimated wire loads (8 fF on the
anode, 3 fF on DET), while the drawn DET route climbs about 60 um to the sequencer (7.3 fF between
the blocks) and the anode joint is 4 um long (0.8 fF). The model testbench also ran its own event on
the schematic top beside the extracted blocks. It now lists the top among its cells, so its netlist
holds both the extracted blocks and the flat pixel, and it takes every wire load between the blocks
from that flat pixel. The error left at ss_cold (against 0.4% at tt) was not traced further. The
model lumps DET's wiring to ground, while the extraction couples a third of it to TEND and the
sequencer's own nets.
