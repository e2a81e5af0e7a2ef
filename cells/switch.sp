* switch: anode quench and reset switches

.subckt switch ANODE QN_H R_H VDD VDDH VSS

* quench switch
XM1 ANODE QN_H VDDH VDDH sg13_hv_pmos w=7u l=0.4u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ 215 uA/um at 3.3 V (L 0.4 um), binding case ss at VDDH 3.63 V

* reset switch
XM2 ANODE R_H VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 490 uA/um at 3.3 V (L 0.45 um), binding case ss at 85 C

* armed keeper
XM3 ANODE VDD KEEP VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.6 uA/um at L 10 um, two in series keep it below 0.5 uA at ff_hot with the anode high
XM4 KEEP VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XCW1 ANODE VSS cparasitic c=2f
XCW2 QN_H VSS cparasitic c=1f
XCW3 R_H VSS cparasitic c=1f

.ends switch
