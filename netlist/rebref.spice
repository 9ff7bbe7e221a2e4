* rebref top cell
.include bias.spice
.include ctat.spice
.include ptat.spice
.include filter.spice
.include testmode.spice

.subckt rebref VDD VSS VREF TM_BYP TM_ITAP TEST
xbias VDD VSS PB NB bias
xctat VDD VSS PB VBE VDIV ctat
xptat VDD VSS PB VDIV VCORE ptat
xfilter VCORE VREF VSS filter
xtestmode VDD VSS TM_BYP TM_ITAP PB VCORE VREF TEST testmode
.ends rebref
