# Offset and mismatch through the enhancer current

After the enhancer was moved to PD, VOUT read 1.3 to 1.9 % high at tt and ss_cold (accuracy, signoff sim on a copy of the project), and three sigma of mismatch reached -3.7 % at ff_hot with a 7 uA enhancer tail.

## Cause

The enhancer's DC current reaches PD on two paths that should cancel. The VHP side sources straight into PD, while the VREF_PSR side goes through the left diode load, its cascoded mirror and back out of PD. The two paths do not return the same current, and the difference grows with the enhancer tail. Its effect at the input is the difference divided by the EA's transconductance, which in the low-power range runs on only 1 uA a side, so a few per cent of the enhancer's 3 uA a side is several millivolts. For the same reason the random mismatch of the enhancer pair and of the left mirror counts several times at the input.

## Fix

The VREF_PSR-side device is drawn 10 % wider (55 against 50 um, both L = 8 um), which brings the systematic error to within about 0.8 % over both ranges and every corner. With equal devices the output read 0.7 to 1.8 % high. The pair went from 25/4 to 50/8 um and the left diode and mirror from 5/5 to 7.5/7.5 um, and the tail came down to 6 uA. Larger mirrors slow the reference-side path and cost supply rejection (10/10 um lost about 3 dB in the fast range on a copy), so 7.5/7.5 um is the compromise. The mismatch rows are met at every corner with 0.2 to 0.3 % to spare.

The enhancer set by ratios (note: Supply rejection at low VIN with heat, attempt 12) no longer uses the left diode load. Its VREF_PSR side leaves PD through a mirror of its own with 100 kohm source resistors, both pair devices are cascoded, and the two sides are within 3 % of equal width.
