.subckt preamp IN OUT PZ VREF_PRE IB_PRE IB_GF GAIN_LO VDD VSS
xcore IN IN OUT PZ FOLD VCASP VCAS_IN VREF_PRE IB_GF GAIN_LO VDD VSS preamp_core
xload FOLD OUT VCASP VCAS_IN IB_PRE IB_GF VDD VSS preamp_load
.ends preamp
