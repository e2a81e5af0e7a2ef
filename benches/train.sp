* train: seeded Poisson photons with a gated window
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.include benches/train_photons.sp
.param vdt=0.401
* V_DT for 20 ns at tt, from 'signoff sim signoff/aqc.toml matching --corner tt --samples 0
* --at vdt=0.38,0.40,0.42' (23.21, 20.13 and 17.70 ns; extracted det, switch and timer, estimated
* wiring between blocks), interpolated on the log of the dead time

* power up with the gate high, release it to arm, gate the pixel off from 1200 ns to 1400 ns
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0)

.tran 20p 2050n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f)
.endc
.end
