* rebref test modes: filter bypass, bias current tap and VREF read-out on TEST

.subckt testmode VDD VSS TM_BYP TM_ITAP BYPW PB VCORE VREF TEST

* Pin pull-downs
* Gate at VDD and 20 um long, so about 1 uA flows with the pin high and none with it low
xpdbyp TM_BYP VDD VSS VSS sg13_hv_nmos w=0.3u l=20u
xpditap TM_ITAP VDD VSS VSS sg13_hv_nmos w=0.3u l=20u

* TM_BYP buffer, minimum-size logic
xbyp1n BYPB TM_BYP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xbyp1p BYPB TM_BYP VDD VDD sg13_hv_pmos w=1u l=0.4u
xbyp2n BYP BYPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xbyp2p BYP BYPB VDD VDD sg13_hv_pmos w=1u l=0.4u

* TM_ITAP buffer
xitap1n ITAPB TM_ITAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xitap1p ITAPB TM_ITAP VDD VDD sg13_hv_pmos w=1u l=0.4u
xitap2n ITAP ITAPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xitap2p ITAP ITAPB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Tap enable, TAPB = NAND(ITAP, BYPB), low in mode 01 only
xtapn1 TAPB ITAP TAPS VSS sg13_hv_nmos w=1u l=0.45u
xtapn2 TAPS BYPB VSS VSS sg13_hv_nmos w=1u l=0.45u
xtapp1 TAPB ITAP VDD VDD sg13_hv_pmos w=1u l=0.4u
xtapp2 TAPB BYPB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Read enable, READB = NAND(ITAP, BYP), low in mode 11 only
xreadn1 READB ITAP READS VSS sg13_hv_nmos w=1u l=0.45u
xreadn2 READS BYP VSS VSS sg13_hv_nmos w=1u l=0.45u
xreadp1 READB ITAP VDD VDD sg13_hv_pmos w=1u l=0.4u
xreadp2 READB BYP VDD VDD sg13_hv_pmos w=1u l=0.4u
xread1n READ READB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xread1p READ READB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Switch enable, SW = OR(BYP, BYPW)
* BYPW's PMOS sits on the supply side. With TM_BYP high the middle node is then held at VDD, where
* the other order left it a threshold above SWB and operating points failed to converge.
xswp1 SWU BYPW VDD VDD sg13_hv_pmos w=1u l=0.4u
xswp2 SWB BYP SWU VDD sg13_hv_pmos w=1u l=0.4u
xswn1 SWB BYP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xswn2 SWB BYPW VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsw1n SW SWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsw1p SW SWB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Filter bypass
* The NMOS carries the charging current, 10 uA at ss with VREF 0.1 V low.
* Its p-well is isolated and tied to VREF, and the isolation to VCORE. Every junction on VREF is
* then at zero bias in normal mode. An n+ drain in the substrate leaks about 6e-17 A at ss -20 C,
* which against R_F of order 1e14 ohm there would move VREF by tens of mV.
xbypn VCORE SW VREF VREF sg13_hv_nmos w=1u l=0.45u
xbypiso VREF VCORE VSS isolbox w=6u l=6u
* PMOS in the filter well, for on-resistance near VREF = VCORE
xbypp VREF SWB VCORE VCORE sg13_hv_pmos w=4u l=0.4u

* Bias current tap, a copy of the bias mirror unit
* The switch also acts as a cascode while TEST is low, which keeps the tap drain near 1 V.
xtap TAPD PB VDD VDD sg13_hv_pmos w=8u l=8u
xtapsw TEST TAPB TAPD VDD sg13_hv_pmos w=4u l=0.4u

* VREF read path, VCORE to TEST
* 50 kohm of rppd on the pad side limits the current that the meter's uncharged 50 pF draws from
* VCORE when mode 11 begins to about 14 uA. Without it VCORE fell to near zero within nanoseconds,
* with VREF held on C_F, and forward-biased the isolbox under the bypass by 0.3 V or more.
* The meter of 1 Gohm or more draws under 1 nA, so the resistor costs under 0.05 mV.
* The switch can be small: its resistance (about 10 kohm by estimate) adds to the 50 kohm in series.
* The PMOS well is at VDD because the tester may hold TEST above VCORE in mode 01.
xreadn VCORE READ READD VSS sg13_hv_nmos w=2u l=0.45u
xreadp VCORE READB READD VDD sg13_hv_pmos w=4u l=0.4u
xrread READD TEST VSS rppd w=1u l=192u

* Wire loads
xwpb PB VSS cparasitic c=20f
xwtest TEST VSS cparasitic c=20f
xwvcore VCORE VSS cparasitic c=20f
.ends testmode
