* stress_raw.cir: two nodes 2 V apart in a binary raw file
V1 a 0 pwl(0 0 10n 3)
V2 b 0 pwl(0 0 10n 1)
R1 a 0 1k
R2 b 0 1k
.control
tran 0.1n 40n
write stress.raw
.endc
.end
