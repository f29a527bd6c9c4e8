# Gate headroom at the two corners

At ff, 1.95 V and 105 C the output leaves regulation at light load (7 % high at 0.1 mA and 1.95 V), and at ss, 1.6 V and -40 C the fast-range PSR at 20 mA falls to about -15 dB (signoff sim at each corner).

## Cause

Both come from the range that VB must cover. At ss_cold and 20 mA the pass gate sits at 0.86 V and the follower needs about 0.62 V, so VB is near 0.24 V. The EA's cascoded pull-down needs about 0.3 V, so it leaves saturation there, the EA loses its gain and the loop no longer helps the supply rejection. At ff_hot and light load the lvt pass device leaks about 0.9 mA at VSG = 0 and several mA at VSG = 0.07 V, so its gate must come within about 30 mV of VIN. The follower still conducts a few microamperes at a VSG of 0.1 V, so VB must reach VIN less about 0.1 V, which is the top of the EA's output.

## What was tried

Each figure here is from signoff sim on a copy of the project with the changed sizes (not kept), except where the design now holds the change.

A PMOS output mirror with five times the W/L (same area) lets VB rise about 50 mV higher and took the ff_hot function error from 10.5 % to 3.0 %. It is in the design. A narrower follower (15 um and 10 um instead of 30 um) puts the gate higher for the same VB and brought vout_high at ff_hot down to 3.4 % and 2.0 %, but it lowers VB at ss_cold by the same amount and the fast-range PSR there fell to -6.5 dB and -3.6 dB. It was not kept. A larger fast-range bleeder (1 to 100) gained only 0.3 % at ff_hot.

## Fix

The followers went to 90/0.5 um, which run in weak inversion with a smaller VSG, so VB sits near 0.25 V at ss_cold and 20 mA. On their own they made ff_hot worse (the function error rose to 8.8 %), because VB must then come even closer to VIN at light load. The pass device went to L = 0.4 um and 7 mm, which leaks about 0.45 mA instead of 1.15 mA at ff and 105 C, and the bleeder now sinks several times that (see the note on the bleeder). The pass gate then stays well below VIN at light load, vout_high reads at most 0.9 % at ff_hot and the start-up bench settles there (signoff sim at each corner, core extracted).
