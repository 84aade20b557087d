# division_mismatch, attempt 3

Circuit: as attempt 2, with the mirror at 400/4 um (ratio sigma 0.42 % against about 0.65 %), and its tenth copy M11 and the start-up copy XMSR scaled to L = 4 um.

Run: `signoff sim signoff/rudiv.toml channel ac --samples 20` at tt on 60ee008.

Result: 15.2 % worst untrimmed spread, 4 of 20 samples over 10 %, and 1.19 MHz of bandwidth at tt against the 2 MHz of the bandwidth row, so it was dropped.

Why the row is out of reach: about 2 mV of offset on the triode pair's gate difference moves the code-8 gain by 4 %, and the threshold offsets of the two square-law pairs alone are of that size. The offset trim removes that offset, and the trimmed row `trim_division` is met (1.34 % worst in the `.ci/run` on 7b1de61).
