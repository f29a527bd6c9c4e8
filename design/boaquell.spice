* Boaquell top level
.include bias.spice
.include ea.spice
.include core.spice
.include bleeder.spice
.include divider.spice
.include outcap.spice

.subckt boaquell VIN VSS VOUT VREF IBIAS EN RANGE
xbias VIN VSS IBIAS EN RANGE VREF VREF_EA VREF_PSR NB PB NCAS ENI ENB ON1 ON2 PARK2 boaquell_bias
xea VIN VSS VREF_EA FB VB VOUT INJ_L INJ_R PB NCAS ENI PARK2 PD boaquell_ea
xcore VIN VSS VOUT VB VIN VREF_PSR PD PB ON1 ON2 VG1 GMREF boaquell_core
xbleed VIN VSS VOUT ON2 ENB boaquell_bleeder
xdiv VOUT FB VSS boaquell_divider
xcout VOUT VSS boaquell_outcap

* wire loads (estimates)
cw_vout VOUT VSS 200f
cw_fb FB VSS 10f
cw_vb VB VSS 20f
cw_inj_l INJ_L VSS 10f
cw_inj_r INJ_R VSS 10f
.ends boaquell
