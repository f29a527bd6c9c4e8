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

* VREF_PSR one pair VSG and about 0.1 V below VIN, low-passed near 12 kHz
xpsr_diode psr_a psr_a vin vin sky130_fd_pr__pfet_01v8_lvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xpsr_drop psr_a psr_b 0 sky130_fd_pr__res_high_po w=0.35 l=110
ipsr psr_b 0 1u
rpsr psr_b vref_psr 1meg
cpsr vref_psr 0 12.8p

* the enhancer's drain: the PD mirror diode from VIN
xpd_diode pd pd vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 20 mA into a resistor at 1.2 V
rload vout 0 60

* VB driven through 1 kohm, its DC level found below
vvb vb_source 0 dc 0.6 ac 1
rvb vb_source vb 1k

xdut vin 0 vout vb vin vref_psr pd pb on1 on2 vg1 gmref boaquell_core

.control
* VB for 20 mA
dc vvb 0 2 1m
meas dc vb_set when v(vout) = 1.2
alter vvb dc = $&vb_set

ac dec 40 10k 1g
let g1 = db(v(vg1) / v(vb))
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

* operating point check
op
let load_ma = v(vout) / 60 * 1e3
let gate_v = v(vg1)
let vb_v = v(vb)
echo "load_ma = $&load_ma"
echo "gate_v = $&gate_v"
echo "vb_v = $&vb_v"
.endc
.end
