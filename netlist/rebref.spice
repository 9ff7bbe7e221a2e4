* rebref top cell
.include bias.spice
.include ctat.spice
.include ptat.spice
.include filter.spice
.include testmode.spice
.include wake.spice

.subckt rebref VDD VSS VREF TM_BYP TM_ITAP TEST
xbias VDD VSS PB NB bias
xctat VDD VSS PB VBE VDIV VSS VSS VSS VSS VSS VSS ctat
xptat VDD VSS PB VDIV VCORE ptat
xfilter VCORE VREF VSS filter
xtestmode VDD VSS TM_BYP TM_ITAP BYPW PB VCORE VREF TEST testmode

* Code lines held at code 0 until the trim is wired
xwake VDD VSS PB NB VSS VSS VSS VSS VSS VSS VSS BYPW wake
.ends rebref
