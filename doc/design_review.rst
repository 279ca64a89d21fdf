Design review
=============

The plan was reviewed before any circuit was designed. Reviewers who had no
part in it worked concrete cases through it by hand and in sampled loop
models, and reported the faults they could show. A second review of the plan
followed, again by reading alone. Each finding below gives the failing case,
its severity, the fix and the run or test that covers it. A finding whose part
is not built yet says so, and its case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A ring sized for 940 MHz at ss_hot on the schematic keeps only 0.45 to
       0.8 of that once extracted, so the drawn block would miss 800 MHz.
     - serious
     - The schematic carries junction areas and 5 fF on every ring node, and
       the ring is sized for 1.2 GHz at ss_hot at band 7, code 31.
     - ``tune`` bench of ``signoff/vco.toml`` on the extracted block alone:
       1448 MHz at ss_hot, 0.93 of the drawn block's schematic (1560 MHz).
       ``vco`` bench of ``signoff/pll.toml``, which simulates the extracted
       block in the oscillator path, ``f_max_mhz`` at ss_hot: 1442 MHz in
       the sign-off run of commit abfc159 (1531 MHz on the schematic in the
       run of commit 173dd66).
   * - R2
     - A calibration trial or a full UP pulse drives the ring past a divider
       rated at 1 GHz, which then drops edges and reads slow.
     - serious
     - D2S and divider count exactly N up to 1.1 times the ring's highest
       frequency at each corner. The logic flags a count that falls as the
       code rises.
     - ``vco`` bench, ``divider_counts_ok`` at every corner: exact at N = 8,
       12 and 16 up to 1.1 times the top frequency (2093 MHz at tt) in the
       sign-off run of commit 173dd66. The logic bench's case
       ``dropped_edges_flagged`` runs a model divider that drops edges above a
       frequency and checks the flag.
   * - R3
     - With C fixed and R_F switched, and with C2 and the sampling lag, the
       bandwidth rose above 3.125 MHz in the upper bands.
     - serious
     - R_F, C and C2 are switched as n = 4 + band legs, so every loop time
       constant is the same in every band. f_c = 1.6 MHz, zero at f_c / 5,
       ripple pole at 8 f_c.
     - Filter impedance bench (``benches/filter/impedance.sp``): R_F of 9.0,
       4.51 and 3.29 kohm and C of 55, 111 and 152 pF at bands 0, 4 and 7 at
       tt (schematic). The ``model`` bench prints bandwidth and peaking for
       every band that calibration can pick at N = 8 and 16, with C2 measured
       on vctl with the converter's gates.
   * - R4
     - osc_en low and div_rst high through calibration leave every count at
       zero, so every cold start ends in cal_fail.
     - serious
     - Calibration states run the oscillator and divider with the pump off.
     - Logic bench, cases ``cold_start_n8``, ``cold_start_n12`` and
       ``cold_start_n16``: the enables of every state are checked each cycle
       and the first count is non-zero.
   * - R5
     - Lock judged on matching counts cannot see phase, and a count sampled
       on the aligned edge reads one off at random.
     - serious
     - Lock is judged on phase through the PFD's ``late`` output, and the
       count is captured on the falling edge of ref.
     - Logic bench: ``close_five_percent_off_waits_for_phase``,
       ``jitter_ten_thousand_cycles_no_loss`` and
       ``forced_cycle_slip_sets_loss``.
   * - R6
     - Relock in band 0 took 2.16 us, and 2.7 us from deep standby.
     - serious
     - Band-invariant zero, nearer-code final count, hold standby keeps the
       DAC on, 24-cycle preset from deep standby with a DAC of 0.5 kohm or
       less.
     - ``model`` bench, ``relock_us``: worst of N = 8, 12 and 16, hold and
       deep standby and a start error of half an LSB either way, from the
       logic's own sequence in cocotb.
   * - R7
     - With no PFD reset, a stale UP from the held divider pushes a fast ring
       faster until it slips a cycle.
     - moderate
     - The PFD has ``rst``, held with the divider and released on the next
       falling edge of ref.
     - ``lock`` bench's settling runs close through that sequence from +2 ns
       and -2 ns and print ``settle_correction_sign``, and ``locked`` needs
       it right: right at every corner in the sign-off run of commit
       7daebbe.
   * - R8
     - At 1.89 V the DAC's code 0 sat above the window where range_low was
       judged, and a target below band 0, code 0 could not be told apart.
     - moderate
     - The window is the DAC's reach, and the range rows are measured at
       codes 0 and 31.
     - ``vco`` bench prints every band's frequency at codes 0 and 31. Logic
       bench: ``target_below_band0_code0_fails``,
       ``target_between_codes0_and_1_locks`` and
       ``target_above_band7_code31_fails`` (figure ``out_of_band_flagged``).
   * - R9
     - One cell per unit of B gave about 1,200 devices in the loop and a lock
       run of about 22 CPU minutes.
     - serious
     - One res_high_po segment serves both branches (pump cell ten segments
       under one nfet, ring cell one segment under a ten-times nfet) with a
       1:5 pfet mirror, and parallel cells are written with m.
     - ``lock`` bench prints ``cpu_s``: 1271 to 1418 s a run in the sign-off
       run of commit 173dd66, with about 700 MOSFETs in the deck. The drawn
       block's LVS matches 202 devices (parallel ones merged), and its
       extraction holds 315 devices, 121 of them the converter's resistor
       segments; the loop simulates it with each transistor's fingers merged
       (81 transistors). ``model`` bench on the extracted block in the
       sign-off run of commit abfc159: B (I_ring over I_pump) 48.6 to 51.6
       over the window, bands and corners, ``b_window_min`` and
       ``b_window_max``. The lock bench took 1639 to 1877 CPU-s a run there,
       over its 30-minute budget at ff_cold and in one mismatch sample.
   * - R10
     - Filter-resistor noise at 400 MHz at ff_cold at the bottom of band 0
       is about 7 ps alone.
     - moderate
     - n = 4 + band, so calibration keeps the degeneration voltage near
       mid-window.
     - ``model`` bench prints ``rj_rms_ps`` at N = 8 and 16 with each
       source's share, the filter resistor's among them. It is an estimate
       from ``.noise`` and the ring's impulse sensitivity.
   * - R11
     - A 1:1 mirror into the ring doubled the converter's current.
     - serious
     - A long-channel 1:5 mirror, and a power budget rebuilt from the
       converter's currents.
     - ``lock`` bench prints the power of each block. 4.72 mW in all at tt
       in the sign-off run of commit 173dd66.

Second review
-------------

The three cases below were found by reading the plan. Each was worked
through again by hand against the plan and holds for it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ``late`` is high only from 1 ns after the leading edge until the
       reset. With ref leading by 5 ns it is high from 1 to about 5.25 ns,
       and logic that samples it on either edge of ref reads low, so 16
       such cycles assert lock with several nanoseconds of error.
     - serious
     - The logic catches ``late`` in an asynchronously set flip-flop,
       synchronises it and clears it once per reference cycle. The PFD's
       ``late`` must be free of glitches when both pulses are short. The
       logic bench must drive ``late`` as a pulse of its real width.
     - Logic bench: ``late_pulse_ref_leading_seen`` and
       ``late_pulse_fb_leading_seen`` drive ``late`` as a pulse of its real
       width and timing from the model. The logic fault (``late`` read on the
       reference edge) fails them.
   * - S2
     - Calibrated at N = 8, then N = 16 written in standby: the wake presets
       the old band, the ring must double its frequency, which needs vctl
       near 1.56 V, above the 1.33 V window. CLOSE has no exit but lock, so
       no flag is raised.
     - serious
     - A wake after N has changed since calibration goes to CAL_BAND. CLOSE
       gets a time-out that sets a flag and irq, and recal leaves it.
     - Logic bench: ``wake_after_new_n_recalibrates`` and
       ``close_timeout_flags_and_recal_leaves``.
   * - S3
     - Calibrated at 1.89 V near code 16, then standby after the supply fell
       to 1.71 V: the DAC follows vdd, so the preset is 94 mV low, a 14 %
       frequency error, and relock takes about 2.1 us from hold.
     - serious
     - REFRESH counts before every standby and stores the nearer code
       (V1 below replaced the comparator).
     - Logic bench ``refresh_stores_nearer_code`` shows the count on a moved
       oscillator curve, and ``relock_after_drift_since_calibration`` runs
       a typical die calibrated with the model's parameters at 1.89 V and
       -40 C and relocked with those at 1.71 V and 125 C (both files from
       ``make params`` on the drawn block's extraction): at N = 16 band 4
       is calibrated at code 17, the lock point moves 4.37 LSB down, REFRESH
       stores code 13, and the wake relocks in 1.28 us without calibrating
       (``make logic``, outside CI; the logic bench in the sign-off runs the
       same case).

Review of the first transistor loop
-----------------------------------

The first loop on transistors was read as a whole: every block's netlist, the
lock and oscillator benches, the lock transient, the tuning curves, the
pending list and a sign-off run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Deterministic jitter of 35.4 ps at tt and 55.0 ps at ss_hot judged the
       simulator, not the loop. Device bypass made the locked phase wander by
       tens of picoseconds, and the restart from printed node voltages moved
       the phase error from 23 to 85 ps over the fine window.
     - serious
     - The window that gives deterministic jitter and static phase error runs
       with no device bypassed and no restart, and the bench prints the
       window's drift beside the jitter.
     - ``lock`` bench's window run at every corner, with
       ``window_drift_ps`` held at 5 ps or less by a goal. The window runs at
       200 steps a VCO cycle with no device bypassed, from the loop closed at
       its measured lock point with its first comparison at the settled
       error (W1). Once, outside CI, an earlier window of the same kind at
       400 steps a cycle at tt moved ``dj_pp_ps`` by 0.10 ps (12.90 to
       13.00 ps) and ``spe_ps`` by 0.09 ps (``python3 benches/lock.py
       --corner tt --fine-steps 400``); that check was not run again on
       the present window.
   * - D2
     - A ring that does not start was no figure. With the ring mirror at 1:1
       the oscillator bench stopped as a failed run, and a bench that printed
       0 MHz would pass range_low.
     - serious
     - The oscillator bench starts the ring from both latch states at band 0,
       code 0 and band 7, code 31, prints ``start_failures`` and takes the
       range figures from oscillating points only.
     - Row ``ring_start`` at every corner. The first circuit fault (mirror at
       1:1) is planted against it.
   * - D3
     - The sign-off took 62 minutes on 8 cores for two benches, before the
       model, compare, spur, supply, logic and flow benches.
     - serious
     - Every bench has a CPU budget, the oscillator bench sweeps each band's
       codes in one transient, and the lock bench cuts its repeated
       calibration points.
     - Every bench prints ``cpu_s``. CI prints each run's figure, the total
       and the sign-off's wall time.
   * - D4
     - Hold standby kept the DAC's string on at 3.3 mW, 70 % of the locked
       loop's power.
     - moderate
     - The DAC gets a weak hold path for standby, and the string serves only
       the preset.
     - Not built yet (the DAC's hold input). The model holds vint through a
       resistance that meets the hold path's requirement, and says so.
   * - D5
     - The converter's vctl nfets have their body at their source, which
       needs isolated p-wells in deep n-well, and the schematic has neither.
     - moderate
     - The drawn block puts them in deep n-well, and the extraction carries
       the wells back into the loop.
     - ``signoff/vco.toml``: LVS matches every vctl nfet with its body at its
       own source, in 22 isolated p-wells of one deep n-well, and the layout
       fault that drops the deep n-well fails LVS. ``signoff/pll.toml``
       simulates the extraction in every loop bench. ``model`` bench in the
       sign-off run of commit abfc159: kappa at mid-window 0.896, 0.876 and
       0.909 at tt, ss_hot and ff_cold. The converter sweeps run alone
       outside CI gave the same kappa on the extraction and on
       ``spice/vco.spice`` to seven digits.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A 5-step SAR against a comparator truncates, so REFRESH stored the
       lower code 1.15 to 1.25 LSB off and overwrote calibration's nearer
       code at every standby.
     - serious
     - REFRESH counts as CAL_CODE does, one LSB a count toward the target,
       and stores the nearer of the last two codes.
     - Logic bench ``refresh_stores_nearer_code``: vint 0.95 LSB above a
       code in band 0 stores the next code, then relocks.
   * - V2
     - With preset off in standby the hold path held only the off legs, and
       vint drifted 2.6 LSB a millisecond at 10 nA.
     - serious
     - Preset stays on through hold standby.
     - Logic bench ``hold_standby_ten_ms_relocks`` with the leakage measured
       by the model bench at tt. At ss_hot, where the model bench measures
       the largest leakage, the case is not run yet.
   * - V3
     - The budgets were not counted: the model bench needed 64 oscillator
       points and the compare bench repeated them.
     - serious
     - f(vctl) in every band comes from the converter's I_ring(vctl) and the
       ring's f(I_ring). Compare measures only the band it locks in and runs
       both steps in one transistor run.
     - ``model`` bench prints ``ring_bands_agree_pct`` (bands 0 and 7 at the
       same current) and ``cpu_s``.
   * - V4
     - The lock bench and a transistor supply run did not fit their budgets.
     - serious
     - Lock at 30 CPU-minutes a run. Supply-induced jitter is a model figure
       from the blocks' supply sensitivities.
     - CI's printed total. The supply bench is not built yet.
   * - V5
     - A DIV write took effect in any state, so a second write during
       calibration drove the SAR to code 31 and cal_fail.
     - serious
     - The divider and counts use a copy of N taken on entry to CAL_BAND,
       and an accepted DIV write in CAL_BAND, CAL_CODE, CLOSE or REFRESH
       restarts calibration.
     - Logic bench ``div_write_mid_calibration_restarts`` and
       ``div_write_mid_close_restarts``.

Review of the extracted loop
----------------------------

The loop with the drawn block extracted was read in five parts side by side:
the analog netlists, the logic and its bench, the model and the compare bench,
the layout and its extraction, and the command benches with their
measurements. Small decks and Python runs checked the claims, and a whole
sign-off ran on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The PFD and pump deliver 1.26 to 1.35 times I_pump times the offset
       within 60 ps of lock, with the zero of charge at +28 to +33 ps,
       because the start-lag nfets are slow and the pump's up switches load
       up and upb more than dn and dnb. With that gain the model's bandwidth
       rises to 2.9 to 3.9 MHz.
     - serious
     - Lag stage at normal strength, the pulse width set in the shared reset
       path alone, equal gate loads on up, upb, dn and dnb, and the model
       on the measured charge per comparison.
     - Built. The lag stage is at normal strength, the pump carries dummy
       gates so each PFD output sees one steering pfet and one steering
       nfet, and the outputs come from cross-coupled NOR (up) and NAND (dn)
       pairs that make before they break. ``benches/pfd/charge.sp`` and the
       model bench's own charge deck read the charge per comparison against
       offset at every corner: slope 1.045 to 1.050 over +-150 ps about the
       zero and zero within 1.1 ps, against 0.9 to 1.1 and 11.8 to 13.2 ps
       (sign-off run of commit c1d266b);
       the deck gives 1.025 to 1.062 and 4.2 ps at most at three crossings.
       The model takes the measured curve and prints its slope at the lock
       offset (``pfd_gain_lock``). The bandwidth then reached 3.16 MHz, and
       the loop was re-centred through the pump's bias diode (36 fingers
       against the legs' 32): 2.13 to 2.80 MHz over every band, N and
       corner, as ``doc/failures.rst`` records. Static phase error and the
       reference spur were judged again with the new PFD in the same run.
   * - E2
     - The compare bench cut the transistor record short but read the model
       over 300 cycles a step, and put the frequency step's baseline on the
       phase step's decaying tail, so the model read against itself differed
       by 15 to 71 %. The model also lacks the ring mirror's pole.
     - serious
     - Both records are cut at the same cycles after each step and read by
       one function, with the same final level and the same baseline.
     - ``tests/test_steps.py``: a slow tail reads the same figures from both
       records, and the old reading is shown to differ on it. Compare rows at
       every corner at N = 8, sign-off run of commit 7daebbe: the frequency
       step agrees within 13.0 to 18.3 %, the phase step misses at 29.5 and
       75.8 % (19.5 % at ff_cold). The mirror's pole is now fitted per band
       from the ring current's step response (2.2 to 4.4 ns) and enters the
       model's sampled loop gain, its time steps and its pump and filter
       noise; ``tests/test_model.py`` checks the sampled form against a
       brute-force sum of the impulse response. With it and the measured
       charge the compare bench at tt read 9.3 % and 4.9 % on the old PFD
       (run outside CI), and with the linear PFD 3.1 to 5.7 % on the phase
       step and 2.2 to 3.7 % on the frequency step at the three corners
       (sign-off run of commit c1d266b); the compare rows left
       ``signoff/pending``.
   * - E3
     - Hold standby has no hold path. The DAC's park pulls vint by 40 to
       430 nA through the preset switches, so vint sits up to 16 LSB off
       after 1 ms.
     - serious
     - The DAC's hold, with nothing else pulling out while hold is high, and
       relock judged on the hold bench's drift.
     - Built: the DAC has no park, and in hold standby the logic refreshes
       it from the strong string (8 cycles of drive every 512, the string on
       8 cycles before the output path closes). The hold bench runs the
       pump, filter and DAC through 10 ms of hold at every corner in bands
       0 and 7 (sign-off run of commit 6c82b04: worst departure 0.106, 0.097 and 0.140 LSB at tt, ss_hot and ff_cold, within 0.014, 0.048 and 0.019 LSB between refreshes, wake step 0.105, 0.082 and 0.140 LSB, 0.120 mW at tt). The model bench runs the same deck over six
       refresh periods for the drift rate that the model takes, and its
       logic cases relock after 10 ms of hold standby (same run: relock 0.56, 1.10 and 0.56 us after 10 ms of hold, and 1.68, 1.80 and 1.66 us worst over N = 8, 12 and 16 from hold and deep standby).
       Refresh was chosen over a weak path because a second string with
       its own tree would add about as many devices as the DAC has, while
       the refresh costs 0.12 mW at tt and holds vint within 0.048 LSB
       between refreshes at every corner; its kicks miss the 1/8 LSB goal
       at ff_cold (``signoff/pending``).
   * - E4
     - The lock bench could not tell a settled loop from a slewing one: a
       run 645 ps off and still moving read acquired. The window started on
       aligned edges, so its jitter carried its own settling, and its drift
       and first correction were judged by nothing.
     - serious
     - The specification's two runs: a settling run on behavioural
       oscillator and dividers fitted to the bench's own open-loop points,
       from each sign of error, then the transistor window started at the
       settled error. ``locked`` needs both settled, the window held, 16
       edges in every cycle and the right first correction.
     - ``lock`` rows at every corner and in the four samples: locked at all
       three corners, settled phase error 18.0 to 65.8 ps in the samples
       (sign-off run of commit 7daebbe). ``tests/test_settle.py``: a slow
       tail, a turning point at 855 ps and a missing feedback edge read not
       settled, a settled record gives its constant within 2 ps, garbled
       records fail; a recorded run whose early fit passed on the fast mode
       reads not settled. With the linear PFD the window started at its
       settled error sits at the PFD's zero of charge, so the window's
       correction is now read on one comparison kicked 20 ps after the
       window (``tests/test_lock_bench.py``); in the sign-off run of commit
       c1d266b the loop locked at all three corners, and the window's drift
       misses its 5 ps goal at ss_hot (``signoff/pending``).
   * - E5
     - The clean-clone sign-off runs took 106 and 122 minutes, past CI's
       120-minute limit on the slower machine.
     - serious
     - E4's two runs, compare at N = 8 on equal records, the ring-mirror
       fault aimed at the drawn block's tune deck, and the longest benches
       listed first.
     - CI prints each run's ``cpu_s`` and the sign-off's wall time. In the
       sign-off run of commit 6c82b04 on a clean clone the benches took
       8053 CPU-s and the whole sign-off 1535 s with its faults, every run
       within its budget (the hold bench, which the architecture's table
       does not list, 456 to 462 CPU-s).
   * - E6
     - The DAC is a third of every loop deck and sits still in all of them.
     - moderate
     - A 32:1 switch tree straight from the code bits with a shorter string.
     - Built: 161 MOSFETs, 33 string resistors and 80 wire capacitances
       against 182, 71 and 128. ``benches/dac/transfer.sp`` gives 282, 351
       and 225 ohm at code 16 at tt, ss_hot and ff_cold (303, 370 and 242
       ohm worst) at 3.29 mW at tt, not the 2 mW planned: at 2.52 mW the
       preset took 399 ns at ss_hot. It still takes 331 ns there against
       320 (``signoff/pending``). In the sign-off runs of commits f8cde2d and 6c82b04 a lock run took 423 to 448 CPU-s and a compare run 641 to 692, against 847 to 885 and 1116 to 1266 with the decoder DAC (commit c1d266b); part of that difference is the machine's load.
   * - E7
     - Devices written with m but no mult draw one finger's mismatch for all
       fingers, so the samples' spread is too wide.
     - moderate
     - mult = m wherever m > 1, in ``spice/`` and in the finger merge.
     - Built in ``spice/``, its generators, the block decks and
       ``tools/merge_fingers.py``. ``tests/test_merge_fingers.py``: merged
       fingers carry mult, a device that already has it is refused, and
       every device of ``spice/`` with m > 1 carries mult = m.
   * - E8
     - The late catch loads a value asynchronously, which the stock flow's
       mapping to sky130hd cannot map.
     - serious
     - Asynchronous set from late while out of reset, synchronous clear on
       each reference edge.
     - Built. ``rtl/check.sh`` maps the logic to sky130hd as the stock flow
       does (``dfflibmap`` and ``abc`` on the kit's typical Liberty, without
       its lpflow and probe cells) and fails on any cell left unmapped: 1281
       cells, none left. ``tests/test_logic_figures.py`` shows it failing
       with the old asynchronous load. The flow rows stand in
       ``signoff/pending``.
   * - E9
     - Standby is ignored after cal_fail and after a CLOSE time-out, lock
       rises for one cycle on the way to standby, recal in standby runs the
       ring, and the bench never exercises the count-based loss of lock, irq
       with its enable clear, or the registers after reset.
     - moderate
     - STANDBY reachable from both, CLOSE to REFRESH without lock, recal in
       standby marks the code stale, and cases for each.
     - Built, with a case for each sequence, the count-based loss of lock
       (late held low, two slips), irq with its enable clear, the refresh
       pattern, the wake's lead and the other exits from hold; the reset
       test reads every register and the reserved addresses. The logic bench runs 33 cases with none failing (sign-off run of commit 6c82b04).
   * - E10
     - The ring's supply passes through single via cuts at three to seven
       times their current rating.
     - serious
     - Via arrays and straps sized for band 7, code 31 at ff_cold.
     - Built. The ring's vring and vss leave it on met2 straps 2.6 and
       2.75 um wide through via2 arrays of 60 and 44 cuts and meet the
       mirror and the block's vss pin on met4 through via3 arrays of 48 to
       176 cuts. ``tests/test_supply.py`` reads the GDS and holds 31 hops of
       the vring, vss and vdd paths (``tests/cases/vco_supply_paths.toml``)
       to the kit's limits at I_ring = 4.4 mA, the block's vdd current of
       5.31 mA and the converter's 1.0 mA at band 7, code 31, ff_cold
       (``make currents CORNER=ff_cold``, extraction); the ring strap's via2
       array drawn as one cut fails it. That path file has since given way
       to a path over every column at 125 C (H15, H16).
   * - E11
     - The pump and ring nfets are drawn with different fingers, and the
       extraction carries no stress terms, so B moves unseen.
     - moderate
     - The ring nfet drawn as ten copies of the pump's finger.
     - Built: each unit draws the pump's cell ten times over, each in its
       own diffusion and tap ring. ``benches/vco/stress.sp`` (``make
       stress``, tt, the kit's devices with the drawn sa and sb) gives B
       over B without stress as 1.121 at code 0, 1.034 at code 16 and the
       lock point and 1.020 at code 31 with the first drawing's five 32 um
       fingers, and within 0.06 % of 1 over codes 0 to 31 with the ten
       copies (0.99994 at the lock point).
   * - E12
     - The pins sit inside the outline, there is no boundary, and the band
       straps stand at the antenna limit.
     - moderate
     - Pins at the cell's edge on met4, a boundary, stepped straps and a LEF
       abstract.
     - Built: all ten pins are met4 shapes at the outline (vctl, ipump, en
       and vss at the left edge, vdd, band0 to band2, outp and outn at the
       top), the outline is drawn on the boundary layer, and ``make layout``
       writes Magic's LEF abstract, which the LEF check of
       ``signoff/vco.toml`` passes (sign-off run of commit b6f4323, with DRC
       and LVS). Each band input comes down in met3 and
       joins its gates through a 2 um met4 jumper; Magic's antenna check
       finds nothing in the block, and finds the three band gates at 429
       against 400 when the input is one met4 run
       (``tests/test_antenna.py``).
   * - E13
     - At ss, 125 C, 1.71 V with res and cap low the divider counts to only
       3 % above the ring's top, and ``divider_counts_ok`` was judged by
       nothing.
     - moderate
     - A faster first cell, and a goal on ``divider_counts_ok``.
     - The goal on ``divider_counts_ok`` holds it at 1 in every sign-off run
       of ``signoff/pll.toml``. The first cell's modulus loop is faster
       (four devices wider, none on the input clock): the divider counts
       exactly to 2.3 GHz at that crossing against 2.03 GHz
       (``benches/divider/count.sp``, schematic, run outside CI).
   * - E14
     - The logic bench's parameters and the closed-loop plot come from the
       schematic, and a ring point with no edges after a code step was
       measured again alone, where it could count as started.
     - low
     - Parameters regenerated with every block change, and a point with no
       edges after a step counts as a start failure.
     - ``tests/test_vco_bench.py``: a stopped record after a code step counts
       as a start failure and runs nothing alone. ``make params`` regenerates
       the tt parameters and the closed-loop plot from the model bench's
       own measurement of the drawn block's extraction and the other
       blocks' schematics, and the file names what it was made on.
   * - E15
     - The 1:5 ring mirror's diode noise is 6 to 7 ps of the 8.0 to 9.3 ps of
       random jitter.
     - moderate
     - A source-degenerated mirror, or longer channels at a lower g_m/I.
     - Tried and not built: every mirror that cut the diode's noise by a
       useful amount (smaller or longer diodes, 1:5 source resistors)
       stopped band 7's current rising at the top of the control grid,
       where the converter's ring nfets lose saturation, and with a
       noiseless mirror the converter's ring cell alone gives 2.5 to 3.2 ps.
       The converter's share stays about 6.2 ps and is open in
       ``signoff/pending`` (``converter_noise``) with the attempts and the
       next step, a lower mirror gain.
   * - E16
     - The relock stretch row is held back by the half-LSB error at wake and
       by 24 preset cycles from deep standby.
     - low
     - A finer preset at wake and a shorter deep preset, once the binding
       rows stand.
     - Not built yet. ``relock_fast`` is printed as a stretch row.

Review of the plan revised after the extracted loop
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A rule that stops when the last 8 errors lie within 30 ps of their
       mean stops on the loop's slow tail, 119 to 245 ps from the final
       value, or on a turning point, and the window then carries that
       error.
     - serious
     - The settling run fits its last 30 errors to a constant plus one
       exponential at the slow time constant and stops when the fitted
       remainder is under 10 ps. The window starts at that constant, and a
       goal holds ``window_drift_ps`` at 5 ps or less.
     - ``lock`` bench at every corner and the goal on ``window_drift``:
       2.27, 4.40 and 4.21 ps at tt, ss_hot and ff_cold in the sign-off run
       of commit 7daebbe. ``tests/test_settle.py`` for the slow tail and the
       turning point. Since the drawn block's redraw the goal is missed at
       ss_hot (1.19, 6.40 and 1.04 ps in the sign-off run of commit
       b6f4323) and stands in ``signoff/pending``.
   * - W2
     - The DAC's own off-state current, 0.5 uA at tt and 3.3 uA at ff at
       125 C, was left out of the hold budget.
     - serious
     - In hold the string's bottom switch stays closed and its top opens,
       out opens through standard-Vt nfets, and a refresh closes the output
       only once the string is on.
     - Built (the bottom is tied to vss, as a switch there would never
       open). ``benches/dac/leakage.sp``: out's current into a held node is
       0.21 nA at tt, 18.8 nA at ss_hot, 19.3 nA at tt at 125 C and 19.0
       nA at ff at 125 C; the supply draws 41 nA, 555 nA, 3.87 uA and 35.9
       uA. Outside CI the hold deck, with the converter then in it, held
       vint within 0.105 and 0.129 LSB worst and 0.044 and 0.034 LSB
       between refreshes at tt and ff at 125 C, at 0.12 and 0.22 mW.
   * - W3
     - The lock and compare budgets could not be met, and the sign-off came
       to 71 to 81 minutes.
     - serious
     - The mismatch samples run calibration and the settling runs only,
       compare runs at N = 8, and the longest runs start first.
     - CI prints each run's ``cpu_s`` and the wall time. The tool starts
       runs in the order of the specification's rows, not of the benches, so
       the compare runs start late. At N = 8 the compare records need 100
       steps a ring cycle, so an N = 8 cycle costs about what an N = 16 cycle
       did. With the DAC's switch tree the compare runs took 655 to 692
       CPU-s and the lock samples 181 to 210 (sign-off run of commit
       6c82b04), within their budgets.
   * - W4
     - A zero of charge within 15 ps cannot hold when the pump is within its
       own 5 % mismatch.
     - moderate
     - The aim is the pump's own offset plus 10 ps of skew.
     - ``benches/pfd/charge.sp`` prints the zero, the pump's own offset and
       the aim at each corner, and the model bench prints ``pfd_zero_ps``
       against ``pfd_zero_aim_ps``: within 1.1 ps against 11.8 to 13.2 ps
       at the three corners (sign-off run of commit c1d266b).
   * - W5
     - During REFRESH the clock runs open at the stored code, up to 10 % off
       after a wide drift, while lock stood high.
     - moderate
     - lock falls on entry to REFRESH, and the datasheet says the clock may
       run several LSB off until standby.
     - The logic case ``lock_low_through_refresh`` holds lock low from the
       entry to REFRESH through STANDBY. The datasheet is not written yet.

Review of the standby circuits and the redrawn block
----------------------------------------------------

The loop with the linear PFD, the DAC's switch tree and hold, the standby
logic and the redrawn block was read in four parts side by side: the analog
netlists with small decks at tt and 125 C, the lock, compare and hold benches
against the records of a whole sign-off on a clean clone, the logic with
Icarus cases and static timing of its synthesis netlist on the kit's slow
Liberty, and the layout with its GDS, LEF and extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The Gray count, captured on the falling edge of ref, had to be
       decoded, subtracted and compared before the next rising edge: 21
       cells, -10.93 ns of slack at ss_n40C_1v60 on the synthesis netlist.
     - serious
     - One rising-edge stage after the second falling-edge stage, before
       the decode. Both ends of a count move alike, so the counts do not
       change.
     - Built, with J1's second stage (``rtl/ragwort_edge_sync.sv``).
       ``flow`` bench, ``slow_setup_slack_ns``: 0.317 ns, on the div_clk
       counter (sign-off run of commit 0188c6e); the count path through the
       two stages kept 13.9 ns in a flow run outside CI on the RTL of commit
       d1729c7. The logic
       bench's cold starts still take nine counts and pick the model's
       bands: cold lock 15.63 us at N = 8, 12 and 16 worst, against 15.65
       us before (``make logic``, outside CI).
   * - H2
     - With fb leading, ``late`` spans the rising edge of ref, so the catch,
       sampled and cleared on that edge, counts one pulse twice, and its set
       releases inside the flop's removal window.
     - serious
     - The catch sampled and cleared on the falling edge of ref, and
       ``late`` a false path in the flow, with that reason.
     - Built. Logic cases ``late_pulses_ref_leading_count_once`` and
       ``late_pulses_fb_leading_count_once``: 1, 2 and 3 pulses read as 1,
       2 and 3 late cycles, lock held. On the logic before the repair the
       fb-leading case fails (three pulses dropped lock). The logic fault
       now reads ``late`` on the falling edge and fails the late cases.
   * - H3
     - With ref_clk alone declared, 29 endpoints were unconstrained, the
       Gray crossing among them, and the stock platform held only the tt
       Liberty.
     - serious
     - div_clk declared asynchronous to ref_clk, the Gray crossing bounded
       by a data-path-only maximum delay, and the kit's ss and ff Liberty as
       the flow's slow and fast corners.
     - Built (``flow/``). ``flow`` bench, ``unconstrained_endpoints``:
       0 in the sign-off run of commit 0188c6e, held at 0 by a goal, and
       so are the lines that check_setup prints.
   * - H4
     - A wake while the refresh counter was at 0 to 6 cut the 4-cycle wake
       preset to 0 to 3 cycles, and at 0 to 2 left dac_hold high in LOCKED
       for good. The bench's enable check copied the RTL's override.
     - serious
     - A wake or a cleared enable in hold standby waits in STANDBY until
       the string has been on for the lead, whatever the refresh phase, and
       the wake preset then runs whole. dac_hold is high in STANDBY alone.
       The bench checks the enables of the architecture's state table.
     - Built. Logic case ``wake_at_each_phase_of_a_refresh``: at each of
       the 17 phases of a refresh pulse the string is on 8 cycles or more
       before the path closes, the full-DAC preset runs whole (then 4 cycles, 8 since H6), dac_hold
       stays low in LOCKED, and relock takes 0.56 to 0.70 us. On the logic
       before the repair it fails at phase 0 (no preset cycle), and the
       state-table check fails the 10 ms hold case there.
   * - H5
     - standby and recal written together during CAL_CODE, then standby
       cleared, reached LOCKED with stale set, so the next wake
       recalibrated. No register showed the standby mode in force.
     - moderate
     - recal restarts calibration in every state but RESET and STANDBY, and
       a calibration that completes clears stale. STATUS bit 13 shows deep
       while deep standby is in force.
     - Built. Logic cases ``recal_with_standby_in_calibration_clears_stale``
       (stale clear at lock, then a relock of 1.18 us with no calibration)
       and ``status_shows_the_standby_mode_in_force``.
   * - H6
     - At a wake the converter's enable draws charge from vctl and leaves
       vint 0.109 LSB off at the end of the wake preset in band 7; the hold
       deck has no converter.
     - serious
     - The converter and osc_en in the hold deck's wake, and an order or a
       preset length that leaves vint within 1/8 LSB.
     - Built (``ragwort/hold.py``): the hold deck's wake holds the converter,
       the D2S and osc_en, osc_en rising where the output path closes, and
       the wake preset is 8 cycles. Hold bench, outside CI: vint within
       0.028, 0.071 and 0.013 LSB of its code when the preset ends (4
       cycles: 0.091, 0.189, 0.058), goal ``wake_residue``. The wake step
       itself is 0.41 to 0.58 LSB against its 1/4 LSB goal, listed in
       ``signoff/pending`` with three orders tried.
   * - H7
     - The model's relock starts from an assumed vint of the lock voltage
       plus or minus 0.5 LSB, and its preset is 1.2 to 1.6 times faster
       than the transistor deck's.
     - serious
     - The model takes the measured preset step per band, and every wake
       case closes from the model's own preset result and wake step.
     - Built. The model bench fits one preset time constant per node in
       bands 0 and 7 (62 to 85 ns at vint across the corners, 217 to 300 ns
       to settle 8 LSB to 1/4 LSB), and the logic's wake cases start from
       the model's own hold or deep standby, the string's lead, the measured
       wake step and the preset; no case sets vint or vctl. Relock 1.32,
       1.58 and 1.58 us (model bench outside CI, model of the extracted
       loop).
   * - H8
     - The model continues the charge curve past 600 ps with a slope of 1,
       so its first correction after a 1 ns step is 1.5 to 2 times the
       transistor loop's.
     - moderate
     - The charge deck over 5 ns each side at every corner.
     - Built: the charge deck runs 33 offsets to 5 ns each side at every
       corner, fine within 600 ps, and the model interpolates it. The
       compare bench's first correction was not read again.
   * - H9
     - In lock the filter's lvt nfets on dac leak 3 to 8 nA out of vctl and
       vint at 125 C.
     - moderate
     - Standard-Vt nfets on dac, the preset settle checked again, and the
       model on the measured leakage.
     - Built: every switch facing dac is standard-Vt, the pfets too.
       ``filter/leakage_dac_off.sp`` at 125 C, outside CI: 0.44 and 1.28 nA
       worst on vctl and vint; preset 318 ns at ss_hot. The model bench
       measures the leakage in lock at its corner and the model applies it.
   * - H10
     - The D2S draws 0.81 mW in standby at the balance of its latch.
     - moderate
     - An en pin that parks one node of its level shifter low.
     - Built (``spice/d2s.spice``): 2.86, 39.0 and 1.27 nA with en low
       (``make d2s``, schematic), duty at 800 MHz 48.99, 48.79 and 49.24 %.
       The hold bench prints the whole block's standby power with the D2S
       parked: 0.110, 1.83 and 0.047 uW in deep standby.
   * - H11
     - The pump's mismatch and pulsed decks divide by the branch current,
       so every mismatch figure reads 8/9 of its value.
     - low
     - Normalise by the mean of I_up and I_dn.
     - Built: 3.25, 2.78 and 4.29 % at the corners and 3.11 to 4.29 % at
       the crossings (``make pump``, schematic), against 5 %.
   * - H12
     - Each settling run alone trades its constant against its time
       constant by several ps, and the window's static phase error is the
       mean of a window still moving.
     - moderate
     - Both runs fitted together, and the window's figure from its own fit.
     - Built (``ragwort/settle.py``, ``benches/lock.py``): joint constant
       and time constant over both runs, and the window's level from a fit
       whose time constant lies between one cycle and the runs' own. Lock
       bench at N = 16, ss_hot, outside CI: window drift 1.85 ps.
   * - H13
     - The settling run's integrator follows vctl with no mirror pole.
     - low
     - The measured pole ahead of the integrator.
     - Built: the lock bench measures the mirror's pole at the lock band
       (2.62 ns at N = 16, ss_hot) and puts it ahead of the integrator.
   * - H14
     - The logic's 10 ms hold case asserts 1/8 LSB on a model with no
       refresh kick.
     - low
     - The model takes the hold deck's kick.
     - Built: the model takes the hold deck's refresh kick per band, and
       the logic's 10 ms hold case reads 0.0088 LSB worst with it.
   * - H15
     - The supply paths are judged at the technology LEF's 90 C limits with
       the current at -40 C; derated to 125 C, eight or more hops fail.
     - serious
     - Every hop at 125 C against the limits times 0.37 at the hot lock
       current, and against the limits as given at band 7, code 31.
     - Built (``tests/test_supply.py``): the currents at ff, 1.89 V, 125 C
       from ``make currents`` on the merged extraction, 1.218 mA of I_ring
       at the 800 MHz lock point in band 4 and 4.660 mA at band 7, code 31.
       Every hop passes both; the ring's column via1 pairs carry 0.131 mA
       against 0.215 in lock and 0.525 against 0.58 at band 7. The path over
       every column found dmir on single cuts (9 and 10 hops over), now
       drawn on two-by-two pads.
   * - H16
     - The supply test lists one column in sixteen and never adds currents
       on shared metal, and passes a layout with 30 column via pairs cut to
       one.
     - serious
     - Hops generated for every column, with currents added where paths
       share a shape, and a planted fault on a column no path file names.
     - Built (``ragwort/vco_supply.py``, ``ragwort/supply.py``): 358 hops
       over the ring's 32 source columns, the mirror's 26 source and drain
       columns, dmir to the converter's units and the converter's return.
       The planted patch that leaves one inner nfet source column of the
       third half stage one via1 cut fails at that via in both cases, and
       the single-cut fault still fails.
   * - H17
     - The LEF gives no pin a USE or a DIRECTION.
     - moderate
     - Each pin's use and direction in the layout script, and a test.
     - Built: ``layout/vco.tcl`` gives every pin its use and direction, and
       ``tests/test_lef.py`` reads USE and DIRECTION of every pin in the
       LEF that ``make layout`` writes.
   * - H18
     - The schematic writes the ring in other finger widths than the
       drawing, so schematic and extraction use other model bins.
     - moderate
     - The schematic in the drawn fingers, and the tune table run again.
     - Built: ``spice/vco.spice`` writes the ring nfets w 8, the pfets w 16
       and the ring switch w 5 m 2, as drawn; LVS matches 202 devices and
       the merged extraction carries the same w, m and mult. The tune deck
       on the schematic gives 1768, 1545 and 2212 MHz at band 7, code 31,
       extraction factors of 0.923, 0.934 and 0.916 (outside CI).

Review of the plan revised after the standby review
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - One rising-edge stage ahead of the decode still left 20.93 ns of
       path at ss_n40C_1v60, about -2 ns of slack with the 5 % derate.
     - serious
     - A second rising-edge stage registers the decoded count before the
       subtraction and compares.
     - Built. ``flow`` bench, ``slow_setup_slack_ns``: 0.317 ns at the slow
       corner with the derate (sign-off run of commit 0188c6e), on the
       div_clk counter; the count path through both stages kept 13.9 ns
       in a flow run outside CI on the RTL of commit d1729c7.
   * - J2
     - Standard-Vt switches on dac still leave 0.7 to 2.3 nA at 125 C, and
       the off legs' lvt series switches were not counted; 1 nA cannot be
       met.
     - moderate
     - The off legs' series switches count as devices on dac, the aim in
       lock is 3 nA at 125 C, and the model takes the measured figure.
     - Built with H9: the in-lock leakage is 1.28 nA at worst at 125 C,
       and the model takes the figure its bench measures at the corner.
   * - J3
     - After cal_fail at the top end the ring ran on at band 7, code 31,
       and after a CLOSE time-out the loop stayed closed, until software
       acted.
     - serious
     - cal_fail and a CLOSE time-out park the ring, pump and DAC as deep
       standby does, with the code stale, until recal, a new N or enable.
     - Built in the logic. Logic cases ``target_below_band0_code0_fails``
       and ``target_above_band7_code31_fails``, ``close_timeout_flags_and_recal_leaves``
       and ``parked_tile_leaves_on_recal_new_n_or_enable`` check the parked
       enables over 100 to 300 cycles, stale, and each way out. The
       supply test holds band 7, code 31 at ff, 1.89 V, 125 C to the limits
       as given, and every hop passes.
   * - J4
     - div_clk at the ring's top frequency over 8 left the overshoot to 1.1
       times the top untimed.
     - low
     - div_clk at 1.1 times the top over 8, about 3.6 ns.
     - Built: ``flow/ragwort_ctrl.sdc`` declares div_clk at 3.59 ns
       from the highest extracted frequency, 2025 MHz at ff_cold.
   * - J5
     - The relock budget left out the string's 8-cycle lead before the wake
       preset.
     - low
     - Budget restated with the lead.
     - The logic's relock cases time the wake from the write that clears
       standby, so the lead is inside every relock figure, and the model's
       wake runs the lead and the 8-cycle preset from its own state.

Reading of the clock output's spur
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The README's spur rows read as clk_out's spur, but are vctl's ripple
       times K_vco; clk_out also carries a reference-rate spur from the
       divider's changing load on clk_int.
     - low
     - Both rows name their method and what they omit.
     - README.
