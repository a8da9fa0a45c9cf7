# Ramp waveforms

The `.txt` files here are written by `make_cases.py` (`python3 tests/cases/crossing/make_cases.py`), in the format that the model's ramp deck writes with `wrdata`: a header line of vector names, then time, the differential drive and the holding source's current.

| File | Case |
|---|---|
| `known_3mv.txt` | offset +3 mV, no lag, 10 mV/ms up then down |
| `swapped_3mv.txt` | the same with the ramp's sign swapped, down first |
| `lagged_minus1p5mv.txt` | offset -1.5 mV with the amplifier 2 ms late at 2 mV/ms (4 mV of lag each way) |
| `no_crossing.txt` | offset +20 mV, outside the ramp's span |
| `truncated_mid_line.txt` | cut in the middle of a line |
| `truncated_late.txt` | cut at a line end after both crossings, before the ramp's end |
| `garbled.txt` | one number with a letter O in its exponent |
