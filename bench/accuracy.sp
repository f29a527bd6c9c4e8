* Boaquell accuracy: VOUT over the load from 0.1 mA to full load in both ranges
* The load is ramped over 1 s in a transient run, a million times slower than the loop settles, so
* each point is a DC operating point. A DC sweep gives the same curve but falls back to gmin
* stepping at nearly every point and takes 7 to 70 times longer (note on the bench's run time).
.include ../design/boaquell.spice

* supply and inputs
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
iibias vin ibias 1u
ribias vin ibias 10meg
cibias vin ibias 0.5p
ven en_s 0 {vdd}
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k

* load conductance in siemens, sized for its current at 1.2 V: 0.1 mA to 20 mA over 1 s
vgload gload 0 pwl(0 83.33u 1 16.667m)
bload vout 0 i = v(vout) * v(gload)

xdut vin 0 vout vref ibias en range boaquell

.control
set filetype=binary
* fast range, 0.1 mA to 20 mA; a step of at most 5 ms gives at least 200 points
tran 5m 1 0 5m
write accuracy_fast.raw v(vout) v(xdut.vg1) v(gload)
* low-power range, 0.1 mA to 2 mA
alter vrange dc=0
alter @vgload[pwl] = [ 0 83.33u 1 1.6667m ]
tran 5m 1 0 5m
write accuracy_lp.raw v(vout) v(xdut.vg1) v(gload)
.endc
.end
