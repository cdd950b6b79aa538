* a .SUBCKT header alone, no ports, devices or .ENDS (what the former substring test let pass), written for the tests
.SUBCKT amp 
