* rebref model: supply rejection and noise in normal mode
.include @HEADER@
.include @CARD@

* The LDO input pair is left out here. With the model's physical filter element, its PSP gate node
* leaves the normal-mode operating point numerically singular at slow, where the transistor
* benches are held by ngspice's gmin. Its 0.2 pF of gate is under 1 % of C_F.
vdd vdd 0 {vdd}

ndut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Logic supply, and the trim register at code 0: C<5:0> and CV low through 10 kohm
vddd vddd 0 {vddd}
vc5 c5d 0 0
rc5 c5d c5 10k
vc4 c4d 0 0
rc4 c4d c4 10k
vc3 c3d 0 0
rc3 c3d c3 10k
vc2 c2d 0 0
rc2 c2d c2 10k
vc1 c1d 0 0
rc1 c1d c1 10k
vc0 c0d 0 0
rc0 c0d c0 10k
vcv cvd 0 0
rcv cvd cv 10k

* PD low through 10 kohm, the part running
vpd pdd 0 0
rpd pdd pd 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

* VREF's conductance in normal mode is the filter element alone, 1e-15 S and less at slow, below
* ngspice's default pivot tolerance of 1e-13
.option pivtol=1e-20
.nodeset v(vref)=@VREF@

.control
pre_osdi @OSDI@
op
alter vdd ac = 1
ac dec 10 1u 10meg
wrdata model_psrr.dat v(vref)
noise v(vref) vdd dec 20 0.1 100k 1
setplot noise1
wrdata model_noise.dat onoise_spectrum
.endc
.end
