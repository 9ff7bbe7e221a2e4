* rebref output filter: cut-off PMOS resistor and MIM capacitor
.subckt filter VCORE VREF VSS

* R_F, gate and well at VCORE
* Long and narrow for a wide margin over 4.4e8 ohm at ff 105 C, where the off current is highest
xr VREF VCORE VCORE VCORE sg13_hv_pmos w=0.3u l=3u

* C_F, about 40 pF in four plates
* Top plate (and its series resistance) on VSS, bottom plate on VREF: with the 55 mohm series R at VREF
* the operating point of the 1e11 ohm R_F node was ill-conditioned and did not converge.
xc1 VSS VREF cap_cmim w=82u l=82u
xc2 VSS VREF cap_cmim w=82u l=82u
xc3 VSS VREF cap_cmim w=82u l=82u
xc4 VSS VREF cap_cmim w=82u l=82u

* Wire load
xwvref VREF VSS cparasitic c=20f
.ends filter
