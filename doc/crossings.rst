Crossing runs
=============

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, on the drawn core (Magic extraction, capacitance only) and the other blocks' schematics. The figures below come from ``make crossings`` of 2026-12-25, which ran the taps and sense benches of benches/crossings.toml and the core bench of benches/crossings_core.toml at six corners, and the read bench with 8 mismatch samples at ff_hot. It took 57 CPU minutes.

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
fs_cold             114.9  381.5  258 to 322    117.8  381.6   0.422
fs_hot              90.5   375.4  214 to 285    145.8  422.1   0.233
ff_cold             81.8   328.9  173 to 328    145.3  144.3   0.976
ff_hot_low          88.8   344.8  187 to 268    123.3  248.5   0.311
ss_cold_cap_low     118.6  410.5  241 to 304    109.1  472.3   0.409
ff_hot_cap_high     38.3   294.2  206 to 278    171.4  145.0   0.515
=================== ====== ====== ============= ====== ======= =========

Tap 0 stays under 200 mV and the replica's lift under 0.5 V at every crossing, and tap 1 leaves at least 294 mV, so calibration can neither pass at tap 0 nor miss at tap 1 there.

Sense latches (sense bench) and core (core bench)
-------------------------------------------------

=================== ============ =========== =========== ============= ==============
Corner              Resolve at   DONE        '1' droop   Offset mean   Column slope
                    120 mV, ps   margin, ps  mV          mV            spread, %
=================== ============ =========== =========== ============= ==============
fs_cold             486.7        172.1       70.1        2.4           0.38
fs_hot              510.6        233.0       56.9        5.6           0.48
ff_cold             272.9        171.4       44.0        -20.6         0.33
ff_hot_low          409.5        268.6       41.0        -17.7         0.53
ss_cold_cap_low     583.2        189.3       56.2        -15.2         0.37
ff_hot_cap_high     296.0        192.4       64.5        13.3          0.56
=================== ============ =========== =========== ============= ==============

No latch decided the wrong way in the sense bench's fixed reads at any crossing. The systematic offset follows the capacitor corner, because the sampled reference node is a kit MIM capacitor while the drawn bitline is wire and junction. It reaches 20.6 mV at ff_cold, which the 120 mV differential row must carry.

Read with mismatch at ff_hot
----------------------------

The read bench with 8 mismatch samples at ff_hot (1.98 V, 125 C) read every word right in every sample, calibrated in 6 cycles with its first pass at tap 1, and left the weakest bitline 148.9 mV from VREF at sense-enable (sample 2; 8 samples from 148.9 to 222.9 mV). The first cut left 41 mV there with nominal devices.

Missed at the crossings
-----------------------

The rows t_post, tap_step_min and tap_step_max also miss at the ss and ff corners of CI and stand in signoff/pending. One row misses only at a crossing. At ff_cold the '0' bitline falls at 0.976 mV/ps against the 0.6 mV/ps budget that the plan sets at ss_cold. The cell's current spans 30.6 uA at ff_cold to 8.0 uA at ss_hot, a ratio of 3.8 against the 3 of the slope window, so no cell length holds both ends. The budget exists to keep tap 0 from passing, and tap 0 leaves 81.8 mV at ff_cold. The case is listed in signoff/pending.
