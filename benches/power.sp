* power: 10 Mcount/s at the 20 ns dead time
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.param vdt=0.401
* V_DT for 20 ns at tt, from 'signoff sim signoff/aqc.toml matching --corner tt --samples 0
* --at vdt=0.38,0.40,0.42' (23.21, 20.13 and 17.70 ns; extracted det, switch and timer, estimated
* wiring between blocks), interpolated on the log of the dead time

* power up with the gate high, release it to arm, then a photon every 100 ns
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)
VPHOTON photon 0 PULSE(0 1 100n 50p 50p 100p 100n 12)

.tran 20p 1250n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) i(vvdd) i(vvddh)
.endc
.end
