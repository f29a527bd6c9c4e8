RC low-pass, step response to a binary raw file
* The step starts at 1 us and tau = R C = 10 us.
V1 in 0 pulse(0 1 1u 1n 1n 1 2)
R1 in out 10k
C1 out 0 1n

.control
set num_threads=1
tran 50n 60u 0 50n
write rc_tran.raw
.endc
.end
