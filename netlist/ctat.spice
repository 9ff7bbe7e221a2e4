* rebref CTAT branch: npn13G2 diode, k/N rhigh ladder and its trim tree

* One switch of the trim tree: an NMOS with its gate at VDD passes a ladder node at 0.4 to 0.6 V.
* Two make a 2:1 selector; A passes while SA is high, B while SB is high.
* Minimum size: the tree carries no DC current (it feeds cell 1's gates), so its on-resistance of
* about 30 kohm a switch only adds to the tap's 3 Mohm in settling, and small junctions leak least.
.subckt ctat_mux2 A B SA SB OUT VSS
xa OUT SA A VSS sg13_hv_nmos w=0.3u l=0.45u
xb OUT SB B VSS sg13_hv_nmos w=0.3u l=0.45u
.ends ctat_mux2

* Four segments of the fine string, from LO up to HI, and the two tree levels under them
* A segment is 1/32 of a ladder unit, 14.48 kohm with its heads, and 32 of them make 463.4 kohm
* against the unit's 463.4 kohm (typical), so code 0 sits on today's tap. Segments of about the
* unit's area match as well as the units do: at 0.5u by 4.37u each one drew its own 3.5 % of rhigh
* mismatch, and the realised step ran 3 % above nominal on average, which a one-shot trim at code
* -21 turned into 0.09 % of error. The same material keeps k/N free of temperature coefficient.
.subckt ctat_fine4 LO HI OUT T0 T0B T1 T1B VSS
xs0 LO F1 VSS rhigh w=2.8u l=28.85u
xs1 F1 F2 VSS rhigh w=2.8u l=28.85u
xs2 F2 F3 VSS rhigh w=2.8u l=28.85u
xs3 F3 HI VSS rhigh w=2.8u l=28.85u
xm0 LO F1 T0B T0 M0 VSS ctat_mux2
xm1 F2 F3 T0B T0 M1 VSS ctat_mux2
xm2 M0 M1 T1B T1 OUT VSS ctat_mux2
.ends ctat_fine4

.subckt ctat VDD VSS PB VBE VDIV T5 T4 T3 T2 T1 T0

* Feed, a fixed part and a binary current DAC on the code
* The DAC moves V_BE by V_T ln(I/I0), a PTAT step, so a code trims the PTAT term along with the
* CTAT one. The errors that the trim removes at the slow corner are mostly PTAT (V_BE and the
* PTAT cells' current ratios), and a k/N step alone turned them into TC. The branches are built
* from one 1.75u/8u unit, 0.109 uA or 8 LSB of 13.7 nA, so that their ratios hold at every corner:
* n = code + 32 sets (40 + n) LSB, 0.55 to 1.41 uA, and code 0 sets 0.98 uA.
xpf1 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xpf2 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xpf3 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xpf4 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xpf5 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u

* DAC branches, bit 5 (n's own, the sign bit inverted) from four units down to bit 3 from one
* Bits 2 to 0 keep the unit's width and double its length each: narrower devices (0.875 um) ran
* 4 to 7 % over their weight and left half-size steps at the carries.
xd5a D5 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd5b D5 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd5c D5 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd5d D5 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd4a D4 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd4b D4 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd3 D3 PB VDD VDD sg13_hv_pmos w=1.75u l=8u
xd2 D2 PB VDD VDD sg13_hv_pmos w=1.75u l=16u
xd1 D1 PB VDD VDD sg13_hv_pmos w=1.75u l=32u
xd0 D0 PB VDD VDD sg13_hv_pmos w=1.75u l=64u

* DAC switches, on while the gate is low; minimum size, since a branch drops only millivolts
xs5 VBE T5 D5 VDD sg13_hv_pmos w=0.6u l=0.4u
xs4 VBE T4B D4 VDD sg13_hv_pmos w=0.6u l=0.4u
xs3 VBE T3B D3 VDD sg13_hv_pmos w=0.6u l=0.4u
xs2 VBE T2B D2 VDD sg13_hv_pmos w=0.6u l=0.4u
xs1 VBE T1B D1 VDD sg13_hv_pmos w=0.6u l=0.4u
xs0 VBE T0B D0 VDD sg13_hv_pmos w=0.6u l=0.4u

* CTAT diode, collector and base together
* Self-heating is a few mK at under 1 uW. It is switched off because its thermal node stalls at zero current.
xq VBE VBE VSS VSS npn13G2 selft=0

* k/N ladder, N = 35 equal rhigh units of 286 squares (about 460 kohm each with their heads)
* Units 11 and 12 from VBE are the fine string: 64 segments from L12 (k = 23) up to L10 (k = 25).
* Code 0 picks the node F32, k = 24 above VSS, so k/N = 0.686; the ladder's own resistance at
* F32 is 3.5 Mohm, and VDIV adds the divider's 2.3 Mohm.
* A segment is 1/32 of a unit (0.59 mV), of which the divider passes 0.6, so the k/N share of a
* code step is about 0.39 mV and the DAC's share 0.60 mV at code -32 down to 0.16 mV at +31.
* Together a step is 0.077 to 0.113 % of VREF, and codes -32 to +31 reach -3.1 to +2.5 %.

xr1 VBE L1 VSS rhigh w=0.5u l=143u
xr2 L1 L2 VSS rhigh w=0.5u l=143u
xr3 L2 L3 VSS rhigh w=0.5u l=143u
xr4 L3 L4 VSS rhigh w=0.5u l=143u
xr5 L4 L5 VSS rhigh w=0.5u l=143u
xr6 L5 L6 VSS rhigh w=0.5u l=143u
xr7 L6 L7 VSS rhigh w=0.5u l=143u
xr8 L7 L8 VSS rhigh w=0.5u l=143u
xr9 L8 L9 VSS rhigh w=0.5u l=143u
xr10 L9 L10 VSS rhigh w=0.5u l=143u

* Fine string in sixteen pieces of four segments, F0 = L12 at the bottom and F64 = L10 at the top
xf0 L12 F4 Q0 T0 T0B T1 T1B VSS ctat_fine4
xf1 F4 F8 Q1 T0 T0B T1 T1B VSS ctat_fine4
xf2 F8 F12 Q2 T0 T0B T1 T1B VSS ctat_fine4
xf3 F12 F16 Q3 T0 T0B T1 T1B VSS ctat_fine4
xf4 F16 F20 Q4 T0 T0B T1 T1B VSS ctat_fine4
xf5 F20 F24 Q5 T0 T0B T1 T1B VSS ctat_fine4
xf6 F24 F28 Q6 T0 T0B T1 T1B VSS ctat_fine4
xf7 F28 F32 Q7 T0 T0B T1 T1B VSS ctat_fine4
xf8 F32 F36 Q8 T0 T0B T1 T1B VSS ctat_fine4
xf9 F36 F40 Q9 T0 T0B T1 T1B VSS ctat_fine4
xf10 F40 F44 Q10 T0 T0B T1 T1B VSS ctat_fine4
xf11 F44 F48 Q11 T0 T0B T1 T1B VSS ctat_fine4
xf12 F48 F52 Q12 T0 T0B T1 T1B VSS ctat_fine4
xf13 F52 F56 Q13 T0 T0B T1 T1B VSS ctat_fine4
xf14 F56 F60 Q14 T0 T0B T1 T1B VSS ctat_fine4
xf15 F60 L10 Q15 T0 T0B T1 T1B VSS ctat_fine4

xr13 L12 L13 VSS rhigh w=0.5u l=143u
xr14 L13 L14 VSS rhigh w=0.5u l=143u
xr15 L14 L15 VSS rhigh w=0.5u l=143u
xr16 L15 L16 VSS rhigh w=0.5u l=143u
xr17 L16 L17 VSS rhigh w=0.5u l=143u
xr18 L17 L18 VSS rhigh w=0.5u l=143u
xr19 L18 L19 VSS rhigh w=0.5u l=143u
xr20 L19 L20 VSS rhigh w=0.5u l=143u
xr21 L20 L21 VSS rhigh w=0.5u l=143u
xr22 L21 L22 VSS rhigh w=0.5u l=143u
xr23 L22 L23 VSS rhigh w=0.5u l=143u
xr24 L23 L24 VSS rhigh w=0.5u l=143u
xr25 L24 L25 VSS rhigh w=0.5u l=143u
xr26 L25 L26 VSS rhigh w=0.5u l=143u
xr27 L26 L27 VSS rhigh w=0.5u l=143u
xr28 L27 L28 VSS rhigh w=0.5u l=143u
xr29 L28 L29 VSS rhigh w=0.5u l=143u
xr30 L29 L30 VSS rhigh w=0.5u l=143u
xr31 L30 L31 VSS rhigh w=0.5u l=143u
xr32 L31 L32 VSS rhigh w=0.5u l=143u
xr33 L32 L33 VSS rhigh w=0.5u l=143u
xr34 L33 L34 VSS rhigh w=0.5u l=143u
xr35 L34 VSS VSS rhigh w=0.5u l=143u

* Trim tree, one level a bit: node n = code + 32 drives VDIV. Bits 0 and 1 sit in the pieces above.
* Code 0 (two's complement) gives n = 32, so with every line low the tree sits on today's tap.
xt2_0 Q0 Q1 T2B T2 R0 VSS ctat_mux2
xt2_1 Q2 Q3 T2B T2 R1 VSS ctat_mux2
xt2_2 Q4 Q5 T2B T2 R2 VSS ctat_mux2
xt2_3 Q6 Q7 T2B T2 R3 VSS ctat_mux2
xt2_4 Q8 Q9 T2B T2 R4 VSS ctat_mux2
xt2_5 Q10 Q11 T2B T2 R5 VSS ctat_mux2
xt2_6 Q12 Q13 T2B T2 R6 VSS ctat_mux2
xt2_7 Q14 Q15 T2B T2 R7 VSS ctat_mux2
xt3_0 R0 R1 T3B T3 U0 VSS ctat_mux2
xt3_1 R2 R3 T3B T3 U1 VSS ctat_mux2
xt3_2 R4 R5 T3B T3 U2 VSS ctat_mux2
xt3_3 R6 R7 T3B T3 U3 VSS ctat_mux2
xt4_0 U0 U1 T4B T4 W0 VSS ctat_mux2
xt4_1 U2 U3 T4B T4 W1 VSS ctat_mux2
* Bit 5 carries the sign: n < 32 while T5 is high
xt5 W0 W1 T5 T5B TAP VSS ctat_mux2

* VDIV between the tree's output and the code-0 node F32, 8 units to TAP and 12 to F32
* The divider takes the ladder's share of a code step to about 0.6 of a segment, which leaves room
* for the DAC's PTAT share within the largest step. At code 0 no current flows in it. Away from
* code 0 it draws at most 1 nA across the string, so the ladder's share shrinks by a few percent
* towards the ends of the range, the same at every corner.
xa1 TAP A1 VSS rhigh w=0.5u l=143u
xa2 A1 A2 VSS rhigh w=0.5u l=143u
xa3 A2 A3 VSS rhigh w=0.5u l=143u
xa4 A3 A4 VSS rhigh w=0.5u l=143u
xa5 A4 A5 VSS rhigh w=0.5u l=143u
xa6 A5 A6 VSS rhigh w=0.5u l=143u
xa7 A6 A7 VSS rhigh w=0.5u l=143u
xa8 A7 VDIV VSS rhigh w=0.5u l=143u
xb1 F32 B1 VSS rhigh w=0.5u l=143u
xb2 B1 B2 VSS rhigh w=0.5u l=143u
xb3 B2 B3 VSS rhigh w=0.5u l=143u
xb4 B3 B4 VSS rhigh w=0.5u l=143u
xb5 B4 B5 VSS rhigh w=0.5u l=143u
xb6 B5 B6 VSS rhigh w=0.5u l=143u
xb7 B6 B7 VSS rhigh w=0.5u l=143u
xb8 B7 B8 VSS rhigh w=0.5u l=143u
xb9 B8 B9 VSS rhigh w=0.5u l=143u
xb10 B9 B10 VSS rhigh w=0.5u l=143u
xb11 B10 B11 VSS rhigh w=0.5u l=143u
xb12 B11 VDIV VSS rhigh w=0.5u l=143u

* Complements of the code lines for the tree, minimum-size inverters on VDD (no static current)
xin0 T0B T0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip0 T0B T0 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xin1 T1B T1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip1 T1B T1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xin2 T2B T2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip2 T2B T2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xin3 T3B T3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip3 T3B T3 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xin4 T4B T4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip4 T4B T4 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xin5 T5B T5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xip5 T5B T5 VDD VDD sg13_hv_pmos w=0.6u l=0.4u

* Drawn (layout/core.py): wire capacitance comes from extraction, so no estimated loads here
.ends ctat
