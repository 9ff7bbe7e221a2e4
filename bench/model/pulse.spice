* rebref model fit: the wake block's bypass pulse after a fast and a slow supply ramp
.include @HEADER@
.option klu
.include @NETLIST@

* Fast ramp as at power-up, for the pulse width
vfast fast 0 dc 0 pwl(0 0 @RAMP@ {vdd})
xbiasf fast 0 pbf nbf 0 bias
xwakef fast 0 pbf nbf 0 0 0 0 0 0 0 0 bypwf wake

* Slow ramp over 2 ms, for VDD where ARM falls
vslow slow 0 dc 0 pwl(0 0 2m {vdd})
xbiass slow 0 pbs nbs 0 bias
xwakes slow 0 pbs nbs 0 0 0 0 0 0 0 0 bypws wake

.control
save v(fast) v(bypwf) v(slow) v(xwakes.arm)
tran 100n 2.5m 0 500n uic
wrdata pulse.dat v(fast) v(bypwf) v(slow) v(xwakes.arm)
.endc
.end
