* rebref model: the production test's readings at 27 C and 1.8 V
.include @HEADER@
.include @LDO@
.include @CARD@

vdd vdd 0 1.8
vldo vddl 0 1.8

* Mode 11: VREF read on TEST by the meter
nread vdd 0 vref_read byp_read itap_read test_read vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit
xldo_read vddl 0 vref_read ldo_pair
vbyp_read bypd_read 0 1.8
rbyp_read bypd_read byp_read 10k
vitap_read itapd_read 0 1.8
ritap_read itapd_read itap_read 10k
rmeter test_read 0 1g
cmeter test_read 0 50p

* Mode 01: the pad held at 0.65 V by the tester
ntap vdd 0 vref_tap byp_tap itap_tap test_tap vddd c5 c4 c3 c2 c1 c0 cv pd rebref_fit
xldo_tap vddl 0 vref_tap ldo_pair
vbyp_tap bypd_tap 0 0
rbyp_tap bypd_tap byp_tap 10k
vitap_tap itapd_tap 0 1.8
ritap_tap itapd_tap itap_tap 10k
vforce forced 0 0.65
rforce forced test_tap 10

* Logic supply at its nominal 1.2 V, and the trim register at code 0: C<5:0> and CV low through
* 10 kohm
vddd vddd 0 1.2
vc5 c5d 0 0
rc5 c5d c5 10k
vc4 c4d 0 0
rc4 c4d c4 10k
vc3 c3d 0 0
rc3 c3d c3 10k
vc2 c2d 0 0
rc2 c2d c2 10k
vc1 c1d 0 0
rc1 c1d c1 10k
vc0 c0d 0 0
rc0 c0d c0 10k
vcv cvd 0 0
rcv cvd cv 10k

* PD low through 10 kohm, the part running
vpd pdd 0 0
rpd pdd pd 10k

.nodeset v(vref_read)=@TESTVREF@ v(vref_tap)=@TESTVREF@

.control
pre_osdi @OSDI@
option temp = 27
op
let vref_test = v(test_read)
let tap_test = i(vforce)
print vref_test tap_test
.endc
.end
