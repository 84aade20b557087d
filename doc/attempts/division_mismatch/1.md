# division_mismatch, attempt 1

Circuit: the first cut of the core, with M1's gate on MID and the mirror at 200/1 um.

Run: `signoff run signoff/rudiv.toml` on d783e40, 20 fixed-seed samples at tt.

Result: 54.5 % worst untrimmed spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, against the row's 10 %. The number of samples over 10 % was not recorded.
