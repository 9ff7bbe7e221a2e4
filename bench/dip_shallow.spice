* rebref supply-dip testbench, dips that leave the bias loop running
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice
.include dipped.spice

.param vdd=1.8
.option klu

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
* Steps of up to 200 ns, as in the deep-dip deck: VREF after the dips, which is what this deck
* judges, came out the same within 0.0001 % as with 50 ns at each corner. VREF inside the dips is
* the dip_hold deck's, at 20 ns.
tran 200n 332u
wrdata dip_shallow.dat v(xd14.vref) v(xd14.xdut.vcore) v(xd12.vref) v(xd12.xdut.vcore) v(xd10.vref) v(xd10.xdut.vcore)
.endc
.end
