.subckt divider in out n0 n1 n2 n3 n4 rst vdd vss

* 2/3 cells
xcell0 in fout0 fout0b modb1 modb0 n0 rst rstb vdd vss divcell
xcell1 fout0 fout1 fout1b modb2 modb1 n1 rst rstb vdd vss divcell
xcell2 fout1 fout2 fout2b modb2x modb2 n2 rst rstb vdd vss divcell
xcell3 fout2 fout3 fout3b vss modb3 n3 rst rstb vdd vss divcell

* reset, range extension and output
xlogic in fout0b modb1 modb3 n4 modb2x out rst rstb vdd vss divlogic
.ends divider
