.subckt preamp IN OUT VREF_PRE IB_PRE IB_GF VDD VSS isrc=0.8m
xcore IN IN OUT FOLD VCASP VREF_PRE IB_GF VDD VSS preamp_core
xload FOLD OUT VCASP IB_PRE VDD VSS preamp_load isrc={isrc}
.ends preamp
