* rebref supply-dip testbench, VREF held on C_F inside dips that leave the bias loop running
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice
.include dipped.spice

.param vdd=1.8
.option klu

* Dips to 1.4, 1.2 and 1.0 V from 11 to 31 us, as in the shallow-dip deck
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
* Steps of up to 20 ns, to 8 us after the dips' end, where the shallow-dip deck takes over. A
* bypass that closes inside the dip to 1.0 V, which drags VREF down to VCORE, stopped the run on
* 'timestep too small' at VDD's source near 26.5 us at slow with steps of 50, 100 and 200 ns, and
* at 23.6 us at typical with 200 ns; with 20 ns it ran through at every corner.
tran 20n 40u
wrdata dip_hold.dat v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
.endc
.end
