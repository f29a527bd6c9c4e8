RC low-pass, AC and transient plots to one ASCII raw file
V1 in 0 dc 0 pulse(0 1 1u 1n 1n 1 2) ac 1
R1 in out 10k
C1 out 0 1n

.control
set num_threads=1
set filetype=ascii
ac dec 20 1k 100Meg
tran 50n 60u 0 50n
write rc_ascii.raw ac1.all tran1.all
.endc
.end
