* rebref model fit: the ladder's tap VDIV against V_BE at every trim code
.include @HEADER@
.option klu
.include @NETLIST@

vdd vdd 0 {vdd}

* PTAT cell 1 is left off VDIV: its gates draw nothing at DC, and without the stack the sweep takes
* a fifth of the time
xbias vdd 0 pb nb 0 bias
xctat vdd 0 pb vbe vdiv t5 t4 t3 t2 t1 t0 ctat

* Code lines at VDD levels through 10 kohm, as trimshift drives them, decoded from one swept source
* V(code) as two's complement bits. A DC sweep starts each code from the last one's solution, which
* at slow is twenty times faster than an operating point for each code.
vcode code 0 0
bword word 0 v = v(code) + 64 * (v(code) < -0.5) + 0.5
bt5 t5d 0 v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
rt5 t5d t5 10k
bt4 t4d 0 v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
rt4 t4d t4 10k
bt3 t3d 0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
rt3 t3d t3 10k
bt2 t2d 0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
rt2 t2d t2 10k
bt1 t1d 0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
rt1 t1d t1 10k
bt0 t0d 0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))
rt0 t0d t0 10k

.control
save v(vbe) v(vdiv)
dc vcode -32 31 1
wrdata trim.dat v(vbe) v(vdiv)
.endc
.end
