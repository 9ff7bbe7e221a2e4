* One reference and its LDO load through a 20 us dip of both supplies to a given level, included
* by the dip decks. The logic lines and VDDD come in as ports, from code0.spice.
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
