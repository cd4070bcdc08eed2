Carrier-phase sweep
===================

The envelope filter integrates only while the channel is connected, about 382 us of
every 1 ms frame, or 1.15 periods of the 3 kHz rectified ripple. The held sample
therefore carries an offset set by the carrier phase against the frame.
channel_steps judges its held samples against a line fitted through them, and
channel_am against a duty-cycled filter model driven by the instantaneous input.
This page records both benches at typical with the carrier phase stepped over one
ripple period, which is half a carrier period. The rows main_corners and
main_typical allow an error of at most 2.0 dB, and am_gain_200hz asks for a
gain of at least 0.7.

Running the sweep
-----------------

Both decks take the carrier phase at t = 0 from ``.param carrier_phase`` in degrees.
Its default is 0, which the sign-off runs use. You regenerate this page with
``make phases``, which runs ``python3 scripts/phase_sweep.py``. The script makes one
call a run, at most two at a time::

    signoff sim signoff/logamp.toml BENCH --corner tt --at carrier_phase=PHASE -j 1 \
        --out build/phases/BENCH_PHASE

channel_steps is fitted by ``scripts/logfit.py steps`` on its held samples. The
post step of channel_am in the sign-off configuration assumes a phase of 0, so
every am.txt is fitted again with
``scripts/envfit.py --am-phase -90 --carrier-phase PHASE``. Each fit's output
is kept in ``build/phases/BENCH_PHASE/fit.log``.

Results
-------

The sweep below was run on 2026-12-23 with ``make phases``, at the tt corner
on the schematic.

.. list-table:: Error and AM gain at each carrier phase
   :header-rows: 1

   * - Carrier phase (degrees)
     - channel_steps err_db (dB)
     - channel_am err_db (dB)
     - channel_am gain_200hz
   * - 0
     - 0.12
     - 0.10
     - 0.185
   * - 45
     - 0.09
     - 0.46
     - 0.150
   * - 90
     - 0.08
     - 0.54
     - 0.141
   * - 135
     - 0.12
     - 0.47
     - 0.150

Over the four phases channel_steps err_db runs from 0.08 to 0.12 dB, channel_am err_db
from 0.10 to 0.54 dB, and gain_200hz from 0.141 to 0.185. Every err_db is within 2.0 dB.
gain_200hz is below 0.7 at every phase.
