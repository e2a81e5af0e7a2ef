* mask: the synthesised mask logic driving the pixel's gate
.include benches/spad.sp
.include benches/fixture.sp
.include cells/aqc_pixel.sp
.include build/logic/pixel_ctrl.sp
.param vdt=0.401
* V_DT for 20 ns at tt, as in the power and train testbenches. The hold then lasts from 11.5 ns
* (ff_hot) to 33 ns (ss_cold), so an update edge 3 ns after a photon falls inside its hold, and
* counted photons are placed 45 ns apart or more.

* mask logic on the pixel's supply, its gate_seq into the fixture's 50 ohm gate line
XCTRL sclk rst_n sdi update col_gate sdo mask gate_src vdd 0 pixel_ctrl
XSDOLOAD sdo_next sdo vdd 0 sg13g2_buf_1

* configuration lines from the column, with their line capacitance
RSCLK sclk_src sclk 50
CSCLK sclk 0 0.2p
RRSTN rst_n_src rst_n 50
CRSTN rst_n 0 0.2p
RSDI sdi_src sdi 50
CSDI sdi 0 0.2p
RUPDATE update_src update 50
CUPDATE update 0 0.2p
RCOLGATE col_gate_src col_gate 50
CCOLGATE col_gate 0 0.2p

* reset held from power-up to 10 ns, column gate released at 20 ns
VRSTN rst_n_src 0 PWL(0 0 10n 0 10.1n {vdd})
VCOLGATE col_gate_src 0 PWL(0 0 2n {vdd} 20n {vdd} 20.1n 0)

* chain script, with data and update set 3 ns or more ahead of each SCLK edge
*   60 ns   shift 1 in, no update
*   70 ns   shift 0 in, the 1 leaves the chain: the photon at 85 ns is counted
*   130 ns  shift 1 in
*   140 ns  update: masked, the photons at 155 and 175 ns are silent
*   190 ns  shift 0 in
*   200 ns  update: unmasked, the photon at 215 ns is counted
*   265 ns  shift 1 in: the photon at 275 ns is counted
*   278 ns  update in that photon's hold: no second count, the photon at 300 ns is silent
*   320 ns  shift 0 in
*   330 ns  update: unmasked, the photon at 350 ns is counted
VSCLK sclk_src 0 PWL(0 0
+ 60n 0 60.1n {vdd} 63n {vdd} 63.1n 0
+ 70n 0 70.1n {vdd} 73n {vdd} 73.1n 0
+ 130n 0 130.1n {vdd} 133n {vdd} 133.1n 0
+ 140n 0 140.1n {vdd} 143n {vdd} 143.1n 0
+ 190n 0 190.1n {vdd} 193n {vdd} 193.1n 0
+ 200n 0 200.1n {vdd} 203n {vdd} 203.1n 0
+ 265n 0 265.1n {vdd} 268n {vdd} 268.1n 0
+ 278n 0 278.1n {vdd} 281n {vdd} 281.1n 0
+ 320n 0 320.1n {vdd} 323n {vdd} 323.1n 0
+ 330n 0 330.1n {vdd} 333n {vdd} 333.1n 0)
VSDI sdi_src 0 PWL(0 0
+ 55n 0 55.1n {vdd} 67n {vdd} 67.1n 0
+ 125n 0 125.1n {vdd} 137n {vdd} 137.1n 0
+ 260n 0 260.1n {vdd} 267n {vdd} 267.1n 0)
VUPDATE update_src 0 PWL(0 0
+ 135n 0 135.1n {vdd} 147n {vdd} 147.1n 0
+ 195n 0 195.1n {vdd} 207n {vdd} 207.1n 0
+ 273n 0 273.1n {vdd} 285n {vdd} 285.1n 0
+ 325n 0 325.1n {vdd} 337n {vdd} 337.1n 0)

* photons
VPHOTON photon 0 PWL(0 0
+ 40n 0 40.05n 1 40.15n 1 40.2n 0
+ 85n 0 85.05n 1 85.15n 1 85.2n 0
+ 155n 0 155.05n 1 155.15n 1 155.2n 0
+ 175n 0 175.05n 1 175.15n 1 175.2n 0
+ 215n 0 215.05n 1 215.15n 1 215.2n 0
+ 275n 0 275.05n 1 275.15n 1 275.2n 0
+ 300n 0 300.05n 1 300.15n 1 300.2n 0
+ 350n 0 350.05n 1 350.15n 1 350.2n 0)

.tran 20p 360n 0 0.2n uic
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(vddh_src) v(photon) v(anode) v(out) v(xdut.xseq.f) v(sclk) v(rst_n) v(sdi) v(update) v(mask) v(gate)
run
wrdata waves.txt v(vdd_src) v(vddh_src) v(photon) v(anode) v(out) v(xdut.xseq.f) v(sclk) v(rst_n) v(sdi) v(update) v(mask) v(gate)
.endc
.end
