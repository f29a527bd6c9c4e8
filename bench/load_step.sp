* Boaquell load step: 1 mA to 20 mA and back with 1 us edges, fast range, resistor and current-sink loads
.include ../design/boaquell.spice

* supply and inputs
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k
iibias_res vin ibias_res 1u
ribias_res vin ibias_res 10meg
cibias_res vin ibias_res 0.5p
iibias_sink vin ibias_sink 1u
ribias_sink vin ibias_sink 10meg
cibias_sink vin ibias_sink 0.5p

* resistor load as a conductance in siemens: 1 mA, 20 mA at 150 us, 1 mA at 200 us
vgload gload 0 pwl(0 0.8333m 150u 0.8333m 151u 16.667m 200u 16.667m 201u 0.8333m)
bload vout_res 0 i = v(vout_res) * v(gload)

* current-sink load, NMOS mirror of 1 to 100, off until EN rises
isink_ref 0 sink_gate pwl(0 0 5u 0 6u 10u 150u 10u 151u 200u 200u 200u 201u 10u)
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink vout_sink sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

xres vin 0 vout_res vref ibias_res en range boaquell
xsnk vin 0 vout_sink vref ibias_sink en range boaquell

.tran 10n 252u
.control
set filetype=binary
run
write load_step.raw v(vout_res) v(vout_sink) v(gload)
.endc
.end
