# division_mismatch, attempt 2

Circuit: Revision 2, both gates of the triode pair driven by square-law pairs, the mirror at 200/2 um with a replica cascode bias.

Run: `signoff sim signoff/rudiv.toml channel --samples 20` at tt on 5ff48f1.

Result: 22.4 % worst untrimmed spread (mean 8.7 %), 6 of 20 samples over 10 %.
