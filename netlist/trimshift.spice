* rebref trimshift: code lines and PD from the VDDD domain to VDD, gated by VDDD presence

* One line: VDDD-domain inverter, cross-coupled shifter, and NOR with ABSENT
* The input NMOS see only VDDD (1.08 V at slow), so they are wide against long, weak PMOS loads.
* While ABSENT is high, xclear holds the latch at 0, so a line that floated with VDDD off comes
* back low and cannot glitch when VDDD returns.
.subckt trimshift_line VDD VSS VDDD ABSENT IN OUT
* Minimum inverter on VDDD, its only load is one shifter gate
xinvn INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xinvp INB IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u

xupn HIGHB IN VSS VSS sg13_hv_nmos w=2u l=0.45u
xdownn HIGH INB VSS VSS sg13_hv_nmos w=2u l=0.45u
xupp HIGHB HIGH VDD VDD sg13_hv_pmos w=0.3u l=2u
xdownp HIGH HIGHB VDD VDD sg13_hv_pmos w=0.3u l=2u
* Half the input device, still several times the 0.3u/2u load
xclear HIGH ABSENT VSS VSS sg13_hv_nmos w=1u l=0.45u

* OUT = not HIGHB and not ABSENT, minimum size into about 20 fF of line
xnorp1 MID ABSENT VDD VDD sg13_hv_pmos w=1u l=0.4u
xnorp2 OUT HIGHB MID VDD sg13_hv_pmos w=1u l=0.4u
xnorn1 OUT HIGHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xnorn2 OUT ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Wire loads
xwhigh HIGH VSS cparasitic c=2f
xwhighb HIGHB VSS cparasitic c=2f
.ends trimshift_line

.subckt trimshift VDD VSS VDDD C5 C4 C3 C2 C1 C0 CV PD T5 T4 T3 T2 T1 T0 TV PDH

* VDDD presence
* xsense pulls ABSENT low while VDDD is up. As VDDD falls, the PMOS stack pulls ABSENT to VDD
* (at VDDD of 0.14 to 0.50 V over corners and supply). Its diode sits on the supply side, so xvddd
* sees VDD - VDDD less a threshold and stays in weak inversion while VDDD is up: 40 pA at typical,
* 4 nA at fast and 1.98 V. Nothing else conducts in either state. A 2u/0.5u stack leaked 31 nA at
* fast, and a 0.3u/2u one tripped only with VDDD near 0 V at slow.
xsense ABSENT VDDD VSS VSS sg13_hv_nmos w=1u l=0.45u
xdiode STACK STACK VDD VDD sg13_hv_pmos w=1u l=1u
xvddd ABSENT VDDD STACK VDD sg13_hv_pmos w=1u l=1u

* ABSENT follows VDD up at power-up, so the lines start low before the logic can act
xrise VDD ABSENT cap_cmim w=5u l=5u

* Minimum inverter, its load is the keeper's gate
xpresn PRESENT ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpresp PRESENT ABSENT VDD VDD sg13_hv_pmos w=1u l=0.4u

* Keeper, weak, so that xsense takes ABSENT low once VDDD passes 0.53 to 0.78 V
xkeep ABSENT PRESENT VDD VDD sg13_hv_pmos w=0.3u l=4u

* Code lines and the valid flag
xline5 VDD VSS VDDD ABSENT C5 T5 trimshift_line
xline4 VDD VSS VDDD ABSENT C4 T4 trimshift_line
xline3 VDD VSS VDDD ABSENT C3 T3 trimshift_line
xline2 VDD VSS VDDD ABSENT C2 T2 trimshift_line
xline1 VDD VSS VDDD ABSENT C1 T1 trimshift_line
xline0 VDD VSS VDDD ABSENT C0 T0 trimshift_line
xlinev VDD VSS VDDD ABSENT CV TV trimshift_line

* Power-down, straight from the pin
* PD has no pull-down or keeper: the SoC drives it, and with VDDD off ABSENT holds PDH low.
xlinepd VDD VSS VDDD ABSENT PD PDH trimshift_line

* Wire loads, the code lines run to ctat and wake, PDH to bias and wake
xwabsent ABSENT VSS cparasitic c=20f
xwt5 T5 VSS cparasitic c=20f
xwt4 T4 VSS cparasitic c=20f
xwt3 T3 VSS cparasitic c=20f
xwt2 T2 VSS cparasitic c=20f
xwt1 T1 VSS cparasitic c=20f
xwt0 T0 VSS cparasitic c=20f
xwtv TV VSS cparasitic c=20f
xwpdh PDH VSS cparasitic c=20f
.ends trimshift
