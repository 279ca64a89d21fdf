.subckt pll ref clk_out div_clk late band0 band1 band2 code0 code1 code2 code3 code4
+ n0 n1 n2 n3 n4 osc_en cp_en preset dac_en dac_hold div_rst pfd_rst vdd vss
xpfd ref div_clk pfd_rst up upb dn dnb late vdd vss pfd
xpump up upb dn dnb cp_en vctl ipump vdd vss pump
xfilter vctl vint dac_out band0 band1 band2 preset vdd vss filter
xdac code0 code1 code2 code3 code4 dac_en dac_hold dac_out vdd vss dac
xvco vctl band0 band1 band2 osc_en ipump outp outn vdd vss vco
xd2s outp outn osc_en clk_int vdd vss d2s
xclkbuf clk_int clk_out vdd vss clkbuf
xdivider clk_int div_clk n0 n1 n2 n3 n4 div_rst vdd vss divider
xwires up upb dn dnb vctl vint dac_out ipump outp outn clk_int div_clk vss wires
.ends pll
