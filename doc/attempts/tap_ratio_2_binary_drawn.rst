tap_ratio_min, attempt 2: binary MIM taps rescaled for the drawn bitline
========================================================================

On the drawn core the array cell became l = 3.5 um and the bitline about 30 fF, so the replica's cells, the comparator's tail cells, the kick-cancelling capacitor and the taps were rescaled. The tapratio bench (``signoff sim``, 2026-12-25) gave 0.906 at tap 3, against at least 0.95. The causes were those of attempt 1.
