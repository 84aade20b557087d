# keepalive_spread, attempt 2

Circuit: keep-alive ID/2 from 31.5 DAC units, M1/M2 33/4 um so that OUT at IN = ID stays 0.25 V at tt, the rest as in attempt 1, core extracted.

Run: `signoff sim signoff/rudiv.toml drain --samples 20` at tt, ss_cold and ff_hot on 872a797 with this change to the cells and the layout script (not committed).

Result: 10.6, 14.2 and 7.7 % (one sigma over the 20 samples) at tt, ss_cold and ff_hot, against 11 %. The larger core current left M3C 34.5 mV of Vds - Vdsat at ss_cold, code 8, IN = ID, so `core_saturation_margin` (50 mV) was missed and the change could not stand.
