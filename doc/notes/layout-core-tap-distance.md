# Core layout: p-diffusion too far from its n-tap

## Cause

The first drawn core failed Magic's latch-up rule LU.3 (every p-diffusion within 15 um of an n-tap) in 70 places, all in the PMOS rows. The mirror cascodes M5C/M6C had 31.25 um fingers, so the middle of each finger sat more than 15 um from the taps above and below the row, even with the taps right at its edges. The mirror M5/M6 had 25 um fingers but four metal2 tracks between its row and the tap below, which put its middle 15.2 um from the nearer tap. The same run failed diff/tap.10 (n-well around an n-tap under 0.18 um) at the cell's left edge, where the tap bars ran to the edge of the n-well.

## Fix

M5C/M6C now have 25 um fingers, five to a unit and four units each, placed as two rows (ABBA below, BAAB above), so the pair is common-centroid in both directions. An n-tap bar runs right under the M5/M6 row, and the n-well reaches 0.3 um past every tap bar. Magic and KLayout then report no error, and the cell grew from 11,686 to 12,738 um2.

Moving the tap left the sources of the bias devices beside M5/M6 (M11, MSR, M14, MSU) on their own net, because they had reached VREG through the old tap. LVS showed it as four unmatched source nets, and the new tap bar now takes those sources.
