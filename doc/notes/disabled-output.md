# Output with EN low

With EN low the start-up bench read 0.57 V at VOUT with a 1 mA resistor load at ff_hot, and 0.56 V with no load at tt (the current-sink instance, whose sink is off until EN rises), where the output should sit near ground (signoff sim at each corner).

## Cause

While EN is low the pass gates are parked at VIN, but the lvt pass device still leaks (about 2 uA at tt and 1 mA at ff and 105 C for the first 5.5 mm device). The bleeder mirrors a replica of that leakage, but only at about its own size, and with no load at all the divider's 1 uA is the only other path to ground.

## Fix

An NMOS switch (20/0.15 um) from VOUT to VSS, driven by ENB, holds the disabled output down. The start-up bench now reads at most 37 mV at ff_hot and below 0.1 mV at tt and ss_cold, with both loads (signoff sim at each corner, core extracted). The switch is off while EN is high, so it costs no current then.
