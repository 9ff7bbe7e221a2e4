* rebref current-tap testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8
.option klu

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* TM_ITAP high, TM_BYP low, through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 {vdd}
ritap itapd itap 10k

* Tester forcing the TEST pad
vtest testd 0 0.65
rtest testd test 10

.control
save i(vtest) @n.xdut.xbias.xp2.nsg13_hv_pmos[ids] @n.xdut.xbias.xp1.nsg13_hv_pmos[ids] @q.xdut.xctat.xq.qnpn13g2[ic]
dc vtest 0.3 1.0 0.05
wrdata itap.dat i(vtest) @n.xdut.xbias.xp2.nsg13_hv_pmos[ids] @n.xdut.xbias.xp1.nsg13_hv_pmos[ids] @q.xdut.xctat.xq.qnpn13g2[ic]
.endc
.end
