* Cells for the gate-voltage tests
.subckt inner IN OUT VDDH VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 OUT IN VDDH VDDH sg13_hv_pmos w=1u
+ l=0.5u
XM3 mid IN VSS VSS sg13_hv_nmos w=1u l=0.6u $ rated
XM4 mid2 IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inner

.subckt pix A B VDD VDDH VSS
X1 A b_in VDDH VSS inner
XM5 B b_in VDDH VDDH sg13_hv_pmos w=2u l=0.4u
XM6 B VDD VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends pix
