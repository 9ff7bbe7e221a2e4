* rebref wake: supply monitor and retriggerable bypass one-shot

* Change detector on one code line: clears the timer while the line and its late copy differ
.subckt wake_edge VDD VSS IN TIMER
xinvn INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xinvp INB IN VDD VDD sg13_hv_pmos w=1u l=0.4u

* Late copy, about 0.3 us behind at typical
* Long, weak devices into 250 fF, so the clearing pulse outlasts the 0.1 us that C_T takes to empty.
xlaten LATEB IN VSS VSS sg13_hv_nmos w=0.3u l=20u
xlatep LATEB IN VDD VDD sg13_hv_pmos w=0.3u l=10u
xlatec LATEB VSS cap_cmim w=13u l=13u
xbufn LATE LATEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xbufp LATE LATEB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Clear paths, rising and falling edge
* In each stack the device that is off at code 0 sits on the timer side, so the middle node is held
* at VSS and not left a threshold below the timer.
xrise1 TIMER IN RISE VSS sg13_hv_nmos w=2u l=0.45u
xrise2 RISE LATEB VSS VSS sg13_hv_nmos w=2u l=0.45u
xfall1 TIMER LATE FALL VSS sg13_hv_nmos w=2u l=0.45u
xfall2 FALL INB VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends wake_edge

.subckt wake VDD VSS PB NB PDH T5 T4 T3 T2 T1 T0 TV BYPW

* Supply monitor
* The sense stack conducts once VDD exceeds a limiter drop, one PMOS and one NMOS diode. The long
* PMOS diode runs near strong inversion, where its overdrive rises with temperature and partly
* offsets the falling thresholds: V_DIP is about 1.05 V (fast) to 1.45 V (slow). Its devices are
* large for matching, because V_DIP must stay below 1.62 V on every sample at slow.
* Limiter, 1/32 of the 8u/8u bias unit
xlim LIMIT PB VDD VDD sg13_hv_pmos w=1u l=32u
xsensep STACK STACK LIMIT LIMIT sg13_hv_pmos w=0.6u l=12u
xsensen STACK STACK VSS VSS sg13_hv_nmos w=8u l=2u
xmirror SENSE STACK LOOP VSS sg13_hv_nmos w=8u l=2u
* NB's copy passes the stack's 16 nA with a few millivolts and stops it when the loop is down
xloop LOOP NB VSS VSS sg13_hv_nmos w=4u l=1u

* Reference, 1/80 of the bias unit, against the mirrored stack current
* SENSE high means armed: VDD below V_DIP, or no bias current at all. The capacitor lifts SENSE with
* VDD at power-up, so that the block is armed before its logic has the supply to arm itself, and
* keeps the edge of ARM, fed back through the gate capacitance, from jerking SENSE.
xref SENSE PB VDD VDD sg13_hv_pmos w=1u l=80u
xsense VDD SENSE cap_cmim w=6u l=6u

* Arms while MEMORY is a PMOS threshold or more below VDD: at power-up, and after a dip deep
* enough to stop the bias loop, where the comparator can't act. In such a dip PB falls to VSS, so
* xrecall conducts backwards and MEMORY follows VDD down; it comes back within a few microseconds.
* 1/16 copy into about 100 fF
xrecall MEMORY PB VDD VDD sg13_hv_pmos w=1u l=16u
xmemory MEMORY VSS cap_cmim w=8u l=8u
* Weak: it only has to outweigh the nanoamperes on SENSE
xdetect SENSE MEMORY VDD VDD sg13_hv_pmos w=0.5u l=2u

* Power-down
* PDH empties MEMORY, so the block is armed as after a deep dip (C_T cleared, BYPW low). When PDH
* falls, the restarted loop recharges MEMORY and T_W runs from there. xrecall is off while PB is at
* VDD, so nothing conducts in power-down.
xpowerdown MEMORY PDH VSS VSS sg13_hv_nmos w=1u l=0.45u

* If the loop stops with VDD up, xloop opens the pull-down and the off current of xleak arms the block.
xleak SENSE VDD VDD VDD sg13_hv_pmos w=2u l=0.4u

* Rise sense
* HOLD sits a PMOS diode drop below VDD on C_S and carries I_S, three sink units. While VDD rises,
* C_S draws C_S * dV/dt through the diode as well, and the copy on CMP outweighs four units once
* that exceeds a third of I_S: about 100 V/s at typical and 150 V/s at fast, below the 162 V/s of
* a 10 ms ramp to 1.62 V. A step has to lift VDD by n * V_T * ln(4/3), about 10 mV, before the
* diode carries that much, so 10 mV of ripple peak to peak (5 mV either way) never trips it. After
* the supply stops rising the sense releases in about 1.4 * C_S * n * V_T / I_S.
* Diode and copy deep in weak inversion, for the steepest current against voltage. 32 um2 each:
* at 4u/2u their mismatch lifted the threshold above the 198 V/s of a 10 ms ramp to 1.98 V on
* 2 of 12 samples at fast, and the pulse ran out at VDD 0.9 V.
xsdiode HOLD HOLD VDD WELL sg13_hv_pmos w=8u l=4u
xscopy CMP HOLD VDD WELL sg13_hv_pmos w=8u l=4u
* Their own n-well, held at the higher of VDD and HOLD
* With the well on VDD a deep dip pulled HOLD down through the diode's drain junction, and after
* the dip the sense took its full release, about 240 us at slow, before the timer could start.
* Small, since they only charge the well's junction
xswellv WELL HOLD VDD WELL sg13_hv_pmos w=1u l=1u
xswellh WELL VDD HOLD WELL sg13_hv_pmos w=1u l=1u
* 4.5 pF
xscap HOLD VSS cap_cmim w=55u l=55u
* Sink units of about 0.45 nA, a PB copy through a local mirror. An NB copy of a few nanoamperes
* spread 2.6 times from the slow to the fast corner, and this one about 1.6 times.
* Units of 1u/8u. The feed charges their eleven gates on SINK after the loop starts, and with
* 1u/20u units that held the sense for another 100 us on a 1 ms ramp at slow.
* Feed, two long devices in series
xsfeed1 SINK PB FEED VDD sg13_hv_pmos w=0.5u l=80u
xsfeed2 FEED PB VDD VDD sg13_hv_pmos w=0.5u l=80u
xsink1 SINK SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsink2 SINK SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsink3 SINK SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsink4 SINK SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsbleed1 HOLD SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsbleed2 HOLD SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsbleed3 HOLD SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsref1 CMP SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsref2 CMP SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsref3 CMP SINK VSS VSS sg13_hv_nmos w=1u l=8u
xsref4 CMP SINK VSS VSS sg13_hv_nmos w=1u l=8u
* In power-down the sinks are off and CMP would float between the rails, so PDH holds it low.
xscmpoff CMP PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* RISE
* Small gates on CMP: the margin current near the threshold is a fraction of a nanoampere, and the
* 16 fF of a long inverter held RISE for 100 us after the supply stopped.
xriseb RISEB CMP VSS VSS sg13_hv_nmos w=0.3u l=1u
xrisebp RISEB CMP VDD VDD sg13_hv_pmos w=0.6u l=1u
xrisen RISE RISEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrisep RISE RISEB VDD VDD sg13_hv_pmos w=1u l=0.4u

* ARM, without hysteresis
* A Schmitt trigger here, or a bias copy switched onto SENSE while armed, stalled operating points
* or transients on nodes driven by nanoamperes (design failures). A supply that hovers at V_DIP
* only restarts T_W. Long devices, since SENSE passes the threshold slowly.
xarmbn ARMB SENSE VSS VSS sg13_hv_nmos w=0.3u l=8u
xarmbp ARMB SENSE VDD VDD sg13_hv_pmos w=0.6u l=8u
xarmn ARM ARMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xarmp ARM ARMB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Timer, 1/16 of the bias unit into C_T
* T_W = C_T * V_INV / I_T: 7.5 pF, about 0.9 V and 33 nA give about 195 us at typical. At fast
* the pulse is T_W less the settling delay, about 125 us, so C_T leaves that margin on 100 us.
xtimer TIMER PB VDD VDD sg13_hv_pmos w=1u l=16u
xct TIMER VSS cap_cmim w=71u l=71u
* Empty C_T in about 0.1 us
xclear TIMER ARM VSS VSS sg13_hv_nmos w=2u l=0.45u
xclearr TIMER RISE VSS VSS sg13_hv_nmos w=2u l=0.45u

* Long devices, so the inverter draws little through the tens of microseconds that the timer
* spends near its threshold. A threshold a PMOS drop below VDD spread T_W less over the corners,
* but a fast recovery from a dip left TIMER that far below VDD and fired BYPW.
xdonen DONEB TIMER VSS VSS sg13_hv_nmos w=0.3u l=8u
xdonep DONEB TIMER VDD VDD sg13_hv_pmos w=0.6u l=8u

* Restart on any change of the code at the ladder
xedge5 VDD VSS T5 TIMER wake_edge
xedge4 VDD VSS T4 TIMER wake_edge
xedge3 VDD VSS T3 TIMER wake_edge
xedge2 VDD VSS T2 TIMER wake_edge
xedge1 VDD VSS T1 TIMER wake_edge
xedge0 VDD VSS T0 TIMER wake_edge
xedgev VDD VSS TV TIMER wake_edge

* Settling delay
* Cleared with the timer by ARM and RISE but not by a code change, so the bypass waits out VCORE's
* recovery after a dip, a ramp or power-down and still follows a new code at once.
* 1/16 of the bias unit into 0.86 pF, about 25 us to the inverter's threshold at typical
xdelay DELAY PB VDD VDD sg13_hv_pmos w=1u l=16u
xcd DELAY VSS cap_cmim w=24u l=24u
xdclear DELAY ARM VSS VSS sg13_hv_nmos w=1u l=0.45u
xdclearr DELAY RISE VSS VSS sg13_hv_nmos w=1u l=0.45u
xdelaybn DELAYB DELAY VSS VSS sg13_hv_nmos w=0.3u l=8u
xdelaybp DELAYB DELAY VDD VDD sg13_hv_pmos w=0.6u l=8u
xreadyn READY DELAYB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xreadyp READY DELAYB VDD VDD sg13_hv_pmos w=1u l=0.4u

* BYPW = READY and DONEB, so the bypass stays open while armed or while the supply rises and
* through the delay after that; minimum-size logic
* DONEB, low once the pulse is over, gates the upper NMOS, which keeps GATE at VSS at rest
xnandn1 BYPWB DONEB GATE VSS sg13_hv_nmos w=1u l=0.45u
xnandn2 GATE READY VSS VSS sg13_hv_nmos w=1u l=0.45u
xnandp1 BYPWB READY VDD VDD sg13_hv_pmos w=1u l=0.4u
xnandp2 BYPWB DONEB VDD VDD sg13_hv_pmos w=1u l=0.4u
xoutn BYPW BYPWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xoutp BYPW BYPWB VDD VDD sg13_hv_pmos w=1u l=0.4u

* Wire loads
xwpb PB VSS cparasitic c=20f
xwtimer TIMER VSS cparasitic c=20f
xwbypw BYPW VSS cparasitic c=20f
xwarmb ARMB VSS cparasitic c=5f
xwarm ARM VSS cparasitic c=5f
xwdoneb DONEB VSS cparasitic c=5f
xwready READY VSS cparasitic c=5f
xwrise RISE VSS cparasitic c=5f
xwbypwb BYPWB VSS cparasitic c=5f
.ends wake
