* LDO error-amplifier input pair on thin-oxide devices, a load that rebref does not support
.subckt ldo_pair_lv VDDL VSS INP

* Tail from a bench mirror, about 0.75 Mohm of rhigh for 1 uA at 1.2 V
xrbias VDDL NBIAS VSS rhigh w=0.5u l=280u
xnbias NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=4u
xntail TAIL NBIAS VSS VSS sg13_lv_nmos w=4u l=4u

* Input pair, 20u/2u as in the thick-oxide pair
xninp D1 INP TAIL VSS sg13_lv_nmos w=20u l=2u
xninn OUT OUT TAIL VSS sg13_lv_nmos w=20u l=2u

* Mirror load
xpd D1 D1 VDDL VDDL sg13_lv_pmos w=4u l=4u
xpo OUT D1 VDDL VDDL sg13_lv_pmos w=4u l=4u
.ends ldo_pair_lv
