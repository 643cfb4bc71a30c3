Design review findings
======================

The plan was reviewed once before any circuit existed, by reviewers who read only the
specification, the plan and the locked rows and worked concrete failing cases by hand.
Each finding below is kept with its fix and with the run or test that covers it. A
finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop settled at tt, 600 MHz from 75 MHz, with the divider clocked by the injected
       node. The injected edge moves by up to half the pulse width in injected cycles only,
       so tracking settles at a drift of a few ps a period (20 to 40 ps of period jitter).
     - serious
     - The divider is clocked by an untrimmed tap inverter on p2, two stage delays after
       the injected edge, with equal dummy taps on every node.
     - Phase-response run ``benches/ring_phase.sp`` at tt, slow and fast: the tap edge
       moves with p0 to within 0.11 ps wherever the pulse advances the ring, and within
       0.76 to 2.1 ps where it holds the ring back. ``dj_pp`` in the loop bench.
   * - R2
     - Loop started 90 degrees off, or any cold start, with a switch across the pair. The
       p/n symmetry makes two lock points half a period apart, and in the second the
       divided edge is 833 ps away.
     - serious
     - Single-ended injection, one NMOS from p0 to vss, equal dummy switches on the other
       seven nodes.
     - Phase-response run ``benches/ring_phase.sp`` at tt: one stable zero a cycle. The
       loop bench starts about 90 degrees off; ``lock_corners`` (pending).
   * - R3
     - Corrector bench with every buffer at 53 % before trim. Comparing the filtered 0 and
       180 degree outputs cancels the common error, so every decision is the comparator's
       offset and the code runs to a rail.
     - serious
     - Sum the two filtered outputs through matched rppd, compare with an rppd half
       supply, chop the comparator.
     - ``benches/dcc_sign.sp``: with a common error of +3 % the comparator gives 1, and
       with -3 % it gives 0, in both chop states at tt, slow and fast. The SAR and the
       ``duty_cycle`` row come with the corrector bench (pending).
   * - R4
     - Every start from reset with the divider held in reset while the searches count it.
       Every window counts zero and the sequencer fails.
     - serious
     - The divider runs free during the searches and is realigned after injection locks.
     - Part not built yet: the searches and their logic bench case are pending.
   * - R5
     - Lock from reset at 50 MHz. A 1/256 count takes 5.12 us a window, 46 us for nine
       decisions, plus 12 us of tracking and qualification.
     - serious
     - Johnson state captured at the window ends, an acquisition gear (G = 4, 4 LSB
       steps) before tracking, lock qualified over 16 updates.
     - The acquisition gear is in ``rtl/track.sv`` and acts in the loop bench. The
       ``lock_time`` row needs the model and the searches (pending).
   * - R6
     - Divider released into the wrong ring cycle at the fast against the slow corner, or
       with a 45 % reference duty.
     - serious
     - Synchronous Johnson divider on one clock, release latched by the injection pulse
       and retimed in the ring domain, alignment sweep and retries.
     - ``benches/div8.sp`` (restart lands on E8 at every corner, 400 and 600 MHz). The
       sweep, the retries and their logic bench cases are pending.
   * - R7
     - No reference at reset, or a reference that stops in lock, with all logic on the
       reference clock.
     - serious
     - Reference monitor on the divided clock, APB on its own clock, asynchronous reset.
     - Part not built yet: ``refmon`` and its logic bench cases are pending.
   * - R8
     - Temperature drift in lock across a coarse carry, and a 72 to 75 MHz reference at
       slow where the chosen band cannot reach.
     - serious
     - Unary coarse top bits with each step within 3 fine LSB, raised step after a
       handover, neighbouring-band search, band move at a rail.
     - The unary coarse cells are in ``cells/idac.spice``. The step-error check in the
       mismatch run and the handover logic are pending.
   * - R9
     - One landing at three corners: 240 to 470 CPU minutes with filters settling from
       rest and a long closed loop.
     - serious
     - Filters started settled, loop cost predicted from a measured per-device cost,
       two-run scheme past 30 minutes a corner, faults on short benches only.
     - ``.ci/run`` prints the measured cost of one transistor evaluation (about 4 us
       here) and the CPU time of each bench at each corner. The transistor loop now takes
       1830 to 2031 s a corner with its preparation in CI, so the two-run scheme is pending
       (R14).
   * - m1
     - A 6-bit delay trim cannot hold a 3.5 ps LSB and a 200 ps range at every corner.
     - minor
     - 8-bit trim, LSB at most 1.5 ps at slow, range at least 200 ps at fast.
     - ``benches/pulsegen.sp`` at every corner.
   * - m2
     - Duty-trim steps moved the divider's clock edge and disturbed both loops.
     - minor
     - The divider has its own untrimmed tap (R1).
     - As R1.
   * - m3
     - Band overlap at slow fell to 27 % against a 30 % budget.
     - minor
     - Current tuning at least 30 % at slow.
     - ``benches/ring.sp`` at every corner (``band_overlap``).

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, found five more
cases. Each is kept here in short form with what has been done about it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - The single pull-down switch on p0 moves no charge while p0 is already low. The
       frequency loop drives the drift to zero, which puts the pulse where p0 is low, so
       the phase has no restoring force over about a quarter period and the injection
       bandwidth in the jitter budget is absent.
     - serious
     - Confirmed, and fixed by the set lag of R10 rather than by a second switch. A
       second switch 90 degrees away leaves the response flat where both nodes are low.
     - As R10.
   * - S2
     - The tap edge follows the injected edge by a quarter period, 417 ps at 600 MHz and
       625 ps at 400 MHz, while gate delays change about 2:1 over the corners. The 8-bit
       trim cannot cover both.
     - serious
     - Still open. The first loop runs at 600 MHz only, where five fixed stages put code
       128 near the divided edge at the typical corner. Coarse delay steps overlapped by
       the fine trim are listed in ``signoff/pending``.
     - ``benches/pulsegen.sp`` gives the trim range at each corner.
   * - S3
     - The divided count and the Johnson state can be captured from different cycles, an
       error of 8 in 256.
     - serious
     - Not built yet: the count logic comes with the searches. Its rule (a second Gray
       count on the falling edge of ``div``, chosen by the captured state) is in
       ``signoff/pending``.
     - Logic bench case with skew between ``s`` and the count (pending).
   * - S4
     - Alignment retries restart the divider from the same pulse phase every time, so all
       eight tries repeat the same alignment.
     - serious
     - Not built yet: ``div8`` has no ``slip`` input and the retries are not written. The
       rule (slip one ring cycle a retry, accept only a low-to-high change of the sample
       as ``dly`` rises) is in ``signoff/pending``.
     - Logic bench case (pending).
   * - S5
     - A coarse step during tracking can be 3 fine LSB off and breaks the jitter limit
       while ``locked`` stays set.
     - serious
     - Not built yet: the rail handover is not written. The rule (the measured coarse
       step biased one LSB slow, as R19, normal tracking step after a coarse move) is in
       ``signoff/pending`` (``coarse_handover``).
     - Jitter across the worst coarse carry (pending).

Review of the first loop
------------------------

The first transistor loop did not lock at any corner. It was read as netlists and
waveforms, and short decks were run on the ring with its idac at the typical 600 MHz
code. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Loop at tt with fine dithering one LSB around zero drift. The phase response is
       flat over about 80 degrees after p0's fall, so the pulse wanders, and a ring that
       runs fast locks on p0's rising edge, 833 ps from where the divider and trim expect
       it.
     - serious
     - The frequency loop holds a set lag. In gated cycles the controller presents the
       trim at ``dly + LAG``, so every pulse advances the falling edge by the lag and the
       lock point sits on the steep side. LAG is a preset input of ``nemil_ctrl``. The
       frequency integrator keeps four fractional bits and reaches ``fine`` as a
       first-order sigma-delta sequence, so a tracking step moves the lock point by about
       1 ps rather than 13 ps.
     - ``ring_phase`` deck by hand at tt, slow and fast: the lag for a slope of 0.12 ps per
       ps is 3.79, 4.63 and 3.32 ps. At slow the response has a second shallow zero and a
       lock range of 0.33 % towards a fast ring (``ring_injection_slow`` in
       ``signoff/pending``). The ``loop`` bench locked on the falling edge at tt, slow and
       fast in hand runs (pulse centre 32.8, 37.6 and 30.4 degrees after p0's fall in the
       settling run), with the sigma-delta ``fine``. With an integer ``fine`` it locked at
       slow only, because each dithering step moved the lock point by about 13 ps. The
       ``model`` bench's R10 cases with the measured ISF at every corner: a ring started
       0.2 % fast locks with the pulse on p0's rising edge and one started 0.2 % slow on
       the falling edge. A ring 1 % off does not lock in the model, because the ISF
       injection fitted to the loop's window underrates the largest advance.
   * - R11
     - Ring and idac from the DC operating point. The eight inverters form one even loop
       and the ring sits latched with p0 = n0 low, where the pulse does nothing.
     - serious
     - Keepers at half the main inverters, which make the common-mode state an unstable dc
       solution. A start-up C-element on p0 was tried and removed, because it broke the
       p/n symmetry and the operating point failed at slow.
     - ``ring`` bench at tt, slow and fast: ``start_ns`` 4.68, 6.23 and 5.10 ns from the
       dc operating point and both held latches (own row ``ring_start``). By hand at three
       crossings, worst 8.65 ns at ss, 1.14 V, -40 C. The ff, 1.14 V, 125 C crossing is
       pending (its operating point did not converge). Hold runs of eight mismatch samples
       at fast and slow left both latches in every case, and the high latch first held
       once the keeper NMOS lost a fifth of its width (ring notes, Latches under
       mismatch). A noiseless transient that starts exactly on the unstable latch never
       leaves it, so the ``phases`` bench seeds every transient with 0.2 aC from p0 to n0.
       A start port in reset is not built (``ring_latch_mismatch`` pending).
   * - R12
     - Loop bench at tt. Under ``uic`` the bias presets do not hold, and the reference
       comes up through a leak in 57 ns.
     - serious
     - A start-up circuit in ``idac``, and a loop bench that starts from its converged
       operating point with no node presets.
     - ``idac`` bench at tt, slow and fast: within one fine LSB 66.5, 78.4 and 56.3 ns
       after the supply ramp (own row ``bias_start``), and no code wakes dead. By hand,
       102.3 ns at ss, 1.14 V, -40 C (``bias_start_crossing`` in ``signoff/pending``).
       The ``loop`` bench's transistor run starts from its operating point with the codes
       held at their presets there, and prints vbp and vbn at the first pulse: within 0.05
       fine LSB of settled at tt, slow and fast (hand runs), once the preparation took the
       settled bias 40 ns after its start instead of 8 ns. Its settling run has no bias:
       the oscillator there is behavioural.
   * - R13
     - Acquisition steps larger than the lag from a slow ring. One step past the lag
       makes the ring fast, it relocks on the rising edge and the loops wait on each
       other.
     - serious
     - The ring always starts slow, acquisition steps are no larger than the lag, and a
       trim rail without a sign change slips the divider.
     - The 2 LSB first acquisition step is in ``rtl/track.sv``. The count that starts the
       ring slow, the slip and their logic bench cases come with the sequencer
       (``logic_full``, ``div8_slip`` in ``signoff/pending``).
   * - R14
     - The transistor loop cost 15 times its budget, 1845 s for 1.1 us at tt.
     - serious
     - The transistor run starts from the corner's settled codes, found in the same
       command bench, with fine 2 LSB slow and the ring about 20 degrees late, and runs
       about 0.9 us including a 50 ps reference step.
     - ``loop`` bench: the single transistor run took 1830 to 2031 s a corner in CI, over
       30 CPU minutes at every corner, so the bench now uses the two-run scheme: a settling
       run with the ring and divider behavioural (400 cycles, 1320 to 1432 s) and a transistor
       run started in lock (1009 to 1117 s), 2835 to 3034 s a corner in hand runs. The CPU
       table in the CI log.
   * - R15
     - Lock from reset at tt and 75 MHz. The coarse search leaves about 0.6 %, so fine
       alone cannot start the ring on the slow side.
     - serious
     - A count with injection off over 128 reference cycles sets fine about 0.25 % slow.
     - Part not built yet (``logic_full`` in ``signoff/pending``).
   * - R16
     - Pull-in with 2 LSB steps moves the injected edge faster than the alignment loop
       follows, so the gated sign reverses with the trim far behind.
     - serious
     - Fine steps only after the alignment loop has reversed, and the trim is swept again
       before tracking.
     - The trim sweep before tracking comes with the sequencer (``logic_full``). In the
       first loop ``track`` counts a gated sample only when it disagrees with the injected
       sample before it, checked in ``tests/rtl/tb_loops.sv``.
   * - R17
     - Tracking with the alignment loop sampling the first injected cycle after the gate
       settles the drift at about 4.5 times the lag.
     - serious
     - In tracking the alignment loop samples only the injected cycle just before each
       gated one.
     - ``rtl/align.sv`` and its Icarus case in ``tests/``. The ``model`` bench's R17 case
       (``r17_held``): with the window scaled to slopes of 0.1, 0.2 and 0.3 ps per ps the
       drift settles within one fine LSB of the lag at tt, slow and fast.
   * - R18
     - A 0.9 us run started 45 degrees early puts the pulse in the flat stretch and
       cannot show lock in time.
     - serious
     - Start about 20 degrees late with fine 2 LSB slow, and take lock from the bench's
       own window of four gating periods.
     - ``loop`` bench, settling run, at each corner (``fine_start``, the ring model's start
       phase). It locked at tt, slow and fast in hand runs, and the transistor run started
       from its state held at every corner.
   * - R19
     - A coarse handover that misses by 3 fine LSB lands fast of the lag.
     - serious
     - The fine change at a handover is the measured coarse step biased one LSB slow.
     - Part not built yet (``logic_full`` and ``coarse_handover`` in ``signoff/pending``).
   * - R20
     - On a machine about twice as slow the loop bench timed out at every corner and CI
       failed.
     - serious
     - Every run is bounded by its simulated length, and every bench's ``minutes`` is at
       least three times its measured CPU time.
     - Each bench's ``minutes`` in ``signoff/nemil.toml`` is at least three times its
       worst CPU time measured here, from the last CI sign-off run on 8 cores (``loop`` 120
       against 2125 s, ``ring`` 65 against 1181 s, ``phase`` 75 against 971 s, ``phases`` 25
       against 383 s a sample, ``idac`` 50 against 889 s), and the CPU table in the CI log sits
       beside them.
   * - m4
     - The ring bench loaded every node with an assumed buffer input, and the loop ran
       0.4 % faster than the ring bench.
     - minor
     - Every bench loads a block with the real cell of its next stage.
     - The ``ring`` bench and the ``ring_phase`` deck load every node with ``outbuf``, 100 fF
       and an sg13g2_buf_4, and ``tap`` with ``div8``.
   * - m5
     - The loop bench chose its presets by the supply voltage.
     - minor
     - The presets come from block decks at the same corner, in the same command bench.
     - ``loop`` bench: band, coarse and fine, trim, threshold and phase response come
       from short decks at the corner in the same run (``plan.txt`` in its run folder).
   * - m6
     - The pulse former gave no pulse with slow transistors and fast passives.
     - minor
     - The pulse width is set by the difference of two transistor delay paths.
     - ``benches/pulsegen.sp`` by hand at tt, slow, fast and the four crossings: 89.9 to
       139.3 ps. Width mismatch (sigma up to 7.3 ps at slow) stays in
       ``signoff/pending``.

Review of the locked loop
-------------------------

The loop locked at tt, slow and fast on the schematic by the two-run scheme, and its review
read the netlists, the decks and the CI log. The findings and what has been done follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Phases bench at tt, band 1 with bits 1 and 2 off. The off plates swing below ground
       with their node, the switch junction conducts on the negative peaks, and eight free
       periods drift by 18 ps over 300 ns. Two phase samples did not lock, and the loop
       bench preset the plates at a measured rest level.
     - serious
     - A minimum PMOS from every bottom plate to its node, gated by the band bit. While the
       switch is off the tie keeps the capacitor near 0 V and the plate follows the node,
       with no junction forward biased. The loop bench's presets and the phases bench's
       warm-up are gone.
     - ``ring`` bench case ``ring.creep_ps`` (band 0, every plate off, 600 MHz code), own
       row ``ring_creep`` at most 0.5 ps: 0.05, 0.02 and 0.03 ps at tt, slow and fast (``signoff sim`` runs, 10 ps step limit in the
       creep windows), against 1.93 ps at fast
       in the last CI run, whose creep run used a 25 ps step limit and read the simulator's
       window-to-window wander, not the plates. ``lock_corners`` with no presets.
   * - R22
     - Phase response at slow. The half-size keepers held p0 against the switch, one pulse
       advanced p0 by at most 43.9 ps, the pull on a fast ring was 0.33 % over eight
       cycles and a second stable zero appeared. At tt the lag at a slope of 0.12 was
       5.09 ps.
     - serious
     - A w=20u injection switch in four fingers, header and footer at 5.2x the idac
       references and main PMOS cut to w=5.28u with the keepers at half size, so the switch
       pulls p0 down against the pull-up. The phase bench drives ``inj`` with the pulse
       generator's own width at the corner (142 ps at slow), not a fixed 100 ps.
     - ``phase`` bench at every corner with the own rows ``phase_zeros``, ``phase_lag``
       and ``phase_pull``: one stable zero at every corner, lag 3.70, 3.36 and 3.49 ps and
       pull 1.34, 1.26 and 1.32 % at tt, slow and fast in the last CI sign-off run, with the
       32 pulses in one transient. The lag at tt stands in ``signoff/pending``.
   * - R23
     - The schematic's fastest band reaches 691 MHz at slow with wire estimates, and a drawn
       ring can run at 0.45 to 0.8 of its schematic.
     - serious
     - Node budget in femtofarads in the ring note (710.2 MHz at slow on the schematic). The
       drawn stage, its measured ratio and the resize come with the layout.
     - Part not built yet (``layout`` and ``layout_config`` in ``signoff/pending``).
   * - R24
     - Phases bench at slow, 4.11 degrees at one sample with the earlier buffers.
     - serious
     - Output buffers sized for delay matching (R29).
     - ``phase_spacing`` at every corner: worst 3.85, 3.95 and 3.89 degrees at tt, slow and fast
       in the last CI sign-off run, all 24 samples locked, after a second buffer resize
       (outbuf notes). The margin is thin, and the falling-edge spread at slow
       (``outbuf_fall_match``) and the ring's start port (``ring_latch_mismatch``) stay in
       ``signoff/pending``.
   * - R25
     - ``.ci/run`` took 4754 s, 79 of its 120 minutes, before four more benches come.
     - serious
     - Budgets a bench (R32).
     - The CPU table and wall time at the end of the CI log. The last CI sign-off run took
       3024 s of wall time. The loop, ring, phase and phases benches are still over their
       budgets at some corners (``loop_cpu``, ``ring_cpu``, ``phase_cpu``, ``phases_cpu``).
   * - R26
     - The controller with its ring model held the lock definition in only 53 to 75 % of
       windows under 0.5 ps rms of noise on ``ref_pd``.
     - serious
     - The model and the lock detector run under 1 ps rms of seeded reference jitter.
     - ``model`` bench: under 1 ps on the reference alone the loop bench's definition holds
       in 60 to 73 % of windows (model notes). The detector sized from a long run comes
       with the logic (``logic_full`` in ``signoff/pending``).
   * - R27
     - The README's phase response was a stale hand run (lag 3.79, 4.63 and 3.32 ps against
       the loop bench's 5.09, 4.92 and 4.87 ps).
     - minor
     - The README's phase-response figures come from the ``phase`` bench.
     - ``phase`` bench (R22).
   * - R28
     - An rppd plate path behaves as an RC line and would add about 12 fF to a band-0 node,
       taking band 0 at slow to about 570 MHz.
     - serious
     - A minimum PMOS tie to the node instead (R21), 0.25 to 0.4 fF on the node over the
       swing, and no mid-supply level to route.
     - ``ring`` bench: tuning rows and creep at every corner.
   * - R29
     - At 1.6 degrees rms a pair, a 4 degree worst of 64 spacings passes about half the seeds.
     - serious
     - The buffer's edge-setting stages sized for matching.
     - ``outbuf_match`` bench: rising-delay sigma 2.35, 3.01 and 1.87 ps at tt, slow and fast over 512
       buffers, and ``phase_spacing``.
   * - R30
     - Loss of lock on 16 equal signs would fire every 7 ms in lock.
     - serious
     - Loss of lock on the fine integrator's excursion, sized from a 10 ms seeded model run.
     - Part not built yet (``logic_full`` and ``model`` in ``signoff/pending``).
   * - R31
     - The random-jitter budget assumed 8 MHz of injection bandwidth, against about 1.25 MHz.
     - serious
     - Budget 4 ps rms, and the model's figure stands.
     - ``model`` bench: 30.6, 36.0 and 33.6 ps at tt, slow and fast, set by the idac's
       bias noise (R33). ``rj_rms`` in ``signoff/pending``.
   * - R32
     - The plan's budgets summed to 57 to 82 minutes of CI on 8 cores, and the loop ran last.
     - serious
     - The loop's rows first in the locked file, a settling run stopped on the lock
       criterion, a shorter transistor run, a CPU line for every bench.
     - ``loop`` bench 1806, 1751 and 2093 CPU s at tt, slow and fast in the CI sign-off
       run (2835 to 3034 s before), over 30 minutes at fast (``loop_cpu`` in
       ``signoff/pending``). ``.ci/run`` on a clean clone took 3421 s. The CPU table in the
       CI log.
   * - R33
     - Found by the model bench. The idac's output references (l = 0.26 um) are mirrored
       5.2 times into every header and footer and reach all four stages alike, so their
       noise adds coherently and puts the free ring at -84.8 dBc/Hz at 1 MHz, 17 to 19 dB
       above the stage's own devices. Through the injection the output carries 31 to 36
       ps rms, and with that noise in the edge model the loop holds lock in 3 % of its
       windows.
     - serious
     - Quieter bias for the ring. The best of nine attempts, stacked output references
       and a filtered unit line, takes the bias share down by 8 to 9 dB but brings two
       faults of its own, so it is not in the cell (idac notes, section Noise).
     - ``model`` bench, ``rj_rms`` and ``rj_without_bias_ps`` (4.9, 6.8 and 4.7 ps).
       ``rj_rms`` and ``idac_bias_noise`` in ``signoff/pending``.
   * - R34
     - Carry run at slow, ``fine`` dithering 63/64 in lock: each step kicked ``vbp``, and the
       period jitter was 230 ps p-p.
     - serious
     - Cascoded fine cells steer between two matched diodes, and an eighth of one reaches ``vbp``.
     - ``dj_carry``, ``benches/fine_step.sp``.
   * - R35
     - Slowest setting at 408 and 453 MHz at ff, 125 C, 1.14 and 1.26 V: the base trim, rppd
       to vdd, rose with supply, temperature and fast corner.
     - serious
     - Base trim from a threshold reference, Vgs over rppd.
     - ``range_low_hot``, ``range_high_cold``, ``make crossings``.
