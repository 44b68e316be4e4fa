* strip: cd to ground behind rs = 10 ohm; the charge enters at det
.subckt strip IN DET
cd DET 0 {cdet}
rs DET IN 10
.ends strip

* reference pin driven through 10 kohm; the decoupled pins get 100 nF at the pin as the board has
.subckt ref10k PIN value=0
vref src 0 {value}
rref src PIN 10k
.ends ref10k
.subckt ref10k_dec PIN value=0
vref src 0 {value}
rref src PIN 10k
cdec PIN 0 100n
.ends ref10k_dec

* mode pin: a CMOS level behind 50 ohm, as the configuration register's output would drive it
.subckt logic50 PIN value=0
vlevel src 0 {value}
rlevel src PIN 50
.ends logic50

* hit load: the clock pin of one flop, as the sequencer's capture flop
.subckt hitload HIT VDD
xff HIT VDD VDD 0 0 VDD VDD q sky130_fd_sc_hd__dfrtp_1
.ends hitload

