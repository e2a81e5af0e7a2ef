* two-block pixel for the wire-load test
.subckt aqc_pixel ANODE VDD VSS
XA ANODE VDD VSS a
XB QN_H ANODE VSS b
.ends aqc_pixel
