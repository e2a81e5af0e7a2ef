* train: seeded Poisson photons with a gated window
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.include benches/train_photons.sp
.param vdt=0.7

* release the gate to arm, gate the pixel off from 1200 ns to 1400 ns
VGATE gate_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0)

.tran 20p 2050n 0 0.1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(xspad.held) v(anode) v(out) v(xdut.r) v(xdut.xseq.f)
.endc
.end
