* Boaquell quiescent current at no load, and the current beyond the load at full load, both ranges, from a settled transient
.include ../design/boaquell.spice

* one supply for each range, so each current is read alone
vin_fast vin_fast 0 {vdd}
vin_lp vin_lp 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 pwl(0 0 5u 0 5.01u {vdd})
ren en_s en 1k
vrange_fast range_fast_s 0 {vdd}
rrange_fast range_fast_s range_fast 1k
vrange_lp range_lp_s 0 0
rrange_lp range_lp_s range_lp 1k

* IBIAS from each supply, so its 1 uA is counted
iibias_fast vin_fast ibias_fast 1u
ribias_fast vin_fast ibias_fast 10meg
cibias_fast vin_fast ibias_fast 0.5p
iibias_lp vin_lp ibias_lp 1u
ribias_lp vin_lp ibias_lp 10meg
cibias_lp vin_lp ibias_lp 0.5p

xfast vin_fast 0 vout_fast vref ibias_fast en range_fast boaquell
xlp vin_lp 0 vout_lp vref ibias_lp en range_lp boaquell

* full load, 20 mA fast and 2 mA low power, each load current read by a 0 V source
vin_full_fast vin_full_fast 0 {vdd}
vin_full_lp vin_full_lp 0 {vdd}
iibias_full_fast vin_full_fast ibias_full_fast 1u
ribias_full_fast vin_full_fast ibias_full_fast 10meg
cibias_full_fast vin_full_fast ibias_full_fast 0.5p
iibias_full_lp vin_full_lp ibias_full_lp 1u
ribias_full_lp vin_full_lp ibias_full_lp 10meg
cibias_full_lp vin_full_lp ibias_full_lp 0.5p
vload_full_fast vout_full_fast load_full_fast 0
rload_full_fast load_full_fast 0 60
vload_full_lp vout_full_lp load_full_lp 0
rload_full_lp load_full_lp 0 600
xfull_fast vin_full_fast 0 vout_full_fast vref ibias_full_fast en range_fast boaquell
xfull_lp vin_full_lp 0 vout_full_lp vref ibias_full_lp en range_lp boaquell

* steps up to 500 ns between events; held to the 50 ns output step it took more than five times as long for the same figures
.tran 50n 410u 0 500n
.control
set filetype=binary
run
write iq.raw i(vin_fast) i(vin_lp) v(vout_fast) v(vout_lp) i(vin_full_fast) i(vin_full_lp) i(vload_full_fast) i(vload_full_lp)
.endc
.end
