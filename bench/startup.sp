* Boaquell start-up from EN with a 1 mA load, after EN has been low
.include ../design/boaquell.spice

* supply and inputs, EN rises at 20 us
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
iibias vin ibias 1u
ribias vin ibias 10meg
cibias vin ibias 0.5p
ven en_s 0 pwl(0 0 20u 0 20.01u {vdd})
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k

* 1 mA at 1.2 V
rload vout 0 1.2k

xdut vin 0 vout vref ibias en range boaquell

.tran 20n 320u
.control
set filetype=binary
run
write startup.raw v(vout) v(en)
.endc
.end
