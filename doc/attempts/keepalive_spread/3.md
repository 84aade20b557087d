# keepalive_spread, attempt 3

Circuit: attempt 2 with the followers M3/M4 at 200/1 um (25 um fingers), core extracted.

Run: `signoff sim signoff/rudiv.toml drain --corner ss_cold --samples 100` on 872a797 with this change to the cells and the layout script (not committed); the transfer bench at code 8 over 300 samples at ss_cold on the same cells.

Result: 25.0 % over samples 1 to 20 and 23.8 % over 100 at ss_cold, against 11 %. Widening the followers drew other mismatch for every later device, and the 14.2 % of attempt 2 turned out to be a favourable draw. M3C kept 43.7 mV, still under 50 mV. No sample of the 300 was over 1.5 %FS in the transfer bench (1.18 %FS worst, against 2.77 %FS in the same run on e2290e8).
