* gate_pulse: one short GATE pulse on an armed pixel, then a photon
.include benches/spad.sp
.include cells/aqc_pixel.sp
.param vdt=1.08 width=0.29n

* supplies through 1 ohm, up from 0 V in 10 ns
VVDD vdd_src 0 PWL(0 0 10n {vdd})
RVDD vdd_src vdd 1
VVDDH vddh_src 0 PWL(0 0 10n {vddh})
RVDDH vddh_src vddh 1

* SPAD bias, 2.5 V above breakdown, present from the start as in the ratings testbench
VCATHODE cathode_src 0 12.5
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
XSPAD cathode anode photon spad
.ic v(cathode)=12.5 v(cathode_src)=12.5

* bias pins
VVCLAMP vclamp_src 0 PWL(0 0 10n 1.6)
RVCLAMP vclamp_src vclamp 10
VVDT vdt_src 0 PWL(0 0 10n {vdt})
RVDT vdt_src vdt 1k
CVDT vdt 0 0.5p

* GATE through a kit buffer from a source with 100 ps edges: high through the supply ramps, low at
* 30 ns, then one pulse of the swept width at the source's half level at 50 ns
VGATE gate_src 0 PWL(0 0 10n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} {50n + width} {vdd} {50.1n + width} 0)
XGATE gate gate_src vdd 0 sg13g2_buf_1

* pixel and its output load
XDUT anode vclamp vdt gate out vdd vddh 0 aqc_pixel
XLOAD out_buffered out vdd 0 sg13g2_buf_1
CLOAD out_buffered 0 20f

* a photon 25 ns after the pulse, which must be counted
VPHOTON photon 0 PWL(0 0 75n 0 75.05n 1 75.15n 1 75.2n 0)

.tran 20p 85n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(gate) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) @b.xspad.baval[i]
run
wrdata waves.txt v(vdd_src) v(gate) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f) @b.xspad.baval[i]
.endc
.end
