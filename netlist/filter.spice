* rebref output filter: cut-off PMOS resistor and MIM capacitor
.subckt filter VCORE VREF VSS

* R_F, gate and well at VCORE
* 90 um long for about 7.5e11 ohm at ff 105 C, where the off current is highest, so that the corner
* with 36 pF stays below 0.01 Hz. One long device rather than a stack: in a stack of 3 um devices
* the inner diffusions' junctions to the well shunt the channel at fast, and 16 in series gave only
* 1.8e11 ohm.
xr VREF VCORE VCORE VCORE sg13_hv_pmos w=0.3u l=90u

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
