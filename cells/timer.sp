* timer: dead-time one-shot
.subckt timer START VDT TEND VDD VSS

* start buffer
XM1 start_inv START VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 start_inv START VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 enable start_inv VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives XM5 and XM6, 12 fF
XM4 enable start_inv VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ramp capacitor and reset
* The bottom plate goes to VDD so that its substrate parasitic stays off the ramp node.
XC1 ramp VDD cap_cmim w=10u l=10u $ 150 fF, 100 um2 keeps its draw near 0.1%
XM5 ramp enable VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0 V to within 10 mV of VDD in 1.1 ns, ss 85 C

* discharge path
XM6 ramp enable sink VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ under 50 mV at the short-end current
XM7 sink VDT VSS VSS sg13_lv_nmos w=4.4u l=4.5u as=1.496p ad=1.496p ps=9.48u pd=9.48u $ ramp 1.4 ns at 1.08 V ss 85 C, 20 um2 for 1.3% at 47 ns

* minimum current
* A thick-oxide device sets the V_DT = 0 V hold. A stack of long thin-oxide devices holds enough
* channel charge to make a START that follows re-arm closely run 10% long.
XM8 sink VDD VSS VSS sg13_hv_nmos w=0.32u l=12u as=0.1088p ad=0.1088p ps=1.32u pd=1.32u $ 141 ns ff -20 C to 591 ns ss -20 C

* sink clear
* Sink is cleared while START is low. Otherwise the charge it shares with the ramp depends on how
* long the timer was armed, and a START 1.5 ns after re-arm runs 3.5% long.
XM9 sink start_inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* schmitt trigger
* Feedback is on the NMOS side only. The falling trip is then the stack's own threshold and no
* PMOS feedback device draws crowbar current through the slow part of the ramp.
XM10 schmitt_supply start_inv VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 pullup ramp schmitt_supply VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ falling trip 0.53 V ss to 0.69 V ff; W for a 4.4 ns short end at ss 85 C
XM12 trip ramp pullup VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 pulldown ramp VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, limits crowbar near the trip to 2 uA at tt
XM14 trip ramp pulldown VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15 VDD trip pulldown VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.38 V hysteresis at tt

* trip clear
* The weak stack alone takes several ns to pull the trip node low after a short ramp, so it is
* cleared with START low to let the next START follow 1.5 ns after re-arm.
XM16 trip start_inv VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output gate
* TEND is gated with START so that it falls one gate delay after START, before the ramp recovers.
XM17 tend_inv START VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 tend_inv trip VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 tend_inv START nand VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 nand trip VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM21 TEND tend_inv VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 fF load
XM22 TEND tend_inv VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends timer
