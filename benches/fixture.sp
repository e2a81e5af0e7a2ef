* pixel bench fixture

* supplies through their source resistance, ramped up from 0 V
* Every deck starts from 0 V with uic rather than from an operating point, which does not always
* converge with the pixel's latches and bootstrapped nodes.
VVDD vdd_src 0 PWL(0 0 2n {vdd})
RVDD vdd_src vdd 2
CVDD vdd 0 100p
VVDDH vddh_src 0 PWL(0 0 2n {vddh})
RVDDH vddh_src vddh 2
CVDDH vddh 0 100p

* SPAD bias
VCATHODE cathode_src 0 PWL(0 0 5n 12.5)
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
XSPAD cathode anode photon spad

* bias pins from the column, with their line capacitance
VVCLAMP vclamp_src 0 PWL(0 0 2n 1.6)
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p
VVDT vdt_src 0 PWL(0 0 2n {vdt})
RVDT vdt_src vdt 1k
CVDT vdt 0 0.5p

* gate driver
RGATE gate_src gate 50

* pixel and its output load
XDUT anode vclamp vdt gate out vdd vddh 0 aqc_pixel
XLOAD out_buffered out vdd 0 sg13g2_buf_1
CLOAD out_buffered 0 10f
