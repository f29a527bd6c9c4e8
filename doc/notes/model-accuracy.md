# Behavioural model against the transistors

The model's first cut read the supply rejection at 1 MHz 3.1 dB worse than the transistors in the fast range and 1.7 dB worse in the low-power range at tt. Every figure here is from the model command (`python3 -m boaquell.model`) run through `signoff sim signoff/boaquell.toml model --corner CORNER` with the core extracted, and each figure is the worse of the resistor and the current-sink load.

## Cause

At 1 MHz the ripple at VOUT is the small difference between two large currents, the one that VIN drives through the pass device (gm (VIN - VG) + gds VIN, about 0.18 S at tt in the fast range) and the one that the local loop returns through VB. The model must therefore put VB and VG within a fraction of a percent of where the transistors put them. The first cut took the EA as a gain and one pole on C1, the buffer as a follower whose loss and gate capacitance went to VIN, and the pass device's gm, gds, Cgs and Cgd from the schematic slices at 20 and 2 mA. With the enhancer off it read -21.0 dB against -14.8 dB for the transistors at tt, and VG followed VIN by 1.4 % more than in the transistors, because part of the gate node's capacitance and loss goes to VSS and not to VIN.

## Attempts

| Attempt | Error fast / low-power (dB) | What was left out |
|---|---|---|
| Gain and pole, buffer with its loss to VIN, schematic pass device at 20 and 2 mA | 3.07 / 1.68 at tt | the gate node's coupling to VSS, the VB node beyond C1 and R1 |
| The VB, VG and VOUT nodes split into what goes to VIN and to VSS, from the responses of the opened loop at 1 MHz | 1.77 / 1.36 at tt | the EA's transconductance lags by 25 degrees (fast) and 33 degrees (low-power) at 1 MHz |
| The EA's inner pole, set from that lag | 0.61 / 0.16 at tt, 15.6 / 17.8 at ff_hot | at ff_hot the bleeder adds 6.6 mA in the fast range, so the pass device at 20 mA had the wrong gm |
| Pass slices at the gate voltage of the opened loop | 0.72 / 0.26 at tt, 1.79 / 0.11 at ss_cold, 0.61 / 0.06 at ff_hot | the divider's feed-forward capacitors, which raise FB/VOUT to 0.54 at 1 MHz without the EA's input load |

## Fix

The model bench now opens the loop at the EA input, holds VOUT at 1.2 V and finds the input voltage that gives the load current. It then reads, at 1 MHz, what VIN, VOUT and the enhancer drive into VB with VB held, the impedance at VB, the EA's input capacitance, and the pass gate's response to VB, VIN and VOUT. The pass slices are simulated with their gate at the voltage that the opened loop gives, so they carry the load and the bleeder's sink together. The model holds Cc, C1, R1, Cout and the divider with its two capacitors from the netlists, and what the nodes see beyond those elements as a conductance and a capacitance to VIN and to VSS.

With these changes the error is 0.62 and 0.23 dB at tt, 1.75 and 0.18 dB at ss_cold, and 0.46 and 0.13 dB at ff_hot (fast and low-power range). The run prints two checks that the model does not take, the EA's response at 1 MHz against the run (within 0.2 dB) and the transadmittance from VB to VOUT (within 0.04 dB). The fast range still reads 0.5 to 1.8 dB better in the model than in the transistors, most at ss_cold, and the cause is not found. It is not the single gate node of the model standing for four slices, because in a one-off run of the opened loop at ss_cold the four pass gates responded alike to VB, VIN and VOUT to within 1e-5.

## With the canceller

Once the canceller took out most of the ripple, the first model run on the new design read model_lp 3.3 dB at ss_cold, over its limit (signoff run on commit 6cb2166). The ripple left at VOUT had fallen to about a third, so an absolute error that had cost 0.4 dB before now cost three. A probe of VB, VG and VOUT at 1 MHz, model against transistors, put the error at VB and VG, 0.5 % off, and the printed check of the VB-to-VOUT transadmittance was 0.03 dB (0.35 %) off: the schematic slices' gm is not quite the drawn core's, and with the gate following VIN, gm times (VIN - VG) is itself a difference of nearly equal terms. The model now takes the pass device's gm from the opened loop's VB-to-VOUT response, and the canceller's current, which comes in through the core's feed pin, counts as VIN's. model_lp then read 1.2 dB at ss_cold and 2.2 dB at worst (tt), and model_fast 1.2 dB at worst (signoff run on commit 35486b4). The fix takes one parameter from a run larger than the pass device alone; the model's rebuild on block runs has to replace it.
