* rate: seeded Poisson photons at one rate, for the count-rate curve
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.include build/rate/photons.sp
.param vdt=0.401
* V_DT for 20 ns at tt, as in the train testbench

* power up with the gate high and release it to arm
VGATE gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)

.tran 20p 1150n 0 0.1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f)
.endc
.end
