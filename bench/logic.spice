* rebref trim register in Icarus on the Verilog-A model, run by bench/logic.py
.include @HEADER@
.include @LDO@

* The model at its own defaults, which need no block simulations, with the ladder's own step. The
* checks take the code step from the same values.
.model rebref_default rebref ladder_step=@LADDER_STEP@

* VDD from zero, so that the model's power-up wake pulse settles VREF before the first reading
vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
vldo vddl 0 pwl(0 0 @RAMP@ {vdd})
vvddd vddd 0 {vddd}

ndut vdd 0 vref byp itap test vddd c5 c4 c3 c2 c1 c0 cv pd rebref_default
xldo vddl 0 vref ldo_pair

* Test pins low through 10 kohm
vbyp bypd 0 0
rbyp bypd byp 10k
vitap itapd 0 0
ritap itapd itap 10k
rtest test 0 1g

* PD low through 10 kohm, the part running
rpd pd 0 10k

* Fuse controller at VDDD levels through 10 kohm
vrst rst_nd 0 @RST_N@
rrst rst_nd rst_n 10k
vld trim_ldd 0 @TRIM_LD@
rld trim_ldd trim_ld 10k
vtrim5 trim5d 0 @TRIM5@
rtrim5 trim5d trim5 10k
vtrim4 trim4d 0 @TRIM4@
rtrim4 trim4d trim4 10k
vtrim3 trim3d 0 @TRIM3@
rtrim3 trim3d trim3 10k
vtrim2 trim2d 0 @TRIM2@
rtrim2 trim2d trim2 10k
vtrim1 trim1d 0 @TRIM1@
rtrim1 trim1d trim1 10k
vtrim0 trim0d 0 @TRIM0@
rtrim0 trim0d trim0 10k

* Trim register: the RTL in Icarus, its ports in declaration order
* One threshold at half of VDDD, because a band between two would hand Icarus an X on every edge,
* and rst_n going from 1 to X runs the load branch. The input delay is the flop's clock to Q
* (about 0.2 ns in the typical Liberty), the output edge its transition into some 20 fF.
ain [rst_n trim_ld trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_rst_n d_trim_ld d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] pin_in
.model pin_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=200p fall_delay=200p
atrim [d_rst_n d_trim_ld d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_cv] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["@VVP@"]
aout [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_cv] [c5 c4 c3 c2 c1 c0 cv] pin_out
.model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p

.control
pre_osdi @OSDI@
save v(vref) ndut#wake_timer v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cv)
tran 20n @STOP@ 0 @MAXSTEP@ uic
set wr_singlescale
set wr_vecnames
wrdata logic.dat v(vref) ndut#wake_timer v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cv)
.endc
.end
