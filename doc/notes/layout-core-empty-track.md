# Core layout script stopped under the misrouted follower

## Cause

With the planted misrouted follower (M3's sources drawn on OUT), the core's layout script stopped before writing GDS, so the fault was not caught by LVS but by a failed build, which signoff does not count as a catch. The D1 track over the follower row found no D1 terminal left in its row, and the track procedure took the first of an empty list as a coordinate.

## Fix

A track whose net has no terminal in its groups now draws nothing. The faulty copy then builds, and LVS refuses it with OUT carrying one follower source too many and D1 left with the triode device alone.
