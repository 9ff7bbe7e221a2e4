* rebref trim testbench, run by bench/trim.py
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @LDO@

* Supplies, the tester's 1.8 V
vdd vdd 0 1.8
vldo vddl 0 1.8
vvddd vddd 0 {vddd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Trim register outputs through 10 kohm, from n = code + 32 on vcode and CV on vvalid
* The two's complement word is n with its sign bit inverted.
vcode code 0 32
vvalid valid 0 0
bc5 c5d 0 v = {vddd} * (1 - floor((v(code) + 0.25) / 32))
bc4 c4d 0 v = {vddd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bc3 c3d 0 v = {vddd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bc2 c2d 0 v = {vddd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bc1 c1d 0 v = {vddd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bc0 c0d 0 v = {vddd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bcv cvd 0 v = {vddd} * v(valid)
rc5 c5d c5 10k
rc4 c4d c4 10k
rc3 c3d c3 10k
rc2 c2d c2 10k
rc1 c1d c1 10k
rc0 c0d c0 10k
rcv cvd cv 10k

* PD low through 10 kohm, the part running
rpd pd 0 10k

* Read mode, TM_BYP and TM_ITAP high through 10 kohm
vbyp bypd 0 1.8
rbyp bypd byp 10k
vitap itapd 0 1.8
ritap itapd itap 10k

* Tester's meter on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Plain Newton gives up after 20 steps and goes on to gmin stepping, which converges in a
* third of the time that the project's 1000 steps take here
option itl1=20
@CONTROL@
.endc
.end
