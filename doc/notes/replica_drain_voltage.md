# Pair current above the replica's target

The replica in the bias cell is a diode-connected 1/40 copy of one pair side
over a 1/40 copy of the tail switch, fed with the 20 uA reference, which
sets 0.8 mA for each side while the tail is on and 0.8 mA on average. The
system bench at tt prints pair_ma = 1.21 mA after calibration.

The replica's drain sits at its gate voltage, near 0.7 V, while the pair's
drains sit at the supply. With L = 0.15 um the drain-induced barrier
lowering raises the pair current by about half against the replica.

The supply current row is met with margin (1.26 mA against 3 mA) and the
gain is higher than planned, so the first cut keeps the diode replica. A
replica whose drain is held near the supply, with its own stability and
start-up checks, is the fix planned with the corner work.
