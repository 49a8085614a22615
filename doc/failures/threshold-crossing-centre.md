# Threshold spread centred below 0.5 V at the crossings

The `make crossings` run on commit a4a9c97 put the tap at 492.3 mV at fast_cold (ff, R and C high, 0 C, 1.32 V), 1.54% under 0.5 V against the cmp_threshold row's 1.5%. The other crossings gave 498.6 mV (cold_high), 501.4 mV (hot_low) and 504.8 mV (slow_hot), so the spread over the four crossings was 12.5 mV wide, inside the 15 mV window, but centred 1.4 mV low.

The tap current of Mpt is 0.93 uA in place of 0.92 uA at typical (W 28.28u in place of 28u, L 2u and 56 fingers kept). Its PTAT share of about 0.16 V rises by 1%, which lifts the tap by 1.4 mV at 0 C and 1.9 mV at 85 C and leaves the temperature slope nearly unchanged. The cmp bench (signoff sim on commit 12231a4) then gave 493.2 mV at fast_cold, 507.0 mV at slow_hot, and 504.4 mV and 498.9 mV at the fast corner at 85 C and 0 C. Both crossings are met, with 0.7 mV and 0.5 mV to spare.

The `make crossings` run on commit b6f4782, whose circuits are those of 12231a4, gave 500.2 mV at cold_high, 502.8 mV at hot_low, 493.2 mV at fast_cold and 507.0 mV at slow_hot, and every crossing row was met.
