* rebref PTAT stack alone: VCORE - VDIV, the stack's PTAT step
* The stack is fed as in the whole reference: PB from the bias block and VDIV from the CTAT
* branch's ladder tap, both as schematic. VCORE's next stage, the filter PMOS and the bypass
* switch, is off in normal mode and draws only leakage at DC, which the whole reference's rows
* judge, so VCORE is left unloaded here.
.include ../netlist/bias.spice
.include ../netlist/ctat.spice

.param vdd=1.8

vdd vdd 0 {vdd}
xbias vdd 0 pb nb 0 bias
xctat vdd 0 pb vbe vdiv 0 0 0 0 0 0 ctat
xdut vdd 0 pb vdiv vcore ptat

.control
op
let vdiv_v = v(vdiv)
let vcore_v = v(vcore)
let dv_mv = (v(vcore) - v(vdiv)) * 1e3
print vdiv_v vcore_v dv_mv
.endc
.end
