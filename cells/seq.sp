* seq: pixel sequencer
.subckt seq DET GATE TEND QOFF ROFF RLATE Q R START OUT VDD VSS

* input inverters
XM1 GATEB GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ 2:1 for equal edges, GATE input below 3 fF
XM2 GATEB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM3 TENDB TEND VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM4 TENDB TEND VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM5 ROFFB ROFF VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM6 ROFFB ROFF VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* hold clear, active low
XM7 CLEARB_p TEND VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM8 CLEARB GATE CLEARB_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM9 CLEARB TEND VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ twice M10: the timer end reaches R through CLEARB
XM10 CLEARB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* re-arm flag: set by DET low with Q low, cleared by Q and while QOFF is low
* A GATE pulse of a few hundred ps can end before QI has flipped the flag, while the quench shifter
* stretches Q into a runt quench that lifts the anode through the trip. QOFF stays low through that
* quench, so the flag stays clear and the lifted anode is not counted.
* The set also needs the reset drive under way (ROFF low) or Q long gone (Qd low). A GATE pulse
* that ends early in the reset can leave a runt quench pulse, which lifts a restored anode after DET
* has fallen, and a flag set from that stale DET would count it.
XM11 FSET_p1 QI VDD VDD sg13_lv_pmos w=3.6u l=0.13u as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 $ three in series, FSET also ends R
XM12 FSET_p2 ROFF FSET_p1 VDD sg13_lv_pmos w=3.6u l=0.13u as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
XM13 FSET_p2 QD FSET_p1 VDD sg13_lv_pmos w=3.6u l=0.13u as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
XM14 FSET DET FSET_p2 VDD sg13_lv_pmos w=3.6u l=0.13u as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
XM15 FSET QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM16 FSET DET VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM17 FSET ROFF FSET_n1 VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM18 FSET_n1 QD VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM19 FB_p FSET VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM20 FB F FB_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM84 FB QOFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ clears F while the quench switch is on
XM21 FB FSET FB_n VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM22 FB F FB_n VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM85 FB_n QOFF VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ two fingers, so the foot slows FB's fall little
XM86 FB_n QOFF VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM23 F_p QI VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM24 F FB F_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM25 F QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM26 F FB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* set enable: not Qd, or F
XM27 ARM QD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM28 ARM FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM29 ARM QD ARM_n1 VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM30 ARM_n1 FB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* set, gated by GATE and TEND so that clear wins
* RLATE stands in for the set enable. An avalanche that holds the anode above the trip through the
* reset keeps DET high, so it is counted as soon as the replica has had time to bring the anode down.
XM31 SETB DET VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ DET to H in two gates
XM32 SETB GATEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM33 SETB ARM SETB_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM34 SETB_p RLATE VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM35 SETB TENDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM36 SETB DET SETB_n1 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ four in series, so three times the inverter's NMOS
XM37 SETB_n1 GATEB SETB_n2 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM38 SETB_n2 ARM SETB_n3 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM39 SETB_n2 RLATE SETB_n3 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM40 SETB_n3 TENDB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06

* hold latch H
XM41 H SETB VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ drives three gates and wire, wider than M42 for the set edge to START
XM42 H HB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM43 H SETB H_n1 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM44 H_n1 HB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM45 HB H VDD VDD sg13_lv_pmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06 $ feedback gate kept small so the set wins quickly
XM46 HB CLEARB VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ twice M45: the timer end reaches R through HB
XM47 HB H HB_n1 VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM48 HB_n1 CLEARB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* quench command, held until the reset switch is off
XM49 QIB_p H VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ QIB rises on the timer end's path to R
XM50 QIB GATE QIB_p VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06
XM51 QIB H VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM52 QIB GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM53 QI QIB VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM54 QI QIB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM55 Q_p QIB VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ shifter input and wire, rises in 40 ps at tt
XM56 Q ROFFB Q_p VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06
XM57 Q QIB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM58 Q ROFFB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* Qd: fast rise, slow fall
XM59 ZQ QI VDD VDD sg13_lv_pmos w=0.15u l=2u as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 $ t_R about 6 ns at tt with XCQ
XM60 ZQ QI VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XCQ ZQ VSS cap_cmim w=4u l=4u
XM61 QD ZQ VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM62 QD ZQ VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* reset command
* R is also ended directly by FSET, ahead of the latch, and by RLATE, ahead of the hold.
XM63 RB QD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ reset while Qd, not Q, not F and QOFF
XM64 RB QIB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM65 RB FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM66 RB QOFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM67 RB QD RB_n1 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ four in series, the R rise sets the reset's start
XM68 RB_n1 QIB RB_n2 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM69 RB_n2 FB RB_n3 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM70 RB_n3 QOFF VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM71 R RB R_p1 VDD sg13_lv_pmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ shifter input and wire, three in series
XM72 R_p1 FSET R_p2 VDD sg13_lv_pmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XM73 R_p2 RLATE VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XM74 R RB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM75 R FSET VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM76 R RLATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* timer start and output
XM77 HN H VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM78 HN H VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ its fall raises START and OUT
XM79 START HN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ timer input and wire
XM80 START HN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM81 OUT HN VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ pin, a kit buffer and column wire
XM82 OUT HN VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM83 OUT GATE VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ OUT stays low while GATE is high, also as the supplies come up

.ends seq
