* lshift: 1.2 V to 3.3 V switch gate driver
.subckt lshift A Y YB OFF VDD VDDH VSS

* input buffer
XM1 AB A VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ A below 10 fF at ff (7.3 fF)
XM2 AB A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XM3 AP AB VDD VDD sg13_lv_pmos w=4.3u l=0.13u ng=4 as=1.1395p ad=0.817p ps=8.57u pd=5.82u $ drives the XC1 kick
XM4 AP AB VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=4 as=1.219p ad=0.874p ps=9.02u pd=6.12u $ sinks the X pull-down current
XM5 AN AP VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=4 as=1.431p ad=1.026p ps=10.22u pd=6.92u $ drives the XC2 kick
XM6 AN AP VSS VSS sg13_lv_nmos w=6.2u l=0.13u ng=4 as=1.643p ad=1.178p ps=11.42u pd=7.72u $ sinks the XB pull-down current

* bootstrapped pull-downs
* The sources of XM7 and XM8 are switched instead of their gates, so each is off at Vgs = 0
* in its idle state. The gates rest at VDD and are kicked about 0.5 V higher by XC1 and XC2
* at the edge that turns the device on, because 1.08 V of gate drive alone is too weak.
XM7 XB GXB AN VSS sg13_hv_nmos w=12u l=0.45u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ XB fall, gate at 1.6 V at ss 85 C
XM8 X GX AP VSS sg13_hv_nmos w=12u l=0.45u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ X fall, gate at 1.5 V at ss 85 C
XM9 GXB VDDH VDD VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restores the gate in about 3 ns
XM10 GX VDDH VDD VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps 2 ns pulses within 5% of the delay
XC1 GXB AP cap_cmim w=4.5u l=4.5u $ 30 fF
XC2 GX AN cap_cmim w=4.5u l=4.5u

* cross-coupled keepers
XM11 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the pull-downs win at 1.08 V and 3.63 V
XM12 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-up assist
* Each assist stack conducts only while its own node is still low (enable from XD or XBD), so a
* pull-down never fights it and sees only the keeper and the default pull-up.
XM13 HXB X VDDH VDDH sg13_hv_pmos w=10u l=0.4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ XB rise in 0.2 ns at ss 85 C
XM14 XB XBD HXB VDDH sg13_hv_pmos w=12u l=0.4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ enable next to XB isolates HXB
XM15 HX XB VDDH VDDH sg13_hv_pmos w=10u l=0.4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ X rise in 0.2 ns at ss 85 C
XM16 X XD HX VDDH sg13_hv_pmos w=12u l=0.4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* assist enable delay
XM17 XI X VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ minimum load on X
XM18 XI X VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM19 XD XI VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM20 XD XI VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM21 XBI XB VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM22 XBI XB VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM23 XBD XBI VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM24 XBD XBI VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* default state without VDD
* With VDD at 0 V both pull-downs are off. XM26 then lifts XB, which releases the keeper XM12 and
* turns on XM25, so the cell settles with Y low and YB high, also from the opposite state. XM26 is one
* long device: split in two, its middle node floated to several volts below VSS in transient while
* VDDH rose under VDD, and the start-up deck did not converge.
XM25 X XB VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM26 XB VDD VDDH VDDH sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.9 uA worst with VDD present, recovery under 120 ns without VDD

* output drivers
XM28 Y XB VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 60 fF, a larger PMOS slows XB more than it gains
XM29 Y XB VSS VSS sg13_hv_nmos w=4.6u l=0.45u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u
XM30 YB X VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM31 YB X VSS VSS sg13_hv_nmos w=4.6u l=0.45u ng=2 as=1.564p ad=0.874p ps=10.56u pd=5.36u

* YB high sense
XM32 YBN YB VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM33 YBN YB YBM VSS sg13_hv_nmos w=2.5u l=0.45u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ Schmitt, trips 0.73 V to 0.95 V below VDDH
XM34 YBM YB VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM35 VDDH YBN YBM VSS sg13_hv_nmos w=4u l=0.45u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ holds YBM up, sets the high trip
XM36 YBHI YBN VDDH VDDH sg13_hv_pmos w=2.5u l=0.4u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XM37 YBHI YBN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Y low sense
* XM40 holds YLO low while A is high. It also absorbs the kick that Y couples through XM38 and
* XM39 when Y rises, which would otherwise lift YLO about 0.5 V above VDD.
XM38 YLO Y VDD VDD sg13_hv_pmos w=6u l=0.4u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ on only below VDD - Vtp, trips 0.56 V to 0.70 V
XM39 YLO Y VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XM40 YLO AP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OFF gate
XM41 CLEARN YLO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM42 CLEARN YBHI VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small to limit coupling into CLEARN
XM43 CLEARN YLO NS VSS sg13_lv_nmos w=1.3u l=0.13u ng=2 as=0.442p ad=0.247p ps=3.96u pd=2.06u
XM44 NS YBHI VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XM45 NP CLEARN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM46 OFF AP NP VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XM47 OFF CLEARN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM48 OFF AP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ OFF falls through AP, ahead of the outputs

.ends lshift
