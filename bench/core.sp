* Boaquell core alone: small-signal bandwidth from the buffer input VB to the four pass gates
.include ../design/core.spice

* supply and controls
vin vin 0 {vdd}
von on_s 0 {vdd}
ron1 on_s on1 1k
ron2 on_s on2 1k

* PB from a pfet diode at one ninth of a pull-up, fed 1 uA as the bias block does
xpb_diode pb pb vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pb 0 1u
rpb pb 0 10meg
cpb pb vin 50p

* enhancer: VREF_PSR from 0.6 V, its drains into the EA's diode loads
vref_src vref_s 0 0.6
rref vref_s vref_psr 10k
xload_l inj_l inj_l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload_r inj_r inj_r 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 20 mA into a resistor at 1.2 V
rload vout 0 60

* VB held at DC by a slow servo on VOUT, open above a few microhertz, and driven through 1 kohm
rsense vout sense 1g
csense sense 0 1
vset set 0 1.2
vbase base 0 0.6
eservo vb_dc base sense set 30
vac vb_ac vb_dc dc 0 ac 1
rvb vb_ac vb 1k

xdut vin 0 vout vb vin vref_psr inj_l inj_r pb on1 on2 boaquell_core

.control
ac dec 40 10k 1g
let g1 = db(v(xdut.vg1) / v(vb))
let g2 = db(v(xdut.vg2) / v(vb))
let g3 = db(v(xdut.vg3) / v(vb))
let g4 = db(v(xdut.vg4) / v(vb))
let edge1 = g1[0] - 3
let edge2 = g2[0] - 3
let edge3 = g3[0] - 3
let edge4 = g4[0] - 3
meas ac f1 when g1 = $&edge1 fall = 1
meas ac f2 when g2 = $&edge2 fall = 1
meas ac f3 when g3 = $&edge3 fall = 1
meas ac f4 when g4 = $&edge4 fall = 1
let slowest = min(min(f1, f2), min(f3, f4)) / 1e6
echo "vg_bw_mhz = $&slowest"
op
let load_ma = v(vout) / 60 * 1e3
let gate_v = v(xdut.vg1)
let vb_v = v(vb)
echo "load_ma = $&load_ma"
echo "gate_v = $&gate_v"
echo "vb_v = $&vb_v"
.endc
.end
