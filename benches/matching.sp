* matching: one photon at the 50 ns dead time
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=0.2957
* V_DT for 50 ns at tt, from 'signoff sim signoff/aqc.toml matching --corner tt --samples 0
* --at vdt=0.28,0.29,0.30' (59.47, 53.17 and 47.72 ns; extracted det, switch and timer, estimated
* wiring between blocks), interpolated on the log of the dead time

* power up with the gate high, release it to arm, then one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)
VPHOTON photon 0 PWL(0 0 40n 0 40.05n 1 40.15n 1 40.2n 0)

.tran 20p 140n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(xdut.det) v(xdut.tend)
.endc
.end
