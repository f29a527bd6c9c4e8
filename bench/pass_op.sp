* Boaquell pass device gm, gds and Cgd at the supply-rejection operating points
.include ../design/boaquell.spice

vin vin 0 {vdd}

* fast range, 20 mA: four slices on one gate
vgate_fast gate_source_fast 0 dc {vdd} ac 0
rgate_fast gate_source_fast gate_fast 10
vdrain_fast drain_fast 0 dc 1.2 ac 0
xfast1 vin gate_fast drain_fast boaquell_pass
xfast2 vin gate_fast drain_fast boaquell_pass
xfast3 vin gate_fast drain_fast boaquell_pass
xfast4 vin gate_fast drain_fast boaquell_pass

* low-power range, 2 mA: one slice conducting, three parked with their gates at VIN
vgate_lp gate_source_lp 0 dc {vdd} ac 0
rgate_lp gate_source_lp gate_lp 10
vdrain_lp drain_lp 0 dc 1.2 ac 0
xlp1 vin gate_lp drain_lp boaquell_pass
xlp2 vin vin drain_lp boaquell_pass
xlp3 vin vin drain_lp boaquell_pass
xlp4 vin vin drain_lp boaquell_pass

.control
set filetype=binary

* gate voltage for each current
dc vgate_fast 0 2 1m
meas dc gate_fast_v when i(vdrain_fast)=20m
alter vgate_fast dc=$&gate_fast_v
dc vgate_lp 0 2 1m
meas dc gate_lp_v when i(vdrain_lp)=2m
alter vgate_lp dc=$&gate_lp_v

op
write pass_op.raw v(gate_fast) v(gate_lp) i(vdrain_fast) i(vdrain_lp)

* gate drive, then drain drive
alter vgate_fast acmag=1
alter vgate_lp acmag=1
ac dec 10 100k 10meg
write pass_gate_drive.raw v(gate_fast) v(gate_lp) i(vdrain_fast) i(vdrain_lp)

alter vgate_fast acmag=0
alter vgate_lp acmag=0
alter vdrain_fast acmag=1
alter vdrain_lp acmag=1
ac dec 10 100k 10meg
write pass_drain_drive.raw v(drain_fast) v(drain_lp) i(vdrain_fast) i(vdrain_lp) i(vgate_fast) i(vgate_lp)
.endc
.end
