* start-up testbench: SPAD bias, bias pins and gate, one pixel a run

VCATHODE cathode_src 0 12.5
RCATHODE cathode_src cathode 10
CCATHODE cathode 0 100p
VVCLAMP vclamp_src 0 1.6
RVCLAMP vclamp_src vclamp 1k
CVCLAMP vclamp 0 0.5p
VVDT vdt_src 0 0
RVDT vdt_src vdt 1k
CVDT vdt 0 0.5p
VGATE gate_src 0 0
RGATE gate_src gate 50
VDARK dark 0 0
