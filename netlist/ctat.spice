* rebref CTAT branch: npn13G2 diode and k/N rhigh ladder
.subckt ctat VDD VSS PB VBE VDIV

* Feed, two bias units for 1 uA into the diode plus the ladder's 50 nA
xpf VBE PB VDD VDD sg13_hv_pmos w=8u l=8u m=2

* CTAT diode, collector and base together
* Self-heating is a few mK at under 1 uW. It is switched off because its thermal node stalls at zero current.
xq VBE VBE VSS VSS npn13G2 selft=0

* k/N ladder, N = 35 equal rhigh units of 286 squares (about 390 kohm each, 13.6 Mohm in all)
* The tap sits k = 24 units above VSS, so k/N = 0.686 and the tap resistance is 2.9 Mohm.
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
xr11 L10 VDIV VSS rhigh w=0.5u l=143u
xr12 VDIV L12 VSS rhigh w=0.5u l=143u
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

* Drawn (layout/core.py): wire capacitance comes from extraction, so no estimated loads here
.ends ctat
