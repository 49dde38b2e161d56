Crossing runs
=============

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, on the drawn core (Magic extraction, capacitance only) and the other blocks' schematics. The figures below come from ``make crossings`` of 2026-12-25 on a clean clone of commit b030555 (the word line ending at SAE, the lighter sense latch and tap capacitor 2 at 18.2 um), which ran the taps and sense benches of benches/crossings.toml and the core bench of benches/crossings_core.toml at six corners, and the read bench with 8 mismatch samples at ff_hot. The previous design's figures, from ``make crossings`` at commit 82ff7a6, are given where a case moved.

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
fs_cold             200.6  487.1  254 to 305    70.0   370.2   0.432
fs_hot              193.8  463.7  238 to 300    82.2   415.6   0.230
ff_cold             146.6  409.0  241 to 334    90.9   125.1   0.958
ff_hot_low          172.3  432.5  234 to 260    79.2   206.1   0.310
ss_cold_cap_low     232.2  562.2  225 to 330    67.5   479.5   0.431
ff_hot_cap_high     82.3   289.4  207 to 339    107.2  137.8   0.517
=================== ====== ====== ============= ====== ======= =========

The replica's lift stays under 0.5 V and tap 1 leaves at least 289 mV at every crossing. Tap 0 stays under 200 mV except at fs_cold (200.6 mV, 198.2 mV before) and ss_cold_cap_low (232.2 mV, 226.0 mV before). The read bench at both corners (``signoff sim benches/crossings.toml read --corner ss_cold_cap_low,fs_cold --samples 0`` on the same clone and day) misread no word and left the weakest bitline 220.9 and 224.4 mV from VREF at sense-enable. At fs_cold it first passed calibration at tap 1. At ss_cold_cap_low calibration can first pass at tap 0 (Missed at the crossings), while this read, which calibrates right after the supply ramp with VREF through 500 Ohm and 200 fF, first passed at tap 1.

Sense latches (sense bench) and core (core bench)
-------------------------------------------------

=================== ============ =========== =========== ============= ==============
Corner              Resolve at   DONE        '1' droop   Offset mean   Column slope
                    120 mV, ps   margin, ps  mV          mV            spread, %
=================== ============ =========== =========== ============= ==============
fs_cold             543.8        206.2       55.5        2.1           0.38
fs_hot              589.0        250.2       45.1        1.9           0.48
ff_cold             277.7        161.1       33.4        -16.4         0.33
ff_hot_low          458.9        256.3       26.5        -16.8         0.53
ss_cold_cap_low     633.4        246.2       43.0        -14.0         0.37
ff_hot_cap_high     316.4        209.7       60.3        16.0          0.56
=================== ============ =========== =========== ============= ==============

No latch decided the wrong way in the sense bench's fixed reads at any crossing. The systematic offset follows the capacitor corner, because the sampled reference node is a kit MIM capacitor while the drawn bitline is wire and junction. It reaches 16.8 mV at ff_hot_low and 16.0 mV at ff_hot_cap_high, which the 120 mV differential row must carry.

Read with mismatch at ff_hot
----------------------------

The read bench with 8 mismatch samples at ff_hot (1.98 V, 125 C) read every word right in every sample, calibrated in 6 cycles with its first pass at tap 1, and left the weakest bitline 185.5 mV from VREF at sense-enable (sample 5, with 8 samples from 185.5 to 224.3 mV, and 221.1 mV with nominal devices). The previous design left 194.5 mV there, the binary taps 148.9 mV, and the first cut 41 mV with nominal devices.

Missed at the crossings
-----------------------

The row t_post also misses at the ss and ff corners of CI and stands in signoff/pending. Eight cases miss only at a crossing, and each is listed in signoff/pending, the first passing tap at ss_cold_cap_low under the entry of the tap-0 swing there.

At ff_cold the '0' bitline falls at 0.958 mV/ps against the 0.6 mV/ps budget that the plan sets at ss_cold. The cell's current spans 30.55 uA at ff_cold to 8.0 uA at ss_hot, a ratio of 3.8 against the 3 of the slope window, so no cell length holds both ends. The budget exists to keep tap 0 from passing, and tap 0 leaves 146.6 mV at ff_cold. The largest tap step there is 334 mV against 325 (338.8 mV before), because the cold bitline at 1.98 V speeds up at the higher taps while the replica does not.

At ff_hot_cap_high the least step is 207 mV against 225 (198.8 mV before), and the largest is now 339 mV against 325. With the kit's capacitances high, the kick-cancelling MIM capacitor of the replica moves about 40% more charge than at ff_hot, so the replica reaches VREF sooner and sense-enable comes earlier at the low taps, while the bitline falls as at ff_hot. The same capacitor moves 28% less charge at ss_cold_cap_low than at ss_cold, which raises tap 0 there to 232.2 mV against 200 (226.0 mV before). Tap 0 then sits at the edge of reading the check words, so calibration can first pass at tap 0 and keep tap 1, which misses the specification's row on the first passing tap at this crossing. Every word reads right at tap 1. Tap 0 also passes at ss, 1.62 V and 125 C with low passives, a corner that ``make crossings`` does not run. The largest step at ss_cold_cap_low is now 330 mV against 325.

At fs_cold tap 0 leaves 200.6 mV against 200 (198.2 mV before), and a read there still first passed calibration at tap 1.

The sense latch's narrower pair took about 4% off the bitline's capacitance, which raised every step by about as much, and tap capacitor 2 was cut to hold the step rows at the five CI corners (failure notes). The three new cases (the largest steps at ss_cold_cap_low and ff_hot_cap_high, tap 0 at fs_cold) follow from that and from the kick-cancelling capacitor's corner. No fix was tried for them. Three recorded attempts on each of the older cases, with the analysis that bounds them, are in doc/failures.rst ("Kick-cancelling charge and tap sizes at the crossings" and "Bitline slope at ff_cold").
