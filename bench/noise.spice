* rebref noise testbench
.include ../netlist/rebref.spice
.include ldo_pair.spice
.include code0.spice

.param vdd=1.8

* Supplies
vdd vdd 0 {vdd}
vldo vddl 0 {vdd}

xdut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_analog
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k

* Tester on TEST
rtest test 0 1g
ctest test 0 50p

.control
op
alter vdd ac = 1
noise v(vref) vdd dec 20 0.1 100k 1
setplot noise1
wrdata noise.dat onoise_spectrum
set filetype=ascii
write noise_parts.raw
.endc
.end
