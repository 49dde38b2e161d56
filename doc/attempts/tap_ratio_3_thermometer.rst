tap_ratio_min, attempt 3: thermometer taps of gate capacitors
=============================================================

The taps became seven thin-oxide pfet gate capacitors behind a thermometer decoder, whose capacitance moves by under 4% over the corners. The tapratio bench gave 0.900 at tap 3 in the clean-clone CI at d523373, and 0.9001 with the word line ending at SAE and the lighter sense latch (clean-clone CI at b030555), against at least 0.95. The replica's crossing time grows by about 1.70 from -40 to 125 C at every tap, while the bitline's time to a given swing grows by 1.69 over its first 0.2 V and by 1.95 between 0.7 and 0.8 V. A larger replica keeper, a cascode, a poly pull-up, thick-oxide taps and a mirrored pull-up were tried beside it, and none reached 0.95 at every tap without breaking another row (failure notes). This design is the one kept. The row guards the cross-temperature read, which holds 215.8 and 192.7 mV against 120 mV.
