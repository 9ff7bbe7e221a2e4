* rebref bias: self-biased beta-multiplier with start-up
.subckt bias VDD VSS PB NB PDH

* PMOS mirror, the unit current source of the whole reference
* Long L for output resistance and PSRR; weak-moderate inversion keeps headroom at slow
xp1 NB PB VDD VDD sg13_hv_pmos w=8u l=8u
xp2 PB PB VDD VDD sg13_hv_pmos w=8u l=8u

* NMOS pair, ratio K_B = 8
* W/L = 10 puts the diode near weak inversion at 0.5 uA, so I_B follows eta*V_T*ln(8)/R
xn1 NB NB VSS VSS sg13_hv_nmos w=20u l=2u
xn2 PB NB SR VSS sg13_hv_nmos w=160u l=2u

* Degeneration, 430 squares of rppd (112 kohm) for 0.5 uA a branch at typical
xr SR VSS VSS rppd w=1u l=430u

* Start-up latch
* While the loop is dead, Y is held low by xny, xs1 pulls X high and xs3 drags PB down.
* Once NB rises, xs2 discharges X and the PB copy xsy lifts Y, which turns xs1 off.
* Nothing conducts after that but leakage.
xs1 X Y VDD VDD sg13_hv_pmos w=0.3u l=20u
xs2 X NB VSS VSS sg13_hv_nmos w=20u l=2u
xs3 PB X KICK VSS sg13_hv_nmos w=1u l=2u
xsy Y PB VDD VDD sg13_hv_pmos w=2u l=8u
xny Y X VSS VSS sg13_hv_nmos w=2u l=1u

* Keeps Y low while VDD ramps
xcy Y VSS cap_cmim w=10u l=10u

* Power-down
* While PDH is high the loop sits at zero current with the latch armed and only its pull on PB
* blocked, so xs3 drags PB down the moment PDH falls, as at power-up. Pulling PB and NB alone
* would leave the latch in its run state and the loop waiting on leakage.
* PDHB, minimum inverter
xpdbn PDHB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpdbp PDHB PDH VDD VDD sg13_hv_pmos w=1u l=0.4u
* Loop held at zero current
xoffp PB PDHB VDD VDD sg13_hv_pmos w=1u l=0.4u
xoffn NB PDH VSS VSS sg13_hv_nmos w=1u l=0.45u
* Latch armed: X high, and xny then holds Y low
xarm X PDHB VDD VDD sg13_hv_pmos w=1u l=0.4u
* In series with xs3, twice its width so that the kick keeps its strength
xkick KICK PDHB VSS VSS sg13_hv_nmos w=2u l=0.45u

* Wire loads
xwpb PB VSS cparasitic c=20f
xwnb NB VSS cparasitic c=20f
xwpdhb PDHB VSS cparasitic c=5f
.ends bias
