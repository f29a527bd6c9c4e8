* Boaquell accuracy: DC sweep of the load from 0.1 mA to full load in both ranges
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

* load conductance in siemens, swept below
vgload gload 0 0.8333m
bload vout 0 i = v(vout) * v(gload)

xdut vin 0 vout vref ibias en range boaquell

.control
set filetype=binary
* fast range, 0.1 mA to 20 mA
dc vgload 83.33u 16.667m 83.33u
write accuracy_fast.raw v(vout) v(xdut.xcore.vg1) v(gload)
* low-power range, 0.1 mA to 2 mA
alter vrange dc=0
dc vgload 83.33u 1.6667m 8.333u
write accuracy_lp.raw v(vout) v(xdut.xcore.vg1) v(gload)
.endc
.end
