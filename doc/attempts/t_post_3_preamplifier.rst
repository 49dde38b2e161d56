t_post, attempt 3: resistive-load preamplifier ahead of the OTA
===============================================================

A resistive-load preamplifier ahead of the OTA held t_post to 370 ps at ff_hot on the taps bench (``signoff sim``, 2026-12-25). At ss_cold and sf_cold its output sat too close to VDD for the OTA's nfet pair, and the trip stalled. Longer mirrors and l = 0.25 um mirror pfets made it slower or tripped it early. An auto-zeroed inverter comparator was estimated at 1.2 ns in the same corner, because an inverter at its own threshold runs subthreshold there. The preamplifier was not kept, and attempt 2 stands.
