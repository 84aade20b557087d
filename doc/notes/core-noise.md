# Core noise

At ID = 32 uA and IN = 10 uA the core and the square-law pair give 13.6 pA/rtHz at 100 kHz referred to IN (tt), against about 7 pA/rtHz in the budget. The mirror M5/M6 makes two thirds of the noise power, the triode pair M1/M2 one fifth, the followers M3/M4 about a tenth and the square-law pair under 2 %. About 40 % of the mirror's share is flicker noise.

The mirror noise is set by its transconductance, about 1.3 mS at 130 uA with an overdrive near 0.2 V. A larger overdrive or source degeneration would lower it, but either one lowers PG, and at ss_cold PG already clears M3C by only 17 mV at full scale. So the noise budget cannot be met by sizing alone while M1 runs at the native overdrive of 0.6 to 0.8 V, which is what makes I1 (up to 230 uA) and therefore the mirror current so large.
