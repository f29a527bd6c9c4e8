* Boaquell supply rejection with and without the enhancer, both ranges, resistor and current-sink loads, and over the load
.include ../design/boaquell.spice

* Copy of the top with the enhancer's Cin fed from a quiet DC copy of VIN.
* Only the VFF pin of xcore differs from design/boaquell.spice.
.subckt boaquell_enhancer_off VIN VSS VOUT VREF IBIAS EN RANGE VIN_QUIET
xbias VIN VSS IBIAS EN RANGE VREF VREF_EA VREF_PSR NB PB NCAS ENI ENB ON1 ON2 PARK2 boaquell_bias
xea VIN VSS VREF_EA FB VB VOUT INJ_L INJ_R PB NCAS ENI PARK2 PD boaquell_ea
xcore VIN VSS VOUT VB VIN_QUIET VREF_PSR PD PB ON1 ON2 VG1 GMREF boaquell_core
xbleed VIN VSS VOUT ON2 ENB boaquell_bleeder
xdiv VOUT FB VSS boaquell_divider
xcout VOUT VSS boaquell_outcap
cw_vout VOUT VSS 200f
cw_fb FB VSS 10f
cw_vb VB VSS 20f
cw_inj_l INJ_L VSS 10f
cw_inj_r INJ_R VSS 10f
.ends boaquell_enhancer_off

* supply and inputs
vin vin 0 dc {vdd} ac 1
vquiet vin_quiet 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 {vdd}
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k
iibias_on vin ibias_on 1u
ribias_on vin ibias_on 10meg
cibias_on vin ibias_on 0.5p
iibias_off vin ibias_off 1u
ribias_off vin ibias_off 10meg
cibias_off vin ibias_off 0.5p

* resistor load as a conductance in siemens
vgload gload 0 16.667m
bload_on vout_on 0 i = v(vout_on) * v(gload)
bload_off vout_off 0 i = v(vout_off) * v(gload)

* current-sink load, NMOS mirror of 1 to 100, one for each copy so that neither output
* reaches the other's load through a shared gate
isink_ref_on 0 sink_gate_on 0
xsink_diode_on sink_gate_on sink_gate_on 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_on vout_on sink_gate_on 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002
isink_ref_off 0 sink_gate_off 0
xsink_diode_off sink_gate_off sink_gate_off 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_off vout_off sink_gate_off 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

xon vin 0 vout_on vref ibias_on en range boaquell
xoff vin 0 vout_off vref ibias_off en range vin_quiet boaquell_enhancer_off

.control
set filetype=binary
ac dec 20 10k 100meg
write psr_fast_res.raw v(vout_on) v(vout_off)

* fast range at 1 MHz over the resistor load
alter vgload dc=0.83333m
ac lin 1 1meg 1meg
write psr_load_fast_1ma.raw v(vout_on)
alter vgload dc=4.1667m
ac lin 1 1meg 1meg
write psr_load_fast_5ma.raw v(vout_on)
alter vgload dc=8.3333m
ac lin 1 1meg 1meg
write psr_load_fast_10ma.raw v(vout_on)

alter vgload dc=0
alter isink_ref_on dc=200u
alter isink_ref_off dc=200u
ac dec 20 10k 100meg
write psr_fast_sink.raw v(vout_on) v(vout_off)
alter vrange dc=0
alter isink_ref_on dc=20u
alter isink_ref_off dc=20u
ac dec 20 10k 100meg
write psr_lp_sink.raw v(vout_on) v(vout_off)
alter isink_ref_on dc=0
alter isink_ref_off dc=0
alter vgload dc=1.6667m
ac dec 20 10k 100meg
write psr_lp_res.raw v(vout_on) v(vout_off)

* low-power range at 1 MHz over the resistor load
alter vgload dc=0.16667m
ac lin 1 1meg 1meg
write psr_load_lp_0p2ma.raw v(vout_on)
alter vgload dc=0.83333m
ac lin 1 1meg 1meg
write psr_load_lp_1ma.raw v(vout_on)
.endc
.end
