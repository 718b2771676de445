# Calibration bench at the top code

The cal bench's SAR ends with the highest code whose frequency is at or under 20 MHz, then times the
code above it for the step and the nearest-code choice. On a part whose code 127 stays under 20 MHz,
that next code was 128, past the end of the bench's 128-entry frequency table, and the choice could
name code 128.

The bench now times code 126 as the neighbour of code 127 and chooses between the two codes it
timed. No corner of the design reaches code 127 (range_high is met), so the signed-off figures do not
change: `signoff sim signoff/taphase.toml cal --corner tt` gives code 62, 20.057 MHz, as before.

The top-code path was run once on a scratch copy of the bench, with the target raised to 34 MHz and
the timing window widened, at tt on the schematic: the SAR ran to code 127 (27.76 MHz), timed code 126,
and printed an 18.4% error, which fails tran_freq as it should. That scratch copy is not kept.
