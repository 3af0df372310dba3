* a capacitor without its value
.subckt modulator sum_p sum_n out_p out_n
C1 sum_p sum_n
.ends modulator
