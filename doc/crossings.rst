Crossing runs
=============

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, on the drawn core (Magic extraction, capacitance only) and the other blocks' schematics. The figures below come from ``make crossings`` of 2026-12-25 at commit 82ff7a6 (thermometer taps in the replica, the sense latch with kickback neutralisers), which ran the taps and sense benches of benches/crossings.toml and the core bench of benches/crossings_core.toml at six corners, and the read bench with 8 mismatch samples at ff_hot. Its 27 runs took about 90 minutes of single-thread time, summed from the times of their files while other runs shared the machine. Two reads at ss_cold_cap_low and fs_cold (``signoff sim benches/crossings.toml read --samples 0``, the same day and commit) were added where tap 0 came nearest its budget.

Corners
-------

=================== ======= ======= ======= ============
Corner              Process Supply  Temp.   Passives
=================== ======= ======= ======= ============
fs_cold             fs      1.62 V  -40 C   typical
fs_hot              fs      1.62 V  125 C   typical
ff_cold             ff      1.98 V  -40 C   low
ff_hot_low          ff      1.62 V  125 C   low
ss_cold_cap_low     ss      1.62 V  -40 C   low
ff_hot_cap_high     ff      1.98 V  125 C   high
=================== ======= ======= ======= ============

Replica and bitline (taps bench)
--------------------------------

=================== ====== ====== ============= ====== ======= =========
Corner              Tap 0  Tap 1  Step, taps    Lift   t_post  Slope
                    mV     mV     0 to 4, mV    mV     ps      mV/ps
=================== ====== ====== ============= ====== ======= =========
fs_cold             198.2  477.5  253 to 294    73.0   379.1   0.416
fs_hot              188.7  449.1  234 to 283    91.0   382.3   0.223
ff_cold             148.5  393.8  240 to 339    98.1   126.6   0.932
ff_hot_low          174.0  420.3  228 to 248    84.8   196.0   0.299
ss_cold_cap_low     226.0  544.8  229 to 319    68.2   480.1   0.414
ff_hot_cap_high     80.7   279.5  199 to 262    117.4  137.3   0.502
=================== ====== ====== ============= ====== ======= =========

The replica's lift stays under 0.5 V and tap 1 leaves at least 279 mV at every crossing. Tap 0 stays under 200 mV except at ss_cold_cap_low, where it leaves 226.0 mV. The reads at ss_cold_cap_low and fs_cold (198.2 mV at tap 0) still first passed calibration at tap 1 and misread no word, with the weakest bitline 222.7 and 226.3 mV from VREF at sense-enable.

Sense latches (sense bench) and core (core bench)
-------------------------------------------------

=================== ============ =========== =========== ============= ==============
Corner              Resolve at   DONE        '1' droop   Offset mean   Column slope
                    120 mV, ps   margin, ps  mV          mV            spread, %
=================== ============ =========== =========== ============= ==============
fs_cold             557.8        169.3       57.2        3.2           0.38
fs_hot              596.7        209.0       45.7        2.9           0.48
ff_cold             305.9        160.5       36.6        -15.7         0.33
ff_hot_low          463.1        254.7       30.5        -15.4         0.53
ss_cold_cap_low     647.2        193.8       44.8        -13.3         0.37
ff_hot_cap_high     327.2        200.3       63.8        17.3          0.56
=================== ============ =========== =========== ============= ==============

No latch decided the wrong way in the sense bench's fixed reads at any crossing. The systematic offset follows the capacitor corner, because the sampled reference node is a kit MIM capacitor while the drawn bitline is wire and junction. It reaches 17.3 mV at ff_hot_cap_high, which the 120 mV differential row must carry.

Read with mismatch at ff_hot
----------------------------

The read bench with 8 mismatch samples at ff_hot (1.98 V, 125 C) read every word right in every sample, calibrated in 6 cycles with its first pass at tap 1, and left the weakest bitline 194.5 mV from VREF at sense-enable (sample 5, with 8 samples from 194.5 to 225.4 mV). The binary taps left 148.9 mV there, and the first cut 41 mV with nominal devices.

Missed at the crossings
-----------------------

The row t_post also misses at the ss and ff corners of CI and stands in signoff/pending. Four cases miss only at a crossing, and each is listed in signoff/pending.

At ff_cold the '0' bitline falls at 0.932 mV/ps against the 0.6 mV/ps budget that the plan sets at ss_cold. The cell's current spans 30.6 uA at ff_cold to 8.0 uA at ss_hot, a ratio of 3.8 against the 3 of the slope window, so no cell length holds both ends. The budget exists to keep tap 0 from passing, and tap 0 leaves 148.5 mV at ff_cold. The largest tap step there is 338.8 mV against 325, because the cold bitline at 1.98 V speeds up at the higher taps while the replica does not.

At ff_hot_cap_high the least step is 198.8 mV against 225. With the kit's capacitances high, the kick-cancelling MIM capacitor of the replica moves about 40% more charge than at ff_hot, so the replica reaches VREF sooner and sense-enable comes 101 ps earlier at tap 0 and 222 ps earlier at tap 1, while the bitline falls as at ff_hot. The same capacitor moves 28% less charge at ss_cold_cap_low than at ss_cold, which raises tap 0 there.

At ss_cold_cap_low the tap-0 swing is 226.0 mV against 200, so tap 0 nears the 250 mV that a '0' needs. Calibration there still first passed at tap 1.

Three recorded attempts on each of these cases, with the analysis that bounds them, are in doc/failures.rst ("Kick-cancelling charge and tap sizes at the crossings" and "Bitline slope at ff_cold"). None was kept, and the four cases stay listed with the figures above.
