* rebref model fit: the filter element between VCORE and VREF, forced from both ends
.include @HEADER@
.include @NETLIST@

* ngspice's default gmin of 1e-12 S across each diode of the isolbox under the bypass switch would
* outweigh the off currents at typical and slow. Both ends are forced, so the sweep needs no help.
.option gmin=1e-18

* VCORE at its nominal 0.70 V; V = VCORE - VREF runs from -0.1 to 0.7 V
vcore vcore 0 0.7
vref vref 0 0.7

* The filter and, in parallel, the test-mode switches that are off in normal mode, with the wake
* block's BYPW low as after its pulse
vdd vdd 0 {vdd}
xbias vdd 0 pb nb 0 bias
xfilter vcore vref 0 filter
xtestmode vdd 0 byp itap 0 pb vcore vref test testmode

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
@SWEEPS@
op
alter vref ac = 1
ac dec 5 100 100k
wrdata filter_ac.dat i(vref)
.endc
.end
