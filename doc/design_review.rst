Design review
=============

The plan for the channel was reviewed before any design work began. The reviewers had
only the specification and the architecture. They worked concrete cases through the plan
by hand and reported only faults that they could show with a failing case. The plan was
fixed for every finding, and no limit was eased. A later review of the first cut gave
three more cases (S1 to S3). The revised plan, with a window of one ripple period and
buffered sections, was reviewed again (W1 to W5), and so was the change made while
building it, the handover after reset and the final section count (H1 to H8). Figures
quoted below come from the bench named in the last column, and the README names the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A single 400 Hz envelope pole leaves about 45 mV peak to peak of 3 kHz ripple on
       ENV with a 10 mV tone. ENV freezes at an arbitrary ripple phase in sleep, so OUT
       40 us after enable can be up to 1.8 dB from its steady value.
     - Serious
     - First two held poles near 180 and 490 Hz, now ten buffered held sections near
       2.25 kHz at tt (W1, W2), with the window one ripple period long.
     - The conformance bench prints ENV peak to peak at 1, 10 and 100 mV
       (ripple_1mv_mv, ripple_10mv_mv, ripple_100mv_mv) and the error at every tone. The
       wake bench steps the carrier phase by half a ripple period over two channels and
       adds the always-on twin's ripple over one ripple period (H4), and reports the
       worst (wake.err_db).
   * - R2
     - Widening rectifier 1 by 10 dB puts its knee near 212 mV and leaves a 20 dB gap
       above the knee of rectifier 2. The fit then misses by about 2.5 dB at 100 mV at
       every corner, and without the widening the top end runs out by 1.0 to 1.5 dB.
     - Serious
     - Rectifier 1 is built like the others. A sixth rectifier with about 10 dB of
       source degeneration is placed at IN (X9 in ``cells/logamp_channel.spice``,
       ``deg_l=2090``).
     - Row conformance at all three corners, with the error at every tone reported by
       ``scripts/logfit.py``.
   * - R3
     - d_cosim holds its outputs at zero through the DC operating point. With
       active-high enables, every bench with the sequencer would start with the headers
       off and C_F floating, and a loop near 30 Hz cannot settle in the frames that
       follow.
     - Serious
     - SLEEP, ISOLATE and HOLD are active high, so all zero is the awake, settled
       channel and is the operating point of every bench.
     - channel_steps and channel_am print VBN, both C_F plates and ENV at t = 0
       (vbn_t0_v, cfp_t0_v, cfn_t0_v, env_t0_v). You compare them with the loop bench's
       op_vbn_v, op_cfp_v and op_cfn_v by reading the output of both benches, because
       no row gates this. At typical they agree within 1 mV (channel_am gives 0.6275,
       1.1356 and 1.1386 V, the loop bench 0.6275, 1.1354 and 1.1386 V).
   * - R4
     - The filter integrates only about 382 us a frame, 1.15 periods of the ripple, so
       the held sample carries an offset set by the carrier phase against the frame.
       A second pole cannot remove it, because the first held node integrates the raw
       ripple.
     - Serious
     - First a three-point fit in main_corners and a duty-cycled filter model in
       ``scripts/envfit.py``. The window is now exactly one ripple period, over which the
       offset goes, and envfit still drives its model with the static law of the
       instantaneous input.
     - channel_steps and channel_am at typical. The same benches with the carrier phase
       stepped over a ripple period run outside CI (``make phases``, the carrier-phase
       sweep page).
   * - M1
     - The loop is connected about 381 us a frame and removes only 1 to 7 % of a C_F
       error each frame. A droop added in every sleep therefore builds up to 13 to 83
       times its size.
     - Minor
     - C_F droop is budgeted at 0.15 mV per sleep (the architecture, section Budgets).
     - The hold bench prints cf_droop_mv, judged by the project row cf_droop with 3
       mismatch samples at each corner, and the store bench gives cf_frame over the whole
       frame (F2). ``make frames50`` runs 50 duty-cycled frames at 1 mV at ff_hot with two
       mismatch samples, recorded in the corner records page. Open: with the rebuilt store
       C_F still walks about 0.8 mV a frame there (the first cut: 1.2 mV), and the held
       output moves away from the awake output as C_F walks (see H9).
   * - M2
     - At ss_cold the resistors and MIM run 15 % and 11.5 % high. A wait of 5 nominal
       time constants is then only 3.9 real ones and leaves about 1 dB at 100 mV.
     - Minor
     - Tones are stepped upward and each lasts four carrier periods (2.7 ms), about 29
       time constants of one section at ss_cold. The bench
       prints settle_mv, the largest change between the last two period means of any
       tone.
     - Conformance at ss_cold.
   * - M3
     - The auxiliary pair's current flows in stage 2's loads and drops O2 by 0.15 to
       0.3 V, which leaves stage 3's tail with 0.2 V at ss_cold.
     - Minor
     - Stage 2 has its own R_CM (X2 in ``cells/la_core.spice``, ``cm_l=330``).
     - ``make stage-op`` lists every stage's common mode and tail V_DS at each corner
       (the stage operating point page). The five common modes lie within 12 mV of each
       other at every corner, and stage 3's tail keeps 0.45 V at ss_cold.
   * - M4
     - S_ENV has the whole ENV voltage across it in sleep, and its leakage drains the
       envelope.
     - Minor
     - The envelope switches are stacked.
     - The hold bench prints every held node's droop across a sleep (droop_mv_e1 to
       droop_mv_env) and the largest (droop_max_mv).
   * - M5
     - A hold-switch PMOS with its well on the gated rail forward-biases once VDDA
       floats in sleep, and drains INP, INN and C_F.
     - Minor
     - Every hold-switch PMOS has its well on VDD.
     - The hold bench prints vdda_end and cf_droop_mv. In the CI run of commit 33d23fd,
       at ff_hot VDDA is 0.56 V asleep and C_F changes by 0.003 mV.
   * - M6
     - The synchroniser and 16 settle clocks put track at about 19 us, beyond the 15 us
       stretch.
     - Minor
     - N_SETTLE is a parameter of the sequencer, and the Makefile builds an 11-clock
       variant.
     - fast_wake is a stretch row printed by the wake bench (wake.settle_us).
   * - M7
     - A real-edged 1 MHz clock adds about 30 time points a microsecond to every
       sequencer bench.
     - Minor
     - The clock is an XSPICE d_osc that feeds only the d_cosim sequencer.
     - wake, channel_steps and channel_am print their time points (points).
   * - S1
     - Duty-cycled, the envelope filter passes the 200 Hz modulation with a held-sample
       gain of only about 0.23 in the plan's numbers. An envelope fit made to the same
       run absorbs the loss and hides it.
     - Serious
     - Superseded by W1: a window of one ripple period and ten buffered sections raise
       the gain to 0.683, still under 0.7.
     - The project row am_gain_200hz (channel_am.gain_200hz from ``scripts/envfit.py``,
       at least 0.7), listed as pending with its figure.
   * - S2
     - Judging wake after one sleep from an always-on state misses the droop and
       frozen ripple that build up over many frames.
     - Serious
     - The wake bench starts awake, hands over through the first window after reset
       (H1), and judges OUT 40 us after each of six duty-cycled wakes, worst of all. The
       creep that the first cut showed came from its 382 us window and is gone with the
       one-ripple-period window.
     - Row wake at every corner. The bench also prints every wake's error
       (err_wake1_db to err_wake6_db) and the worst wake (worst_wake).
   * - S3
     - With matched devices C_F holds zero, so no bench shows the offset correction
       surviving sleep.
     - Minor
     - The hold bench runs 3 fixed-seed mismatch samples at every corner, so C_F holds
       a real correction (from -37 to +0.9 mV between the plates).
     - The project row cf_droop fails if the differential C_F voltage changes by more
       than 0.15 mV in one sleep.
   * - W1
     - Four poles near 1.35 kHz give a held-sample gain of 0.67 at 200 Hz by the plan's own
       estimate, under the project's floor of 0.7, and the first cut measured a fifth
       below its estimate.
     - Serious
     - Open. The section count and poles come from ``scripts/envelope_estimate.py``, which
       shows that no real-pole cascade with its ripple at ff_hot inside the wake budget
       reaches 0.84 (a fifth of margin). Three attempts are recorded in the design notes:
       eight sections (0.681), ten at 2.4 kHz (0.709, not kept, see H2) and ten at
       2.25 kHz (0.683, built). The next design is an exact-window integration into one
       held node, reviewed before it is built.
     - Project row am_gain_200hz (channel_am at tt, a ten-pole fit by
       ``scripts/envfit.py``), listed as pending with its figure.
   * - W2
     - An unbuffered factor-of-two ladder puts four poles at 0.39, 1.35, 2.8 and 4.0 kHz
       with a last node near 1.3 pF.
     - Serious
     - Ten sections, each driven by a unity-gain follower (``cells/follower.spice``), with
       every held node at 6.8 pF.
     - The envelope bench lists the ten poles at every corner beside the estimate's gain
       and ripple for them, and the project row follower_stability holds the follower's
       phase margin at 60 degrees or more with both of its real loads.
   * - W3
     - OUT holds about 666 us, and reconnecting S_TH to a 2.5 pF ENV would share its
       droop (6.1 mV, 0.34 dB) 21 us before the wake is judged.
     - Serious
     - ENV's own follower drives S_TH through DRIVE, so OUT's droop never reaches a held
       node.
     - The hold bench prints OUT's drift over the real 668 us hold (drift_hold_mv, 0.55 mV
       at ff_hot in the CI run of commit 33d23fd) and every envelope node's droop (at most
       0.49 mV there), and the wake bench judges after real holds.
   * - W4
     - A window counted after reset would put every bench to sleep 336 us after reset,
       and the first wakes would read 19, 5, 0.8 and 0.1 dB.
     - Serious
     - Reset is an awake state that counts nothing, and it now ends through the handover
       of H1.
     - seq_reset releases reset with enable high (project row seq_reset_awake), and the
       sequencer bench covers enable falling in the window and enable held high across
       frames.
   * - W5
     - The ripple cancels at reconnection only where twice the carrier times 1 ms is a
       whole number, so a carrier off 1.5 kHz wakes at another ripple phase than it left.
     - Serious
     - None in the circuit. Faster poles, which am_gain_200hz asks for, raise the ripple
       that a detuned carrier freezes, so the two pull against each other.
     - ``make detuned`` runs wake and channel_steps at 1.45 and 1.55 kHz and writes the
       page of carriers off the centre: the wake error reads 0.80 and 0.90 dB there,
       against 0.07 dB at 1.5 kHz (tt), while channel_steps stays within 0.25 dB.
   * - H1
     - The way out of the awake state after reset was undefined for enable low at reset,
       which could keep a disabled channel awake or start a window at an arbitrary phase.
     - Serious
     - The synchroniser presets high, the awake state is left whenever the synchronised
       enable is low, and the channel then waits at most N_HANDOVER clocks (1024) for a
       rise before it sleeps.
     - seq_reset has a case with enable low for good after reset, and the sequencer bench
       counts time-outs and handovers.
   * - H2
     - res_xhigh_po has a temperature coefficient near -2.4e-3/K that ngspice drops with
       its behavioural body. At 70 C the section resistors sit about 8 % below the
       simulation, and with poles at 2.4 kHz the ripple at ff_hot reaches about 0.52 dB.
     - Serious
     - The poles were lowered to 2.25 kHz at tt, for about 0.41 dB of ripple at ff_hot
       with the coefficient counted. No bench can show the coefficient, so the design
       notes and the datasheet state it.
     - The envelope bench prints the estimate's ripple for the measured poles at each
       corner (without the coefficient), and the wake row judges ff_hot.
   * - H3
     - With poles that keep the wake row, the held-sample gain at tt stays under 0.7 for
       any section count up to 16.
     - Serious
     - The poles follow the wake row, and am_gain_200hz stays open with its figure (W1).
     - Project row am_gain_200hz, pending.
   * - H4
     - Four carrier phases a quarter ripple period apart can read as little as 0.71 of the
       worst phase's wake error.
     - Serious
     - The wake bench takes the always-on twin's largest excursion from its mean over one
       ripple period and judges the larger of that and two measured phases half a ripple
       period apart. Two phases rather than four keep CI inside 30 minutes. Other carrier
       phases can read higher, because the always-on output also moves at the carrier
       frequency.
     - Row wake (err_db, with err_phases_db and ripple_db printed beside it).
   * - H5
     - A dummy load switched by ISOLATE alone would hold SUM at VSS through sleep, with all
       of E1 across the open S1.
     - Minor
     - The dummy's two switches take ISOLATE and SLEEPB, so it is on only while isolated
       and awake.
     - The hold bench prints E1's droop across a sleep (droop_mv_e1).
   * - H6
     - After the handover the first enable rise no longer follows a sleep, so six frames
       would give only five true wakes.
     - Minor
     - The wake bench gives the handover its own enable pulse at 2 ms and judges six wakes
       at 3 to 8 ms, each after 600 us asleep.
     - Row wake.
   * - H7
     - An enable rise on the clock at which the wait times out could lose the window.
     - Minor
     - A rise on that clock wins over the time-out.
     - The sequencer bench counts rises on the time-out clock.
   * - H8
     - The handover's benefit rests on the first window ending at exactly the same clock
       as every later one; one clock off costs about 0.07 dB at wake 2 at ff_hot.
     - Minor
     - The handover counts N_SETTLE and N_WINDOW like a normal wake.
     - The sequencer bench checks that the first window and every later window end at the
       same count after the first high enable sample.
   * - H9
     - Found by the 50-frame run rather than by the review. A window of one ripple period
       is half a carrier period, and a 1 ms frame is one and a half carrier periods, so
       alternate windows see opposite half cycles. Under mismatch the awake output itself
       differs between the two half cycles at the window's ripple phase (by 0.15 dB at tt
       and 1.2 to 1.8 dB at ff_hot at 1 mV), so alternate held samples differ too. The walk
       of C_F that the same run showed, the same sign in both samples and faster each
       frame, was not this half cycle but the charge shared from the floating integrator
       output at every reconnection (F1).
     - Serious
     - The walk is mended by the offset store (F1). The half-cycle difference of the awake
       output comes from offsets ahead of the detectors and is reduced by the matched
       detectors of the taps on O1 to O5. An error signal free of the half cycle, for
       example the sense filtered over a whole carrier period, was not built.
     - Row frames_held judges both parities against the awake output. ``make frames50``
       runs the same bench over fifty frames, recorded in the corner records page.

Review of the landed channel
----------------------------

A review of the landed channel, made with runs of the hold bench past the reconnection and
of twelve frames without input, gave three serious findings.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The integrator output X floats while isolated. It falls with VDDA in sleep, is back
       only to about 0.8 V after the settle, and shares about 55 fF onto C_F at every
       reconnection (0.72 mV at ff_hot), the same sign every frame. Over twelve frames at
       tt with no input C_F walked from -2.96 to -8.41 mV.
     - Serious
     - The offset store in ``cells/offset_loop.spice``: a keeper holds X at the P plate
       while isolated, the N plate sits on REF through a matched switch driven by a
       buffer identical to the keeper, a self-timed make-before-break hand-over at both
       edges, the output copies' gates held with the plates, NB clamped in sleep.
     - Rows cf_frame and frames_held, the planted fault
       ``tests/faults/keeper_switch_nmos_only.patch`` (caught by cf_frame), and the
       50-frame record.
   * - F2
     - The cf_droop row reads C_F only inside the sleep, at 2.502 and 3.102 ms, and
       passes at 0.018 mV while the same deck read 0.3 us after reconnection gives
       0.72 mV.
     - Serious
     - A per-frame row over the whole isolated interval and the hand-over. cf_droop stays
       as it is.
     - Row cf_frame (the store bench reads C_F before isolate rises and 1 us after it
       falls).
   * - F3
     - No row runs the duty-cycled loop with mismatch, so conformance under mismatch is
       judged in a state that the channel leaves within tens of frames.
     - Serious
     - A frames bench: twelve duty-cycled frames at 1 mV from a settled start, the held
       output of odd and even frames against the same channel awake.
     - Row frames_held at ff_hot with two mismatch samples; ``make frames`` at tt and
       ss_cold.

Review of the third revision
----------------------------

The revised plan for the store, the low end, the drawn channel and the bank was reviewed
with runs of variants of the built cells and a numerical model of the chain and filter.
Its findings are numbered S1 to S5 in that review. They are not the S1 to S3 of the first
cut's review above.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Driving the N plate from a matched current output leaves the plates' common mode
       undefined: both settled near 0.4 V instead of 1.1 to 1.2 V, and the auxiliary
       half tails fell from 102 to 4 nA.
     - Serious
     - The N plate stays on REF through a switch matched to the P plate's.
     - The loop bench prints the plates' common mode (op_cf_cm_v) and the auxiliary tail
       current (op_aux_tail_na).
   * - S2
     - The loop's own sense offset sets the skew of the held half cycle: O5 sat at +10 to
       +13 mV, 0.4 mV at O2, and mismatch added about 7 mV (sigma).
     - Serious
     - The output copies come from nA diodes with their widths chosen so that the PMOS and
       NMOS ratios match at tt and drift least over corners, and the sense pair and its
       diodes are large (design notes, Sense offset).
     - Row loop_offset (five mismatch samples at tt); frames_held.
   * - S3
     - A high-impedance keeper, or a break-before-make hand-over, leaves the switch charge
       on the plate (0.5 to 1.6 fC a frame).
     - Serious
     - A two-stage keeper with a low output impedance, always biased while awake, through
       a CMOS switch, and a make-before-break hand-over at both edges (overlaps of 5 to
       17 ns), with half-size dummies of the P plate's switch on the keeper's output.
     - Row cf_frame; the store bench prints X against the P plate before reconnection and
       both overlaps; row keeper_stability.
   * - S4
     - The first per-frame rows could not see a miss: a 0.005 mV row conflicts with what
       leaks inside a sleep, a reading 5 us into the window includes the integrator's own
       output, and C_F's change over the last frames is zero at equilibrium.
     - Serious
     - cf_frame at 0.02 mV with the sense inputs at their operating point, read 1 us into
       the window, and the skew judged by the held output (frames_held).
     - Rows cf_frame and frames_held; the store bench prints cf_window_mv, the
       integrator's output over the first 40 us.
   * - S5
     - Frames at two corners with two inputs and two samples, an eight-channel trim at
       three corners and a two-sequencer crosstalk deck do not fit CI or crash ngspice.
     - Serious
     - frames_held at ff_hot alone in CI, the other corners and fifty frames as make
       targets. The bank is not built yet.
     - CI time on a clean clone, recorded in the README.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - From a cold supply C_F holds no correction, and OUT stays far above the log law
       until the loop charges it. No document said so.
     - Minor
     - The acquisition time is stated in the datasheet and the README.
     - ``make powerup``.
