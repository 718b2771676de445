# DAC range against the corner spread

The first DAC gave I(127)/I(0) = 239/112 = 2.13. The first spread sweep (`make spread`) was run with
multi-finger devices and found the corners far apart (see the note on multi-finger devices). Covering
17 to 23 MHz at every corner then needed a range of about 2.6, so code 127 stopped short of 23 MHz at
the slow corners.

The DAC now gives I = iref (74 + code)/112, a range of 2.72. With unit devices a spread sweep of the
schematic core on ideal bias currents gave S = 1.47 at 10 uA and a smallest alpha of 0.846, so the
range needed was (1.353 S)^(1/alpha) = 2.26, and 20 MHz fell at code 40 at ff_hot and near code 64 at tt.

On the whole circuit with the drawn stage and the amplitude loops, the spread record (taphase frequency
spread over the code) gives at most 15.7 MHz at code 0 (ff_hot) and at least 25.1 MHz at code 127
(ss_cold), so the range covers 17 to 23 MHz at every corner with about 8% to spare at each end. 20 MHz
now falls at code 46 at tt, 23 at ff_hot and 79 at ss_cold. The note on the code centre gives the cause
and the step at ff_hot.
