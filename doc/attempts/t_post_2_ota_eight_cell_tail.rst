t_post, attempt 2: eight-cell tail into the SAE latch
=====================================================

The same OTA with a tail of eight array cells drives the SAE latch directly, and SAE has a 24 um driver. On the taps bench at ss_cold (``signoff sim``, 2026-12-25) t_post was 480 to 650 ps over taps 0 to 4, and 480 ps at tap 1 in the clean-clone CI at d523373. With the word line ending at SAE and the lighter sense latch it is 476.9 ps (clean-clone CI at b030555). The pfet threshold is about 0.9 V at ss_cold, so a pair below inputs at 1.37 to 1.62 V keeps only 0.1 to 0.2 V of headroom, the replica ramp at tap 1 is 0.15 to 0.26 mV/ps, and the two gates from the trip node to SAE take about 200 ps alone. This design is the one kept.
