* a, extracted by Magic
.subckt a P VDD VSS
C0 P VSS 3f
C1 VDD VSS 9f
.ends a
