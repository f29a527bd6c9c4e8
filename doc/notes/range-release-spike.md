# Spike when RANGE rises

With slices 2 to 4 released by a 1 Mohm and 3 pF low-pass, VOUT jumped by 235 mV for about 0.2 us when RANGE rose at 2 mA (signoff sim, typical corner, function bench).

## Cause

The follower's drain switch and the park switch each change over about 100 mV of their gate voltage, and an RC edge crosses that band in a fraction of a microsecond. The three parked gates then fell from VIN to the follower level at once, while VB still sat where one slice had carried the load.

## Fix

The control node of slices 2 to 4 (ON2) is now charged and discharged by a few tenths of a microampere from the bias lines (about 0.4 uA at tt) into 6 pF, so it ramps linearly and the release takes several microseconds. The peak is now 30 to 35 mV in either direction. The parked gates start to leave VIN about 10 us after RANGE rises at tt and ff_hot and 4 us at ss_cold, and have settled well before 40 us (function bench, signoff sim at each corner). The load may therefore exceed 2 mA only 40 us after RANGE rises, and the function bench applies 20 mA exactly then.
