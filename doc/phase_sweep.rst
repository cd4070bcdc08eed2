Carrier-phase sweep
===================

The window sequencer connects the envelope filter for 333 us of every 1 ms frame, one
period of the 3 kHz rectified ripple, so the held samples should not depend on the
carrier phase against the frame. This page records channel_steps and channel_am at
typical with the carrier phase stepped over one ripple period (half a carrier period).
The rows main_corners and main_typical allow at most 2 dB, and the project row
am_gain_200hz asks for at least 0.7. Each bench's post step fits the record with the
carrier phase that the deck wrote beside it.

The table below was made by make phases (2026-12-23, commit 32a7545), at tt, with
la_core from its extraction and the other blocks from their schematics.

.. list-table:: Carrier-phase sweep
   :header-rows: 1

   * - Carrier phase (degrees)
     - channel_steps err_db (dB)
     - channel_am err_db (dB)
     - channel_am gain_200hz
   * - 0
     - 0.193
     - 0.376
     - 0.682
   * - 45
     - 0.202
     - 0.364
     - 0.683
   * - 90
     - 0.206
     - 0.109
     - 0.683
   * - 135
     - 0.188
     - 0.105
     - 0.683
