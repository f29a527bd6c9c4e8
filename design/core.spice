* Boaquell core, the buffer, pass device and enhancer drawn as one cell
.include buffer.spice
.include pass.spice
.include enhancer.spice

.subckt boaquell_core VIN VSS VOUT VB VFF VREF_PSR PD PB ON1 ON2 VG1 GMREF

* slice 1 runs in both ranges, slices 2 to 4 in the fast range only
xbuf1 VIN VSS VB VG1 PB ON1 boaquell_buffer
xbuf2 VIN VSS VB VG2 PB ON2 boaquell_buffer
xbuf3 VIN VSS VB VG3 PB ON2 boaquell_buffer
xbuf4 VIN VSS VB VG4 PB ON2 boaquell_buffer
xpass1 VIN VG1 VOUT boaquell_pass
xpass2 VIN VG2 VOUT boaquell_pass
xpass3 VIN VG3 VOUT boaquell_pass
xpass4 VIN VG4 VOUT boaquell_pass

xenh VIN VSS VFF VREF_PSR PD PB VOUT ON1 GMREF boaquell_enhancer

.ends boaquell_core
