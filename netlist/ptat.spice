* rebref PTAT stack: three subthreshold offset followers

* One follower with a built-in PTAT offset, OUT = IN + n*V_T*ln(K) once OUT is tied to FB.
* K = mirror*ratio sets dV (n is about 1.68 here, so dV is about 43 mV*ln(K) at 27 C).
* Retune dV with ratio (width of xm2): +1 % on ratio gives about +0.43 mV a cell.
.subckt ptat_cell VDD VSS PB IN OUT FB units=1 tail=1 wpair=30u lpair=3u wmirror=20u lmirror=6u
+ ratio=3.24 mirror=2 well=80f

* Tail, copies the 8u/8u bias unit
xt TAIL PB VDD VDD sg13_hv_pmos w=8u l=8u m={tail}

xpair TAIL VSS IN OUT FB ptat_pair units={units} wpair={wpair} lpair={lpair} wmirror={wmirror}
+ lmirror={lmirror} ratio={ratio} mirror={mirror} well={well}
.ends ptat_cell

* Pair and mirror of a cell, without its tail
.subckt ptat_pair TAIL VSS IN OUT FB units=1 wpair=30u lpair=3u wmirror=20u lmirror=6u ratio=3.24
+ mirror=2 well=80f

* Pair, sharing one n-well tied to TAIL
* Source-tied wells remove body effect, which saves about 85 mV of tail headroom at the slow corner.
xm1 D1 IN TAIL TAIL sg13_hv_pmos w={wpair} l={lpair} m={units}
xm2 OUT FB TAIL TAIL sg13_hv_pmos w={ratio*wpair} l={lpair} m={units}

* Mirror, diode on the IN side
xn1 D1 D1 VSS VSS sg13_hv_nmos w={wmirror} l={lmirror} m={mirror*units}
xn2 OUT D1 VSS VSS sg13_hv_nmos w={wmirror} l={lmirror} m={units}

* n-well to substrate
xwwell TAIL VSS cparasitic c={well}
.ends ptat_pair

* Cells 1 and 2, 0.5 uA tail
* xm1 30u/3u (90 um2, IC about 0.3), xm2 ratio 3.24, mirror 2x and 1x 20u/6u (NMOS offset dominates), K = 6.5 for 82 mV
* 1.35 pF on the output sets the dominant pole. Cell 1 needs it most because its input hangs on the 2.9 Mohm ladder tap.
.subckt ptat_stage VDD VSS PB IN OUT FB
xcell VDD VSS PB IN OUT FB ptat_cell
xcomp OUT VSS cap_cmim w=30u l=30u
xwout OUT VSS cparasitic c=20f
.ends ptat_stage

* Cell 3's pair and mirror, one definition for cell 3 and its read boost, whose offsets must match
* Mirror 1:1 so the cell also sinks the full tail, and ratio 7.14 keeps K near 7
.subckt last_pair TAIL VSS IN OUT FB units=7
xpair TAIL VSS IN OUT FB ptat_pair units={units} wpair=25u lpair=2u wmirror=17u lmirror=3u
+ ratio=7.14 mirror=1 well={50f*units}
.ends last_pair

* Cell 3, 7 units for 3.5 uA (2.6 uA at slow) to slew the 40 pF bypass load
.subckt ptat_last VDD VSS PB IN OUT FB
xt TAIL PB VDD VDD sg13_hv_pmos w=8u l=8u m=7
xpair TAIL VSS IN OUT FB last_pair units=7
xwout OUT VSS cparasitic c=30f
.ends ptat_last

* Read boost for cell 3, switched in by READ in mode 11
* The same cell at the same current density, 4 times wider, so its offset equals cell 3's while
* VCORE's output resistance falls fivefold for the tester's voltmeter on TEST.
.subckt ptat_boost VDD VSS PB IN OUT FB READ READB
xt TAILD PB VDD VDD sg13_hv_pmos w=8u l=8u m=28
xpair TAIL VSS IN OUTB FB last_pair units=28

* Switches
* The tail switch is on the drain side. With the tail sources switched instead, the bias loop
* stopped at slow, we think because 1800 um2 of tail gate kicked PB. The output has its own
* switch because xm2, with its gate on VCORE, leaked 50 nA into IN at ff 105 C with only the
* tail open. By estimate xsw drops a few mV at 14 uA, and xout is well under 1 kohm.
xsw TAIL READB TAILD VDD sg13_hv_pmos w=20u l=0.4u
xout OUT READ OUTB VSS sg13_hv_nmos w=20u l=0.45u ng=4

* Off state, pair source and output held at VSS
* Both pair devices are then off with negative gate drive, and no node floats on leakage alone,
* which made the operating point fail at slow.
xcltail TAIL READB VSS VSS sg13_hv_nmos w=1u l=0.45u
xclout OUTB READB VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends ptat_boost

* Stack, each follower closed at its own feedback gate
.subckt ptat VDD VSS PB VDIV VCORE READ READB
xc1 VDD VSS PB VDIV N1 N1 ptat_stage
xc2 VDD VSS PB N1 N2 N2 ptat_stage
xc3 VDD VSS PB N2 VCORE VCORE ptat_last
xc3r VDD VSS PB N2 VCORE VCORE READ READB ptat_boost
.ends ptat
