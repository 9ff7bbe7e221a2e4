* rebref PTAT stack alone: VCORE - VDIV, the stack's PTAT step
* VDIV comes from a source through 2.94 Mohm, the ladder tap's own resistance (11 of 35 units of
* 390 kohm against the other 24), and PB from the bias block. VCORE carries the bypass switch
* and filter load of the whole reference only as capacitance, which does not move the DC step.
.include ../netlist/bias.spice

.param vdd=1.8

vdd vdd 0 {vdd}
xbias vdd 0 pb nb bias
vsrc src 0 0.45
rsrc src vdiv 2.94meg
xdut vdd 0 pb vdiv vcore ptat
cload vcore 0 40p

.control
op
let vdiv_v = v(vdiv)
let vcore_v = v(vcore)
let dv_mv = (v(vcore) - v(vdiv)) * 1e3
print vdiv_v vcore_v dv_mv
.endc
.end
