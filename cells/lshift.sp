* lshift: 1.2 V to 3.3 V switch gate driver
.subckt lshift A Y YB OFF VDD VDDH VSS

* input buffer
XM1 AB A VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ A below 10 fF at ff (9.1 fF)
XM2 AB A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM3 AP AB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ drives the XC1 kick
XM4 AP AB VSS VSS sg13_lv_nmos w=11u l=0.13u ng=8 as=2.503p ad=2.09p ps=17.39u pd=14.04u $ sinks the X pull-down current
XM5 AN AP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ drives the XC2 kick
XM6 AN AP VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u $ sinks the XB pull-down current

* bootstrapped pull-downs
* The sources of XM7 and XM8 are switched instead of their gates, so each is off at Vgs = 0
* in its idle state. The gates rest at VDD and are kicked about 0.7 V higher by XC1 and XC2
* at the edge that turns the device on, because 1.08 V of gate drive alone is too weak. With
* VDD absent the gates sit at 0 V under a drain at VDDH, so both are drawn at L 0.6 um.
XM7 XB GXB AN VSS sg13_hv_nmos w=12u l=0.6u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ XB fall, gate at 1.8 V at ss 85 C
XM8 X GX AP VSS sg13_hv_nmos w=12u l=0.6u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ X fall
XM9 GXB VDDH VDD VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores the gate within 5 ns of each kick
XM10 GX VDDH VDD VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 GXB AP cap_cmim w=11.4u l=5.6u $ 96 fF
XC2 GX AN cap_cmim w=11.4u l=5.6u

* cross-coupled keepers
XM11 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the pull-downs win at 1.08 V and 3.63 V
XM12 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-up assist
* Each assist stack conducts only while its own node is still low (enable from XD or XBD), so a
* pull-down never fights it and sees only the keeper and the default pull-up.
XM13 HXB X VDDH VDDH sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ XB rise, narrow to keep the load on X light
XM14 XB XBD HXB VDDH sg13_hv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ enable next to XB isolates HXB
XM15 HX XB VDDH VDDH sg13_hv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ X rise
XM16 X XD HX VDDH sg13_hv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* assist enable delay
XM17 XI X VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum load on X
XM18 XI X VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 XD XI VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 XD XI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 XBI XB VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 XBI XB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 XBD XBI VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM24 XBD XBI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* default state without VDD
* With VDD at 0 V both pull-downs are off. XM26 then lifts XB, which releases the keeper XM12 and
* turns on XM25, so the cell settles with Y low and YB high, also from the opposite state. XM26 is one
* long device: split in two, its middle node floated to several volts below VSS in transient while
* VDDH rose under VDD, and the start-up deck did not converge.
XM25 X XB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM26 XB VDD VDDH VDDH sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.9 uA worst with VDD present, recovery under 120 ns without VDD

* output drivers
XM28 Y XB VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ narrow, because XB and X carry the quench edge
XM29 Y XB VSS VSS sg13_hv_nmos w=6u l=0.6u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XM30 YB X VDDH VDDH sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM31 YB X VSS VSS sg13_hv_nmos w=6u l=0.6u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ YB fall into the 9 um quench PMOS

* YB high sense
* The sense sees YB through the pass gate XM34 and XM35, so that the fast edges of YB reach its
* gates slowed and do not couple YBN beyond the rails.
XM34 YBS VDDH YB VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM35 YBS VSS YB VDDH sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM32 YBN YBS VDDH VDDH sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ strong against XM33, trips within 0.1 V of VDDH
XM33 YBN YBS VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM36 YBHI YBN VDDH VDDH sg13_hv_pmos w=3u l=0.5u ng=4 as=0.795p ad=0.57p ps=6.62u pd=4.52u
XM37 YBHI YBN VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Y low sense
* XM40 holds YLO low while A is high. It also absorbs the kick that Y couples through XM38 and
* XM39 when Y rises, which would otherwise lift YLO about 0.5 V above VDD.
XM38 YLO Y VDD VDD sg13_hv_pmos w=7.5u l=0.5u ng=4 as=1.988p ad=1.425p ps=13.37u pd=9.02u $ on only below VDD - Vtp
XM39 YLO Y VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM40 YLO AP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OFF gate
XM41 CLEARN YLO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM42 CLEARN YBHI VDD VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small to limit coupling into CLEARN
XM43 CLEARN YLO NS VSS sg13_lv_nmos w=1.3u l=0.13u ng=2 as=0.442p ad=0.247p ps=3.96u pd=2.06u
XM44 NS YBHI VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM45 NP CLEARN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM46 OFF AP NP VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM47 OFF CLEARN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM48 OFF AP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ OFF falls through AP, ahead of the outputs

.ends lshift
