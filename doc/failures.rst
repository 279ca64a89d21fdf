Design failures
===============

Each failure met while the blocks were designed, with its cause and fix. All
were seen in schematic simulations of the block's own bench unless the note
says otherwise.

Oscillator, converter and D2S
-----------------------------

``m`` lost on resistors
  ``m`` on an instance of the project's own subcircuit multiplied the MOSFETs
  inside it but not the res_high_po resistors, so the converter's currents came
  out a third low. Each unit now takes a ``units`` parameter that is passed as
  ``m`` to every device.

Standard pfet too weak for the mirrors
  pfet_01v8 at l of 0.3 um and more has a high threshold, and at l = 1 um it
  passed about 1 nA at 0.9 V. The ring mirror and the pump's bias diode use
  pfet_01v8_lvt.

Cell switches starved by body effect
  pfet switches at the cell drains, with their well at vdd, passed about 1 uA.
  nfet switches at the foot of each degeneration resistor replace them.

kappa capped by body effect
  With the vctl nfets' body at vss, kappa stayed below about 0.8. The body is
  tied to the source, which needs isolated p-wells when the block is drawn.

Gate capacitance on vctl
  w = 32, l = 1 put 3.0 pF on vctl at n = 8. w = 16, l = 0.5 gives 1.2 pF at
  mid-window.

B drifting with vring
  An l = 0.5 mirror let B run from 44 to 69 over the window. l = 1 holds it
  within 43.6 to 54.8.

D2S duty cycle
  A weak restoring pair gave 45.8 % duty at 1.2 GHz. An equal-strength pair
  gives 48.5 %.

Start-up window too short
  The start-up bench first reported a failure at 159 MHz in band 0 because its
  window held too few cycles. The window was widened and the ring starts in
  every case.

A quieter ring mirror held by band 7's top
  The 1:5 mirror's diode is 70 % of the converter's noise into vring at the
  N = 8 lock point (tt, ``.noise`` of the converter into a held vring), and
  its g_m/I is 10.9 /V there. A smaller or longer diode (l = 1 at 10 to
  160 um, l = 1.5 at 45 um, l = 2 at 60 to 400 um) or res_high_po source
  resistors at 1:5 (0.5 and 0.1 kohm, 1 and 0.2 kohm) cut the noise power
  to 0.48 to 0.98 of the mirror's, but raise the diode's source-gate
  voltage at band 7's top current, where the converter's ring nfets then
  leave saturation at dmir: I_ring stops rising between vctl 0.77 and 0.85
  vdd, so the model bench's band 7 sweep cannot span its currents, or the
  mirror's step no longer fits one exponential at ss_hot (schematic, model
  bench and ``.noise`` decks, outside CI). The source resistors also add
  their own thermal noise and put the mirror's pole at 11.4 ns at 1 kohm.
  The quietest mirror that passes (l = 1, 160 um diode) takes 1 % off the
  converter's share, so the mirror is kept; with a noiseless mirror the
  converter's own ring cell would still give 2.5 ps at tt and 3.2 ps at
  ss_hot. The open item is in ``signoff/pending`` (``converter_noise``).

Drawn block
-----------

These were met while ``layout/vco.tcl`` was written, in Magic's full rules,
the kit's KLayout deck and the LVS of each sub-cell on its own.

Tap ring over generated rings
  Magic refused ("this layer can't abut or partially overlap between
  subcells") where the ring's outer tap ring lay over the bottom sides of the
  nfets' generated guard rings. The outer ring moved 0.6 um down, joined to the
  device rings by li strips.

Via pads beside gate straps
  In the ring, the via1 pads on the outer source columns came within 0.085 um
  of the wires that join the bottom gate contacts (met1.2). The generator
  alternates gate contacts top and bottom below l = 0.26 um, so the side wires
  were shortened to clear the pads.

Moving drawn shapes without their devices
  ``select area; move`` of a finished cell moved the painted wiring but left
  the generated device cells where they were, and DRC failed everywhere. Every
  shape is now drawn at its final place.

Unused gate pads too small
  The gate pad that the generator draws on the unused side of a single-finger
  device is 0.067 um2, under met1's 0.083 um2 (met1.6). Each such pad is
  widened in met1.

Nwell strip over a generated p-well
  Between the converter's isolated p-wells, an nwell strip overlapped by
  5 nm the p-well that the nfet generator draws 0.265 um beyond its guard
  ring, which Magic refuses. The strip starts clear of it.

No resistor layer in the GDS
  A GDS written after Magic's DRC style was switched to ``drc(full)`` had no
  RPM layer, so the converter's resistors extracted as res_generic_po and LVS
  failed. The GDS is written before any DRC style change.

Mirror too far from its well tap
  With the whole 1:5 mirror in one row of 26 fingers under one guard ring,
  the middle fingers sat about 16 um from the n-tap (LU.3, 15 um). The row is
  two halves of 14 fingers, each with its own ring, and an nwell bridge joins
  the two wells (nwell.2a).

Extraction twice as slow as the schematic
  Magic writes every finger of a drawn transistor as a device of its own, so
  the extraction holds 194 transistors where the schematic holds 81 (with m),
  and the ``tune`` deck at tt took 160.6 CPU-s on it against 81.8 on the
  same netlist with the fingers merged (one paired run, outside CI). Fingers
  that share gate, body and both channel nets are merged into one device
  with m, the drain and source areas and perimeters kept as their sum
  (``tools/merge_fingers.py``, ``make extraction``); the loop simulates that
  netlist. The ``tune`` deck gave the same f_max and f_min on both to seven
  digits at tt and ss_hot (1637.247 and 132.7836 MHz at tt).

Mirror fault refused by the extraction
  The first layout patch of the 1:1 mirror fault tied eight output finger
  pairs' drains to vdd and set the schematic's output device to m = 20.
  ``signoff extract`` then refused the layout: fingers with their gate on
  dmir and their channel shorted are not dropped as dummies. The fault's
  schematic now lists them as a tied-off device, and LVS matches.

Mirror fault on the tune deck gives no bottom figure
  Aimed at the drawn block's ``tune`` deck alone, the 1:1 mirror fault
  leaves band 0 at code 0 too slow for the deck's 15 ring periods in
  110 ns, so its bottom measures fail and the deck prints no value. The row
  ``vco_range_high`` fails at every corner for that, and the top's own
  periods in the same log read 414 MHz at tt (one run outside CI,
  ``signoff run signoff/vco.toml --only faults``).

Ring supply on single cuts
  The first drawing took vring from the mirror to the ring through one via2
  and one via3 cut at each end and a 0.4 um met2 strap, and the ring's vss
  through one via2 cut, while I_ring reaches 4.4 mA at band 7, code 31 at
  ff_cold against 0.48 mA a cut and 2.8 mA/um (design review E10). The
  ring's supplies now leave it on met2 straps 2.6 and 2.75 um wide through
  via2 arrays of 60 and 44 cuts, and meet the mirror and the block's vss on
  met4 through via3 arrays; ``tests/test_supply.py`` holds every hop of the
  paths in ``tests/cases/vco_supply_paths.toml`` to the kit's limits, and a
  planted single cut fails it. That path file has since given way to a path
  over every column (next note).

Supply paths judged at 90 C with one column each
  The supply test held one source column per rail to the technology LEF's
  limits, which hold at a junction of 90 C, with the current at ff_cold,
  and judged each path apart, so currents on shared metal never added and
  a copy with 30 column via pairs cut to one still passed (design review
  H15, H16). ``ragwort/vco_supply.py`` now builds a path for every source
  and drain column of the ring and mirror from each device's measured
  current at ff, 1.89 V, 125 C (``make currents``), ``ragwort/supply.py``
  adds the currents of paths through the same cuts or metal, and every hop
  is held at the 800 MHz lock current to the limits times 0.37 and at band
  7, code 31 to the limits as given. The ring's columns pass: their via1
  pairs carry 0.131 mA against 0.215 in lock and 0.525 mA against 0.58 at
  band 7, code 31.

dmir on single cuts
  The first path over every column found the mirror's diode current drawn
  through single cuts from the gate bars to the converter's bus: one via1 at
  each gate bar, one via2 onto the 0.36 um met2 strap, one via3 at each end
  of both channel drops, and one via2 at each end of the converter's 0.3 um
  met2 pin drop. At band 7, code 31 the 0.960 mA of dmir stood against 0.29
  to 0.84 mA on 10 hops, and in lock 0.231 mA against the derated 0.107 to
  0.178 mA on 9. Each now has a two-by-two pad of cuts, the strap is 0.8 um
  and the pin drops 0.8 um, and every dmir hop passes (worst 0.75 of its
  limit, on the gate bars' 0.23 um met1 at band 7, code 31).

Ring nfet's fingers unlike the pump's
  The pump nfet was one 16 um finger with 0.29 um of diffusion each side,
  the ring nfet five 32 um fingers sharing their inner diffusions. Magic
  writes no sa or sb, so no simulation saw B rise 12.1 % at code 0 and
  3.4 % at the tt lock point (``benches/vco/stress.sp``, tt, the kit's
  devices with the drawn sa and sb). The ring nfet is now ten copies of the
  pump's cell, each in its own diffusion and tap ring: B stays within
  0.06 % of its value without stress over codes 0 to 31 (same deck).

Band inputs over the antenna ratio on met4
  With the band inputs' pins moved to the top edge as one met4 run from the
  edge straight down to the band gates, Magic's antenna check found each
  band's NAND pfet at 429 against 400 on met4 (the first drawing's met3
  strap stood at 396). The run now comes down in met3, which no gate sees
  until met4 is etched, and a 2 um met4 jumper joins it to the gates; the
  check finds nothing (``tests/test_antenna.py``, which also plants the
  single met4 run and must find the three gates).

Via pads past a pin's edge
  Via3 arrays drawn cut by cut over the mirror's 1.2 um vring pin left
  their met3 pads 0.005 um past the pin, 218 met3 spacing errors. Each
  array is now drawn with met3 and met4 plates over its whole box. The
  ring strap's first via2 row sat below the strap's end and notched met2
  (four errors); the rows start inside it.

Outline twice its size
  The block's FIXED_BBOX was written in the .mag file's units (200 a um),
  but Magic's script session counts 100 a um, so the LEF abstract came out
  344.6 by 362 um. It is written at 100 a um: 172.3 by 181 um.

PFD
---

Charge per comparison above I_pump times the offset
  The PFD and pump delivered 1.14 to 1.33 times I_pump times the offset over
  +-150 ps, with the zero of charge at +29 to +33 ps (``pfd/charge.sp`` and
  the model bench's charge deck, tt, ss_hot and ff_cold). The start-lag
  nfets (w 0.42, l 0.5) had not pulled their node down when reset came, the
  pump's w 10 pfet switches loaded up and upb with about 19 fF against 4 fF
  on dn and dnb, and each steering pair broke before it made, so charge left
  on the mirror's drain at turn-on was still draining when the pulse ended.
  The lag stage is now at normal strength, the pump carries dummy gates so
  each output sees one steering pfet and one steering nfet, and the outputs
  come from a cross-coupled NOR pair (up) and NAND pair (dn) that make
  before they break. The slope is 1.035 to 1.062 at the three corners and
  three crossings run.

Zero of charge set by the output branches
  Once the output edges were skewed, the zero moved from -22 to +14 ps as
  the inverting branch grew from 0.6/2.2 to 0.9/3.3 um against the pass
  gate. At 0.75/2.75 it lies within 4.2 ps of zero at every corner and
  crossing run.

Late threshold read at the outputs' half-supply points
  With the edges skewed on purpose, up and dn read 1018 and 1203 ps of width
  at tt for one threshold. ``pfd/late.sp`` now measures each pulse between
  the edges that steer the pump (975 and 982 ps), and the model bench reads
  the threshold as the inputs' offset plus the reset delay, which is what
  the model compares.

A deck node named like a control vector
  A node ``mid`` in ``pfd/late.sp`` replaced the bisection's control vector
  ``mid`` after each run, so the bisection never moved. The node is now
  ``chan``.

Reset delay and late over the crossings
  Both pfet-timed delays span 1.5 to 1.6 times between ff at 125 C and ss at
  -40 C, wider than their windows, so no capacitor size holds both ends: the
  reset delay is 326.7 ps at ss, -40 C, 1.71 V against 200 to 300 ps, and
  ``late`` rises at 1.27 ns there against 0.8 to 1.2 ns. Not mended.

Pump
----

Mismatch read on the branch current
  The mismatch and pulsed decks divided by the pump's branch current, while
  I_pump is 32/36 of it since the bias diode took 36 fingers, so every
  mismatch figure read 8/9 of its value (ff_cold 3.88 % against 4.29 %).
  Both decks now divide by the mean of I_up and I_dn, the pulsed deck
  through two DC copies of the pump.

Mirror headroom
  Long-channel pfet_01v8 mirrors needed 1.16 to 1.35 V of Vsg at 80 uA, which
  left the converter no headroom. The mirrors are pfet_01v8_lvt (0.73 V at
  ss_hot).

Leakage with en low
  The lvt up mirror leaked 31 nA at 125 C through the up switch. Headers and
  footers of l = 0.5 um in every leg bring it to 1.3 nA or less.

DN leg headroom
  The dn mirror leg saw 1.2 V against the diode's 0.6 V, so dn ran about 2 %
  high, and a first series diode pushed it into triode at 80 uA. A wider,
  shorter series diode centres the mismatch.

Replica amplifier offset
  A small amplifier left 54 to 62 mV on the dummy node at ss_hot and 80 uA,
  worth 61 ps of static phase error. Wider loads and input pair bring it under
  12 mV, and an input pair of l = 2 um removes 9 to 11 mV of DIBL offset at
  15 uA.

Series diode at the cold crossing
  With ss devices at -40 C and 1.71 V the dn mirror leg mp2 had 0.20 V across
  it at 80 uA, at the edge of saturation, and the currents differed by
  9.1 %. lvt nfets for mn0 and mn1 gained only 0.09 V and their DIBL raised
  the dn current's slope over the window (7.6 % at ff_cold, 15 uA). A
  shorter, wider series diode (l 0.35, m 6) leaves mp2 0.31 V: 3.3 % at the
  crossing and 4.1 % at worst anywhere.

Filter and DAC
--------------

Lvt switches leaking into dac in lock
  In lock the DAC's open path pulls dac to 0.11 to 0.20 V, and the filter's
  lvt nfets facing it leaked 4.4 nA out of vctl and 8.4 nA out of vint at
  ff and 125 C (``filter/leakage_dac_off.sp``). Standard-Vt nfets at 1.5
  times their width (attempt 1) left 3.02 and 4.57 nA, and the series
  switches back at their old width (attempt 2) 2.27 and 3.47 nA: the
  sense-source currents showed diffusion junction leakage, about 10.8 pA
  per um of nfet drain at 125 C, not channel current, and the lvt pfet of
  vint's preset switch leaking through its channel at ff in the upper
  window. Every pfet facing dac is now standard-Vt at l = 0.15 too, whose
  junctions feed the node about 7.5 pA per um, and the vint switches are
  wider for the preset: 0.44 and 1.28 nA worst, with the preset settling in
  318 ns at ss_hot. The vint figure is the difference of about 9 nA drained
  and 10 nA fed at ff, 125 C, so a 20 % error between the kit's n and p
  junction models would move it by about 2 nA.

Converter's enable at the wake
  With the converter and osc_en in the hold deck's wake, osc_en rising on
  the edge where the output path closes drew the converter's source nodes'
  charge from vctl, which dipped 6 to 7 LSB, and vint followed: 0.41 to
  0.58 LSB of wake step, and 0.19 LSB still left when a 4-cycle preset
  ended at ss_hot (hold bench, outside CI). osc_en at the wake, before the
  path closes, gave -0.62 LSB in band 7 at tt, and a cycle after the close
  -0.15 LSB in band 0 (band 7 not run). The wake preset is now 8 cycles,
  which leaves 0.071 LSB at worst; the step itself is still over its goal.

Narrow standard-Vt switches
  Standard-Vt nfets narrower than about 7 um at l = 0.15 leaked 4 to 7
  times more per um at ff and 125 C: vint's leg switch at w = 5 gave
  4.63 nA. Every switch facing dac is 7.5 um wide or more.

Floating DAC output
  With the DAC off, its output floated to about 1.5 V at 125 C and the
  filter's off switches passed 25 to 35 nA into vctl and vint. The output is
  parked at mid-supply through 1 Mohm, which brings the leakage to 1.5 to
  1.8 nA.

Preset settling at ss_hot
  The high-cap corner gives 171 pF at n = 11, and the first preset path
  settled in 325 ns against 320 ns. A larger vint preset switch (46 ohm) and
  larger DAC switches give 273 ns.

Band 0 settling
  Off legs hang on the DAC node through hold switches of about 5 kohm a leg,
  which slowed band 0 to 352 ns at ss_hot. Hold switches of about 1 kohm a leg
  give 264 ns.

C2 high by a third
  Each switched leg's switches add about 0.1 pF, so C2 came to 2.39 pF at
  n = 8. The MIM part of C2 is trimmed to restore n x 0.225 pF.

DAC end-point error
  About 9 ohm of string switch put code 31 0.28 LSB low. The first and last
  string steps are trimmed, which leaves 0.054 LSB or less.

Regular-Vt switches mid-window
  A 10 + 10 um regular-Vt gate is about 1.1 kohm at 1.71 V mid-window because
  body effect leaves both devices near threshold. Every analog switch is lvt.

Park that pulled the hold (E3, W2)
  The park held out at mid-supply through 1 Mohm, and in hold standby the
  preset switches passed its pull to vint: 40 to 430 nA, up to 16 LSB after
  1 ms. The DAC with the switch tree has no park: with en low its string's
  top opens and its bottom stays tied to vss, so the taps sit near vss and
  the open devices at out are reverse-biased, and out opens through
  standard-Vt devices. Out's own current into a held node is then 0.2 nA at
  tt and 19 nA at 125 C (``benches/dac/leakage.sp``).

Refresh closed on an uncharged tree
  With en low the taps and the tree's switch capacitance sit at vss, and
  they charge in about 20 to 27 ns once the string turns on. With one cycle
  between en and the output path closing, each refresh and the wake pulled
  vint 1.65 to 2.14 LSB at tt (hold deck). The lead is now 8 cycles
  (``RefreshLead`` in the logic's package), after which code 31's tree
  output is within 0.5 mV at tt and 2 mV at ss_hot.

Channel charge at the output path
  Opening the path left a -2.8 mV step at code 0 at tt from the nfet's
  channel charge. Dummies at out, 0.63 of the nfet and half of the pfet,
  cancel it. With pass and passb from an inverter chain their edges were 1
  to 2 ns apart and the dummies doubled each kick to 4 mV; equal drivers on
  fast complements ramp them together.

Tree's pfets as wide as its nfets
  The Thevenin resistance reached 519 ohm at code 23 at ss_hot. The tree's
  pfets are 1.5 times its nfets.

Tree's tail in the oscillator bench
  The tree's own capacitance hangs on the string, so after a code step the
  DAC's output into the converter's gates jumps most of the way and then
  creeps with a tail of about 18 ns. The oscillator bench gave each code
  20 ns, and at ff_cold it read three points without a steady period
  (vctl still 14 mV short of code 16) and no band overlap (sign-off run of
  commit f8cde2d); its operating point at band 3 also left vctl at 0.88 V,
  off the code. Each code now gets 80 ns, the first one too: 0 failures
  and 406 % overlap at ff_cold (outside CI), at 571 CPU-s against 235.

Preset settle with the tree at ss_hot
  At 2.52 mW the string met 0.5 kohm but the 8 LSB preset step took up to
  399 ns at ss_hot against 320 ns, res_high_po being 18 % higher there. At
  3.29 mW (tt) it is 331 ns in band 7, still over; the old decoder DAC gave
  274 ns at nearly the same resistance, so the tree's own capacitance slows
  it, not its resistance (wider code buffers gave 326 ns, lvt path devices
  330 ns). Open, in ``signoff/pending``.

D2S in standby
  With the ring stopped both of the D2S's inputs sit low, its level
  shifter's nodes float between the rails and a restoring inverter
  conducts: 0.23 mW at tt in an operating point with the latch set, 0.82 mW
  at the latch's balance (the hold bench's whole-block operating point).
  The D2S has no enable yet; open in ``signoff/pending``.

Divider and clock buffer
------------------------

Charge sharing in the first TSPC stage
  With the clock pfet at the supply end of the stack, a precharged node shared
  charge onto the floating first-stage node and flipped a modulus flop. The
  clock transistor sits next to the internal node in the first stage and next
  to the output in the third.

Charge sharing in the swallow flop
  With prog = 0 and the mod nfet on top of the stack, a charged stack node
  lifted the first-stage node to 0.6 V and gave a first period of 8 at N = 16
  at ss_hot. The static prog transistor now sits on top.

Modulus path too slow
  At 2 GHz at tt the modulus path was longer than one input period. lvt nfets,
  wider first-stage devices and a stronger fout driver fix it.

First count wrong after reset
  Clearing every flop made the first output come after 8 or 16 edges rather
  than N, and a release while the input was high gave N - 1. fout is cleared,
  mod is set, a separate output flop clears low, and a latch lets rstb rise
  only while the input is low.

Count bench delay
  The count bench assumed the first output came exactly N edges after release,
  and printed about 600 ps at high frequency. The delay is taken from the last
  input edge before the output edge.

Loop and benches
----------------

vctl kicked at loop close
  The first transistor loop at tt slipped a cycle before it locked. While the
  pump was disabled its bias diode was cut off, the converter's pump branch
  pulled ipump to 0 V, and at close ipump climbed back to 1.2 V. Through the
  converter's gate-drain capacitance this kicked vctl up by about 95 mV, and
  the ring ran 10 % fast for tens of nanoseconds. The pump now keeps its bias
  running while disabled and parks its two output legs on the dummy node, so
  enabling it only moves each leg's current from the park switch to the
  steering node. The kick is under 0.8 mV at every corner (pump enable
  bench).

Pump enable switches in the wrong place
  Switches at the sources of the output legs let the source nodes drift while
  disabled, and the dn step at enable dipped vbn by 110 mV for 40 ns (kick
  10.9 mV). Drain switches without park switches left the drains at the rails
  (kick 14 mV). Drain switches with park switches fix both. Large drain
  switches (w = 40, l = 0.5) raised the pulsed static phase error to 49 ps at
  ff_cold, so they are w = 10 and w = 2 at minimum length (33.8 ps).

Calibration read during start-up
  The oscillator runs that pick the preset codes averaged the ring's first
  cycles after start-up, which read 764 MHz where the ring settles at
  811 MHz. The measurement now starts after 16 periods (20 ns at least).

Restart with other solver options
  The lock bench's settle run bypassed still devices and its fine run did
  not. Bypass moves the free-running frequency by about 0.04 %, so the fine
  run started with a frequency step, and at ss_hot the phase moved by 60 ps
  over its ten cycles, which read as 40 ps of deterministic jitter. Both runs
  now use the same options.

Numerical wander from device bypass
  With bypass in both lock runs, the loop's phase error moved by 10 to 30 ps
  from cycle to cycle in lock and the deterministic jitter read 35 ps at tt.
  A fine run without bypass from the same state moved smoothly. Bypass saves
  nothing in the fine run and more than half of the settle run, so it stays
  until the settle run is fast enough without it, and the deterministic
  jitter row stays open.

Lock bench
----------

Window start at N = 8
  At N = 8 the window's first comparison landed 19.2 ps from its intended
  start at tt and 2095 ps (about one ring cycle) at ff_cold. The start was
  predicted from two open-loop points that do not bracket the lock point at
  N = 8, whose gain guess suits N = 16, and the divider's first edge could
  count a different ring cycle where a ring edge falls near its release. A
  short run of the same window deck now reads where the first comparison
  lands and moves the reference by the difference (within 1.3 ps in every
  run), and calibration takes a third open-loop point when the lock voltage
  lies more than 2 mV outside the first two.

Window fit on the settling runs' time constant
  With its time constant fixed at the settling runs' 27.7 cycles, a fit of
  the window's ten errors at N = 16, ss_hot put the level at -7.2 ps, where
  the window falls from 10.1 ps with about 3.6 cycles and ends flat at
  4.3 ps. The window's time constant is now free between one cycle and the
  settling runs' own: 3.8 ps, with a residual of 0.23 ps.

No room for one run
  Without bypass the whole loop costs about 5 ms a Newton iteration, 16 ms a
  time step at 200 steps a VCO cycle and about 54 CPU-s a reference cycle.
  From the preset code the loop keeps a slow tail of 0.4 to 0.5 us and needs
  about 100 cycles to come within 5 ps, over 2000 CPU-s at 50 steps. Steps
  densified in the window alone do not help either: the ring runs 0.034 %
  faster at 50 steps than at 200 (806.70 against 806.43 MHz at tt, band 3,
  vctl 0.98 V), the same size as the bypass shift that spoiled the first
  loop's window. The bench therefore uses the specification's two runs: an
  acquire run from the preset code with about 2 ns of error (50 steps a
  cycle, bypass on), which gives lock, the lock time and the sign of the
  first correction, and a window run that starts closed at the measured lock
  voltage with its first compared edges aligned, at 200 steps and no bypass,
  which gives the static phase error, the deterministic jitter, the window's
  drift and the power.

Breakpoints cut the integration order
  A PWL or XSPICE breakpoint grid that was to densify the steps cuts the
  integration order to 1 at every point, and a PWL also cuts the next step
  to a tenth. ``stop when`` with ``resume`` does change the step limit in the
  middle of a run in ngspice 45 (tried on an RC deck), but the frequency step
  above ruled it out.

Lock voltage from points too close together
  The first ff_cold window run took the oscillator's slope from a 50-step
  band point only 1.8 mV from its 200-step point. The slope came out about a
  third of the real one, the lock voltage about 3 mV off, and the window read
  295 ps of static phase error and 48 ps of jitter. The lock voltage now
  comes from two 200-step points at least 2 mV apart, each read over a whole
  divider cycle.

Start transient in the window
  The window starts with the phase error at 0 ps and rises to the static
  phase error, about 0.6 of the rest left a cycle. Over the last four to six
  cycles the periodic time interval error is 5.4 to 8.2 ps, mostly the
  alternation of ring periods from the divider's first stage, and the
  10-cycle figure reads 12 to 16 ps with the drift of the start in it.

Window not settled in two mismatch samples
  In the sign-off run's four tt mismatch samples the window's drift read 1.3,
  10.2, 23.5 and 34.1 ps, and the deterministic jitter beside it 7.2 to
  31.0 ps, so those windows started off their lock point. The likely cause,
  not yet shown: the lock voltage comes from calibration decks that do not
  hold the same devices as the loop deck, and in a small test ngspice's
  mismatch draws changed with the order of the devices, so a sample's
  calibration can see other draws than its loop. The
  deterministic jitter row is judged at the three corners, where the drift
  is 6.9 to 10.8 ps. Not changed yet.

Acquired on a slewing loop
  The acquire run's rule (16 of 28 comparisons within 1 ns) read acquired
  with ss_hot at -123 ps and still moving 30 ps over its last 8 comparisons,
  and with one mismatch sample at -645 ps moving 106 ps. A rule on the last
  8 errors within 30 ps of their mean stops on the loop's slow tail too. The
  acquire run is replaced by two settling runs, from +2 ns and -2 ns, whose
  oscillator and dividers are one behavioural phase integrator fitted to the
  bench's own open-loop points, and the settle is read from a fit of the last
  30 errors to a constant plus one exponential (``ragwort/settle.py``).

Feedback edge skipped by the time step
  The first behavioural phase integrator drove its output from an ideal
  source. The time-step control then stepped across the feedback edge, and
  the settled phase error wandered 5 to 10 ps from cycle to cycle. The
  output now follows the edge through 10 ps into 1 pF, whose charge the
  step control must resolve, with ``chgtol=1e-16``, and the wander is about
  1 ps.

Settling run's cycle limit
  At ss_hot the slow time constant read 23 to 27 reference cycles and the
  two runs settled at 128 and 140 cycles, too close to a limit of 150. The
  limit is 200 cycles, eight time constants of the slowest corner.

Reference delay read with the PFD held
  The open-loop points hold the PFD in reset, and the reference buffer into
  that PFD is 8 ps faster than into a running one (115.0 against 123.0 ps
  at tt). The window run placed its first comparison with the held figure
  and started 6.4 ps low of the settled error. The calibration now times the
  buffer into an idle PFD in a deck of its own.

Window started on aligned edges
  From aligned edges the window carries its own settling. At tt it read
  21.45 ps of deterministic jitter and 25.01 ps of drift, against 6.72 and
  0.67 ps from the settled error (schematic block, runs outside CI). Its
  first correction at a 1.6 ps start error also read the wrong sign. The
  window now starts at the mean of the two settling runs' constants, and
  ``locked`` takes the first correction of the settling runs (2 ns) as well
  as the window's.

Settled on an early fit
  In the sign-off run of commit bffa319 the tt settling run from +2 ns read
  settled at cycle 51 with a constant of 21.3 ps, from a fit on an 11-cycle
  time constant while the fast mode still mixed into its 30 errors; the
  fits at cycles 56 to 60 failed and put the constant near 9 ps. The window
  started 15.4 ps out and drifted 6.3 ps, over the 5 ps goal. A run now
  settles only when the fit at its last cycle passes, its settle point is
  the first cycle from which every later fit passes, and its constant is
  the last fit's (``tests/test_settle.py`` holds that record).

Window drift at ss_hot
  With that rule the window drifts 2.74 ps at tt and 5.01 ps at ss_hot
  (lock bench outside CI on the sign-off's netlists). A joint fit of both
  settling runs puts the behavioural loop's lock point at 9.7 ps at ss_hot
  and 10.0 ps at tt, while the transistor window settles onto 3.5 and 6.5 ps
  within its first cycles, the loop's fast mode. The settling runs'
  feedback edge comes from the behavioural divider, whose tanh edge meets
  the PFD's input threshold a few ps from where the transistor divider's
  does. Not mended: the goal stands in ``signoff/pending``.

First correction read at the settled error
  With the linear PFD the window run at tt read a first correction of the
  wrong sign and ``locked`` 0, with spe 9.3 ps and drift 1.5 ps (run
  outside CI). Started at its settled error, the loop's first comparison
  sits at the PFD's zero of charge, 1.5 ps from the settled constant, so its
  sign is the noise's; and the bench read up and dn alone, whose widths the
  new output pairs skew on purpose (180 ps apart at tt). The old PFD passed
  only because its zero of charge lay 30 ps out. The window now ends with
  one comparison whose reference edge comes 20 ps late, and the sign is
  read from both outputs of each steering pair against the window's
  median: at tt the kick read -20.5 ps at the inputs and -21.5 ps of
  steering, and the loop locked.

Own halts read as an interrupted run
  The settling runs halt ngspice at each check with ``stop when``, and
  ngspice reports each such halt as an interrupted simulation. When the
  pipe-mode run took the log check that every other run takes, that check
  failed every settling run, and a whole sign-off on a clean clone gave no
  lock figure. The bench now drops only the interruptions that follow one
  of its own stops, no more of them than it asked for, and a test runs the
  halts on a small deck.

Window drift moved by the redraw
  The window run's drift at ss_hot rose from 4.29 ps on the first drawing to
  6.98 ps on the redrawn block, over the 5 ps goal (sign-off run of commit
  035996c). Two changes each moved the settling runs' constant by about 1 ps
  more than the transistor window's level (lock bench at ss_hot, outside
  CI): the same extraction with the ring nfets written as five 32 um
  fingers read 5.67 ps, and without the outputs' 36 um met4 runs to the
  top edge 5.55 ps. The ring now sits against the top edge, with 2.5 um of
  met4 to its output pins: 6.40 ps. The goal stays open in
  ``signoff/pending``.

Compare bench
-------------

Model read over a short window
  With the model's response cut to the transistor run's window, the model's
  tail (still about 30 ps at cycle 50) shifted its final level and tt read
  16 % and 6 %, a false pass. The model now runs 300-cycle windows of its
  own.

Charge per comparison not I_pump times the offset
  The model and the transistor loop agree over the first cycles after each
  step, but the transistor loop's tail decays about twice as fast, and no
  one set of linear loop parameters fits both steps. The PFD, pump and
  filter at the tt lock point (band 3, code 17) deliver a charge per
  comparison of 1.35 times I_pump times the offset between -61 and +61 ps,
  1.13 times between +61 and +204 ps and 1.01 to 1.05 times beyond 500 ps,
  with its zero near +33 ps, where the model takes 1.0 and a zero at -2 ps
  from the pump's DC mismatch. The model's small-signal pump gain near lock
  is therefore low by 10 to 35 %, and so are its loop bandwidths. The model
  must take the measured charge per comparison. The model bench now
  measures the charge per comparison at its lock point and the ring
  mirror's pole in each band, and the model takes both. With the PFD still
  nonlinear (slope 1.28 at the lock offset, zero at +36 ps) and the
  schematic oscillator block, the compare bench at tt then read 9.3 % on the
  phase step and 4.9 % on the frequency step, against 29.5 and 15.7 % before
  (run outside CI, ``build/h_cmp_old``).

Bandwidth over its limit on the measured charge
  With the linear PFD (slope 1.07 at the lock offset) and the mirror's pole
  of 2.2 to 4.4 ns, the model on the drawn block's extraction gave 2.39 to
  3.16 MHz over every band, N and corner: 3.16 MHz at N = 8 in band 0 at
  ss_hot, over the 3.125 MHz limit, and 2.4 to 3.2 MHz against the 2.125 to
  2.875 MHz of the design target (model bench runs outside CI,
  ``build/h_mx``). Scaling the pump current in the model's parameters put the
  centre at 0.90 of it. Attempt 1: the pump's bias diode mp0 at 36 fingers
  against its legs' 32, so I_pump is 0.89 of the converter's pump branch:
  2.13 to 2.80 MHz (-14.6 to +12.0 %), peaking at most 1.57 dB (model bench
  on the extraction, ``build/h_mx2``). The spread of 1.31 between band 7 at
  N = 8 and band 0 at ss_hot leaves 3 % of room inside the +-15 % target.

Records cut and read apart
  The transistor record was cut at 1.15 times the model's settling time plus
  5 cycles, while the model was read over 300 cycles a step, each final level
  was the mean of its last 5 samples, and the frequency step's baseline sat
  on the phase step's still decaying tail. Read that way the model differed
  from itself by 15 to 71 %. Both records are now cut at the same cycles and
  read by one function (``ragwort.steps.read_steps``). Because the windows
  end on the slow tail, the final level is the constant of a fit of a
  constant plus one slow pole to the later half of both windows, and the
  frequency step's baseline is that fitted tail carried on. On the model's
  own record at tt the cut reading differs from the 300-cycle one by 0.6 and
  0.2 %. This replaces the model's own 300-cycle windows above.

Steps too coarse at N = 8
  At N = 8 the ring runs at 400 MHz, and 50 steps a ring cycle is a 50 ps
  step, twice the absolute step of the earlier N = 16 runs. The records
  wandered 3.7 ps rms from cycle to cycle at tt, the transistor loop's phase
  step settled in 813 ns against 621 ns at 100 steps, tt read 17.4 and 3.5 %
  against 26.6 and 14.7 %, and at ss_hot the tail broke into plateaus that
  the reading refused (schematic block, runs outside CI). Device bypass
  moved the response further (209.5 % at tt). The bench runs at 100 steps a
  ring cycle, so an N = 8 cycle costs about what an N = 16 cycle did at 50,
  and the compare run does not fit its budget.

Oscillator bench
----------------

Slow settling after a code step
  At the bottom of a band the ring mirror's gate pole is slow: a code step
  settles to 1 % in about 20 ns at tt and about 50 ns at ss_hot in band 0,
  and with a 20 ns settle the low bands at ss_hot read up to 6.5 % low. The
  bench checks each point's drift across its window, and a point that is
  not steady after its step is measured alone from its own operating point.

Bad operating point with the divider in the deck
  The oscillator decks that carried the divider found an operating point
  with vctl at 0.85 V instead of 1.27 V and 53 mA in the converter, and were
  still recovering when they measured: band 0, code 31 read 674 MHz at
  ss_hot against 709 MHz from a clean start, which put the least band
  overlap at 251 % instead of 270 %. The oscillator decks no longer carry
  the divider (the buffer and its kit load stay), and the divider is checked
  in its own deck.

Latch state forced by .ic
  Holding one ring node low or high at the start sometimes puts the ring
  into a fight with the held node, about 60 mA in the converter at t = 0,
  and it takes 25 to 55 ns to recover. Band 0, code 0 and band 7, code 31
  get 12 periods to start, which covers it in every kept run. A stimulus that
  does not clamp a ring node would remove the hazard. Not changed yet.

Stopped ring measured again alone
  A point whose ring stopped after a code step was measured again alone from
  a latch state, where it could start and count as started. A point whose
  window holds no edge after a step now counts as a start failure as it
  stands. A point that still runs without a steady oscillation is measured
  alone as before.

Clock edges between steps
  The sign-off run of commit ae611f4 on a clean clone read one start failure
  at ff_cold: band 0, code 0 from outp high ran from 5.5 ns on, but its
  period "drifted" 1.5 % across its window, against 1 %. The run took 50
  steps of a 6.7 ns period, so the D2S's 50 ps edges fell between steps and
  their interpolated crossings moved each period by up to 1.5 %; at 30 ps
  steps the same deck gave periods within 0.15 %. Every held-code run now
  steps 25 ps or less, which costs more only where the band's top is under
  800 MHz.

Spur bench
----------

Offset read from vctl alone
  The first spur runs solved for the offset of zero net pump charge from the
  drift of vctl. The filter's inner settling (about 30 ns between vctl and
  vint) read as drift, and the offset came out about 12 ps wrong, which left
  a ripple at f_ref far above the one in lock. The charge is now taken from
  vint and vctl together.

Header written over the sign-off tool's
  The bench wrote its seeded header as ``header.spice`` in its run folder,
  which is where the sign-off tool puts the corner's header, so the header
  included itself and ngspice crashed on its first deck at every corner of
  the first sign-off run. The seeded header now has a name of its own, and
  the bench refuses a header that would include itself.

Mismatch redrawn between runs
  Without a seed, ngspice draws new mismatch in every run, so the two offset
  runs and the final run saw different pumps. Every deck of the bench now
  sets the seed of its sample.

Zero drift beyond both final runs
  In the sign-off run of commit 035996c mismatch sample 2 at tt gave no
  spur: the search's line put the first final run at -8.8 ps, whose drift
  (1.42 uV a period) called for a second at -14.1 ps, and that one drifted
  1.06 uV, so the drift had flattened between them and its zero lay 3.9
  times their spacing away, past the bench's limit of 2. The next final
  run now goes between the runs nearest zero drift on either side (here
  the search's -30 ps run and the last final), and a third may follow when
  zero still lies too far beyond the two finals. Rerun on that sample's
  header and cells: -80.7 dBc from two final runs, zero drift 1.5 of the
  way between them.

Control logic
-------------

Flop with both asynchronous controls
  The catch flop of ``late`` was first written with an asynchronous set from
  ``late`` and an asynchronous reset, which the SystemVerilog front end of
  the synthesis refuses. ``late`` or reset now loads the flop at once, and
  each reference edge clears it while the first synchroniser stage takes its
  old value.

Asynchronous load with no cell (second review E8)
  That load of ``late`` or reset left one flop that the mapping to sky130hd
  cells could not map, so the stock flow would stop in synthesis. ``late``
  now sets the flop asynchronously while out of reset and each reference
  edge clears it synchronously; ``rtl/check.sh`` maps to the kit's sky130hd
  cells as the stock flow does and fails on any cell left unmapped.

Standby ignored after a failure, lock raised on the way to standby (E9)
  STANDBY was reachable only from LOCKED through REFRESH, and CLOSE went to
  LOCKED before it looked at standby, so a failed tile kept its ring running
  and standby set during CLOSE raised lock for one cycle. STANDBY is now
  reached from a failed calibration and from a CLOSE time-out with the code
  stale, CLOSE goes to REFRESH when standby is set, and recal in standby
  marks the code stale and stays.

DAC order on the other exits from hold
  Clearing enable or a recal in hold standby closed the DAC's output path in
  the same half-cycle as its string turned on. dac_hold now stays high one
  cycle longer whenever dac_en was low.

Hold entered on a code the DAC had not driven
  REFRESH may store the code before the one it last drove, and hold
  standby opened the DAC's output path one cycle later, so at ss_hot vint
  was held 0.72 LSB from the stored code until the first refresh, 10 us on
  (the model bench's ten-millisecond hold case, model at ss_hot). The DAC
  now drives the stored code for 16 cycles (``StoreSettle``) before the
  pulse's trail.

Slips won back before a count sees them
  The phase detector wins back a slip of two dropped edges within about ten
  cycles, so one slip never moves a 64-cycle count. The count-based loss of
  lock case uses two slips two cycles apart in the middle of a count; that
  loss catches slips that stack up or a lasting frequency error.

Count path too long for the slow corner (design review H1, J1)
  The Gray count was captured on the falling edge of ref and decoded,
  subtracted and compared before the next rising edge, 21 cells in 10 ns, which
  a synthesis netlist missed by 10.93 ns at ss_n40C_1v60. Two rising-edge
  stages now follow the falling-edge pair, one before the decode and one
  after it. In the flow bench that path has 13.9 ns of slack at the slow
  corner with the derate (flow bench outside CI, on the RTL of commit
  d1729c7), and the cold starts take the same nine counts.

A late pulse counted twice (H2)
  With fb leading, ``late`` spans the rising edge of ref, and the catch was
  sampled and cleared on that edge while its set was still active, so one
  pulse read as two late cycles and three pulses a cycle apart dropped lock.
  The catch is now sampled and cleared on the falling edge, far from every
  pulse of a loop near lock.

Wake preset cut short inside a refresh pulse (H4)
  A wake while the string was already on for a refresh went straight to CLOSE,
  and the output stage held dac_hold high until the string had been on for
  the lead, which ate into the 4-cycle preset, or, when dac_en fell first,
  left dac_hold high in LOCKED. The bench's enable check copied that override
  and passed it. A wake or a cleared enable now waits in STANDBY until the
  string has been on for the lead, the override is gone, and the bench checks
  the state table's enables.

Stale after a recal that never recalibrated (H5)
  recal written with standby during CAL_CODE only marked the code stale, and
  the calibration already running then reached LOCKED with stale set, so the
  next wake recalibrated. recal now restarts calibration in every state but
  RESET and STANDBY, and a calibration that completes clears stale.

Ring running after a failed calibration (J3)
  After cal_fail the logic stayed in CAL_CODE with the ring at the end code and
  the DAC on, and after a CLOSE time-out the loop stayed closed, both until
  software acted, which left the drawn block at band 7, code 31 for as long as
  nobody did. Both now park the ring, pump and DAC as deep standby does.

Divider counter as a ripple chain
  The stock platform maps every adder to a chain of half and full adders, which
  made the div_clk counter miss its 3.59 ns period by 1.04 ns at the slow
  corner (flow run outside CI). The flow configuration turns that map off
  (``ADDER_MAP_FILE``), and the counter has 0.32 ns of slack there (sign-off
  run of commit 0188c6e).

Loop model
----------

Charge record ending at its last window
  With the charge deck taken to 5 ns of offset, the last comparison's window
  ended exactly at the transient's stop, and rounding put it 0.7 fs past the
  record. The transient now runs 2 ns past the last window.

Long comparisons unsettled hot
  At 1.71 V and 125 C on a typical die the comparisons at 5 ns had 374 and
  499 nA left of 23.5 uA at their window's end, because the pump's slow tail
  of about 6 ns grows with the pulse. Each window now lasts a period plus
  three times its offset.

Charge deck's time step
  In the model bench's charge deck a 50 ps maximum step moved the input
  offsets by up to 3 ps and the charges by up to 40 ps, and 30 ps stopped
  on a time step too small. A 20 ps step holds through the whole run; a
  breakpoint grid meant to keep fine steps near each comparison alone cost
  nearly as much, because ngspice shrinks the step after every breakpoint.

Comparison settled to 0.2 % of I_pump
  At ss_hot the 600 ps comparisons still carry 4 ps of I_pump in their
  window's last nanosecond: the pump leaves a 4 to 6 ns tail in vctl. Taking
  out what each comparison leaves in the next moved the zero by 0.6 ps and
  the slope by 1e-4, so a comparison counts as settled under 1 % of I_pump.

Phase step lost
  A reference phase step moved the reference edges but not the span that the
  oscillator ran through, so only one comparison saw the error. The cycle
  that a step lengthens now runs the oscillator over the added time.

Stall at long times
  The model kept absolute time inside a cycle, and after about 10 ms of
  simulated time its piece boundaries fell back onto the present time and
  the cycle never ended. Times inside a cycle are now counted from that
  cycle's reference edge.

PFD release a half cycle late
  The model applied ``pfd_rst`` from the reference edge, but the logic
  releases the PFD on the falling edge before it. When the first feedback
  edge came just before that reference edge, the model's PFD missed it, the
  reference set up for a whole period, and vctl took a kick that cost
  about 0.9 us of relock at every corner (2.12 us at ss_hot). The model now
  lets a PFD just released see a feedback edge in the half cycle before its
  first reference edge.

Random jitter
-------------

Converter over its share
  The noise estimate puts the converter's share at 6 to 7.6 ps at N = 8,
  against 2 ps in the budget, so random jitter is 8 to 9.7 ps against the
  6 ps target and within the 12 ps limit. A breakdown at tt puts most of it
  on the channel noise of the 1:5 mirror's diode, which the mirror raises 25
  times in power, then on the output device and the ring cell's resistor. A
  mirror with a lower g_m / I (longer channel or source degeneration) is the
  lever. Not changed yet.

Kick run stopped at its end
  At ss_hot the model bench's kick transient failed with a time step of
  3e-23 s exactly at its stop time (sign-off run of commit ae611f4 on a clean
  clone, and again alone). Its stop, printed to six digits, was no whole
  number of its written step. The stop is now rounded up to one, and the
  same deck then ran to its end.

Crossings
---------

Each block's shortest bench was run once at the four crossings that the
specification's ranges allow (schematic). The misses still open are listed
in ``signoff/pending``.

PFD reset delay and late threshold
  Before the PFD's output pairs were redrawn the reset delay was 356.5 ps
  with ss devices at -40 C and 1.71 V, and 191.5 ps with ff devices at 125 C
  and 1.71 V, against 200 to 300 ps. Now it is 326.7 and 204.5 ps, and at
  the cold crossing ``late`` still rises only at 1.27 ns of pulse width (see
  the PFD's notes above).

Pump mismatch at the cold crossing
  With ss devices at -40 C and 1.71 V the pump's currents differed by 9.1 %
  at 80 uA; the shorter, wider series diode (see the pump's notes) brings it
  to 3.3 %.

Divider at the hot crossing with low passives
  With ss devices, low res and cap, 125 C and 1.71 V the divider counted
  exactly only up to 1.9 GHz against 2.03 GHz, 1.1 times the ring's top
  there, and at every N, not at N = 15 alone (25 MHz steps: N = 8 and 15
  both stopped at 1950 MHz). In the first cell's one-period loop, from the
  input's rise through fout0, the second cell's modulus flop and modb1 to
  the three-high pfet stages of the first cell's modulus flop and of the
  output flop, mod's 1.5 um pull-up and modb_out's 1.0 um pull-down each
  drove about 6 um of gate, so modb1 fell just as the input's low phase
  began. Those two (3.0 and 2.0 um) and the fout pull-up and foutb
  pull-down (3.5 and 1.0 um) are now wider, with no device on the input
  clock changed: the divider is exact to 2.3 GHz there, and its delay is
  unchanged.

Sizes that traded N = 15 away
  A wider mod pull-up with a wider modb_out pull-down (4.0 and 3.0 um), or a
  wider fout pull-up (4.5 um), raised N = 8 to 2.3 to 2.48 GHz but dropped
  N = 15 to 2.0 to 2.2 GHz: b2's precharge through two 1.0 um pfets and
  mod's 1.0 um pull-down could not bring mod down within a cycle, so the
  first cell divided by 4 and N = 15 counted 16. The same mechanism sets
  the 1.9 GHz limit with ss devices at -40 C. Those sizes were kept out.
