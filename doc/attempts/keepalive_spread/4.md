# keepalive_spread, attempt 4

Circuit: attempt 3 with the cascodes M3C/M4C at 150/1.5 um (two units of three 25 um fingers each), core extracted. This is the circuit that was kept.

Run: `signoff run signoff/rudiv.toml` on the cells committed as 4b12176.

Result: 17.8, 24.0 and 12.8 % (one sigma over the 20 samples) at tt, ss_cold and ff_hot, against 11 %. The mirror's term spreads by 421, 500 and 361 nA and the follower term by 355, 435 and 292 nA, on keep-alives of 3.97, 3.54 and 4.67 uA. M3C keeps 52.1 mV at ss_cold, and every row that was met before is still met.
