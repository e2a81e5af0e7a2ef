* aqc_pixel, extracted by Magic
.subckt aqc_pixel ANODE VDD VSS
X0 QN_H ANODE VSS VSS sg13_hv_nmos w=1u l=0.45u
C0 ANODE VSS 10f
C1 QN_H ANODE 2e-15
C2 VSS QN_H 5.0f
C3 xa_n1 VSS 1f
.ends aqc_pixel
