RC low-pass, three plots in one binary raw file
* Two plots are written together and the operating point is appended after them.
V1 in 0 dc 0.5 pulse(0.5 1 1u 1n 1n 1 2) ac 1
R1 in out 10k
C1 out 0 1n

.control
set num_threads=1
ac dec 20 1k 100Meg
tran 50n 60u 0 50n
write rc_plots.raw ac1.all tran1.all
op
set appendwrite
write rc_plots.raw
.endc
.end
