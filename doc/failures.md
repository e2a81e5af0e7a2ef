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

## Testbenches

**Every mismatch draw was identical.** An `.option seed=N` placed after the corner libraries has no
effect, because the first seed option read wins. The seed is now set ahead of the model libraries;
signoff's own runs do this.
