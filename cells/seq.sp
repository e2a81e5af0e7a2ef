* seq: pixel sequencer
* H is an SR latch: clear = TEND or GATE, and clear wins; set = DET and not GATE and (not Qd or F).
* Q = H or GATE, passed on only while the reset switch is sensed off (ROFF); START = H; OUT = H.
* F (re-armed) is set when DET falls while Q is low, and cleared by Q. Qd is Q with a slow fall of t_R,
* so t_R is only a time-out for a reset that never brings the anode down.
* R = not Q and Qd and not Fd and QOFF: the reset switch closes once the quench switch is sensed off
* and opens t_tail after F. Gates are minimum-length lv devices sized from inverter_lv.csv: 0.42 um
* NMOS with 0.84 um PMOS for a 50 ps gate into 5 fF; series stacks are widened by their depth.
.subckt seq DET GATE TEND QOFF ROFF Q R START OUT VDD VSS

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
XM9 CLEARB TEND VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM10 CLEARB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* re-arm flag: set by DET low with Q low, cleared by Q
XM11 FSET_p QI VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ re-arm path, DET fall to FB fall in two gates
XM12 FSET DET FSET_p VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06
XM13 FSET QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM14 FSET DET VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM15 FB_p FSET VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM16 FB F FB_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM17 FB FSET VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM18 FB F VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM19 F_p QI VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM20 F FB F_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM21 F QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM22 F FB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* set enable: not Qd, or F
XM23 ARM QD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM24 ARM FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM25 ARM QD ARM_n1 VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM26 ARM_n1 FB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* set, gated by GATE and TEND so that clear wins
XM27 SETB DET VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ DET to H in two gates
XM28 SETB GATEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM29 SETB ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM30 SETB TENDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM31 SETB DET SETB_n1 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ four in series, so three times the inverter's NMOS
XM32 SETB_n1 GATEB SETB_n2 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM33 SETB_n2 ARM SETB_n3 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM34 SETB_n3 TENDB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06

* hold latch H
XM35 H SETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ drives three gates and wire
XM36 H HB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM37 H SETB H_n1 VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM38 H_n1 HB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM39 HB H VDD VDD sg13_lv_pmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06 $ feedback gate kept small so the set wins quickly
XM40 HB CLEARB VDD VDD sg13_lv_pmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM41 HB H HB_n1 VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM42 HB_n1 CLEARB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* quench command, held until the reset switch is off
XM43 QIB_p H VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM44 QIB GATE QIB_p VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
XM45 QIB H VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM46 QIB GATE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM47 QI QIB VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM48 QI QIB VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM49 Q_p QIB VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ shifter input and wire, rises in 40 ps at tt
XM50 Q ROFFB Q_p VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06
XM51 Q QIB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM52 Q ROFFB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* Qd: fast rise, slow fall
XM53 ZQ QI VDD VDD sg13_lv_pmos w=0.15u l=2u as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 $ t_R about 6 ns at tt with XCQ
XM54 ZQ QI VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XCQ ZQ VSS cap_cmim w=4u l=4u
XM55 QD ZQ VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM56 QD ZQ VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* Fd: slow rise by the reset tail
XM57 ZF F VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ fast, so Fd falls at once when F is cleared
XM58 ZF F VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 $ t_tail about 0.4 ns at tt
XCF ZF VSS cparasitic c=4f
XM59 FD ZF VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM60 FD ZF VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM61 FDB FD VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM62 FDB FD VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06

* reset command
XM63 RB QD VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ R = not RB: reset while Qd, not Q, not Fd and QOFF
XM64 RB QIB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM65 RB FDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM66 RB QOFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM67 RB QD RB_n1 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06 $ four in series, the R rise sets the reset's start
XM68 RB_n1 QIB RB_n2 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM69 RB_n2 FDB RB_n3 VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM70 RB_n3 QOFF VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM71 R RB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ shifter input and wire
XM72 R RB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06

* timer start and output
XM73 HN H VDD VDD sg13_lv_pmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06
XM74 HN H VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=1.428e-13 ad=1.428e-13 ps=1.52e-06 pd=1.52e-06
XM75 START HN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ timer input and wire
XM76 START HN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
XM77 OUT HN VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=5.712e-13 ad=5.712e-13 ps=4.04e-06 pd=4.04e-06 $ pin, a kit buffer and column wire
XM78 OUT HN VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=2.856e-13 ad=2.856e-13 ps=2.36e-06 pd=2.36e-06

* wire loads
XCWZQ ZQ VSS cparasitic c=1f
XCWZF ZF VSS cparasitic c=1f
XCWH H VSS cparasitic c=2f
XCWQI QI VSS cparasitic c=2f
.ends seq
