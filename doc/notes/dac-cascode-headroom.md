# DAC cascode pushed into triode

## Cause

The first cascode bias in `rudiv_dac` was an lvt diode of W/L = 0.42/8 at 1 uA. Its Vsg was about 1.28 V, so the unit sources sat at Vds = 0.55 V and the cascodes had only 0.06 to 0.11 V left with X at 1.05 V and VDD = 1.7 V. Every cascode was in triode at every corner, and ID moved by 160 to 620 ppm as X went from 0.75 to 1.0 V.

## Fix

The bias diode was widened to W/L = 1.2/8 and the cascodes to W/L = 4/1, which gives a Vdsat near 0.1 V. The source Vds is now 0.33 V at ss_cold and 0.43 V at ff_hot, which is at least 0.13 V above its Vdsat. The cascode keeps at least 0.08 V of margin at X = 1.05 V, and ID moves by about 200 ppm over 0.75 to 1.0 V at every corner.

Note that the pfet_01v8 sources and the lvt bias diode do not track exactly. The source Vds comes out 0.1 V higher at ff_hot than at ss_cold, so ff_hot at 1.7 V is where the cascode margin is smallest.
