* a small extracted netlist in kpex's form, written for the tests
.SUBCKT amp inm out vdd vss
X$1 out \$9.P0.GatPoly vdd vdd sg13_lv_pmos w=4.36e-06 l=5e-07
+ as=1e-12 ad=1e-12 ps=9e-06 pd=9e-06
Cext_1 \$9 vss.$3.Metal1 10f
Cext_2 \$9.$1.Metal2 out 2.5f
Cext_3 inm vss 0.5f
Cext_4 \$9.$1.Metal2 \$9 1f
Rext_1 \$9 \$9.$1.Metal2 17
.ENDS amp
