.subckt wires up upb dn dnb vctl vint dac_out ipump outp outn clk_int div_clk vss
* wire estimates between blocks, until layout replaces them
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
cvctl vctl vss 5f
cvint vint vss 5f
cdac dac_out vss 5f
cipump ipump vss 5f
coutp outp vss 5f
coutn outn vss 5f
cclk clk_int vss 5f
cdiv div_clk vss 5f
.ends wires
