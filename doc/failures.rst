Design failures
===============

Each entry is a failure met while designing the read path, with its cause and the fix that followed. All of them came from schematic runs with ``signoff sim``.

Cell length 3 gave too steep a bitline at ss_cold
-------------------------------------------------

With cells of w = 0.42 um and l = 3 um the '0' bitline fell at 0.86 mV/ps at ss_cold, against at most 0.6 mV/ps in the plan's slope budget. At that slope the untracked part of the sense-enable path alone carries the bitline past the pass threshold at tap 0. The cell length was raised to 5 um, which gives 0.41 mV/ps at ss_cold and 0.245 mV/ps at ss_hot.

Word line too slow at ss_hot
----------------------------

The first word-line driver reached 90% at the far end in 1.41 ns at ss_hot, against 1.2 ns in the plan. Sixteen l = 5 um gates are a larger load than the first estimate. The driver was raised to an nfet of 3 um and a pfet of 8 um, with a stronger nand3 ahead of it, for 0.98 to 1.06 ns.

Replica tap switches lagged the replica bitline
-----------------------------------------------

Transmission gates in series with the tap capacitors left the selected capacitor 0.46 V behind the replica bitline, and the replica bitline was not fully restored between reads. Each capacitor now hangs on the replica bitline with its bottom plate grounded by an nfet, which always has full gate drive, and an extra precharge pfet restores the replica bitline within half a cycle.

Replica word line kicked the replica bitline up
-----------------------------------------------

Thirty-two l = 5 um replica cells coupled the rising replica word line into the replica bitline through their gates and lifted it 0.9 V above the supply at tt, so the replica tripped late and unevenly. The replica was changed to sixteen cells of l = 2.5 um, which carry about the same current with a quarter of the gate area.

Bitlines kicked above the supply
--------------------------------

When the word line rises, each selected l = 5 um cell lifts its bitline by about 250 mV above the supply through its gate, and when the word line falls the bitline undershoots to about -0.1 V. Both are common to the bitline and are seen by the measurement, which takes the swing from the supply and the distance from the sampled reference at sense-enable. No fix was made. The swing figures include the kick.

NOR trip stage fired too low
----------------------------

A NOR gate as the replica's trip stage switched near 0.6 V, so the replica swing before the trip was large and depended on the logic threshold. It was replaced by a skewed inverter (nfet 0.42/1, pfet 3/0.15) that trips higher on the falling replica bitline.

Tap 0 passed at tt
------------------

An early sense-enable delay let calibration pass at tap 0 at tt (first_tap 0), which breaks the rule that the first passing tap is neither the shortest nor the longest. The replica and tap capacitors were resized so that tap 0 leaves about 10 mV of swing at tt.

Trapezoidal integration rang on the latch nodes
-----------------------------------------------

With the default trapezoidal method the StrongARM nodes rang and the whole-circuit read ran slowly. Every whole-circuit deck sets ``method=gear``.

Two runs of one bench in one build folder
-----------------------------------------

Starting ``signoff sim`` twice on the same bench at once stops the second with "another run is using build/...". Runs of one bench now go one at a time, or each with its own ``--out`` folder.
