* b, extracted by Magic
.subckt b Y Z VSS
C0 n1 Y 1f
C1 Z VSS 4f
.ends b
