* Boaquell loop gain, broken at the buffer input and, for comparison, at FB
.include ../design/boaquell.spice

* Copy of the top broken at VB: the EA drives VB_EA, the buffers take VB_CORE.
* Only the VB pins of xea and xcore differ from design/boaquell.spice.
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

* EA side loaded by a copy of the buffer input: four slices driving four pass slices
* whose drains sit at the DC level of VOUT with no signal
xload_buf1 VIN VSS VB_EA load_vg1 PB ON1 boaquell_buffer
xload_buf2 VIN VSS VB_EA load_vg2 PB ON2 boaquell_buffer
xload_buf3 VIN VSS VB_EA load_vg3 PB ON2 boaquell_buffer
xload_buf4 VIN VSS VB_EA load_vg4 PB ON2 boaquell_buffer
xload_pass1 VIN load_vg1 load_drain boaquell_pass
xload_pass2 VIN load_vg2 load_drain boaquell_pass
xload_pass3 VIN load_vg3 load_drain boaquell_pass
xload_pass4 VIN load_vg4 load_drain boaquell_pass
cw_load_vb VB_EA VSS 20f
rload_sense VOUT load_level 1g
cload_sense load_level VSS 1
eload_drain load_drain VSS load_level VSS 1
.ends boaquell_break_vb

* Copy of the top broken at FB: the EA takes FB_EA, the divider drives FB.
* Only the FB pin of xea differs from design/boaquell.spice.
.subckt boaquell_break_fb VIN VSS VOUT VREF IBIAS EN RANGE FB FB_EA
xbias VIN VSS IBIAS EN RANGE VREF VREF_EA VREF_PSR NB PB NCAS ENI ENB ON1 ON2 PARK2 boaquell_bias
xea VIN VSS VREF_EA FB_EA VB VOUT INJ_L INJ_R PB NCAS ENI PARK2 PD boaquell_ea
xcore VIN VSS VOUT VB VIN VREF_PSR PD PB ON1 ON2 VG1 GMREF boaquell_core
xbleed VIN VSS VOUT ON2 ENB boaquell_bleeder
xdiv VOUT FB VSS boaquell_divider
xcout VOUT VSS boaquell_outcap
cw_vout VOUT VSS 200f
cw_fb FB VSS 10f
cw_vb VB VSS 20f
cw_inj_l INJ_L VSS 10f
cw_inj_r INJ_R VSS 10f

* divider side loaded by a copy of the EA input device
xload_in load_in_d FB load_in_s load_in_s sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
vload_in_s load_in_s VSS 1.25
vload_in_d load_in_d VSS 0.62
.ends boaquell_break_fb

* supply and inputs
vin vin 0 {vdd}
vref_src vref_s 0 0.6
rref vref_s vref 10k
ven en_s 0 {vdd}
ren en_s en 1k
vrange range_s 0 {vdd}
rrange range_s range 1k
iibias_vb vin ibias_vb 1u
ribias_vb vin ibias_vb 10meg
cibias_vb vin ibias_vb 0.5p
iibias_fb vin ibias_fb 1u
ribias_fb vin ibias_fb 10meg
cibias_fb vin ibias_fb 0.5p

* loads: a conductance in siemens, a current sink (NMOS mirror of 1 to 100) and a DC current
* source, each with an external capacitor. Each copy has a mirror of its own, because a shared
* gate would carry one copy's output into the other's load.
vgload gload 0 83.33u
bload_vb vout_vb 0 i = v(vout_vb) * v(gload)
bload_fb vout_fb 0 i = v(vout_fb) * v(gload)
isink_ref_vb 0 sink_gate_vb 0
xsink_diode_vb sink_gate_vb sink_gate_vb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_vb vout_vb sink_gate_vb 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002
isink_ref_fb 0 sink_gate_fb 0
xsink_diode_fb sink_gate_fb sink_gate_fb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_fb vout_fb sink_gate_fb 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=4 ad=290 as=290 pd=2002 ps=2002

* The mirror's output gate is held only by its diode, so near the crossover its Cgd lets it
* damp the output like a few hundred ohms. The DC source has no such damping.
idc_vb vout_vb 0 0
idc_fb vout_fb 0 0
cext_vb vout_vb 0 1e-18
cext_fb vout_fb 0 1e-18

* breaks: each driven side follows the other at DC through a 1 Mohm and 1 F low-pass and
* takes the test signal on top. An inductor and capacitor of 1 MH and 1 F gave noise for an
* answer above 10 MHz in some single-copy decks, so the break is buffered instead.
xvb vin 0 vout_vb vref ibias_vb en range vb_ea vb_core boaquell_break_vb
ebreak_in_vb break_in_vb 0 vb_ea 0 1
rbreak_vb break_in_vb break_vb 1meg
cbreak_vb break_vb 0 1
ebreak_vb vb_core vtest break_vb 0 1
xfb vin 0 vout_fb vref ibias_fb en range fb_div fb_ea boaquell_break_fb
ebreak_in_fb break_in_fb 0 fb_div 0 1
rbreak_fb break_in_fb break_fb 1meg
cbreak_fb break_fb 0 1
ebreak_fb fb_ea vtest break_fb 0 1
vtest vtest 0 dc 0 ac 1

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
      alter isink_ref_vb dc=0
      alter isink_ref_fb dc=0
      alter idc_vb dc=0
      alter idc_fb dc=0
      strcmp kind $load res
      if $kind = 0
        alter vgload dc=$conductances[$step]
      end
      strcmp kind $load sink
      if $kind = 0
        let reference = $currents[$step] / 100
        alter isink_ref_vb dc=$&reference
        alter isink_ref_fb dc=$&reference
      end
      strcmp kind $load dc
      if $kind = 0
        alter idc_vb dc=$currents[$step]
        alter idc_fb dc=$currents[$step]
      end

      foreach capacitor 0 100
        if $capacitor = 0
          alter cext_vb c=1e-18
          alter cext_fb c=1e-18
        else
          alter cext_vb c=100p
          alter cext_fb c=100p
        end
        ac dec 20 10 1g
        write loop_{$mode}_{$load}_{$name}ma_{$capacitor}pf.raw v(vb_ea) v(vb_core) v(fb_div) v(fb_ea)
      end
    end
  end
end
.endc
.end
