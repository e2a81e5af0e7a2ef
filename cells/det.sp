* det: anode avalanche detector

.subckt det ANODE VCLAMP DET VDD VSS

* series clamp
XM1 ANODE VCLAMP SENSE VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Vth 0.61 V plus body effect holds SENSE near 0.94 V (tt), W for the ss_cold edge

* sense bleed
* The clamp's subthreshold current would charge SENSE towards VCLAMP during a long hold,
* so a weak sink is kept on SENSE. It is split into four series devices to fold into the pixel,
* and it is tied to VDD rather than gated so that DET does not carry its gate load.
XM2 SENSE VDD BLEED1 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.6 uA/um at L 10 um, four in series give 0.13 uA (tt)
XM3 BLEED1 VDD BLEED2 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 BLEED2 VDD BLEED3 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5 BLEED3 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* skewed first inverter
* The pull-up is a stack because SENSE sits only 0.3 V below VDD while the anode is held,
* and a single PMOS of the same strength leaks about 1 uA there at ff_hot.
XM6 SENSEB SENSE VSS VSS sg13_lv_nmos w=3.4u l=0.3u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u $ 4.8 uA/um at VGS 0.4 V (L 0.3 um, Vth 0.33 V) sets the 0.42 V trip
XM7 SENSEB SENSE STACK VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ W for the ss_cold DET fall after reset
XM8 STACK SENSE VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ upper half of the stack

* output inverter
XM9 DET SENSEB VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ low trip so DET falls early in reset
XM10 DET SENSEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the table inverter, which takes 50 ps into 10 fF (inverter_lv.csv)

.ends det
