Crossed corners and mismatch
============================

The specification's ranges are 1.62 to 1.98 V and 0 to 70 C. The sign-off corners pair
slow transistors with the low supply and cold (ss_cold), and fast transistors with the
high supply and heat (ff_hot), each with the resistors and capacitors that make its case
worst. This page records the runs that cross those pairings, and the conformance bench
with mismatch at the two outer sign-off corners. None of these runs is in CI.

The crossed corners are defined in ``benches/records.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98
     - 0
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 70
     - low
   * - ss_cold_rclow
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 70
     - high

Running the records
-------------------

You run the shortest bench of each block at the crossed corners with ``make crossings``,
which calls::

    signoff sim benches/records.toml startup loop envelope noise hold supply stage_op \
        conformance --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh \
        --samples 0 -j 6 --out build/crossings

The mismatch record is run on its own, after the first has finished::

    signoff sim signoff/logamp.toml conformance --corner ss_cold,ff_hot --samples 10 \
        -j 6 --out build/corners_mismatch

On six cores the crossings took about 7 minutes and the mismatch record about 13.
``--corner`` replaces the corners of every row, so the rows that the specification sets
at one corner (active_current and sleep_current at tt, hold_drift at ff_hot) are run at
the crossed corners too. Read those figures as
records, not as the specification's rows. ``--samples 0`` leaves out the rows that need
mismatch (cf_droop and conformance_mismatch). Both commands exit with 1 while a row
misses. Every run folder (``build/crossings/spec/BENCH/CORNER/``) keeps its deck, its
netlists, ``run.log`` and, for conformance, ``tones.txt`` and the fit in ``post.log``.

What was run
------------

Both records were run on 2026-12-23 at commit 213399d. The working tree had uncommitted
changes in ``cells/`` (``envelope.spice``, ``logamp_channel.spice`` and
``track_hold.spice`` modified, ``follower.spice`` new) and in ``benches/``
(``channel_am.sp``, ``channel_steps.sp``, ``hold.sp``, ``stage_op.sp`` and ``wake.sp``
modified, ``envelope.sp``, ``frames50.sp`` and ``records.toml`` new). The conformance
testbench was as committed at 213399d, with twelve carrier periods a tone. Commit
09c6733 later committed the cells as they were run and shortened the conformance
testbench to six periods a tone, so a rerun at that commit does not repeat the
conformance records exactly.

la_core ran as its Magic extraction of ``build/layout/la_core.gds``, which netgen matched
uniquely to the schematic in both runs. control_buffer, bias_ref, rectifier, track_hold
and follower ran from their schematics, and the decks include envelope and
logamp_channel from ``cells/``. Both runs used the same netlists. Note that signoff
prints "on the schematic" against every row even so, while the ``cells.spice`` of every
run folder holds la_core as extracted.

Results at the crossed corners
------------------------------

The limit is the specification's. The worst figure is over the four crossed corners.

.. list-table:: Rows at the crossed corners
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rclow
     - ff_hot_rchigh
     - Worst
   * - conformance (dB)
     - at most 2
     - 0.24
     - 0.85
     - 79.23
     - 0.56
     - 79.23, missed
   * - low_edge, stretch (mV)
     - at most 0.3
     - 0.562
     - 1.0
     - 100
     - 1.0
     - 100, missed
   * - noise (uVrms)
     - at most 15
     - 6.69
     - 7.68
     - 6.64
     - 7.78
     - 7.78
   * - active_current (uA)
     - at most 30
     - 10.72
     - 15.64
     - 14.23
     - 11.77
     - 15.64
   * - sleep_current (nA)
     - at most 20
     - 0.121
     - 0.093
     - 0.074
     - 0.140
     - 0.140
   * - hold_drift (mV)
     - at most 10
     - 0.129
     - 0.539
     - 0.105
     - 0.455
     - 0.539
   * - loop_stability (deg)
     - at least 60
     - 89.73
     - 89.94
     - 89.67
     - 89.97
     - 89.67
   * - bias_startup (us)
     - at most 20
     - 1.334
     - 1.418
     - 1.325
     - 1.403
     - 1.418
   * - follower_stability (deg)
     - at least 60
     - 89.41
     - 89.50
     - 89.50
     - 89.28
     - 89.28

The benches also print figures that no row reads. They are listed for the crossed
corners below. The cf_droop figure is taken without mismatch here, so that C_F holds
almost no correction.

.. list-table:: Other figures at the crossed corners
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rclow
     - ff_hot_rchigh
   * - conformance.slope_mv_per_db (mV/dB)
     - 11.23
     - 14.48
     - 3.73
     - 16.07
   * - conformance.ripple_1mv_mv (mV)
     - 2.70
     - 15.76
     - 14.91
     - 2.92
   * - stage_op.cm_spread_mv (mV)
     - 13.78
     - 2.59
     - 12.97
     - 3.28
   * - smallest stage_op tail V_DS (V)
     - 0.715
     - 0.387
     - 0.402
     - 0.700
   * - hold.cf_droop_mv (mV)
     - 0.004
     - 0.014
     - 0.008
     - 0.010
   * - envelope.pole1_hz (Hz)
     - 1812
     - 3105
     - 3102
     - 1813

The common modes stay within the 20 mV that ``doc/stage_op.rst`` asks for. With low
resistors and capacitors the envelope poles move up to about 3.1 kHz, so the ripple at
ENV with a 1 mV tone rises to about 15 mV, and conformance at ff_hot_lv still holds with
0.85 dB.

Results with mismatch
---------------------

Sample N runs with ngspice seed N at both corners.
Without mismatch conformance is 0.41 dB at ss_cold and 0.55 dB at ff_hot, with low edges
of 0.562 and 1.0 mV.

.. list-table:: Worst sample of conformance_mismatch (at most 2 dB)
   :header-rows: 1

   * - Corner
     - Row as signoff reports it
     - Worst of the measured samples
     - Worst sample with a valid operating point
   * - ss_cold
     - not measured (sample 6 gave no value)
     - 19.52 dB, sample 3
     - 1.91 dB, sample 5
   * - ff_hot
     - not measured (samples 3 and 8 gave no value)
     - 102.32 dB, sample 2
     - 1.77 dB, sample 5

.. list-table:: Every sample, err_db (dB) and low_edge_mv (mV)
   :header-rows: 1

   * - Sample
     - ss_cold err_db
     - ss_cold low_edge_mv
     - ff_hot err_db
     - ff_hot low_edge_mv
   * - 1
     - 0.518
     - 1.0
     - 0.317
     - 1.0
   * - 2
     - 0.387
     - 0.562
     - 102.32 (a)
     - 100 (a)
   * - 3
     - 19.52 (b)
     - 100 (b)
     - no value (c)
     - no value (c)
   * - 4
     - 0.427
     - 0.562
     - 0.536
     - 0.562
   * - 5
     - 1.913
     - 1.0
     - 1.766
     - 1.0
   * - 6
     - no value (c)
     - no value (c)
     - 0.780
     - 0.562
   * - 7
     - 0.635
     - 0.562
     - 0.298
     - 0.562
   * - 8
     - 0.497
     - 1.0
     - no value (c)
     - no value (c)
   * - 9
     - 0.918
     - 1.0
     - 0.970
     - 1.0
   * - 10
     - 13.33 (b)
     - 100 (b)
     - 0.636
     - 0.562

The marks are explained under the misses below: (a) a jump of the inputs during the
100 mV tone, (b) a false operating point, (c) an error line from the first operating
point attempt.

Misses
------

conformance at ss_cold_rclow
    The row misses by 77.2 dB (79.23 dB against 2 dB), and low_edge is 100 mV. The
    figure is a simulator fault, not the channel. At 91.33 ms, during the 100 mV tone,
    the transient jumps in one step to a solution in which the res_xhigh_po units of
    R_IN sit at up to 5.5 kV, VCM at -0.95 V and INP and INN at 2.47 V, 0.85 V above VDD.
    VDD then sinks 2.96 mA. The stages lose their input, OUT falls to 0.093 V, its level
    with no input, and the fit through that tone brings the slope to 3.73 mV/dB, so every
    tone misses. The tones from 1 to 56 mV alone fit within 0.46 dB at 10.1 mV/dB. The
    same deck with its maximum step cut from 5 to 2 us and run outside signoff gives
    0.43 dB and a low edge of 0.562 mV.

conformance_mismatch at ss_cold and ff_hot
    The row is not measured, because three runs gave no value, and three of the measured
    samples are far outside the limit for the reasons below. The samples with a valid
    operating point meet it, the worst being sample 5 with 1.91 dB at ss_cold and
    1.77 dB at ff_hot. Both worst errors are at the 1 mV tone, because with this draw the
    smallest tones sit higher (OUT is 0.131 V at 0.18 mV against 0.101 V without
    mismatch at ss_cold), so that sample leaves only 0.09 dB of margin.

    (a) ff_hot sample 2 shows the same jump as ss_cold_rclow. At 93.665 ms, during the
    100 mV tone, INP and INN step from 1.29 V to 2.58 V and OUT falls to 0.146 V. The
    R_IN units were not probed in that run. With a 2 us step the same deck gives
    0.57 dB.

    (b) ss_cold samples 3 and 10 start from a false DC operating point, in which the
    R_SUM units of the envelope sit at kilovolts (RSUM1 at 5276 V, FOOT at 25.7 V) and E1
    at -1.05 V. OUT then stays at 0.090 V (sample 3) or 0.083 V (sample 10) for every
    tone. The nodesets in ``cells/envelope.spice`` do not prevent it. With source
    stepping in place of gmin stepping (``.option gminsteps=0``) sample 3 settles at
    E1 = 63 mV and gives 0.51 dB with a low edge of 0.316 mV, and sample 10 settles at
    E1 = 76 mV and gives 0.46 dB with a low edge of 0.562 mV.

    (c) In ss_cold sample 6 and ff_hot samples 3 and 8, ngspice prints an error such as
    ``Error: 7.23656e+207, 2 out of range for ^`` on its first Newton attempt at the
    operating point. That is the squared voltage term of a res_xhigh_po body
    overflowing on a step far from the solution. Gmin stepping then finds a valid point
    and the transient completes, but signoff rejects a run whose log has an error line,
    so the fit was not run. Fitting their ``tones.txt`` by hand with
    ``scripts/logfit.py conformance`` gives 0.78, 0.19 and 0.53 dB.

low_edge
    The stretch row asks for 0.3 mV and is missed at every corner run. The low edge is
    0.562 mV at ss_cold_hv and 1.0 mV at ff_hot_lv and ff_hot_rchigh, and it is 0.562 or
    1.0 mV in every valid mismatch sample.

The res_xhigh_po body in the sky130 models scales its resistance by a voltage term that
falls with the voltage across it and turns negative above about 940 V across a
105 um unit. That gives the circuit solutions at kilovolts, and a Newton step that lands
near them can stay there. Note that a run in such a state still prints every figure, so
an err_db far above a few dB, or a node outside the rails in ``run.log``, must be checked
before a figure is read as the channel's.
