* matching: one photon at the 50 ns dead time
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=0.2957
* V_DT for 50 ns at tt, from 'signoff sim signoff/aqc.toml matching --corner tt --samples 0
* --at vdt=0.28,0.29,0.30' (59.47, 53.17 and 47.72 ns, before the top was drawn), interpolated on the
* log of the dead time; on the extracted pixel the 50 samples of 'signoff run' average 50.0 ns

* power up with the gate high, release it to arm, then one photon
VGATE gate_src 0 PWL(0 0 2n {vdd} 12n {vdd} 12.1n 0)
VPHOTON photon 0 PWL(0 0 25n 0 25.05n 1 25.15n 1 25.2n 0)

.tran 20p 100n 0 0.2n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(xdut.det) v(xdut.tend)
.endc
.end
