* rebref model fit: the core (bias, ctat and ptat) against temperature
.include @HEADER@
.option klu
.include @NETLIST@

vdd vdd 0 {vdd}

xbias vdd 0 pb nb 0 bias
xctat vdd 0 pb vbe vdiv 0 0 0 0 0 0 ctat
xptat vdd 0 pb vdiv vcore ptat

.control
op
save v(vbe) v(vdiv) v(vcore) i(vdd)
dc temp -20 105 5
wrdata core.dat v(vbe) v(vdiv) v(vcore) i(vdd)
.endc
.end
