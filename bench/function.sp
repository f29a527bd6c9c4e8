* Boaquell function: start from EN, both ranges, loads from 1 to 20 mA
.include ../design/boaquell.spice

* supply and inputs
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
iibias vin ibias 1u
ribias vin ibias 10meg
cibias vin ibias 0.5p
ven en_s 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_s en 1k
* RANGE falls at 260 us, rises at 340 us and falls again at 480 us
vrange range_s 0 pwl(0 {vdd} 260u {vdd} 260.01u 0 340u 0 340.01u {vdd} 480u {vdd} 480.01u 0)
rrange range_s range 1k

* load conductance, 1/1200 S for each mA at 1.2 V, 1 us edges
* 1 mA, 20 mA at 120 us, 2 mA at 200 us, 20 mA at 380 us (40 us after RANGE rises), 2 mA at 440 us
vgload gload 0 pwl(0 0.8333m 120u 0.8333m 121u 16.667m 200u 16.667m 201u 1.6667m 380u 1.6667m 381u 16.667m 440u 16.667m 441u 1.6667m)
bload vout 0 i = v(vout) * v(gload)

xdut vin 0 vout vref ibias en range boaquell

.tran 20n 562u
.control
set filetype=binary
run
write function.raw v(vout) v(en) v(range) v(gload) v(xdut.on2) v(xdut.vg1) v(xdut.xcore.vg2)
.endc
.end
