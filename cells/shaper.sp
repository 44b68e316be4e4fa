.subckt shaper IN PZ OUT VBL IB_SH1 IB_SH2 VDD VSS
xcr IN PZ PZ stage1 VBL IB_SH1 VDD VSS shaper_cr
xlp stage1 feedback feedback OUT VBL IB_SH2 VDD VSS shaper_lp
.ends shaper
