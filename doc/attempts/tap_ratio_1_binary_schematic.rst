tap_ratio_min, attempt 1: binary MIM taps on the schematic core
===============================================================

The first replica that tracks the cell had four array cells, an extra keeper of three keeper units and binary taps of kit MIM capacitors, on the schematic core. The tapratio bench (``signoff sim``, 2026-12-25) gave the swing at ss_hot over the swing at ss_cold as 0.94 and 0.89 at taps 2 and 3, against at least 0.95. The bitline's keeper lets go below about 0.8 V and the bitline then speeds up, while the replica never falls that far, and the MIM capacitance moves by 11% either way between the ss and ff corners while the bitline does not.
