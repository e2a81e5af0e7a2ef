* aqc_pixel: quench and reset front end
.subckt aqc_pixel ANODE VCLAMP VDT GATE OUT VDD VDDH VSS

* anode path
XDET ANODE VCLAMP DET VDD VSS det
XSW ANODE QN_H R_H RLATE VDD VDDH VSS switch

* sequencer and dead-time timer
XSEQ DET GATE TEND QOFF ROFF RLATE Q R START OUT VDD VSS seq
XTMR START VDT TEND VDD VSS timer

* shifters: the quench switch takes YB, the reset switch takes Y
XLSQ Q Q_H QN_H QOFF VDD VDDH VSS lshift
XLSR R R_H RN_H ROFF VDD VDDH VSS lshift

* wire loads, estimated for a 20 um by 40 um pixel
XCWANODE ANODE VSS cparasitic c=8f
XCWQN QN_H VSS cparasitic c=6f
XCWR R_H VSS cparasitic c=6f
XCWRLATE RLATE VSS cparasitic c=3f
XCWDET DET VSS cparasitic c=3f
XCWQOFF QOFF VSS cparasitic c=4f
XCWROFF ROFF VSS cparasitic c=4f
XCWSTART START VSS cparasitic c=3f
XCWTEND TEND VSS cparasitic c=3f
XCWVDT VDT VSS cparasitic c=5f
.ends aqc_pixel
