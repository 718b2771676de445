# DAC range against the corner spread

The first DAC gave I(127)/I(0) = 239/112 = 2.13. The first spread sweep (`make spread`) was run with
multi-finger devices and found the corners far apart (see the note on multi-finger devices). Covering
17 to 23 MHz at every corner then needed a range of about 2.6, so code 127 stopped short of 23 MHz at
the slow corners.

The DAC now gives I = iref (74 + code)/112, a range of 2.72. With unit devices the spread sweep
(runs/spread.md, schematic, core with ideal bias currents) gives S = 1.47 at 10 uA and a smallest alpha
of 0.846, so the range needed is (1.353 S)^(1/alpha) = 2.26. On paper 20 MHz falls at code 40 at the
fastest corner (ff_hot), where the step alpha/(74 + c) is 0.77%, and near code 64 at tt.
