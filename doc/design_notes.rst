Design notes
============

Several choices in the cells and benches look arbitrary in the netlist but mend a failure
met during design. Read the note before you change one of them.

Circuit
-------

Envelope filter poles
~~~~~~~~~~~~~~~~~~~~~

The first envelope filter was a ladder of two equal sections, 10 MΩ and 52.7 pF each.
The second section loads the first, so the poles split to 115 and 790 Hz instead of
sitting near 300 Hz. A ladder cannot put its poles together, so the filter is now a
cascade of held sections, each driven by a unity-gain follower (``cells/follower.spice``).

Held-sample gain against ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The number of sections and their poles come from ``scripts/envelope_estimate.py``. It
steps the cascade through the 333 us window of every frame by matrix exponentials and
passes the ripple of ``ln(max(|sin|, 0.03))`` through it. The rectified sum of the channel at
10 mV has ripple harmonics within 3 % of that law (8.57, 4.13 and 2.66 dB at 3, 6 and
9 kHz at tt). The RC product of res_xhigh_po and cap_mim_m3_1 spreads by a factor of 1.35
from tt to ff_hot in the models, so the ripple at ff_hot bounds the poles and the
held-sample gain at tt follows from them. ``--table`` lists the best equal poles for each
section count with the ripple at ff_hot within 0.4 dB. The gain rises only slowly with
the count (0.68 for six sections, 0.71 for eight, 0.73 for ten), and no real-pole cascade
reaches 0.84, which a fifth of margin on the project's floor of 0.7 would need.

Three attempts were made at am_gain_200hz, each measured with channel_am at tt:

1. Eight sections near 2.0 kHz (C 7.6 pF): estimate 0.697, measured 0.681.
2. Ten sections near 2.4 kHz (C 6.4 pF): estimate 0.718, measured 0.709, met. Its ripple at
   ff_hot is 0.37 dB in simulation, but the kit's res_xhigh_po has a temperature
   coefficient of about -2.4e-3/K that ngspice drops with the behavioural body. At 70 C the
   section resistors are about 8 % lower than simulated, which puts the ripple near 0.52 dB
   and the wake row over its limit. That design was therefore not kept.
3. Ten sections near 2.25 kHz (C 6.8 pF), which keeps the ripple at ff_hot near 0.41 dB
   with the temperature coefficient counted: estimate 0.691, measured 0.683.

The design keeps the third attempt, and am_gain_200hz stays open with its figure. The way
past is one held node charged by an exact-window integration, which needs a review of its
own before it is built.

Follower output resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 MΩ in every section the later poles sat at 1.6 kHz while the first sat at
2.1 kHz. The follower's closed-loop output resistance, 1/gm of its input pair at about
18 nA a side, is 2.3 to 3.6 MΩ over the corners and adds to each section's resistor.
The later sections therefore use 7.5 MΩ, and the envelope bench lists all ten poles within
4 % of each other.

Follower input range and gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A regular pfet_01v8 input pair needs about 0.89 V of V_SG at 18 nA at ss_cold, which
stopped the follower's input range near 0.57 V. The pair is now pfet_01v8_lvt with its
well on VDDA, whose body effect keeps the input device saturated at 0.15 V. With L=1 the
follower error ran from +10 to -11 mV over the range, set by the DIBL of the input device,
whose drain stays at D1 while its source follows the input. L=8 on the pair and the mirror
brings it within 3.3 mV. With large gates the follower took 9.5 to 11.5 us to settle after
wake at ss_cold. Smaller gates and a 53 fF MIM capacitor from PB to VSS, which keeps the
tail gate low while VDDA rises, bring that to 2 to 4 us, well inside the 16 settle clocks.

Held nodes while VDDA is down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first hold run read every envelope node about 12 mV low after 600 us asleep at
ff_hot. The charge was not lost: each node drives a follower's input gate, and as VDDA
collapses the gate-to-channel capacitance pulls the node down. The charge returns when
VDDA comes back. The hold bench therefore reads each node's droop isolated and awake on
both sides of the sleep, 0.5 us after isolate rises and 1 us before the window opens. At
ff_hot and 100 mV E1 then droops about 0.3 mV and every later node under 0.03 mV.

Charge on SUM at reconnection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the envelope is isolated and the channel awake, the rectifier sum has no path and
SUM charged to VDDA. When the window opened, the 30 to 50 fF on SUM lifted E1 by 5.4 mV at
ss_cold and 6.8 mV at tt. SUM now sees a dummy resistor equal to R_SUM through two NMOS
switches driven by ISOLATE and SLEEPB, so it waits near E1's level, and the step at the
window fell to 0.17 mV at ss_cold. The switch is open in sleep, so SUM is not held at VSS
with all of E1 across the open S1.

Alternate half cycles in the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is one ripple period, which is half a carrier period, and a 1 ms frame is one
and a half carrier periods, so alternate windows hold opposite half cycles of the carrier.
Without offset the halves rectify alike. Under mismatch the awake output itself differs
between the two half cycles at the window's ripple phase, by 0.15 dB at tt and 1.2 to
1.8 dB at ff_hot at 1 mV in the frames bench, so the frames bench judges both parities
against the mean of the two. The first 50-frame run also showed C_F walking about 1.2 mV
a frame, which was first put down to this half cycle (design review H9). Most of it was the
charge shared from the floating integrator output at reconnection (Offset store across a
frame). With the offset store, twelve frames at 1 mV still move C_F by 6 to 10 mV, and a
50-frame run at ff_hot by -41 mV in one mismatch sample, while the held output stayed within
0.2 dB of the awake output over those frames. The store bench without input leaves under 0.05 mV a frame, so
the rest comes from the sense integrating O5 over opposite half cycles in alternate
windows. C_F has not settled after 50 frames, and the item stays open.

Handover after reset
~~~~~~~~~~~~~~~~~~~~

With the window sequencer the wake bench at ff_hot read 0.33, 1.16, 0.48, 0.36, 0.36 and
0.36 dB at its six wakes. The awake state after reset ended when enable fell, 400 us into
the frame, while every later window ends 351 clocks after its enable rise. The first sleep
therefore froze the held nodes about 49 us away from the ripple phase at which the windows
reconnect them, and the cascade carried that error for three to four frames. With enable
falling 50 us earlier in a test copy of the bench, the wakes read 0.34 to 0.39 dB. The
sequencer now keeps the channel awake after that first fall and ends the awake state
through a counted window after the next rise, so the held nodes freeze where every later
window starts.

Offset-loop strength
~~~~~~~~~~~~~~~~~~~~

The loop's high-pass corner is set by the integrator's transconductance, the ratio of its
output copies to the sense pair's diodes times the pair's gm. The copies are two L=20
devices in series (the models hold no longer bin), from W=40 L=2 diodes at 6 nA a side. The
loop bench gives 41 Hz at typical, 28 Hz at ss_cold and 59 Hz at ff_hot, with 89 degrees of
phase margin. With the copies 15 % narrower the corner came down, but the PMOS copies
fell into another width bin and O5's offset moved to -8 to -12 mV, so the widths stay.

Offset store across a frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop left its integrator output X floating while isolated. X fell with VDDA in
sleep and shared its charge onto C_F at every reconnection, so C_F walked by several mV
over twelve frames. The store is now built as follows, and each step below mends a failure
that the store bench showed (``benches/store.sp``, one sleep, C_F's differential change
read 1 us into the window).

1. A keeper buffer holds X at the P plate while isolated, and the N plate sits on REF
   through a matched switch. With the keeper biased only while it held X, it started
   cold at the isolating edge, dragged the plate 0.7 mV in the overlap, and kicked it
   0.5 mV as it let go (0.21 mV a frame at tt). The keeper is now biased whenever the
   channel is awake, which costs about 0.75 uA.
2. The keeper's first stage had a PMOS mirror at 0.68 V against an output at 1.13 V, a
   systematic offset of 3.8 mV. It is now a two-stage buffer whose second stage runs at the
   mirror's current density. At ss_cold its regular PMOS put the mirror below the pair's
   source and the keeper failed (0.3 to 0.7 mV a frame). The PMOS are lvt.
3. The integrator's diodes wake at nA. NB came from below and was still 9 mV low 16 us after
   wake at ff_hot, so the copies pushed about 3 fC onto the plate early in each window
   (0.17 mV in the first 40 us). The copies' gates are now cut from the diodes with the
   plates and hold their level through the sleep. The same read is 0.01 to 0.06 mV.
4. The N plate's switch saw the bare REF diode, whose impedance is far above the keeper's.
   The closing switch lifted REF by 3 mV and left about 0.05 mV more on the N plate than on
   the P plate at ss_cold. A buffer identical to the keeper now drives the N plate's
   switch.
5. A keeper of four times the input area, meant to halve its random offset, rang in the
   hand-over and left up to 0.6 mV at ff_hot. The keeper kept its W=10 L=2 pair.

The row cf_frame (at most 0.02 mV with three mismatch samples) was then met at tt and
ss_cold and missed at ff_hot, with 0.046, 0.008 and 0.046 mV. Its three samples showed that
the miss followed the keeper's offset (X stood +4.98, -0.91 and +1.90 mV off the P plate),
not the plates' difference (+28, +4 and -53 mV). Instrumented runs of the store bench at
ff_hot put it at the hand-over edges:

* While both the keeper and the P plate's main switch conduct, the keeper's offset drives
  charge through the switch. Overlaps of 14 and 20 ns at ff_hot left about 7 uV on the plate
  for every mV of offset.
* As MAIN rises, the closing switch kicks X about 9 mV above the plate, and the kick runs
  into the plate before the keeper lets go.

Ten fixes were tried at ff_hot. Shorter overlaps alone left 0.017 to 0.020 mV, and below
about 3 ns the keeper let go of X before the main switch was fully on (0.04 to 0.06 mV).
A resistor in the keeper's path made its hold weak (up to 0.11 mV). A keeper mirror of four
or sixteen times the area halved the offset but left 0.017 to 0.024 mV. Dummy switches on X
leaked into X and moved O5's offset past the loop_offset row. Shorter switches at the copy
gates broke the window's own trim. The store now has overlaps of 5 to 17 ns (XM21 L=3, XM22
L=6) and half-size dummies of the P plate's main switch on KO, driven in antiphase, which
give back the X side's share of the kick. cf_frame then read 0.003 to 0.006 mV at tt,
0.002 to 0.006 mV at ss_cold and 0.004 to 0.013 mV at ff_hot, and loop_offset and
keeper_stability did not move (signoff sim of each bench at the three corners). The planted
NMOS-only keeper switch then misses cf_frame at tt (0.048 mV) and ss_cold (0.06 mV).

C_F inside the sleep
~~~~~~~~~~~~~~~~~~~~

The hold bench's cf_droop reads C_F twice inside the sleep. With the rebuilt store it
reads 0.09 to 0.91 mV against 0.15 mV, where the first store read 0.007 to 0.018 mV. Two
effects make up the reading, and both come back with VDDA. At ss_cold the keeper's input
gate follows the keeper's tail as VDDA decays and pulls the P plate 0.5 mV down over the
sleep. At ff_hot a 0.2 mV step appears at the sleep edge, because the keeper pair's drain
falls by 0.8 V and its tail rises.

1. A twin of the keeper's input device (W=10 L=2, gate on the N plate, drain and source on
   the REF buffer's tail) was tried on the schematic at ss_cold: 0.49 mV instead of 0.80 mV,
   since the REF buffer's tail does not fall as the keeper's does.
2. The same twin with its drain and source on the keeper's own tail gave 0.15 to 0.17 mV at
   ss_cold, but 0.24 mV at tt and 0.35 mV at ff_hot (three mismatch samples a corner,
   schematic), because the real device's drain swings with VDDA and the twin's does not. It
   was not kept.

3. A copy of the whole keeper on the N plate, its output unloaded, with a CMOS switch in
   series with the keeper's own switch that opens in sleep, so that the keeper's output is
   unloaded like its copy's (commit 7293958). On the schematic it gave 0.015 to 0.025 mV at
   tt, 0.034 to 0.079 mV at ss_cold and 0.032 to 0.056 mV at ff_hot, and on la_core's
   extraction 0.023 to 0.060 mV at tt, 0.065 to 0.253 mV at ss_cold and 0.019 to 0.113 mV
   at ff_hot. A first version, which cut the keeper switch itself in sleep, toggled KEEP
   and KEEPB beside the P plate's track at both sleep edges and gave up to 0.189 mV. The
   copy was not kept, because it made duty cycling worse. On the frames bench at ff_hot
   without mismatch the held output of odd and even frames drew 0.74 dB apart with it,
   against 0.35 dB without it (the awake output alternates by 0.14 dB in both).

With the store as built, cf_droop reads 0.06 to 0.35 mV at tt, 0.55 to 1.24 mV at ss_cold
and 0.20 to 0.53 mV at ff_hot (three mismatch samples a corner on the extraction, signoff
sim of the committed store), and it stays listed as missed.

The bench also prints the plates read connected, before isolate rises and 3 us after
reconnection (cf_reconnected_mv), which the row does not judge. The schematic gives 0.01 to
0.03 mV and the extraction 0.20 to 0.33 mV, because of wiring. The extraction couples X to
KEEP by 7.9 fF and to KEEPB by 4.0 fF, and as the keeper lets go after reconnection that
difference kicks X, which is then joined to the P plate. Drawing the keeper switch with its
gate beside KO instead of X took the reading at ff_hot down to 0.03 to 0.12 mV, but the
held output of odd and even frames then drew 0.61 dB apart on the frames bench without
mismatch, so that change was not kept either.

Held frames under new mismatch draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Adding the two dummies to la_core changed the order of the mismatch draws, and the first
frames sample at ff_hot is now a channel whose awake output at 1 mV alternates by 1.06 dB
between the two carrier half cycles, from its untrimmed input offset. The row frames_held
judges the held output against the mean of the two half cycles, so that draw starts at
0.53 dB before any duty cycling, and it reads 0.62 dB. What duty cycling adds is +0.09 and
-0.07 dB in that sample and +0.13 and -0.20 dB in the second (signoff sim, two samples at
ff_hot). Without mismatch, the held frames alternate by 0.35 dB with the store as built,
against 0.42 dB before the hand-over was shortened. The row stays in, listed as missed.

CI time
~~~~~~~

``.ci/run`` took 2308 s on a clean clone of 27bc164, against 1061 s before the store was
rebuilt. The la_core extraction grew from about 70 to 129 devices, its two keeper
amplifiers run at MHz bandwidths whenever the channel is awake, and every channel transient
pays for them. The frames bench adds two twelve-frame runs at ff_hot (about 12
core-minutes each). In the landing run of dee537d the wake bench did not finish within
signoff's default 30 minutes at any corner, so it now has 45. Three ways to a shorter run
were tried on the extraction of 27bc164 and not kept:

1. A d_cosim output delay of 4.5 us with 4 us steps on every sequencer bench. The wake bench
   at tt took 9327 points instead of 16215 (err_db 0.162 dB against 0.163 dB), and
   channel_steps at tt 7145 instead of 13478 (0.146 dB against 0.149 dB). With the delay
   longer than the 1 us clock period, d_cosim dropped an output edge: in the frames bench
   hold never rose at the end of the second window, and the model bench found hold low
   at 2.9 ms.
2. Conformance steps of 5 us instead of 2 us: 39 % fewer Newton iterations at tt and err_db
   within 0.004 dB. It was not kept, because one 5 us step of the 100 mV tone once landed on
   a false solution of the res_xhigh_po body (see the deck).
3. KLU gave no gain on the conformance deck (443 s against 433 s), and reltol=1e-3 saved
   13 % of its iterations.

Most of the time goes to the sequencer benches, whose steps d_cosim holds under 0.8 us.
The CI run of d71fc2e, with the wake bench's 45 minutes, took 2058 s, of which the
logamp configuration's rows took 1878 s. CI is over its 25 minutes, and the item is listed.

A CI-style run of 19ce230 on 2026-12-24 on the same 8-core machine took 4188 s (29153 s user
and 139 s system) and failed: the wake bench took 43 minutes at tt and ss_cold, with the same
16000 points as before, and did not finish within its 45 minutes at ff_hot. Every deck ran
slower than on the earlier runs (conformance 390 s a sample, channel_am 895 s), and a short
deck alone ran 18 % slower than on the same machine two hours before, so the machine itself
had slowed under load. A second run, of 829b431 with the wake bench at 90 minutes, took 5044 s
(34928 s user and 158 s system): the wake bench then finished at every corner, but channel_steps
ran past signoff's default 30 minutes at tt and ss_cold. The logamp configuration now sets
patience = 2, which doubles every bench's time-out (the wake bench's 45 minutes to 90). That
configuration has not yet had a whole CI run.

Sense offset
~~~~~~~~~~~~

The first loop's copies were W=0.42 stacks from a W=5 L=1 diode, and its NMOS turn-round
worked at pA from a pA node. O5 sat at +12 mV in the operating point, with 7.8 mV (sigma)
under mismatch. Three changes were tried:

1. Both output copies from nA diodes (DA for the PMOS copy, NB through a 1:1 PMOS copy of DB
   for the NMOS copy), with W=32 L=4 diodes and five W=1 L=20 copies each: -66 mV, because
   the PMOS and NMOS copy ratios differed by a factor of five.
2. Copy widths chosen from a sweep of the two ratios over tt, ss and ff at 0, 27 and 70 C,
   for the pair whose ratio drifts least (W=1.8 PMOS, W=3 NMOS units): O5 at +0.2 mV at tt,
   +2.6 mV at ss_cold and -1.9 mV at ff_hot.
3. The sense pair at W=8 L=8 and the diodes at W=40 L=2, which brings the random part to
   about 1.3 mV (sigma).

The loop bench then gives loop_offset (O5's offset over 31.6, five mismatch samples at tt)
at most 0.093 mV against 0.1. The ratio of a PMOS and an NMOS stack drifts with
temperature, so the offset is not zero at the other corners.

Input-referred noise
~~~~~~~~~~~~~~~~~~~~

The first noise figure was 14 uVrms, and most of it was flicker noise from stage 1 and
from the loop's auxiliary pair. Stage 1 is now four default stages in parallel with W=50 L=4 pairs, so each side of its input has 800 um2 of gate. The
auxiliary pair has longer half tails (W=1 L=10) and is degenerated by a res_xhigh_po of
L=310. At typical the noise bench gives about 7.3 uVrms.

Current ratios
~~~~~~~~~~~~~~

The sky130 models are binned by width, length and finger count, so a mirror ratio set by
width in narrow or multi-finger devices does not come out as drawn. Ratios are set by
length, with long devices stacked in series, where both sides share a bin (the rectifier
half tails). The offset loop's two output copies must match a PMOS ratio to an NMOS ratio,
which no shared bin gives, so their widths come from a sweep of both ratios over corners
(see Sense offset). Keep to this when you resize a mirror.

Detector matching
~~~~~~~~~~~~~~~~~

The taps on O1 to O5 were W=1 L=1 pairs with W=1 L=2 mirrors, 8.4 mV (sigma) referred to
the pair's input. At W=L=5 for the pair and every mirror (25 um2 a device) a bench of 40 to
60 mismatch samples at tt gives 1.9 to 2.1 mV, and 1 mV needs about 100 um2 a device. At
100 um2 the gate capacitance held back each half wave at the carrier's crossings, each tap
lost 5 to 18 % of its carrier-rate mean against its DC law, and the extra ripple put the
wake row at 0.586 dB at ff_hot. The taps are therefore 25 um2, 1.9 mV rather than the plan's
1 mV. Conformance under ten mismatch samples at ss_cold improved from 1.89 to 0.58 dB.

Envelope start guesses
~~~~~~~~~~~~~~~~~~~~~~

The envelope's ``.ic`` and ``.nodeset`` lines moved from the product cell into
``benches/envelope_start.inc``, which the single-channel benches include. Without them
the supply bench at ss_cold, two of ten conformance samples at ss_cold and a 50-frame run at
ff_hot were voided by "out of range for ^", a Newton step that overflows the res_xhigh_po
body in the operating point. The core noise bench has guesses of its own for R_IN's ends,
the plates and the rectifier sum. Its integrated noise also came out NaN at ff_hot on a
4000-point linear sweep, with every density point finite, once the seventh rectifier
loaded O5, and it now sweeps 200 points a decade.

Top-end rectifier
~~~~~~~~~~~~~~~~~

With res_xhigh_po as its degeneration, rectifier 6 stalled the transient with "timestep
too small". The kit models the res_xhigh_po body as a behavioural expression, which
misbehaves at that length and at the swings that rectifier 6 sees. The degeneration is
now res_high_po (``deg_l=2090``), and the degenerated rectifier runs shorter tails
(``tail_l=2``) with a longer output device to scale its current back down.

Reference start-up
~~~~~~~~~~~~~~~~~~

The beta-multiplier reference can rest in a state with no current. The start-up device
XSTART3 in ``cells/bias_ref.spice`` pulls the mirror gates low until VBN is up, and then
draws only leakage. The planted fault ``tests/faults/startup_kick_grounded.patch`` ties
its gate to VSS, and the startup bench then gives no start-up time.

Stage 1 common mode
~~~~~~~~~~~~~~~~~~~

Stage 1 was first a scaled stage, with a W=14 tail and loads shortened to L=58 and
L=109. Its common mode then drifted from VCM by -19.5 mV at ss_cold and +26.7 mV at
ff_hot, because the wide tail and the short resistors do not scale with the replica over
process and temperature. Stage 1 is now four default stages in parallel, which keeps
the five common modes within 12 mV of each other at every corner (``make stage-op``).

Long narrow devices at ss
~~~~~~~~~~~~~~~~~~~~~~~~~

The long tails and copies (W=0.42) were first drawn at L=20. At the ss corner the model
bin of such devices has a negative Pclm, and ngspice stops with a fatal parameter check,
so every bench with the offset loop or the rectifiers failed at ss_cold. These devices
are now L=18, which lies in a bin that is valid at every corner, and the currents moved
by about 10 %.

Benches and simulator
---------------------

Noise of res_xhigh_po
~~~~~~~~~~~~~~~~~~~~~

Because the res_xhigh_po body is behavioural, ngspice's ``.noise`` gives it no thermal
noise, and the two 10 MΩ R_IN resistors drop out of the noise figure. The noise bench
therefore compares the AC transfer to O5 of a current across R_IN with that of the sensor
source, and refers the thermal noise of R_IN to the input through that ratio. It prints
the result as vn_rin_uvrms and adds it to the simulated noise in vn_uvrms.

ENABLE as a PWL
~~~~~~~~~~~~~~~

In ngspice 45 a PULSE source for ENABLE can lose its rising edge when the time step is
long, and the wake-up then starts up to 10 us late. Every sequencer bench drives ENABLE
from a PWL that lists each edge.

PWL repeat
~~~~~~~~~~

A PWL with ``r=0`` repeats from time zero after its last point. On channel_steps the
repeat raised ENABLE again after the last frame and woke the channel, so hold was low at
10.9 ms where the last held sample is taken. The ENABLE lists therefore have no repeat
and keep their last value.

Half the supply in .control
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Parameter braces such as ``{vdd/2}`` are not expanded inside a ``.control`` block. The
benches take half the supply from v(vdd) at the first time point instead, which is why
they save v(vdd).

One simulation a process
~~~~~~~~~~~~~~~~~~~~~~~~

libvvp, the Icarus runtime behind d_cosim, holds one simulation a process. A second
d_cosim instance crashes ngspice, and a second transient leaves the sequencer outputs low
without an error. You must therefore place one wake_drive in a deck and run one transient
a process. For this reason the wake bench drives its four phase channels from one
sequencer and keeps its two always-on twins in the same deck.

Time reversal in d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~

When VVP produced an output inside an analog step, d_cosim cut the step back and ngspice
sometimes landed before VVP's time. ngspice then printed "Error: time reversal ... in Icarus
Shim VPI" at a sequencer output edge, and signoff voids a run on any ngspice error. The
d_cosim output delay is now 0.9 us and the largest time step of every sequencer bench is
0.8 us, so no step has to be cut back, and the only cost is that the sequence reaches the
channel 0.9 us after each clock edge. On the six-channel wake bench, a 1 ns delay with
2 us steps gave 62 reversals, a 0.9 us delay with 2 us steps gave 7, and a 0.9 us delay
with 1 us steps gave none.

False solutions of res_xhigh_po
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The res_xhigh_po body's resistance falls with the voltage across it and turns negative at
kilovolts, which gives the circuit solutions that Newton can land on. Three kinds were met
on the conformance bench, all in mismatch samples or crossed corners, and all with
signoff's HSPICE compatibility mode (a rerun without signoff's start-up file did not show
them):

1. A transient operating point with R_SUM at 5 kV and E1 at -1 V, after which OUT stayed
   flat at 86 mV for every tone (tt, sample 6). The envelope cell now solves the
   transient's operating point with E1, R_SUM and the dummy load held near their idle
   levels (``.ic``). They are released at the first step.
2. A step of the 100 mV tone that jumped to R_IN at kilovolts, with 5 us steps
   (ss_cold_rclow). The conformance bench now takes 2 us steps, which did not show it.
3. An overflow on the first Newton step of the operating point ("out of range for ^").
   The run goes on to a good operating point, but signoff voids any run with an error line.
   One sample of the ten at ss_cold still does this (the corner records page).

Operating point of the envelope resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One mismatch sample of the hold bench at ff_hot stopped with "out of range for ^" in
the body of an R_SUM unit. The res_xhigh_po body is a behavioural expression, and an
early Newton step of the operating point drove it out of range, although the operating
point then converged. The envelope cell now carries a .nodeset near the zero-input
envelope on E1, the R_SUM chain and E2, and all three samples at ff_hot run.

Delay of a tone at zero phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase-stepped tones in channel_steps and channel_am start after a delay of
(360 - phase)/540000 s. The first form took one carrier period off again with a
``floor`` term, but as numparam evaluated it the term did not cancel, so a delay of
one whole period was left at 0 degrees and the tone started 0.67 ms late.
channel_am at 0 degrees then gave 0.68 dB instead of 0.10 dB. The delay is now
multiplied by ``sgn(carrier_phase)``, which makes it exactly zero at 0 degrees.

Inner nets of the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

la_core runs as its extraction, a flat netlist in which a net of a subcircuit keeps its
path with underscores (x6/CFP becomes x6_cfp). signoff renames probes of that form only
for an instance placed in the deck itself, and la_core sits inside logamp_channel, so the
hold, stage_op, channel_steps, channel_am and frames50 benches probe the flat names
(``xdut.x3.x6_cfp``). Those benches therefore need the extracted core, and a run with
``--schematic`` cannot find those nets.

Injection capacitors in the follower bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The envelope bench breaks each follower's loop with a 1e12 H inductor and injects through a
1 F capacitor. At 1 F the transient that follows stalled at its first step at ff_hot, so
the deck shrinks the capacitors to 1 pF with ``alter`` before the transient. Each follower
under test also has a reference of its own, because a 1 A test source on a shared VBN
broke the other loop-gain measurements.

Channel model
-------------

The Verilog-A model (``model/logamp_channel.va``) takes every parameter from block runs
that ``scripts/model_bench.py`` makes at the corner. The notes below mend failures of its
first runs. The figures come from ``signoff sim signoff/logamp.toml model`` at each corner,
run on the working tree before the model was first committed.

Follower law
~~~~~~~~~~~~

The first model gave each follower its input plus a quadratic error, fitted to the static
sweep of the envelope cell. The residual was up to 0.5 mV a follower, and ten followers in
series put DRIVE up to 5 mV off, 0.4 dB at the slope of ss_cold. The law is now a quartic
error above a soft floor, whose residual stays under 0.1 mV a follower from 0.1 to 1.2 V,
and the fit fails above 2 mV. The model error at ss_cold fell from 0.40 to 0.18 dB.

Follower span
~~~~~~~~~~~~~

At ss_cold the followers stop at about 1.39 V, and one law fitted over the whole sweep
missed the top by 212 mV. The fit now ends where the first follower leaves the law by
10 mV, and the model holds each follower's input to that span.

Input common mode while isolated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ISOLATE high the model's INP and INN had nothing to ground but 1e15 ohm, so the
sensor's source, INN and the 1 nF formed an island whose common mode had no capacitance.
ngspice stopped with "timestep too small" when R_IN reconnected. The model now puts c_in
(0.3 pF, about the gate area of stage 1 in weak inversion) from each input to VSS. Only
the common mode sees it.

Start-up file in the run folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice reads a ``.spiceinit`` in its working folder before the one in
SPICE_USERINIT_DIR, so a stray copy without the ``osdi`` line made every model deck fail
with "Unknown model type logamp_channel". The model bench writes the start-up file into
each deck's own folder and runs ngspice there.

Pedestal of the model's track-and-hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model wrote the hold pedestal as a charge times ``ddt`` of the hold state. OpenVAF
turns such a product into an implicit equation, and ngspice stopped with "timestep too
small" at a rising edge of HOLD in every transfer-curve record and in some AM records, in
some decks and not in others. The pedestal is now ``ddt`` of one charge, a linear function
of OUT times the hold state, and every record runs.

Sequencer file in a run folder with capitals
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice lower-cases the text of a deck, the d_cosim ``sim_args`` path included. The model
bench first gave d_cosim the absolute path of ``wake_sequencer.vvp``, which worked in the
working tree and failed in a CI clone whose temporary folder name had capitals: the sequencer never
ran, HOLD stayed low and the model row gave no value at any corner. Its two transistor
references were then left running after the bench had exited, and the sign-off took
2003 s. The bench now links the file into each deck folder as ``./wake_sequencer.vvp``, as
signoff does for its own decks, and stops any reference still running when it fails.

Law of the matched taps in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model took each tap's law from a DC sweep of the rectifier. With the larger matched
detectors that law overstated the taps at the carrier, and the model row read 2.78 dB at
ff_hot with 100 um2 detectors and 0.86 dB at ss_cold with 25 um2. The model bench now fits
the matched taps to their carrier-rate means under stage-limited sines, which brought
ss_cold to 0.37 dB. The small tap at IN keeps a law of its own.

Error at 1 mV at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~

The model's largest error is at 1 mV at ff_hot (0.49 dB, against 0.33 dB at tt and
0.18 dB at ss_cold). Two effects meet there. The ten sections leave a 3 kHz ripple of
about 3 mV on ENV, and in the transistors a 1.5 kHz part of 3 mV as well, because the
offset loop integrates the saturated O5 square wave with a small DC error and so moves
C_F by about 4 mV over the run. Each window then freezes a different part of that
ripple, and the held samples after the handover window and after the first frame differ
by 5 mV in the transistors and by 3 mV, in the other direction, in the model. The
followers also add about 1 mV each to the rippling E nodes in the transistors, against
the 2 mV of their static law at 0.2 V, so the model's mean OUT is about 5 mV high there.
A step test of the follower with its section load showed no slewing (a 472 kHz
closed-loop bandwidth and a linear 2.7 MΩ output resistance for 14 to 20 nA), so the
difference is not a rate limit, and its cause is not yet known. Neither effect is in the
model.

Layout
------

Notched met3 tracks
~~~~~~~~~~~~~~~~~~~

Via pads 0.33 um tall on 0.30 um met3 tracks left 0.265 um notches between neighbouring
pads of one net (rule m3.2). The tracks are now drawn 0.34 um tall, as tall as the pads.

Short spine stubs
~~~~~~~~~~~~~~~~~

Nets that reach only one channel (INP, INN) had met4 spines under the 0.24 um2 minimum
area (m4.4a). Every spine now extends 0.6 um past its outer tracks.

Tap distance
~~~~~~~~~~~~

The 25 um stage 1 fingers put n-diffusion up to 26 um from the row's tap strip, which
Magic's latch-up rule flagged. A second tap strip is drawn above any row taller than 16 um.

C_F routing and droop
~~~~~~~~~~~~~~~~~~~~~

With C_F placed low to save area, CFP and CFN ran about 260 um through the first channel
and up the spine, where they coupled unequally to AS1, AS2 and REF, which move when VDDA
collapses. The extraction gave a C_F droop of 0.08 mV at tt and up to 0.129 mV at ff_hot,
close to the 0.15 mV of the project row. C_F now sits above the second channel, beside the
auxiliary pair, with short tracks between nets that hold still in sleep (ISOLATEB,
ISOLATE, VDD), and the droop fell to 0.020 mV at tt and 0.035 mV at ff_hot, for
13,600 um2 more area.

Magic's generator left the cell open
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``magic::gencell_makecell`` leaves the last generated cell open for editing, so the first
placements landed inside a resistor cell. The script reopens la_core before it places
anything. The MIM generator's dialog caps a side at 30 um, so the 50 um C_F units are made
through the same call, which skips that check. Neither DRC deck sets a maximum.

First cut
---------

Wake error in the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut connected its two-pole filter for about 382 us of each frame, and its wake
row missed at every corner (0.60 dB at tt, 0.92 dB at ss_cold and 0.66 dB at ff_hot)
after three recorded attempts:

1. The first cut gave 0.68 dB at tt, 0.59 dB at ss_cold and 0.90 dB at ff_hot. At
   carrier phases of 45 and 90 degrees the held output alternated by up to 16 mV
   between odd and even frames.
2. C_F raised from 20 to 80 pF a plate, because C_F steps by about 2 mV in alternate
   directions in each window. The worst wake at ff_hot only moved from 0.90 to
   0.88 dB, so that change was not kept.
3. The cause of the alternation was the bench. A tone given as a phase starts at up to
   10 mV, so the operating point left that voltage across the 1 nF sensor, and it
   decays only with the 20 ms input corner. The tones now start from zero after a delay.

The held level then crept by about 1 mV a frame towards a level set by the carrier phase
against the frame, because each window held 1.15 ripple periods. The window is now
exactly one ripple period (333 clocks), which removes that creep.

The first wake at ss_cold also sat 7 to 11 mV low at every phase. Waveforms of the first
50 us after enable showed nothing wrong at the wake itself: VDDA and VBN were back within
10 us, and OUT replayed the ENV frozen at the first sleep to within 0.2 mV. The cause was
the bench. At ss_cold the slow pole of the two-pole filter was 1.26 ms (0.98 ms at tt), so
the 5.4 ms awake start was only 4.3 time constants and ENV was still about 7 mV below the
level that the always-on twins reached later. A 10.4 ms start removed the error. The ten
sections settle within 0.05 mV by the end of the shorter awake start at ss_cold, and the
wake bench now prints the twin's period mean at the first wake against its final value
(twin_first_mv), which the project row wake_settled_start holds within 0.5 mV, so that a
slower filter or a shorter start shows.

Power-up record
~~~~~~~~~~~~~~~

The first ``make powerup`` ran its three corners to the end, and every fit then refused the
run. The deck echoed the carrier period, which ngspice prints to six digits, so 0.45 s came to
674.9997 periods and failed the whole-period check. The fit first allowed for the rounding.
The deck now echoes the carrier frequency, which is exact, and the fit takes the period from
it. The simulation is the same either way, and the rerun gave the same figures.
