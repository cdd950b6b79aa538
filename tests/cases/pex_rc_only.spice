* pex_good.spice with its device instances left out (parasitic R and C only), written for the tests
.SUBCKT amp inm inp out vdd vss sub!
Cext_1 \$9 vss.$3.Metal1 10f
Cext_2 \$9.$1.Metal2 out 2.5f
Cext_3 inm vss 0.5f
Cext_4 \$9.$1.Metal2 \$9 1f
Rext_1 \$9 \$9.$1.Metal2 17
Rext_2 \$4 \$4.P0.nSD 52.5
.ENDS amp
