# Slice parking at ss_cold

After the pass slices grew to 1.75 mm and L = 0.4 um, the function bench read 4.3 % at ss_cold (signoff sim on a copy of the project), against 3 %.

## Cause

ON2 discharges at about 12 mV/us at ss_cold, so the three slices parked only 70 us after RANGE fell, inside the settled window of the low-power range. Handing the whole 2 mA to slice 1 at that moment dipped VOUT by 48 mV.

## Fix

The ramp's NMOS source went from 0.42/4 to 1/4 um, so the slices park about 30 us after RANGE falls at ss_cold and the window sees the settled output. The function error is now 1.7 % at ss_cold. Note that the step itself is larger than before, because the slices are larger. The peak deviation at a range change reads 77 to 92 mV at tt and ss_cold (range_fall_peak_mv), against 30 to 35 mV in the first circuit. No row bounds it, and the datasheet must state it beside the rule that the load stays at 2 mA or less during a range change.
