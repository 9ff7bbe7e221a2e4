* rebref mode-exit testbench, 10-11-01-00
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

* Mode 10 from the start, 11 from 50 us, 01 from 100 us, 00 from 150 us
vbyp bypd 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
rbyp bypd byp 10k
vitap itapd 0 dc 0 pwl(0 0 50u 0 50.1u {vdd} 150u {vdd} 150.1u 0)
ritap itapd itap 10k

* Tester on TEST, a meter that forces zero current
rtest test 0 1g
ctest test 0 50p

* Force of 0.65 V on TEST in mode 01
* The relay closes 1 us after the read switch has opened and opens 1 us before TM_ITAP falls, so
* the force never reaches VCORE. It is an XSPICE aswitch, whose resistance moves smoothly with its
* control, because ngspice's S element switches abruptly whatever its VH. Note that ngspice lowers
* trtol to 1 for the whole run when an XSPICE device is present.
vforce force 0 0.65
vrelay relay 0 dc 0 pwl(0 0 101u 0 101.1u 1 149u 1 149.1u 0)
arelay %v(relay) %gd(force test) relay
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=10 log=true)

.control
op
let vref_normal_v = v(vref)
print vref_normal_v

save v(vref) v(xdut.vcore)
* Steps held to 200 ns. With free steps VREF 50 us after the last change came out up to 0.17 mV
* off at slow, while limits from 10 to 200 ns agree within about 1 uV.
tran 20n 200u 0 200n
wrdata modes.dat v(vref) v(xdut.vcore)
.endc
.end
