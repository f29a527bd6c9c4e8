* Boaquell start-up from EN after EN has been low (1 mA resistor and current-sink loads, both ranges), and with VIN
.include ../design/boaquell.spice

* supply and inputs, EN rises at 20 us
* EN's DC value is high so that the operating point before the run shows the enhancer's
* reference where it should settle; the run itself starts from the PWL's low level.
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 dc {vdd} pwl(0 0 20u 0 20.01u {vdd})
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k
iibias_res vin ibias_res 1u
ribias_res vin ibias_res 10meg
cibias_res vin ibias_res 0.5p
iibias_sink vin ibias_sink 1u
ribias_sink vin ibias_sink 10meg
cibias_sink vin ibias_sink 0.5p

* 1 mA at 1.2 V
rload vout_res 0 1.2k

* current-sink load, NMOS mirror of 1 to 100, off until EN rises
isink_ref 0 sink_gate pwl(0 0 20u 0 20.01u 10u)
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink vout_sink sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

xres vin 0 vout_res vref ibias_res en range boaquell
xsnk vin 0 vout_sink vref ibias_sink en range boaquell

* low-power range, 1 mA
vrange_lp range_lp_s 0 0
rrange_lp range_lp_s range_lp 1k
iibias_lp vin ibias_lp 1u
ribias_lp vin ibias_lp 10meg
cibias_lp vin ibias_lp 0.5p
rload_lp vout_lp 0 1.2k
xlp vin 0 vout_lp vref ibias_lp en range_lp boaquell

* VIN from 0 to {vdd} in 10 us from 20 us, EN and RANGE tied to it, 1 mA
vin_ramp vin_ramp 0 dc {vdd} pwl(0 0 20u 0 30u {vdd})
rref_ramp vref_s vref_ramp 10k
ren_ramp vin_ramp en_ramp 1k
rrange_ramp vin_ramp range_ramp 1k
iibias_ramp vin_ramp ibias_ramp 1u
ribias_ramp vin_ramp ibias_ramp 10meg
cibias_ramp vin_ramp ibias_ramp 0.5p
rload_ramp vout_ramp 0 1.2k
xramp vin_ramp 0 vout_ramp vref_ramp ibias_ramp en_ramp range_ramp boaquell

.control
set filetype=binary
op
let ref_drop_fast = v(vin) - v(xres.gmref)
let ref_drop_lp = v(vin) - v(xlp.gmref)
write startup_op.raw ref_drop_fast ref_drop_lp
* steps up to 200 ns between events; held to the 20 ns output step it took more than five times as long for the same figures
tran 20n 320u 0 200n
let ref_drop_fast = v(vin) - v(xres.gmref)
let ref_drop_lp = v(vin) - v(xlp.gmref)
write startup.raw v(vout_res) v(vout_sink) v(vout_lp) v(vout_ramp) v(en) ref_drop_fast ref_drop_lp
.endc
.end
