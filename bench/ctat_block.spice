* rebref CTAT branch alone: VBE, the ladder tap VDIV and the ladder's ratio k/N
* The branch is fed from the bias block's PB, as in the whole reference, and its tap is loaded
* by the input gates of PTAT cell 1, which at DC draw nothing.
.include ../netlist/bias.spice

.param vdd=1.8

vdd vdd 0 {vdd}
xbias vdd 0 pb nb 0 bias
* Code lines low: code 0, today's tap
xdut vdd 0 pb vbe vdiv 0 0 0 0 0 0 ctat

.control
op
let vbe_v = v(vbe)
let vdiv_v = v(vdiv)
let ratio = v(vdiv) / v(vbe)
print vbe_v vdiv_v ratio
.endc
.end
