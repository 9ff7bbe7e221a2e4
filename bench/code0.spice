* Logic supply up, the trim register cleared (code 0) and PD low, each line through 10 kohm
vvddd vddd 0 {vddd}
rc5 c5 0 10k
rc4 c4 0 10k
rc3 c3 0 10k
rc2 c2 0 10k
rc1 c1 0 10k
rc0 c0 0 10k
rcv cv 0 10k
rpd pd 0 10k
