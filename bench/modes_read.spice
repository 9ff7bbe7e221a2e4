* rebref mode-exit testbench, 10-11-00
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies, steady from the operating point, so that the wake block's pulse is long over and every
* mode change meets the filter alone
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Mode 10 from the start, 11 from 50 us, 00 from 100 us
vbyp bypd 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
rbyp bypd byp 10k
vitap itapd 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 100u {vdd} 100.1u 0)
ritap itapd itap 10k

* Tester on TEST, a meter that forces zero current
rtest test 0 1g
ctest test 0 50p

.control
op
let vref_normal_v = v(vref)
print vref_normal_v

save v(vref) v(xdut.vcore)
* Steps held to 200 ns. With free steps VREF 50 us after the last change came out up to 0.17 mV
* off at slow, while limits from 10 to 200 ns agree within about 1 uV. The tolerances are the
* power-up deck's: with ngspice's defaults the step collapsed at PB where TM_ITAP rose at 50 us,
* at the slow process with bcs passives.
option abstol=1e-14 vntol=1e-7 chgtol=1e-16
tran 20n 150u 0 200n
wrdata modes_read.dat v(vref) v(xdut.vcore)
.endc
.end
