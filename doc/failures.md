# Design failures

Each entry is a failure met while the blocks were designed and joined, with its cause and its fix.
Figures come from block testbenches on the schematic unless a row name says otherwise.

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

## seq

**F is set only 0.05 ns to 0.25 ns after the anode has fallen to 125 mV.** DET falls late in reset at
the slow corners, and the F path adds two gates. A photon in that window meets an anode below 125 mV
with F still low; the sequence case of a photon at the dead time plus 0.2 ns passes at every corner,
but with little margin. No fix yet: a faster DET fall, or F taken from the reset switch's own sense,
would widen it.

## Testbenches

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
