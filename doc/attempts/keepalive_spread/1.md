# keepalive_spread, attempt 1

Circuit: the core and DAC of e2290e8, keep-alive ID/4, M1/M2 27.5/4 um, followers M3/M4 160/1 um, cascodes M3C/M4C 100/1.5 um, core extracted.

Run: `signoff sim signoff/rudiv.toml drain --corner ss_cold --samples 300` with the drain bench of 872a797 (the cells of e2290e8).

Result: the share of the keep-alive taken by the error current at IN = 0 and code 8 spreads by 39.6 % (one sigma) over samples 1 to 20 and 33.4 % over 300, against the row's 11 %. The mirror's term I6 - I5 spreads by 319 nA and the follower term by 405 nA over the first 20, on a keep-alive of 1.77 uA.
