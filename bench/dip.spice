* rebref supply-dip testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice
.include dipped.spice

.param vdd=1.8
.option klu

* Dips to 0.6 and 0 V, deep enough to stop the bias loop
xd06 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=0.6
xd00 vddd c5 c4 c3 c2 c1 c0 cv pd dipped level=0

* KLU finds VREF, which only the cut-off filter holds, singular in the first Newton steps at slow;
* a starting guess on it lets the operating point converge
.nodeset v(xd06.vref)=0.7 v(xd00.vref)=0.7

.control
op
let vref_before_v = v(xd06.vref)
print vref_before_v

save v(xd06.vref) v(xd06.xdut.vcore) v(xd00.vref) v(xd00.xdut.vcore)
* Steps of up to 200 ns. The isolbox junction between VREF and VCORE meets a step of about 1e-16 C
* in the kit's sidewall charge (0.40 V forward at -20 C), and while VCORE creeps up during the dip
* only a few nA drive it, so a short step has no solution there. With the extracted core the slow
* run stopped on 'timestep too small' at 28.8 us with steps of 20, 50 and 100 ns.
tran 200n 332u
wrdata dip.dat v(xd06.vref) v(xd06.xdut.vcore) v(xd00.vref) v(xd00.xdut.vcore)
.endc
.end
