* Boaquell loop gain at the buffer input VB, by Middlebrook's double injection with the loop closed
.include ../design/boaquell.spice

* Copy of the top with VB split into the EA's output VB_EA and the core's input VB_CORE, so that
* the bench can inject between them. Only the VB pins of xea and xcore differ from
* design/boaquell.spice. Both loops, through FB and through Cc, pass through VB.
.subckt boaquell_break_vb VIN VSS VOUT VREF IBIAS EN RANGE VB_EA VB_CORE
xbias VIN VSS IBIAS EN RANGE VREF VREF_EA VREF_PSR NB PB NCAS ENI ENB ON1 ON2 PARK2 boaquell_bias
xea VIN VSS VREF_EA FB VB_EA VOUT INJ_L INJ_R PB NCAS ENI PARK2 PD boaquell_ea
xcore VIN VSS VOUT VB_CORE VIN VREF_PSR PD PB ON1 ON2 VG1 GMREF boaquell_core
xbleed VIN VSS VOUT ON2 ENB boaquell_bleeder
xdiv VOUT FB VSS boaquell_divider
xcout VOUT VSS boaquell_outcap
cw_vout VOUT VSS 200f
cw_fb FB VSS 10f
cw_vb VB_CORE VSS 20f
cw_inj_l INJ_L VSS 10f
cw_inj_r INJ_R VSS 10f
.ends boaquell_break_vb

* Two copies, each closed at DC and each with its own inputs and load, so that neither
* copy's test signal reaches the other. The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2),
* with Tv = -v(vb_ea) / v(vb_core) from the series voltage and Ti = -i(ea) / i(core) from the
* shunt current. It needs no copy of the EA's load and holds for any impedances at VB, so
* long as nothing returns across VB against the loop's direction.
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref_v vref_s vref_v 10k
rref_i vref_s vref_i 10k
ven en_s 0 {vdd}
ren_v en_s en_v 1k
ren_i en_s en_i 1k
vrange range_s 0 {vdd}
rrange_v range_s range_v 1k
rrange_i range_s range_i 1k
iibias_v vin ibias_v 1u
ribias_v vin ibias_v 10meg
cibias_v vin ibias_v 0.5p
iibias_i vin ibias_i 1u
ribias_i vin ibias_i 10meg
cibias_i vin ibias_i 0.5p

* loads: a conductance in siemens, a current sink (NMOS mirror of 1 to 100) and a DC current
* source, each with an external capacitor. Each copy has a mirror of its own, because a shared
* gate would carry one copy's output into the other's load.
vgload gload 0 83.33u
bload_v vout_v 0 i = v(vout_v) * v(gload)
bload_i vout_i 0 i = v(vout_i) * v(gload)
isink_ref_v 0 sink_gate_v 0
xsink_diode_v sink_gate_v sink_gate_v 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_v vout_v sink_gate_v 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002
isink_ref_i 0 sink_gate_i 0
xsink_diode_i sink_gate_i sink_gate_i 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_i vout_i sink_gate_i 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

* The mirror's output gate is held only by its diode, so near the crossover its Cgd lets it
* damp the output like a few hundred ohms. The DC source has no such damping.
idc_v vout_v 0 0
idc_i vout_i 0 0
cext_v vout_v 0 1e-18
cext_i vout_i 0 1e-18

* voltage injection: VB_CORE follows VB_EA with the test voltage in series
xv vin 0 vout_v vref_v ibias_v en_v range_v vb_ea_v vb_core_v boaquell_break_vb
vinj_v vb_core_v vb_ea_v dc 0 ac 1

* current injection: the EA drives VB through one sense source and the core takes it through
* another, and the test current goes into the node between them
xi vin 0 vout_i vref_i ibias_i en_i range_i vb_ea_i vb_core_i boaquell_break_vb
vsense_ea vb_ea_i vb_node_i dc 0
vsense_core vb_node_i vb_core_i dc 0
iinj_i 0 vb_node_i dc 0 ac 1u

.control
set filetype=binary

* loads by current: names, resistor conductances and load currents. The DC source also takes
* the currents between, because cold the margin is lowest near 8 to 10 mA in the fast range.
set fast_names = ( "0p1" "1" "5" "20" )
set fast_conductances = ( 8.33333e-05 0.000833333 0.00416667 0.0166667 )
set fast_currents = ( 0.0001 0.001 0.005 0.02 )
set fast_dc_names = ( "0p1" "1" "5" "8" "10" "14" "20" )
set fast_dc_currents = ( 0.0001 0.001 0.005 0.008 0.01 0.014 0.02 )
set lp_names = ( "0p1" "0p5" "2" )
set lp_conductances = ( 8.33333e-05 0.000416667 0.00166667 )
set lp_currents = ( 0.0001 0.0005 0.002 )
set lp_dc_names = ( "0p1" "0p5" "1" "1p5" "2" )
set lp_dc_currents = ( 0.0001 0.0005 0.001 0.0015 0.002 )

* one AC run for each range, load kind, load current and external capacitor
foreach mode fast lp
  strcmp low_power $mode lp
  if $low_power = 0
    alter vrange dc=0
  end

  foreach load res sink dc
    strcmp dc_source $load dc
    if $low_power = 0
      if $dc_source = 0
        set currents = ( $lp_dc_currents )
        set steps = ( 1 2 3 4 5 )
      else
        set conductances = ( $lp_conductances )
        set currents = ( $lp_currents )
        set steps = ( 1 2 3 )
      end
    else
      if $dc_source = 0
        set currents = ( $fast_dc_currents )
        set steps = ( 1 2 3 4 5 6 7 )
      else
        set conductances = ( $fast_conductances )
        set currents = ( $fast_currents )
        set steps = ( 1 2 3 4 )
      end
    end

    foreach step $steps
      * names are taken from the quoted lists themselves, since a copy reads "1p5" as a number
      if $low_power = 0
        if $dc_source = 0
          set name = "$lp_dc_names[$step]"
        else
          set name = "$lp_names[$step]"
        end
      else
        if $dc_source = 0
          set name = "$fast_dc_names[$step]"
        else
          set name = "$fast_names[$step]"
        end
      end
      alter vgload dc=0
      alter isink_ref_v dc=0
      alter isink_ref_i dc=0
      alter idc_v dc=0
      alter idc_i dc=0
      strcmp kind $load res
      if $kind = 0
        alter vgload dc=$conductances[$step]
      end
      strcmp kind $load sink
      if $kind = 0
        let reference = $currents[$step] / 100
        alter isink_ref_v dc=$&reference
        alter isink_ref_i dc=$&reference
      end
      strcmp kind $load dc
      if $kind = 0
        alter idc_v dc=$currents[$step]
        alter idc_i dc=$currents[$step]
      end

      foreach capacitor 0 100
        if $capacitor = 0
          alter cext_v c=1e-18
          alter cext_i c=1e-18
        else
          alter cext_v c=100p
          alter cext_i c=100p
        end
        ac dec 20 10 1g
        write loop_{$mode}_{$load}_{$name}ma_{$capacitor}pf.raw v(vb_ea_v) v(vb_core_v) i(vsense_ea) i(vsense_core)
      end
    end
  end
end
.endc
.end
