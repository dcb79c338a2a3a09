# Test cases

`detector_step.txt` and `data_pattern.txt` are generated: ngspice writes them
from the decks of the same name (`ngspice -b detector_step.cir` in this
folder). `detector_step_truncated.txt` is a copy cut short inside a row, and
`detector_step_garbled.txt` a copy with one number damaged. The tests of the
bench figures make their own synthetic waveforms at run time.
