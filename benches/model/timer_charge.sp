* model: ramp and sink capacitance against V_DT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wire_tend=0
.param trip=0.6

* supply, START and V_DT, held
VVDD vdd 0 {vdd}
VSTART start 0 {vdd}
VVDT vdt 0 0

* timer, its ramp and sink nodes held by sources reaching them by their flattened names
XDUT start vdt tend vdd 0 timer
VRAMP xdut.ramp 0 DC {vdd} AC 1
VSINK xdut.sink 0 DC 0 AC 0
XCWTEND tend 0 cparasitic c={wire_tend}

.csparam trip_level={trip}

.control
* ramp capacitance over its swing, with the sink held
foreach level 1.30 1.25 1.20 1.15 1.10 1.05 1.00 0.95 0.90 0.85 0.80 0.75 0.70 0.65 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25 0.20
  alter VRAMP dc = $level
  ac lin 1 1meg 1meg
  let ramp_c = imag(-i(vramp)) / (2 * pi * 1meg)
  echo ramp_capacitance $level $&ramp_c
end

* sink capacitance against its level at each V_DT, with the ramp held at the trip
alter VRAMP ac = 0
alter VSINK ac = 1
alter VRAMP dc = $&trip_level
foreach vdt 0.00 0.06 0.12 0.18 0.24 0.30 0.36 0.42 0.48 0.54 0.60 0.66 0.72 0.78 0.84 0.90 0.96 1.02 1.08
  alter VVDT dc = $vdt
  foreach sink 0.000 0.050 0.100 0.150 0.200 0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800
    alter VSINK dc = $sink
    ac lin 1 1meg 1meg
    let sink_c = imag(-i(vsink)) / (2 * pi * 1meg)
    echo sink_capacitance $vdt $sink $&sink_c
  end
end
.endc
.end
