* rebref loop-gain testbench, run by bench/loops.py
.include @HEADER@
.include @NETLIST@
.include @OPEN@
.include @LDO@
.option klu

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

* The top cell's blocks, with the PTAT stack opened at each feedback gate
xbias vdd 0 pb nb 0 bias
xctat vdd 0 pb vbe vdiv 0 0 0 0 0 0 ctat
xptat vdd 0 pb vdiv vcore n1 n2 fb1 fb2 fb3 ptat_open
xfilter vcore vref 0 filter
xtestmode vdd 0 byp itap bypw pb vcore vref test testmode
xwake vdd 0 pb nb 0 0 0 0 0 0 0 0 bypw wake
xldo vddl 0 vref ldo_pair

* A second copy in mode 11, where cell 3 also drives C_F through the bypass and the meter on TEST
xbiasr vdd 0 pbr nbr 0 bias
xctatr vdd 0 pbr vber vdivr 0 0 0 0 0 0 ctat
xptatr vdd 0 pbr vdivr vcorer n1r n2r n1r n2r fb4 ptat_open
xfilterr vcorer vrefr 0 filter
xtestmoder vdd 0 hold hold bypwr pbr vcorer vrefr testr testmode
xwaker vdd 0 pbr nbr 0 0 0 0 0 0 0 0 bypwr wake
xldor vddl 0 vrefr ldo_pair
rtestr testr 0 1g
ctestr testr 0 50p
vhold holdd 0 {vdd}
rhold holdd hold 10k

* Probes, voltage in series and current into the feedback gate
vinj1 fb1 n1 dc 0 ac 0
iinj1 0 fb1 dc 0 ac 0
vinj2 fb2 n2 dc 0 ac 0
iinj2 0 fb2 dc 0 ac 0
vinj3 fb3 vcore dc 0 ac 0
iinj3 0 fb3 dc 0 ac 0
vinj4 fb4 vcorer dc 0 ac 0
iinj4 0 fb4 dc 0 ac 0

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
op

* Beta-multiplier loop, positive, from the operating point
let gm_narrow = @n.xbias.xn1.nsg13_hv_nmos[gm] + @n.xbias.xn1.nsg13_hv_nmos[gds]
let gm_wide = @n.xbias.xn2.nsg13_hv_nmos[gm]
let gmb_wide = @n.xbias.xn2.nsg13_hv_nmos[gmb]
let degeneration = v(xbias.sr) / @n.xbias.xn2.nsg13_hv_nmos[ids]
let bias_loop_gain = gm_wide / (1 + (gm_wide + gmb_wide) * degeneration) / gm_narrow
print bias_loop_gain degeneration

* Middlebrook's two injections for each cell
alter vinj1 acmag = 1
ac dec 20 10 1g
wrdata loop1v.dat v(n1) v(fb1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 10 1g
wrdata loop1i.dat i(vinj1)
alter iinj1 acmag = 0

alter vinj2 acmag = 1
ac dec 20 10 1g
wrdata loop2v.dat v(n2) v(fb2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 10 1g
wrdata loop2i.dat i(vinj2)
alter iinj2 acmag = 0

alter vinj3 acmag = 1
ac dec 20 10 1g
wrdata loop3v.dat v(vcore) v(fb3)
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 20 10 1g
wrdata loop3i.dat i(vinj3)
alter iinj3 acmag = 0

alter vinj4 acmag = 1
ac dec 20 10 1g
wrdata loop4v.dat v(vcorer) v(fb4)
alter vinj4 acmag = 0
alter iinj4 acmag = 1
ac dec 20 10 1g
wrdata loop4i.dat i(vinj4)
.endc
.end
