* rebref top cell
.include rebref_analog.spice
.include rebref_trim.spice

.subckt rebref VDD VSS VREF TM_BYP TM_ITAP TEST VDDD RST_N TRIM_LD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD
xanalog VDD VSS VREF TM_BYP TM_ITAP TEST VDDD C5 C4 C3 C2 C1 C0 CV PD rebref_analog
xtrim VDDD VSS RST_N TRIM_LD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C5 C4 C3 C2 C1 C0 CV rebref_trim

* Register outputs to the level shifters, about 40 um of Metal2 each
cc5 C5 VSS 5f
cc4 C4 VSS 5f
cc3 C3 VSS 5f
cc2 C2 VSS 5f
cc1 C1 VSS 5f
cc0 C0 VSS 5f
ccv CV VSS 5f

* PD from its pad to the level shifters, about as long
xwpd PD VSS cparasitic c=5f
.ends rebref
