# Kick level

With the six-node clamp and the tails held off while en is low, 64% of the kick offset dk lands in the
oscillating mode. A dk of 50 mV started the ring at 12.8 uA against 20 uA final, and the last 26% took
0.8 us to grow, because the excess over the critical ratio is only 4%.

dk is set to 90 mV, so the kick lands near the final a0 - b0 amplitude (57 mV) and the ring starts
within a few cycles (0.19 us at tt with 100 mV).

The figures come from scratch ngspice runs of the schematic netlists at the corners named, which are not kept under runs/.
