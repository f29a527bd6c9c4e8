RC low-pass, AC sweep to a binary raw file
* R = 10k and C = 1n put the corner at 15.915 kHz.
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1n

.control
set num_threads=1
ac dec 20 1k 100Meg
write rc_ac.raw
.endc
.end
