* rebref mode-exit testbench, every other change between modes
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

* 10-00-10-01-10-00-01-11-10-00-11-10-01-00, one change every 40 us from 50 us
vbyp bypd 0 dc 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 90u 0 90.1u {vdd} 130u {vdd} 130.1u 0
+ 170u 0 170.1u {vdd} 210u {vdd} 210.1u 0 290u 0 290.1u {vdd} 370u {vdd} 370.1u 0 410u 0 410.1u {vdd}
+ 490u {vdd} 490.1u 0)
rbyp bypd byp 10k
vitap itapd 0 dc 0 pwl(0 0 130u 0 130.1u {vdd} 170u {vdd} 170.1u 0 250u 0 250.1u {vdd}
+ 330u {vdd} 330.1u 0 410u 0 410.1u {vdd} 450u {vdd} 450.1u 0 490u 0 490.1u {vdd} 530u {vdd} 530.1u 0)
ritap itapd itap 10k

* Tester on TEST, a meter that forces zero current
rtest test 0 1g
ctest test 0 50p

* Force of 0.65 V on TEST in each mode 01, through the relay of the 10-11-01-00 bench
vforce force 0 0.65
vrelay relay 0 dc 0 pwl(0 0 131u 0 131.1u 1 169u 1 169.1u 0 251u 0 251.1u 1 289u 1 289.1u 0
+ 491u 0 491.1u 1 529u 1 529.1u 0)
arelay %v(relay) %gd(force test) relay
.model relay aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=10 log=true)

.control
op
let vref_normal_v = v(vref)
print vref_normal_v

save v(vref) v(xdut.vcore)
* Steps held to 200 ns. With free steps VREF 50 us after the last change came out up to 0.17 mV
* off at slow, while limits from 10 to 200 ns agree within about 1 uV.
tran 20n 580u 0 200n
wrdata modes_sequence.dat v(vref) v(xdut.vcore)
.endc
.end
