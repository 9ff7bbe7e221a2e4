* rebref supply-dip testbench, dips that leave the bias loop running
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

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

* Dips to 1.4, 1.2 and 1.0 V
xd14 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.4
xd12 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.2
xd10 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=1.0

* KLU finds VREF, which only the cut-off filter holds, singular in the first Newton steps at slow;
* a starting guess on it lets the operating point converge
.nodeset v(xd14.vref)=0.7 v(xd12.vref)=0.7 v(xd10.vref)=0.7

.control
op
let vref_before_v = v(xd14.vref)
print vref_before_v

save v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
* Steps of up to 50 ns. With 200 ns, as in the deep-dip deck, a bypass that closes inside the dip
* to 1.0 V stopped the run on 'timestep too small' at 23.6 us, so that fault gave no figure.
tran 50n 332u
wrdata dip_shallow.dat v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
.endc
.end
