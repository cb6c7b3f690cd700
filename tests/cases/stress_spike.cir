* stress_spike.cir: a 2 V pair with a 0.4 ns spike to 2.8 V
V1 a 0 pwl(0 0 10n 3 20n 3 20.2n 3.8 20.4n 3 40n 3)
V2 b 0 pwl(0 0 10n 1)
R1 a 0 1k
R2 b 0 1k
.control
tran 0.02n 40n
write stress.raw
.endc
.end
