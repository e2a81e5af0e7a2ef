* switch: anode quench and reset switches

.subckt switch ANODE QN_H R_H RLATE VDD VDDH VSS

* quench switch
XM1 ANODE QN_H VDDH VDDH sg13_hv_pmos w=7u l=0.4u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ 215 uA/um at 3.3 V (L 0.4 um), binding case ss at VDDH 3.63 V

* reset switch
XM2 ANODE R_H VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 490 uA/um at 3.3 V (L 0.45 um), binding case ss at 85 C

* armed keeper
XM3 ANODE VDD KEEP VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.6 uA/um at L 10 um, two in series keep it below 0.5 uA at ff_hot with the anode high
XM4 KEEP VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset replica
* A twentieth of the reset switch discharges a MIM from VDDH, so its fall tracks the anode's with
* both supplies. The MIM is larger than a twentieth of the anode, so RLATE rises 1.4 to 1.7 times
* as late as DET falls in a normal reset.
XM5 REPLICA R_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same L as XM2
XM6 REPLICA R_H VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills REPLICA ahead of the quench switch
XC1 REPLICA VSS cap_cmim w=5.6u l=5.6u $ 47 fF

* replica detector
* The first inverter trips near 1.2 V, where REPLICA still falls fast, and drives the level-down
* with a full VDDH swing so that the hv PMOS there switches quickly at 1.08 V.
XM7 DONE REPLICA VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 DONE REPLICA VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9 LATEB DONE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 LATEB DONE VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM11 RLATE LATEB VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u $ seq input and wire
XM12 RLATE LATEB VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u

.ends switch
