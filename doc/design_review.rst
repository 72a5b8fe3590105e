Design review
=============

The plan of the lane was reviewed before design work began, by reviewers who took no part in it and were given only the requirements and the plan. Each finding below was shown with a failing case worked by hand or with small word-level loop calculations. The plan was changed as the fix column says, and no requirement was eased. A second reading of the plan and the specification added the cases S1 to S3. Parts that are not built yet name the part that will cover the case, and stand in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A coarse handover leaves a frequency step of 1000 ppm or more (ratio from a 400-cycle count, a binary carry that differs between rings by 0.2 LSB, fine step scaled by the slave's offset), which slips the tracking loop.
     - blocks the no-slip rows
     - Thermometer-coded upper coarse bits sized for 100 ppm step mismatch. Step measured on the master at the boundary about to be crossed over 32768 reference cycles and scaled by the slave's fine offset. Residual budget 400 ppm.
     - Coarse DAC segmentation is built (``coarse_dac``). ``blocks`` runs the model's temperature ramp with handovers at the boundary of largest step mismatch (rows handover_slips and handover_count, project row on the handover residual). The logic bench runs a handover at a 1 % boundary on the RTL.
   * - R2
     - Rings in one cell couple by 0.1 % to 3 % of node capacitance, so the slave is pulled by the master (Adler range up to 0.6 %), and a match bench with both rings running reads pulled frequencies.
     - blocks the PRBS and no-slip rows
     - Master fine DAC parked 2.5 % low with the FLL aimed at 487.5 MHz. Devices interleaved with nets shielded, own straps and taps. Mismatch measured one ring at a time.
     - The parked master code is used by the ``lane`` bench, whose master deck reads the master 2.3 to 2.4 % below the slave. The ``match`` bench runs one ring at a time. The drawn pair's largest coupling between the rings is 54.9 ppm of a net's wiring capacitance (project row ring_coupling in ``signoff/rings.toml``, at most 100 ppm). ``make pull`` runs the pair on a package and grid supply with the master 0.1 to 2.5 % below the slave. The wander is judged after the mean frequency difference against the held master is taken out, since the lane's loop tracks a constant shift. On the schematic it is at most 0.00059 UI (at 0.1 %), beside a shift of -12 to -14 ppm from the shared supply that is printed with it (pending, ring pulling notes).
   * - R3
     - The lane starts at an unpredictable ring phase, the clock path delay moves 0.2 UI over corners and 64 settling bits are too few, so a transistor run may start far from lock.
     - blocks the PRBS rows at a corner
     - Ring with a defined start, clock-only pre-run of the same deck for the edge instants and the slave frequency, data started on those instants, 256 uncounted bits at acquisition gain and 254 counted, one time step for every ring deck.
     - ``lane`` bench at every corner. ``make start-sweep`` runs the slow lane with the start moved by -0.25 and +0.25 UI and the fine code by -3 and +3 steps: no error in 254 bits in any case, end phase beyond 0.1 UI in two of them (recorded in the lane design notes).
   * - R4
     - A noiseless PRBS7 transient eye is 14 % to 35 % larger than a statistical eye at 1e-12, so comparing the two fails a perfect model.
     - blocks the agreement rows
     - Agreement figures superpose the model's pulse response on the same bits, window and phase as the transistor run, noise off. The statistical eye is used for eye width only.
     - ``lane`` runs the front end's pulse deck at its corner, weights the pulse by the aperture it measured and superposes it on the data run's own bits, start and data instants, noise off (rows model_eye_height_agreement and model_margin_agreement, met at every corner). ``blocks`` prints the pattern eye beside the statistical eye, which gives the eye width alone.
   * - R5
     - Coupling capacitors of 100 nF with 100 ohm hold the first bit for 10 us, so a driver that starts at +400 mV reads every bit as 0.
     - blocks the PRBS rows
     - The driver starts at zero differential through the operating point.
     - ``lane`` prints the mean differential input over the counted window.
   * - R6
     - Idle-line samples with legal residual offsets vote one way, the fine integrator runs to a rail in about 130 us and idle holds it, so relock from 5400 ppm misses 2 us.
     - blocks relock
     - Loss-of-lock detection (one-sided runs, drift from the restore value, strays: edge samples between two equal bits that differ from them, and a data sampler that reads one value on over three quarters of a 32-word block) freezes the loop and restores the value at lock, held through idle.
     - Logic bench: ``silent_partner_1ms`` drives a fixed alternating line for 1 ms (guard frozen, held code 79 ppm off), and ``silent_noisy_CORNER`` drives the plant's idle mode (residual offsets after the trained trims plus 1 mV rms) for 100 us and 1 ms at every corner: frozen within one code of the code before, then no slip and no PRBS error in 3125 words after the return (commit 8505457). ``silent_offsets_CORNER``, on residual offsets of 3.2 to 10 mV, walked over 100 codes and slipped after the return until the balance flag; now frozen within one code, no slip, no PRBS error (commits ad1c80b, d7f398e).
   * - R7
     - A ring that does not start or a missing reference freezes the sequencer and its time-outs, and the status cannot be read.
     - blocks time-outs
     - Asynchronous reset on every code and enable, reference-domain watchdog with retry and an alarm, reference-activity check in the word domain.
     - Asynchronous resets, the sequencer's time-outs, the logic case of a missing reference and the Icarus reset test are built (rows logic_failures and logic_reset_unknowns). The watchdog and the dead-ring case are not built yet.
   * - R8
     - A ring that stops within a period of the buffer enables falling leaves the retimed disable unclocked, buffers sit at mid-rail and runts reach the code registers.
     - degrades idle power, risks held codes
     - Entry order: freeze codes, drop buffer enables, wait 4 reference cycles, stop rings, CTLE and samplers. Retime flops cleared from a delayed ring-off.
     - The clock buffer retimes its enable on its own input (``clk_buf``). The idle bench is not built yet.
   * - R9
     - Window counts in Gray code can be read from 320 to 447 when a capture straddles a change, sending the search to a rail.
     - degrades training
     - Window results cross as held data with a toggle handshake. Only free-running counters are Gray-coded.
     - Logic bench case that changes window results within 0.5 ns of the capturing edge.
   * - R10
     - Preset windows of 2048 cycles leave 488 ppm, which needs acquisition gain 3 for 65 words, and a shared lock count pushes relock to 2.7 us.
     - blocks relock
     - Preset windows of 8192 cycles (122 ppm), a wake lock count of 32 words or fewer, relock budget 0.4 + 0.05 + 0.6 + 0.5 us.
     - Logic bench case with the preset at +488 ppm and the data at -300 ppm. The model's relock row is not built yet.
   * - R11
     - Faults rerun their row at every corner, so a fault caught by the lane row takes CI to 55 minutes.
     - misses the CI time aim
     - Circuit faults aimed at ``offset`` and ``blocks``. Lane cut to 510 bits with 45 bench minutes.
     - The trim fault is aimed at ``offset``. Per-run times are in the sign-off report.
   * - R12
     - Hysteresis, ring mismatch, coarse quantisation and the data offset add up to 3.5 % against a fine range row of 3 %.
     - degrades margin
     - Fine range designed for 4.5 % nominal, with 3.6 % at every corner held as the project's own goal.
     - ``blocks`` at every corner, with the project's rows on 3.6 %.
   * - R13
     - Kind ``models`` runs no DRC, LVS or extraction, so a drawn ring cell could pass with errors.
     - blocks the drawn-block requirement
     - A configuration of kind ``analog`` for the ring cell alone, and the lane on its extracted netlist.
     - ``signoff run signoff/rings.toml`` runs DRC, LVS and extraction of the drawn pair and the row ``slave_top_frequency`` on its extracted netlist, and the planted strap of a slave stripe on the master's supply fails LVS. ``signoff/lane.toml`` gives ``ring_pair`` its ``layout`` key, so the blocks, lane and match benches simulate the extracted pair (README section Ring pair layout).
   * - S1
     - The pre-run starts the data at lock, so 510 bits pass error-free even with a dead, shifted or inverted edge path.
     - blocks the tracking that the PRBS rows stand for
     - The data starts 0.15 UI early at the typical and fast corners and 0.15 UI late at the slow corner. The lane measures the phase of the edge clock against the data crossings at the sampler input near the start and near the end of the run.
     - ``lane`` at every corner, with the project's rows on the phase pulled in (at least 0.08 UI, more than a 150 ppm preset residual drifts in 510 bits) and on the end phase (within 0.1 UI).
   * - S2
     - A temperature change of 1 % in idle leaves the slave 10000 ppm off at wake, which neither acquisition nor a handover corrects.
     - blocks relock
     - On a relock time-out after wake the sequencer must load the FLL's coarse code, rerun the fine preset and reacquire.
     - Logic bench case with a 1 % ring change during idle (the relock time-out reruns the preset). The idle sequence itself is not built yet.
   * - S3
     - The loss-of-signal guard restores the fine code saved at lock, which temperature tracking or a handover has since made wrong by up to 8000 ppm.
     - blocks relock
     - While lock is good the saved value must follow a delayed slow average of the integrator and move with each handover, and drift must be measured from it.
     - Logic bench case of warm-up, signal loss and return in sequence.

Review of the first transistor lane
-----------------------------------

The first lane (schematic, typical and slow carrying PRBS7 with no error) was read in full with short block runs where a question needed one. Each finding changed the design or the benches as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bench took the clock buffer's mid-rail crossing as the sampling instant, but the StrongARM decides up to 0.39 UI later at the slow corner, so the eye, margin, data start and phase were read at the wrong instant and a dead loop passed.
     - makes the eye, margin and agreement figures meaningless
     - Aperture delay and width measured per corner by a block run (threshold shift of a small input step against its time). Every sampling instant of the lane bench is the clock crossing plus that delay. Fixed integrating-node gates removed, a wider input pair and tail, and each trim bit driven by an inverter inside the sampler.
     - ``blocks`` prints ``sampler_aperture_delay_ps`` and ``sampler_aperture_width_ps`` at every corner, measured at the equaliser's output common mode of that corner, with the project row on the slow width (63.3 ps against 75 with the 12 µm input pair and the sampler's own trim drivers). ``lane`` takes its instants from its own aperture run at the common mode of its latency run and prints the fine code's travel. The end phase is within 0.1 UI at every corner on the trained codes, and the pull misses at slow and fast (pending).
   * - L2
     - Binary fine-DAC units in subthreshold mismatch by 18.6 % each, so the 255 to 256 carry has a DNL of about 4.2 LSB one sigma at the code where the slave runs.
     - breaks "never slip" in a large fraction of parts
     - Upper fine bits thermometer-coded, units sized from their mismatch.
     - ``dnl`` bench, 8 mismatch samples, project row ``fine_dnl`` (worst DNL over codes 128 to 384 at least -0.5 LSB).
   * - L3
     - ``m=`` on an X line does not set the kit's ``mult``, so an ``m=8`` device mismatched like one unit in every mismatch bench.
     - blocks the match row and the model's mismatch parameters
     - Every ``m=`` device carries the same ``mult=``.
     - ``tests/test_netlists.py`` reads ``circuits/`` and fails on any device without it. ``offset`` rerun with 8 samples.
   * - L4
     - ``en_bias`` cut the coarse references, and after 20 us of idle the coarse DAC's current was 24 % of final 0.4 us after wake.
     - blocks relock within 2 us
     - Superseded by N2: idle cuts the ring stages' tails and leaves the whole control current flowing.
     - Wake run of ``blocks`` (project row ``wake_ictl_error``).
   * - L5
     - The XSPICE bridges cut the truncation tolerance to 1 for the whole lane deck, which also stored every node. The fast lane ran past 45 minutes.
     - blocks the every-corner rows and CI
     - ``set xtrtol=7`` in every co-simulated deck, saved vectors only, the same largest step in every ring deck, latency from a front-end run, the master path in its own deck.
     - ``lane`` prints the CPU of each deck at every corner. The pre-run clock edges at both tolerances are compared in the lane notes.

Review of the changed plan
--------------------------

The plan changed after the first lane (sampling instant, fine DAC, idle references, CPU, the logic finding the codes on the model) and was read again against the specification with a word-level model of the RTL's votes and gains.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The model's ring runs loaded each phase with 4.5 fF for the clock buffers, which puts the model's slave 0.15 % or more off the transistor slave, and 1500 ppm started 0.15 UI off slips.
     - blocks the PRBS rows at every corner
     - Ring curves with the real clock-buffer loads at the lane's step and tolerance. A short count of the slave in the lane deck scales the model's slave, and the preset runs again on it. The pre-run slave must lie within 100 ppm of the model's.
     - ``lane`` trains the logic on the model with rings scaled to buffered ring runs read after the ring has settled, holds the preset on the fine DAC's pins from the operating point on, counts the slave in the lane deck and reruns the preset on the scaled model. Project row ``lane_count_error`` judges the count against the unscaled model (see T9).
   * - N2
     - With the DAC outputs off in idle, the fine DAC's reference node discharges and takes 0.7 to 2.6 us to recharge, so 4 of 68 start phases slip at slow.
     - blocks relock
     - Idle cuts the ring stages' tails, not the control current. The control diodes and all four DACs keep conducting.
     - Wake run of ``blocks`` at every corner, project row ``wake_control_current`` (at most 0.02 % 0.4 us after wake).
   * - N3
     - At the old table's own figures the benches took 119 minutes of CPU and the fault reruns 41 more.
     - makes the 3-hour CI and a 2-core machine impossible
     - A table of every run of one CI with its count and budget. Latency from the front-end runs, trim search and DNL at DC, every bench prints its CPU.
     - The README's CPU table, measured, and a stretch row for the CPU of every bench, which the sign-off prints and ``make signoff`` sums over every run and fault rerun. The lane, blocks, match, offset and DNL benches are still over their budgets (pending list), and the lane's 15 minutes a corner is out of reach with the data run that the architecture fixes (lane design notes).
   * - N4
     - The loop wound up about 2 steps of integral in acquisition, which tracking gain cannot unwind, and a frozen code pulled 0.105 UI by drift alone.
     - the phase rows cannot show a working loop
     - Acquisition holds the integral until the votes first reverse or a word limit passes. The pull is judged against the drift of a frozen code at the pre-run frequency, and the fine code's travel is printed.
     - ``cdr_filter`` holds the integral (8-word limit). ``lane`` prints the fine travel and the pull against a frozen code at every corner. The logic bench reruns the start 0.15 UI off, ±300 ppm and the handover. On the trained codes the end phase is met at every corner and the pull at typical (0.120 UI), and the pull misses at slow and fast (0.077 and 0.061 UI), where tracking stalls one fine step under its integral (pending, training design notes).
   * - N5
     - With ``mult=`` set, the control diode, tails and ``lane_bias`` outputs give a master-to-slave sigma of 1.2 to 2.4 %, so the worst of 8 samples misses 1.5 % with probability 0.77 to 0.99.
     - blocks ``ring_mismatch``
     - Tuning path sized for 0.5 % sigma on the schematic first.
     - ``match`` bench, 8 samples, project row ``ring_mismatch_project`` (at most 1.0 %), on the extracted pair since it was drawn (U2 below). On the schematic first ring: the ``lane_bias`` outputs were enlarged (0.18 % sigma each). Seven of eight samples read 0.17 to 0.94 %, and sample 6 reads 4.38 % through its control diode; seven sizings of the diode, the fine reference unit and the tails are recorded in the ring design notes, and without any diode mismatch the stages still give up to 1.46 %, so the row misses (pending).

Review of the lane that trains itself
-------------------------------------

The lane that trains on the model and runs at three corners (schematic) was read again by a circuit designer, a logic and system designer and a clocking engineer, with short ring, front-end and match runs, the logic bench on copies with planted slips and a statistical eye written afresh.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A one-code coarse step kicked the running ring, because a switched-off coarse cell held its drain at 0 V and drew charge from the control node when it turned on. Typical, fine 256, coarse 143 to 144: phase error against an ideal step of 3.75 UI, and every handover changes the slave's coarse code while it tracks.
     - breaks "the slave never slips" at every handover
     - Every coarse cell conducts at every code and is steered between ``iout`` and a dump node held near it, with weighted switch pairs, matched gate drivers and dummies, as in the fine DAC.
     - ``blocks`` runs a one-code step up and down at the carry boundary nearest the slave's code and at the slave's own boundary against held runs at every corner, project row ``coarse_step_kick`` (at most 0.05 UI). The model's handover adds the measured lead of that run to the ideal step. The same run on the unsteered DAC read +3.15 UI after 15 periods (ring design notes, section Coarse code steps kicked the running ring).
   * - T2
     - The tuning path mismatches by about 2.2 % one sigma by design, with the control diode the largest share, so about half of all ring pairs miss the locked 1.5 %.
     - blocks ``ring_mismatch``
     - A path of unit-matched devices at a gm/Id of about 6 or less, decided from a table of each device group's share.
     - ``make match-sigma`` prints the group table (2.69 % root sum on the present path, control diode 2.33 %). A unit-matched path was built and run (table 0.71 %, eight bench samples at 1.44 % rms with the worst at -2.83 %) and not kept, because the samples did not follow the table and the handover residual and the top fine range at slow would have been missed (ring design notes, section Unit-matched path, tried and not kept). ``match`` at 8 samples, project row ``ring_mismatch_project`` on the extracted pair, still missed in one sample (pending, U2 below).
   * - T3
     - At ss, 1.71 V and -40 °C the master reached only 473.8 MHz at coarse code 255 with the real buffers, so the lane cannot lock at a legal condition.
     - the lane cannot lock at a legal condition
     - The coarse reference at 56 units in place of 64 and the offset cell at 186 units in place of 170, with the fine reference at 490 units. The review's 52 units put the fine range at code 255 at slow under the project's 3.6 %, so the top was lifted only as far as ``slow_cold`` needs and the offset sets the bottom. The coarse DAC's dump diode grew from three to six units, because the larger dumped current at the lower slave codes made a carry down at ``sf_hot_low`` lead an ideal step by 0.051 UI.
     - ``make crossed`` at all six conditions (commit 6ae85a0, schematic): the master reaches 524.8 MHz at code 255 at ``slow_cold`` and 442.9 MHz at code 0 at ``fast_hot_low``, and every coarse, fine, step kick, handover, wake and slip row of the blocks bench is met at every condition (crossed conditions design notes, section Results with the wider coarse range). The ring's walk and the tracking phase miss there as at the locked corners (T4, T5).
   * - T4
     - The model's ring jitter was a stated 1.5 ps rms, where the transistor ring's control node alone gives 1.09 ps of period jitter and 3.1 to 3.8 ps rms of walk over one word.
     - makes the eye width and dither rows optimistic
     - A ring noise run at every corner whose period jitter and walk per word the model takes in place of a constant.
     - ``blocks`` runs the ring noise run at every corner (``.noise`` of the held ring and a replica stage that the bench copies from the schematic of ``ring_stage``, with the sparse solver, seeded ``trrandom`` sources sized from it, a transient of several hundred periods) and prints ``ring_period_jitter_ps`` and ``ring_walk_word_ps``, with the project row ``ring_walk_word`` (at most 1.9 ps, the loop's weak-word correction), missed (pending). The model's eye width names the jitter it used. Three quieter rings were run by the ring noise run alone at typical: the ring and its tuning path scaled by 10 read 1.70 and 1.81 ps over two seeds at about 9.6 pJ/bit more for both rings, a filtered control node 4.23 ps with about 50 ns of lag on a fine step, and a shared NMOS bias node 5.00 ps (ring design notes, section Attempts at a quieter ring). None of them is in the circuits.
   * - T5
     - The tracking loop is slew-limited against the ring's walk, and the model read its dither at word ends only and gave the eye one word in sixteen.
     - the dither row passes on a figure that omits the ring's noise and mid-word extremes
     - Model phase over every bit with the measured ring noise, every word in the eye, and a loop or control node that keeps the tracked error within 0.1 UI.
     - ``model_track_dither`` reads every bit of 1e6 with the ring noise of T4 and misses at every corner (pending). Filter changes tried on the model (a strong step of 2, a shorter latency) stay above 0.24 UI, because the walk over the 3.5 words of the loop's latency alone is about 10 ps rms (lane model design notes, section Tracking dither with the ring's own noise). The eye width is restated with the tracked phase of every bit. With the quieter rings of T4 in the model, the scaled rings give 0.157, 0.131 and 0.118 UI at 4, 8 and 10 times the current, and 0.1 UI needs a walk near 1 ps (about 25 times the current, estimated).
   * - T6
     - Training states reported done without checking their result: with no master/8 clock the FLL read locked at code 255, the acquisition time-out could never fire, and the preset set done whatever its best error.
     - hides a dead ring or divider, breaks the time-out promise
     - FLL locked only with its last count inside 389 to 391, else time-out bit 1 and a new search. The preset flags a best error above 2 counts (status bit 9). Acquisition ends only on tracking with 16 clean words and the fine code away from its rails, else time-out bit 4 after 1024 words.
     - Logic bench cases ``dead_master``, ``preset_out_of_reach`` and ``acquisition_out_of_reach``, and every training case checked for no time-out and no preset miss.
   * - T7
     - The logic bench was blind to slips that break the loop: a reversed downward handover, an upward move divided by the lower count and a 401-cycle FLL window passed every case, and a reversed integrator passed 6 of 17.
     - planted slips of the kind a designer makes go unseen
     - A downward handover case, each handover's integrator shift judged against the ideal shift from the plant's rings, accepted FLL counts compared with 400·f/8/f_ref within 0.2, and the start case judged at tracking gain.
     - ``make logic-slips`` runs the logic bench on copies with the six slips of ``tests/slips/``. Each is caught (``handover_down``, ``fll_counts``, ``handover_worst``, 22 of 28 cases for the integrator, ``silent_noisy_slow`` for the stray input tied to zero and the three silent cases on residual offsets for the balance input tied to zero, run on commit d7f398e), recorded in the RTL design notes. The upward division is caught by less than a sixteenth of a step in one case.
   * - T8
     - The margin agreement summed the early and late margins, which cancels a consistent lead of the model, on a 2 ps search grid.
     - a timing offset between model and transistors cannot show
     - The row on the larger of the two per-side errors, searched in 0.5 ps steps, with the eye-centre offset printed beside it.
     - ``lane`` at every corner, locked row ``model_margin_agreement``, with ``margin_early_error_pct``, ``margin_late_error_pct`` and ``margin_centre_offset_ps`` printed. The model's eye leads the transistor eye by 13 to 16 ps (lane design notes).
   * - T9
     - The pre-run row could not fail: where the retrained preset stays at the counted code, the pre-run is the count and the model was scaled to it.
     - the model's ring curves are not checked against the lane
     - The project row judges the slave counted in the lane deck at the first codes against the unscaled model.
     - ``lane`` at every corner, project row ``lane_count_error`` (at most 100 ppm). The pre-run against the scaled model is printed and judges nothing.

Review of the drawn ring pair
-----------------------------

The ring pair drawn as one cell, the rings' noise and matching attempts, and the lane that then ran the schematic rings were read by a circuit designer with no part in them, with the drawn cell extracted and short transients of copies of the ring at typical. The ring's current, walk and matching (U1 to U3) are answered by the ring sized by its walk, which the lane now runs as the extracted pair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With its drawn phase wiring the unchanged slave needs about 185 µA for 500 MHz at typical, above the coarse DAC's top of about 168 µA, so the coarse range misses 500 MHz once the cell is extracted. Every ring device scaled by 3 is the least that covers the range at ``slow_cold`` and ``fast_hot_low``.
     - blocks step 3 of the order of work
     - The ring's current scaled by U3, with the drawn cell's wiring carried as the estimate on every phase and control node until the extracted cell replaces it.
     - The coverage rows of the blocks bench on the extracted pair: the master at code 0 and 255 reads 362.3 / 678.2, 364.4 / 658.0 and 376.3 / 717.0 MHz at typical, slow and fast (``signoff sim signoff/lane.toml blocks --corner C -j 1``, commits 353161e and a325e47). ``make crossed`` on the new ring (schematic with the drawn wiring as estimates) covers 500 MHz at every crossed condition, with 484.6 MHz at code 0 at ``fast_hot_low`` and 536.4 MHz at code 255 at ``slow_cold`` (crossed conditions design notes).
   * - U2
     - The tuning path mismatches by 2.705 % one sigma by design (``make match-sigma``), with the control diode 2.34 % of it, against the 0.5 % that eight samples within 1.5 % need.
     - blocks ``ring_mismatch``
     - Control diode, tails and fine reference from one unit device at a gm/Id near 6 (a diode of about 420 µm²), ``lane_bias`` outputs of about 512 µm², one bias copy a ring into one small shared ``vbn`` in place of the stage bias branches, and two bench samples split group by group before a sizing is kept.
     - Partly covered. ``make match-sigma`` reads 0.733 % (each stage half a group of its own) against 0.5 %, because the control diode's length is held by the coarse step kick row (ring design notes, section Attempts). The ``match`` bench on the extracted pair at the slave's code 95 reads seven of eight samples within 1.0 % and sample 2 at 1.566 %, so ``ring_mismatch`` (1.5 %) and the project's ``ring_mismatch_project`` (1.0 %) miss in one sample (pending, ring design notes, section Mismatch on the extracted pair). The two samples were not split group by group.
   * - U3
     - The ring walks 7.6 ps rms a word against the loop's weak-word correction of 1.9 ps, so the tracking loop is slew-limited and the eye width at typical falls to 0.337 UI. A control-node filter would put its lag on every coarse step.
     - the tracking loop is slew-limited
     - The ring's current set by the walk row, about twelve times today's control current (about 7 mA a ring, about 20 pJ/bit for the lane).
     - ``ring_walk_word`` on the extracted pair: 1.63, 1.39 and 1.19 ps at typical, slow and fast, with ``model_track_dither`` at 0.127, 0.126 and 0.124 UI (still pending against the project's 0.1) and ``eye_width`` at 0.724, 0.705 and 0.759 UI (blocks bench, commits 353161e and a325e47). At ``slow_cold`` the walk is 2.99 ps (pending ``crossed-ring-walk``).
   * - U4
     - The rings configuration's frequency row followed the measurement (385 to 490 MHz round the split floorplan's figures), so it passed a cell 12 % slower and failed any redraw that brought the slave above 490 MHz at 100 µA.
     - a sign-off row that cannot fail for a real reason
     - One row from the requirement: the extracted slave with the lane's phase loads (10 fF of wire and 4.5 fF of clock buffer input on each phase) at the coarse DAC's top control current at the slow corner reaches at least 510 MHz.
     - Row ``slave_top_frequency`` in ``signoff/rings.toml``, judged at slow. The first ring's drawn slave read 439.0 MHz at 168 µA (commit 94c9961) and missed. The re-sized ring's drawn slave reads 656.5 MHz at the re-sized coarse DAC's top of 2.4585 mA (commit ee0a250, extracted). The current is an ideal sink set from the deck's ``ictl_top``, which must follow the coarse DAC. The lane's extracted blocks bench reads the master at code 255 at 658.0 MHz at slow, in line with it.
   * - U5
     - The drawn rails differed between the rings (rail_p of the four stages 74.4 fF on the master and 81.1 fF on the slave, up to 3.4 fF in one stage), which runs the slave 0.245 % fast in every sample, half the matching budget, because the routes from the slots to the cores were not common-centroid and each core slid along x on its own.
     - uses half the matching budget systematically
     - The two rings' routes drawn as mirror images about the array's centre line, with both cores and kick caps at one x, every slot stripe through the whole slot, each bus track spanning both rings' drops, and the slots in the order M0 S3 S2 M1 S1 M2 M3 S0, which puts each slave slot where the array's mirror in x puts its master counterpart.
     - ``layout/coupling.py`` prints every net of the master against its slave counterpart, with short tests, and the project row ``ring_mirror_wiring`` (at most 0.5 fF) in ``signoff/rings.toml``: 0.303 fF for the first ring (commit 9e153b8) and 0.298 fF for the re-sized ring (commit ee0a250), both extracted (ring pair layout notes).
   * - U6
     - The logic misses setup by 11.2 ns at the slow corner through the stock flow, because the vote count and the filter form about 21 ns of adder chains in an 8 ns two-cycle budget, and synthesis merged the word clock's divider with a slot counter bit.
     - blocks the six flow rows
     - Detector and filter restructured without added loop latency, the word clock's divider kept apart, and the crossing's hold constrained.
     - Not covered yet. The six ``flow_*`` rows with the logic bench and the loop rows unchanged (pending ``bench-flow`` and the flow rows).
   * - Lesser
     - Lesser points: the pulling run's wander is nearly all a static -14 ppm shift that the loop tracks; the pending row on the fine step ignored a recorded run; pending reasons named commits that never landed; each held ring passes about 160 µA through stage 0 in idle; the lane top ties ``vdd_m`` and ``vdd_s`` together; at the re-sized current, idle would hold about 2.6 mA in the tuning paths.
     - misleading figures and idle power
     - Wander judged after the mean frequency difference is taken out. The fine step row removed, since the ring design notes record its run (3.5 ns of lag 6 ns after the step, 7.9 ns at 70 ns). Reasons that named commits of copies that were not kept now say so. Idle current and the tuning path's hold in idle go with the idle work.
     - The pending list (``run-fine-step`` and ``lane-extracted-rings`` removed). ``make pull`` judges the wander after the mean shift is taken out: 0.00599 UI at most on the extracted pair of the ring sized by its walk, beside a removed shift of -263 to -302 ppm, in 2593 s of CPU (commit 188e763, ring pulling notes). Idle is not covered yet (pending ``bench-idle``).
