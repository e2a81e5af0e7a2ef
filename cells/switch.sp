* switch: anode quench and reset switches

.subckt switch ANODE QN_H R_H RLATE VDD VDDH VSS

* quench switch
XM1 ANODE QN_H VDDH VDDH sg13_hv_pmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ 169 uA/um at 3.3 V (L 0.5 um, rated for the full VDDH), binding case ss at VDDH 3.63 V

* reset switch
XM2 ANODE R_H VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 394 uA/um at 3.3 V (L 0.6 um, rated for the full VDDH), binding case ss at 85 C

* armed keeper
XM3 ANODE VDD KEEP VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.6 uA/um at L 10 um, two in series keep it below 0.5 uA at ff_hot with the anode high
XM4 KEEP VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset replica
* A twentieth of the reset switch discharges a MIM from VDDH, so its fall tracks the anode's with
* both supplies. The MIM is larger than a twentieth of the anode, so RLATE rises 1.4 to 1.7 times
* as late as DET falls in a normal reset.
XM5 REPLICA R_H VSS VSS sg13_hv_nmos w=0.4u l=0.6u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same L as XM2
XM6 REPLICA R_H VDDH VDDH sg13_hv_pmos w=1.3u l=0.5u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ refills REPLICA ahead of the quench switch
XC1 REPLICA VSS cap_cmim w=5u l=5u $ 38 fF

* replica detector
* The first inverter trips near 1.2 V, where REPLICA still falls fast, and drives the level-down
* with a full VDDH swing so that the hv PMOS there switches quickly at 1.08 V. Each hv gate here
* swings the whole VDDH against its source or drain, so each is drawn at the rated length.
XM7 DONE REPLICA VDDH VDDH sg13_hv_pmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ sets the trip with XM8
XM8 DONE REPLICA VSS VSS sg13_hv_nmos w=0.8u l=0.6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM9 LATEB DONE VDD VDD sg13_hv_pmos w=1.3u l=0.5u as=0.442p ad=0.442p ps=3.28u pd=3.28u
XM10 LATEB DONE VSS VSS sg13_hv_nmos w=0.8u l=0.6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM11 RLATE LATEB VDD VDD sg13_lv_pmos w=1.68u l=0.13u as=0.571p ad=0.571p ps=4.04u pd=4.04u $ seq input and wire
XM12 RLATE LATEB VSS VSS sg13_lv_nmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u

.ends switch
