# Ring and sensor DC points under mismatch

The 30-sample mismatch run of osc in `signoff run` (schematic, tt) stopped the ring in 7 samples and clipped the sensor pins in
most of the others (pin DC from 0.31 to 1.61 V at 1.8 V). Two DC offsets have no loop that removes
them.

In each stage the follower loop sets b so that o_fb carries no DC current, so the offset of o_next
against o_fb flows into the next a node. Only the a-node load holds that node, with g_a of about 15 uS
and a linear range near 100 mV. The small ring mirrors (W=2 L=0.3 and W=1 L=0.3, sized for their poles)
give offsets of about 0.5 uA sigma, so at two to three sigma the load saturates and the a node runs
towards a rail. One dead sample (seed 11, rerun as a scratch deck with the ring nodes saved) settled with a2 at 0.39 V and vmid pulled to 0.83 V.

The sensor pair's own offset, and the main pair's, reach each pin through the gain of 4 and appear
across the 150 kOhm leg. The earlier review found a sigma of 1.8 uA at the pin.

Both need a DC loop that does not load the nodes at 20 MHz: a slow servo on each a node and on each
sensor pin, each with a stability row. They are listed in `signoff/pending` until they are built.
