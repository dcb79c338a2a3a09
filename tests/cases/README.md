# Test cases

`detector_step.txt` and `data_pattern.txt` are generated: ngspice writes them
from the decks of the same name (`ngspice -b detector_step.cir` in this
folder). `detector_step_truncated.txt` is a copy cut short inside a row, and
`detector_step_garbled.txt` a copy with one number damaged. The tests of the
bench figures make their own synthetic waveforms at run time.

`floor/floor_points.txt` is written by hand in the layout that the floor deck
appends (scale, extra current at SIG, SIG) for a known law: 1.25 Mohm to a
1.0 V quiet level, a tenth of that resistance past a knee at 0.4 V, with SIG
below 0 V at the last point. `floor_points_garbled.txt` has one number damaged
and `floor_points_short.txt` ends on a row without its SIG.
