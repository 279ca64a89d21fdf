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
     - ``vco`` bench, ``f_max_mhz`` at ss_hot: 1531 MHz on the schematic in
       the sign-off run of commit 173dd66. The extracted figure waits for the
       drawn block.
   * - R2
     - A calibration trial or a full UP pulse drives the ring past a divider
       rated at 1 GHz, which then drops edges and reads slow.
     - serious
     - D2S and divider count exactly N up to 1.1 times the ring's highest
       frequency at each corner. The logic's check for a count that falls as
       the code rises is not built yet.
     - ``vco`` bench, ``divider_counts_ok`` at every corner: exact at N = 8,
       12 and 16 up to 1.1 times the top frequency (2093 MHz at tt) in the
       sign-off run of commit 173dd66.
   * - R3
     - With C fixed and R_F switched, and with C2 and the sampling lag, the
       bandwidth rose above 3.125 MHz in the upper bands.
     - serious
     - R_F, C and C2 are switched as n = 4 + band legs, so every loop time
       constant is the same in every band. f_c = 1.6 MHz, zero at f_c / 5,
       ripple pole at 8 f_c.
     - Filter impedance bench (``benches/filter/impedance.sp``): R_F of 9.0,
       4.51 and 3.29 kohm and C of 55, 111 and 152 pF at bands 0, 4 and 7 at
       tt (schematic). The model's bandwidth rows are not built yet.
   * - R4
     - osc_en low and div_rst high through calibration leave every count at
       zero, so every cold start ends in cal_fail.
     - serious
     - Calibration states run the oscillator and divider with the pump off.
     - Not built yet (logic).
   * - R5
     - Lock judged on matching counts cannot see phase, and a count sampled
       on the aligned edge reads one off at random.
     - serious
     - Lock is judged on phase through the PFD's ``late`` output, and the
       count is captured on the falling edge of ref.
     - PFD bench shows ``late``. The lock logic is not built yet.
   * - R6
     - Relock in band 0 took 2.16 us, and 2.7 us from deep standby.
     - serious
     - Band-invariant zero, nearer-code final count, hold standby keeps the
       DAC on, 24-cycle preset from deep standby with a DAC of 0.5 kohm or
       less.
     - DAC bench (Thevenin resistance). The relock row waits for the model.
   * - R7
     - With no PFD reset, a stale UP from the held divider pushes a fast ring
       faster until it slips a cycle.
     - moderate
     - The PFD has ``rst``, held with the divider and released on the next
       falling edge of ref.
     - ``lock`` bench closes through that sequence and prints
       ``first_correction_sign``: right at every corner and in every
       mismatch sample of the sign-off run of commit 173dd66.
   * - R8
     - At 1.89 V the DAC's code 0 sat above the window where range_low was
       judged, and a target below band 0, code 0 could not be told apart.
     - moderate
     - The window is the DAC's reach, and the range rows are measured at
       codes 0 and 31.
     - ``vco`` bench prints every band's frequency at codes 0 and 31. The
       calibration targets wait for the logic.
   * - R9
     - One cell per unit of B gave about 1,200 devices in the loop and a lock
       run of about 22 CPU minutes.
     - serious
     - One res_high_po segment serves both branches (pump cell ten segments
       under one nfet, ring cell one segment under a ten-times nfet) with a
       1:5 pfet mirror, and parallel cells are written with m.
     - ``lock`` bench prints ``cpu_s``: 1271 to 1418 s a run in the sign-off
       run of commit 173dd66, with about 700 MOSFETs in the deck.
   * - R10
     - Filter-resistor noise at 400 MHz at ff_cold at the bottom of band 0
       is about 7 ps alone.
     - moderate
     - n = 4 + band, so calibration keeps the degeneration voltage near
       mid-window.
     - Not built yet (model random jitter).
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
through again by hand against the plan and holds for it. The parts that they
concern are not built yet, so each rule is written into the description of
that part and each case stands in ``signoff/pending``.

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
     - Not built yet (logic). The PFD bench measures the width at which
       ``late`` rises.
   * - S2
     - Calibrated at N = 8, then N = 16 written in standby: the wake presets
       the old band, the ring must double its frequency, which needs vctl
       near 1.56 V, above the 1.33 V window. CLOSE has no exit but lock, so
       no flag is raised.
     - serious
     - A wake after N has changed since calibration goes to CAL_BAND. CLOSE
       gets a time-out that sets a flag and irq, and recal leaves it.
     - Not built yet (logic).
   * - S3
     - Calibrated at 1.89 V near code 16, then standby after the supply fell
       to 1.71 V: the DAC follows vdd, so the preset is 94 mV low, a 14 %
       frequency error, and relock takes about 2.1 us from hold.
     - serious
     - A comparator between vctl and the DAC refreshes the stored code
       before the loop opens for standby, and a relock case with supply and
       temperature changed since calibration is added.
     - Not built yet (logic, model).
