# DAC range against the corner spread

The first DAC gave I(127)/I(0) = 239/112 = 2.13. The spread sweep (`make spread`) found the frequency
at code 64 from 14.4 MHz (ss_cold) to 23.4 MHz (ff_hot), S = 1.63 with alpha = 0.85, before the
multi-finger fault was mended (see the note on multi-finger devices). Covering 17 to 23 MHz at every
corner then needs (1.353 S)^(1/alpha) = 2.55, so code 127 stopped short of 23 MHz at the slow corners.

The DAC now gives I = iref (74 + code)/112, a range of 2.73. On paper the step where 20 MHz falls at
the fastest corner is alpha/(74 + c) with c near 19, 0.91%. The tt frequency of 20 MHz then falls
near code 47, below code 64, because a linear DAC is centred geometrically below its middle code.
