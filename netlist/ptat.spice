* rebref PTAT stack: three subthreshold offset followers

* One follower with a built-in PTAT offset, OUT = IN + n*V_T*ln(K) once OUT is tied to FB.
* K = (mirror ratio)*(pair ratio) sets dV (n is about 1.68 here, so dV is about 43 mV*ln(K) at 27 C).
* Every side is a whole number of one unit device, so the layout can place the units in common
* centroid. The counts go in m on the kit's device, whose mismatch sigma the kit scales by
* 1/sqrt(m*W*L), so a side of m units gets the spread of the whole side in one draw.
.subckt ptat_cell VDD VSS PB IN OUT FB tails=1 inputs=4 outputs=13 wpair=7.5u lpair=3u
+ diodes=2 mirrors=1 wmirror=20u lmirror=6u

* Tail, copies of the 8u/8u bias unit
xt TAIL PB VDD VDD sg13_hv_pmos w=8u l=8u m={tails}

* Pair, sharing one n-well tied to TAIL
* Source-tied wells remove body effect, which saves about 85 mV of tail headroom at the slow corner.
xm1 D1 IN TAIL TAIL sg13_hv_pmos w={wpair} l={lpair} m={inputs}
xm2 OUT FB TAIL TAIL sg13_hv_pmos w={wpair} l={lpair} m={outputs}

* Mirror, diode on the IN side
xn1 D1 D1 VSS VSS sg13_hv_nmos w={wmirror} l={lmirror} m={diodes}
xn2 OUT D1 VSS VSS sg13_hv_nmos w={wmirror} l={lmirror} m={mirrors}
.ends ptat_cell

* Cells 1 and 2, 0.5 uA tail
* Pair 4:13 units of 7.5u/3u (xm1 90 um2, IC about 0.3), mirror 2:1 of 20u/6u (NMOS offset
* dominates), K = 6.5 for 82 mV.
* 1.35 pF on the output sets the dominant pole. Cell 1 needs it most because its input hangs on
* the 2.9 Mohm ladder tap.
.subckt ptat_stage VDD VSS PB IN OUT FB
xcell VDD VSS PB IN OUT FB ptat_cell
xcomp OUT VSS cap_cmim w=30u l=30u
.ends ptat_stage

* Cell 3, seven bias units for 3.5 uA (2.6 uA at slow) to slew the 40 pF bypass load
* Pair 7:50 units of 25u/2u and mirror 7:7 of 17u/3u, so K = 7.14 and the cell sinks the whole tail.
.subckt ptat_last VDD VSS PB IN OUT FB
xcell VDD VSS PB IN OUT FB ptat_cell tails=7 inputs=7 outputs=50 wpair=25u lpair=2u
+ diodes=7 mirrors=7 wmirror=17u lmirror=3u
.ends ptat_last

* Stack, each follower closed at its own feedback gate
* Drawn (layout/core.py): wire capacitance comes from extraction, so no estimated loads here
.subckt ptat VDD VSS PB VDIV VCORE
xc1 VDD VSS PB VDIV N1 N1 ptat_stage
xc2 VDD VSS PB N1 N2 N2 ptat_stage
xc3 VDD VSS PB N2 VCORE VCORE ptat_last
.ends ptat
