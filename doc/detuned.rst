Carriers off the centre
=======================

The window is one ripple period only for a carrier of exactly 1.5 kHz. Off the centre
a held node reconnects at another ripple phase than it left, and the wake row sees the
difference. These runs are recorded cases outside CI. The wake row allows at most
0.5 dB, the stretch row fast_wake asks for 15 us, and main_corners allows 2 dB. A
wake figure above its limit here is a recorded miss of a carrier that the frame does
not lock, not a failure of the sign-off, which runs the centre carrier.

The table below was made by make detuned (2026-12-23, commit 32a7545), at tt, with
la_core from its extraction and the other blocks from their schematics.

.. list-table:: Carriers off the centre
   :header-rows: 1

   * - Carrier (Hz)
     - wake err_db (dB)
     - wake settle_us (us)
     - channel_steps err_db (dB)
   * - 1450
     - 0.803
     - 150.000
     - 0.198
   * - 1550
     - 0.895
     - 19.402
     - 0.250
