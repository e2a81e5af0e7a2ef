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

.ends aqc_pixel
