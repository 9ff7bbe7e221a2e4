* rebref analog part: every block but the trim register
.include bias.spice
.include ctat.spice
.include ptat.spice
.include filter.spice
.include testmode.spice
.include wake.spice
.include trimshift.spice

.subckt rebref_analog VDD VSS VREF TM_BYP TM_ITAP TEST VDDD C5 C4 C3 C2 C1 C0 CV PD
xbias VDD VSS PB NB PDH bias
xctat VDD VSS PB VBE VDIV T5 T4 T3 T2 T1 T0 ctat
xptat VDD VSS PB VDIV VCORE ptat
xfilter VCORE VREF VSS filter
xtestmode VDD VSS TM_BYP TM_ITAP BYPW PB VCORE VREF TEST testmode
xwake VDD VSS PB NB PDH T5 T4 T3 T2 T1 T0 TV BYPW wake
xtrimshift VDD VSS VDDD C5 C4 C3 C2 C1 C0 CV PD T5 T4 T3 T2 T1 T0 TV PDH trimshift
.ends rebref_analog
