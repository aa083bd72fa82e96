rc step of 1 us

V1 in 0 pulse(0 1 0 1n 1n 1u 20u)
R1 in out 1k
C1 out 0 1n

.control
tran 10n 10u
meas tran top max v(out)
print top
.endc

.end
