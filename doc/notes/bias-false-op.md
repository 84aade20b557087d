# False zero-current operating point of the bias

## Cause

The first start-up pull-up was a PMOS with its gate on VREG, so that it would switch off once the regulator was up. That made a second DC solution possible, in which VREG sits at 1.5 V on a leakage-level tail current, the pull-up is off and the bias stays near zero. The operating point found it at the crossings: IB was 0.08 uA at ss with 85 C and 0.05 uA at ff with VDD = 1.7 V.

## Fix

The pull-up gate now goes to VSS, and the pull-up is three pfet_01v8 devices of W = 0.42 um and L = 20 um in series, because a single device with a longer L is outside the kit's bins. With the bias off, STRT can only sit high, so the zero state is no longer a DC solution. The pull-up draws 0.13 to 0.24 uA over the corners once XMPD has pulled STRT low, and the start-up device itself carries a few pA.
