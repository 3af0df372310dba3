* another cell only
.subckt ota sum_p sum_n
C1 sum_p sum_n 1f
.ends ota
