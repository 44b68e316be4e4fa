* wiring of the input device's gate and source, worked out beside xmin in preamp_core.sp
.param r_gate=0.59 r_source=0.15

.subckt preamp IN OUT PZ VREF_PRE IB_PRE IB_GF GAIN_LO VDD VSS
xcore gate IN OUT PZ FOLD VCASP VCAS_IN VREF_PRE IB_GF GAIN_LO SRC VDD VSS preamp_core
xload FOLD OUT VCASP VCAS_IN IB_PRE IB_GF VDD VSS preamp_load
rgate IN gate {r_gate}
rsource SRC VSS {r_source}
.ends preamp
