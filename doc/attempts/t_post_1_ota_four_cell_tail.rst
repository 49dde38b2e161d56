t_post, attempt 1: one-stage OTA with a four-cell tail
======================================================

The replica trip was a one-stage symmetric OTA against VREF whose tail was four array cells, followed by an inverter and a nand-type SAE latch. On the taps bench at ss_cold (``signoff sim``, 2026-12-25) t_post, from the replica crossing VREF to SAE at half supply, was 750 to 850 ps over the taps, against 200 ps. The inverter and the latch are two gates after the OTA, and a fanout-of-four gate takes 75 to 90 ps at ss_cold. The design was replaced by attempt 2, whose analysis covers all three attempts.
