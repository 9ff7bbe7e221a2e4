* rebref bypass settling testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vldo vddl 0 dc {vdd} pwl(0 0 10u {vdd})

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* TM_BYP held high by the tester, rising with the supply
vbyp bypd 0 dc {vdd} pwl(0 0 10u {vdd})
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
op
let vref_final = v(vref)
let vdiv_final = v(xdut.vdiv)
print vref_final vdiv_final
* The bypass NMOS's drain current, which charges C_F (R2)
save v(vref) v(xdut.vcore) v(xdut.vdiv) @n.xdut.xtestmode.xbypn.nsg13_hv_nmos[ids]
tran 20n 300u 0 100n
wrdata settle.dat v(vref) v(xdut.vcore) v(xdut.vdiv) @n.xdut.xtestmode.xbypn.nsg13_hv_nmos[ids]
.endc
.end
