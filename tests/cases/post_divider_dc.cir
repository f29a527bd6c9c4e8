Resistor divider, DC sweep to a binary raw file
* R1 = 10k over R2 = 30k puts v(out) at 0.75 v(in).
V1 in 0 dc 0
R1 in out 10k
R2 out 0 30k

.control
set num_threads=1
dc v1 0 1 0.05
write post_divider_dc.raw v(out) v(in)
.endc
.end
