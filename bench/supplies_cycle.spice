* rebref logic-supply testbench: VDD up first, VDDD after it, a code loaded, VDDD off in power-down and on again
.include ../netlist/rebref.spice
.include ldo_pair.spice

.param vdd=1.8
.param vddd=1.2
* Sparse 1.3, not KLU: with code +21 at the ladder KLU spent about 26 Newton iterations on each
* time point (extracted ctat only; cause not found), and the run took 9.4 CPU minutes at typical
* against 5.0 on Sparse 1.3, with the same figures

* Supplies: VDD from 0, VDDD up at 1.05 ms, off at 3.15 ms and on again at 4.2 ms, 10 us edges
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
vldo vddl 0 dc 0 pwl(0 0 10u {vdd})
vvddd vddd 0 dc 0 pwl(0 0 1.05m 0 1.06m {vddd} 3.15m {vddd} 3.16m 0 4.2m 0 4.21m {vddd})

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Trim register: code 0 from reset, code +21 (010101) and CV loaded at 2.1 ms with 100 ns edges,
* lost with VDDD at 3.15 ms, and code 0 again from reset when VDDD returns
vhigh high 0 dc 0 pwl(0 0 2.1m 0 2.1001m {vddd} 3.15m {vddd} 3.16m 0)
rc5 0 c5 10k
rc4 high c4 10k
rc3 0 c3 10k
rc2 high c2 10k
rc1 0 c1 10k
rc0 high c0 10k
rcv high cv 10k

* PD asserted at 3.11 ms with a 100 ns edge, after the check of the loaded code. Its driver is on
* VDDD, so it follows VDDD down. The shifter's latch holds PDH high until the presence detector
* clears it, and the part must then come up without VDDD.
vpd pdd 0 dc 0 pwl(0 0 3.11m 0 3.1101m {vddd} 3.15m {vddd} 3.16m 0)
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
* Tighter tolerances: the wake and trimshift nodes move on nanoamperes, and with the defaults a
* long step landed on a fast edge and the run stopped with 'timestep too small' at the npn13G2.
* trtol stays at its default: with trtol=1 the step collapsed at the bias block's degeneration
* node tens of microseconds into power-down, where every current is picoamperes.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
save v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd) v(vddd) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.tv) v(xdut.pdh)
tran 1u 5.21m uic
wrdata supplies_cycle.dat v(vref) v(xdut.vcore) v(xdut.bypw) v(vdd) v(vddd) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.tv) v(xdut.pdh)
.endc
.end
