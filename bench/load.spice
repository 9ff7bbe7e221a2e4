* rebref trim-load testbench: the whole IP with its trim register on standard cells
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8
.option klu
.param vddd=1.2

* Supplies up together in 10 us
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
vldo vddl 0 dc 0 pwl(0 0 10u {vdd})
vvddd vddd 0 dc 0 pwl(0 0 10u {vddd})

xdut vdd 0 vref byp itap test vddd rst_n trim_ld trim5 trim4 trim3 trim2 trim1 trim0 pd rebref
xldo vddl 0 vref ldo_pair

* Fuse controller, 10 kohm and 2 ns edges at VDDD levels
* RST_N released at 400 us, TRIM = -21 (101011) from 450 us, strobe at 500 us
* TRIM = +21 (010101) from 800 us and a second strobe at 850 us, which the register must ignore
* RST_N asserted again at 1.5 ms
vrst rstd 0 dc 0 pwl(0 0 400u 0 400.002u {vddd} 1.5m {vddd} 1.500002m 0)
rrst rstd rst_n 10k
vld ldd 0 dc 0 pwl(0 0 500u 0 500.002u {vddd} 500.05u {vddd} 500.052u 0 850u 0 850.002u {vddd} 850.05u {vddd} 850.052u 0)
rld ldd trim_ld 10k
vone oned 0 dc 0 pwl(0 0 450u 0 450.002u {vddd} 800u {vddd} 800.002u 0)
vtwo twod 0 dc 0 pwl(0 0 800u 0 800.002u {vddd})
rt5 oned trim5 10k
rt4 twod trim4 10k
rt3 oned trim3 10k
rt2 twod trim2 10k
rt1 oned trim1 10k
rt0 ld0 trim0 10k
vt0 ld0 0 dc 0 pwl(0 0 450u 0 450.002u {vddd})

* PD low through 10 kohm, the part running
vpd pdd 0 0
rpd pdd pd 10k

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
* Tolerances of the supplies decks, whose nodes also move on nanoamperes. trtol stays at its
* default, as in the power-down decks: with trtol 1 the run took 49 % more Newton iterations at
* typical for the same figures, and every corner runs without it.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.xanalog.vcore) v(xdut.xanalog.bypw) v(vdd) v(vddd) v(xdut.xanalog.t5) v(xdut.xanalog.t4) v(xdut.xanalog.t3) v(xdut.xanalog.t2) v(xdut.xanalog.t1) v(xdut.xanalog.t0) v(xdut.xanalog.tv)
tran 1u 2.5m uic
wrdata load.dat v(vref) v(xdut.xanalog.vcore) v(xdut.xanalog.bypw) v(vdd) v(vddd) v(xdut.xanalog.t5) v(xdut.xanalog.t4) v(xdut.xanalog.t3) v(xdut.xanalog.t2) v(xdut.xanalog.t1) v(xdut.xanalog.t0) v(xdut.xanalog.tv)
.endc
.end
