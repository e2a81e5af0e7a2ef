* ratings: every device's gate voltage over a start-up and two photons
.include benches/spad.sp
.include cells/aqc_pixel.sp
.param vdt=1.08

* supplies through 1 ohm, up from 0 V in 10 ns
VVDD vdd_src 0 PWL(0 0 10n {vdd})
RVDD vdd_src vdd 1
VVDDH vddh_src 0 PWL(0 0 10n {vddh})
RVDDH vddh_src vddh 1

* SPAD bias, 2.5 V above breakdown, present from the start
* A bias ramped as fast as the supplies lifts the anode over VDDH through the junction, which the
* datasheet's power sequence avoids with a ramp of 1 us or more; the bias is therefore held from t = 0.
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

* gate high through the supply ramps, then low, through a kit buffer
VGATE gate_src 0 PWL(0 0 10n {vdd} 30n {vdd} 30.1n 0)
XGATE gate gate_src vdd 0 sg13g2_buf_1

* pixel and its output load
XDUT anode vclamp vdt gate out vdd vddh 0 aqc_pixel
XLOAD out_buffered out vdd 0 sg13g2_buf_1
CLOAD out_buffered 0 20f

* two photons 25 ns apart, once armed
VPHOTON photon 0 PWL(0 0 60n 0 60.05n 1 60.15n 1 60.2n 0 85n 0 85.05n 1 85.15n 1 85.2n 0)

.tran 20p 110n 0 0.1n uic
.control
run
set filetype=binary
write ratings.raw
.endc
.end
