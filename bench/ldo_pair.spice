* LDO error-amplifier input pair, the load on VREF in every testbench
.subckt ldo_pair VDDL VSS INP

* Tail from a bench mirror, fed by a resistor so that it collapses with its supply in a dip
* About 1.25 Mohm of rhigh for 1 uA at 1.8 V
xrbias VDDL NBIAS VSS rhigh w=0.5u l=460u
xnbias NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
xntail TAIL NBIAS VSS VSS sg13_hv_nmos w=4u l=4u

* Input pair, the LDO's own 20u/2u devices
xninp D1 INP TAIL VSS sg13_hv_nmos w=20u l=2u
xninn OUT OUT TAIL VSS sg13_hv_nmos w=20u l=2u

* Mirror load
xpd D1 D1 VDDL VDDL sg13_hv_pmos w=4u l=4u
xpo OUT D1 VDDL VDDL sg13_hv_pmos w=4u l=4u
.ends ldo_pair
