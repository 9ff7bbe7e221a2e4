* rebref supply-dip testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8

* One reference and its LDO load through a 20 us dip of both supplies to a given level
.subckt dipped vddd c5 c4 c3 c2 c1 c0 cv pd level=0
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {level} 31u {level} 32u {vdd})
vldo vddl 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {level} 31u {level} 32u {vdd})
xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k
rtest test 0 1g
ctest test 0 50p
.ends dipped

* Dips to 1.4, 1.2, 1.0, 0.6 and 0 V
xd14 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.4
xd12 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.2
xd10 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.0
xd06 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=0.6
xd00 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=0

.control
op
let vref_before_v = v(xd14.vref)
print vref_before_v

save v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
+ v(xd06.vref) v(xd06.xdut.vcore) v(xd00.vref) v(xd00.xdut.vcore)
* Steps of up to 200 ns. The isolbox junction between VREF and VCORE meets a step of about 1e-16 C
* in the kit's sidewall charge (0.40 V forward at -20 C), and while VCORE creeps up during the dip
* only a few nA drive it, so a short step has no solution there. With the extracted core the slow
* run stopped on 'timestep too small' at 28.8 us with steps of 20, 50 and 100 ns.
tran 150n 332u
wrdata dip.dat v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
+ v(xd06.vref) v(xd06.xdut.vcore) v(xd00.vref) v(xd00.xdut.vcore)
.endc
.end
