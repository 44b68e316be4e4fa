.subckt preamp IN OUT VREF_PRE IB_PRE IB_GF VDD VSS win=1500 lin=0.4 nfin=75 isrc=0.8m
xcore IN IN OUT FOLD VCASP VREF_PRE IB_GF VDD VSS preamp_core win={win} lin={lin} nfin={nfin}
xload FOLD OUT VCASP IB_PRE VDD VSS preamp_load isrc={isrc}
.ends preamp
