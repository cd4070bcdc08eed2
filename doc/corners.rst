Corner records
==============

The sign-off corners pair slow transistors with the low supply and cold (ss_cold), and
fast transistors with the high supply and heat (ff_hot), each with the resistors and
capacitors that make its case worst. This page records the runs outside CI that close the
corners: each block's shortest bench where the specification's ranges cross those pairings,
conformance with ten mismatch samples at the two outer corners, and the 50-frame run of
the offset loop. Every run below used la_core as its Magic extraction and the other blocks
as their schematics. signoff prints "on the schematic" against every row even so.

Crossed corners
---------------

The crossed corners are defined in ``benches/records.toml``, which includes the main
configuration.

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

``make crossings`` runs the startup, loop, envelope, noise, hold, supply, stage_op and
conformance benches at these corners without mismatch. ``--corner`` replaces every row's
corners, so the rows that the specification sets at one corner (the currents at tt,
hold_drift at ff_hot) are records here, not the specification's rows. The table below was
made by ``make crossings`` on 2026-12-23 at commit 32a7545. Every row is met at every
crossed corner, and only the stretch row low_edge misses, as it does at the sign-off
corners.

.. list-table:: Rows at the crossed corners
   :header-rows: 1

   * - Row (unit)
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rclow
     - ff_hot_rchigh
   * - conformance (dB)
     - at most 2
     - 0.24
     - 0.84
     - 0.42
     - 0.56
   * - low_edge, stretch (mV)
     - at most 0.3
     - 0.56
     - 1.0
     - 0.56
     - 1.0
   * - noise, extracted core (uVrms)
     - at most 15
     - 6.69
     - 7.68
     - 6.64
     - 7.78
   * - active_current, record (uA)
     - at most 30
     - 10.7
     - 15.6
     - 14.2
     - 11.8
   * - sleep_current, record (nA)
     - at most 20
     - 0.12
     - 0.093
     - 0.074
     - 0.14
   * - hold_drift, record (mV)
     - at most 10
     - 0.13
     - 0.55
     - 0.11
     - 0.46
   * - loop_stability (deg)
     - at least 60
     - 89.7
     - 89.9
     - 89.7
     - 90.0
   * - bias_startup (us)
     - at most 20
     - 1.33
     - 1.42
     - 1.33
     - 1.40
   * - follower_stability (deg)
     - at least 60
     - 89.4
     - 89.5
     - 89.5
     - 89.3

The stage operating point keeps its five common modes within 13.8 mV of each other and
stage 1's tail at 0.42 V or more at every crossed corner. The largest envelope-node droop
across a sleep is 0.92 mV (ff_hot_rchigh), inside the 1.5 mV budget, and C_F moves by
6 uV or less without mismatch.

An earlier run of these benches, on 2026-12-23 at commit 213399d with conformance tones of
twelve periods at 5 us steps, missed conformance at ss_cold_rclow by 79 dB. The transient
had landed on a false solution of the res_xhigh_po body with R_IN at kilovolts. The
conformance bench now takes 2 us steps, and the envelope cell holds the transient's
operating point of E1, R_SUM and the dummy load near idle, because the same body also gave
false operating points under mismatch (the design notes).

Conformance under mismatch at the outer corners
-----------------------------------------------

With the seventh rectifier on O5, the matched detectors (25 um2 a device on the taps on O1
to O5) and the rebuilt offset store, ten samples at each outer corner were run with::

    signoff sim signoff/logamp.toml conformance --corner ss_cold -j 3
    signoff sim signoff/logamp.toml conformance --corner ff_hot -j 3

on 2026-12-24 at commit 7293958, with la_core as its extraction. That commit's store had a
keeper copy on the N plate, which was later taken out, so la_core then held more devices
and its mismatch draws differ from CI's. Every sample gave a value.
The worst is 0.87 dB at ss_cold and 0.62 dB at ff_hot, against 1.89 and 1.75 dB for the
first cut, and the nominal runs give 0.45 and 0.16 dB. The low edge is 0.18 or 0.32 mV in
every sample but one (0.56 mV at ff_hot). CI runs five samples at each outer corner
(conformance_mismatch_ss_cold and conformance_mismatch_ff_hot). Adding devices to la_core
changes the order of the mismatch draws, so these samples are not the same draws as those
of earlier records.

.. list-table:: err_db (dB) and low_edge_mv (mV) under mismatch, commit 7293958
   :header-rows: 1

   * - Sample
     - ss_cold err_db
     - ss_cold low_edge
     - ff_hot err_db
     - ff_hot low_edge
   * - 1
     - 0.29
     - 0.32
     - 0.35
     - 0.56
   * - 2
     - 0.37
     - 0.32
     - 0.12
     - 0.32
   * - 3
     - 0.27
     - 0.18
     - 0.23
     - 0.18
   * - 4
     - 0.36
     - 0.32
     - 0.62
     - 0.32
   * - 5
     - 0.42
     - 0.32
     - 0.09
     - 0.32
   * - 6
     - 0.13
     - 0.18
     - 0.37
     - 0.18
   * - 7
     - 0.87
     - 0.32
     - 0.32
     - 0.32
   * - 8
     - 0.06
     - 0.32
     - 0.37
     - 0.32
   * - 9
     - 0.22
     - 0.18
     - 0.19
     - 0.32
   * - 10
     - 0.71
     - 0.18
     - 0.36
     - 0.18

An earlier record at ss_cold alone, on la_core as drawn at commit 5cbaefc before the offset
store was rebuilt, had its worst sample at 0.58 dB.

The first cut's record follows, as it was run.

First cut
~~~~~~~~~

The row conformance_mismatch runs its ten samples at tt. These ten samples at ss_cold and
ff_hot were run once with::

    signoff sim signoff/logamp.toml conformance --corner ss_cold,ff_hot --samples 10 \
        -j 5 --out build/corners_mismatch

on 2026-12-23 at commit 32a7545 (the cells and benches as committed there). The worst
sample exceeds 1.5 dB at both corners, so the project rows conformance_mismatch_ss_cold and
conformance_mismatch_ff_hot run samples 1 to 5 there on every landing.

.. list-table:: err_db (dB) and low_edge_mv (mV) of each sample
   :header-rows: 1

   * - Sample
     - ss_cold err_db
     - ss_cold low_edge
     - ff_hot err_db
     - ff_hot low_edge
   * - none
     - 0.41
     - 0.56
     - 0.55
     - 0.56
   * - 1
     - 0.51
     - 1.0
     - 0.32
     - 1.0
   * - 2
     - 0.39
     - 0.56
     - 0.57
     - 0.56
   * - 3
     - 0.50
     - 0.32
     - 0.18
     - 0.56
   * - 4
     - 0.41
     - 0.56
     - 0.52
     - 0.56
   * - 5
     - 1.89
     - 1.0
     - 1.75
     - 1.0
   * - 6
     - 0.78
     - 0.56
     - 0.78
     - 0.56
   * - 7
     - no value (0.62 fitted by hand)
     - no value (0.56)
     - 0.29
     - 0.56
   * - 8
     - 0.49
     - 1.0
     - 0.53
     - 1.0
   * - 9
     - 0.89
     - 1.0
     - 0.95
     - 1.0
   * - 10
     - 0.47
     - 0.56
     - 0.64
     - 0.56

Sample 5 is the worst at both corners, 1.89 dB at ss_cold and 1.75 dB at ff_hot, within the
2 dB limit. Its error sits at the 1 mV tone, where the loop's untrimmed residual offset is
largest against the signal. Sample 7 at ss_cold gave no value: ngspice printed
"Error: 1.50618e+230, 2 out of range for ^" on its first Newton step of the operating point,
an overflow of the res_xhigh_po body, and signoff voids any run with an error line. The
transient then ran to the end, and ``scripts/logfit.py conformance`` on its tones.txt gives
0.62 dB, a figure from outside the sign-off. Because signoff cannot judge a voided run, the
row reads "not measured" for this record.

Twelve frames at tt and ss_cold
-------------------------------

The row frames_held runs at ff_hot in CI. The frames bench was run at tt and ss_cold
without mismatch with ``signoff sim signoff/logamp.toml frames --corner tt,ss_cold`` (the
command that ``make frames`` uses) on 2026-12-23 at commit ca7ce77.

.. list-table:: twelve frames at 1 mV, no mismatch
   :header-rows: 1

   * - Corner
     - err_db, odd / even (dB)
     - C_F change, frame 1 to 12 (mV)
     - largest step of one parity (mV)
   * - tt
     - 0.175 / 0.075
     - -7.96
     - 1.26
   * - ss_cold
     - 0.095 / 0.113
     - -6.13
     - 1.00

Offset loop over 50 frames
--------------------------

Review finding M1 asks how the offset store behaves over many duty-cycled frames.
``make frames50`` runs the frames bench (``benches/frames.sp``) through 50 frames at 1 mV
at ff_hot with two mismatch samples, and lists the held OUT and the C_F difference late in
every frame in each run folder's ``frames.txt``.

It was run with ``make frames50`` on 2026-12-24 at commit af3ffb6, the rebuilt offset store
before the hand-over was shortened (25 minutes for both samples), and both samples ran to
the end.

.. list-table:: 50 frames at 1 mV, ff_hot, commit af3ffb6
   :header-rows: 1

   * - Figure
     - Sample 1
     - Sample 2
   * - C_F difference at frame 1 and frame 50 (mV)
     - +8.3, -32.6
     - +12.1, -30.8
   * - C_F step between frames of one parity, largest (mV)
     - 1.67
     - 1.72
   * - C_F walk over the last ten frames (mV a frame)
     - -0.73
     - -0.79
   * - held OUT, frames 1, 49 and 50 (V)
     - 0.320, 0.318, 0.322
     - 0.360, 0.361, 0.370
   * - err_db, odd and even frames against the awake output (dB)
     - -0.13, +0.17
     - -0.29, +0.43

Both samples meet the 0.5 dB of frames_held over 50 frames, but C_F walks by about 0.75 mV
a frame and has not settled. The store bench leaves under 0.05 mV a frame without input,
so the walk comes from the sense integrating O5 over opposite half cycles in alternate
windows (design review H9). The item stays open in signoff/pending.

The same record at commit 7293958, whose store had a keeper copy on the N plate (not kept,
design notes, C_F inside the sleep) and other mismatch draws, gave 0.84 and 0.52 dB, with
C_F walking about 0.7 mV a frame. The store as built now has not been run over 50 frames.

The first cut's run, at commit 32a7545, moved C_F by -48 and -50 mV over 50 frames and
alternated the held output by up to 48 mV between odd and even frames.
