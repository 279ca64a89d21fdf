# ragwort-clock

ragwort-clock is the clock IP of each tile of a many-core accelerator on SKY130. It is a self-biased integer-N ring PLL that multiplies a 50 MHz reference by N = 8 to 16 (400 to 800 MHz) from one 1.8 V supply, and relocks from standby in microseconds. A source-degenerated V-I converter with no bias branch feeds the ring and sets the charge-pump current in a fixed ratio (the ring draws 50 times the converter's pump branch, and the pump delivers 32/36 of that branch, so B = I_ring / I_pump = 56), so the loop bandwidth stays near a twentieth of the reference at every N and band. The analog blocks are hand-written SPICE on the kit's devices, the control logic is synthesisable SystemVerilog clocked by the reference, and a sampled loop model in Python carries the figures that need long runs.

```
ref ─► PFD ─up/dn─► pump ──vctl──┬── filter (n legs of R_F, C, C2) ◄── DAC (preset, start-up, hold)
        ▲  └─late─► logic  ▲     │
        │               i_pump   ▼
        │                 └── converter ─ i_ring ─► ring ─► D2S ─┬─► clock buffer ─► clk_out
        └──────────── divider (÷N) ◄──────────────────────────────┘
                         └─ div_clk ─► logic (sequencer, calibration, lock, registers)
```

## Results

The command benches print the figures, and the sign-off tool judges them against the specification at tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 C, low). Every figure below comes from the sign-off run of commit 8cdf130 on a clean clone (`.ci/run` with an empty HOME), but the comparison with the model, which that run could not read at ss_hot (its charge deck's -5 ns comparison had not settled) and which comes from the sign-off run of commit 9a695fe on a clean clone, whose longer reading windows moved the model's figures by under 0.1 %. A figure marked extracted is a transistor simulation in which the drawn oscillator block (converter, mirror and ring) is its layout's extraction and the other blocks are their committed netlists with junction areas and estimated wire loads. A figure marked model of the extracted loop comes from the sampled loop model with parameters that the same bench measured on those circuits at that corner.

| row | limit | tt | ss_hot | ff_cold | bench, run, source |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 400 MHz or less | 131.9 MHz | 149.7 MHz | 149.8 MHz | vco, extracted |
| highest frequency, band 7 at code 31 | 800 MHz or more | 1625 MHz | 1432 MHz | 2025 MHz | vco, extracted |
| ring start-ups that fail (both latch states, band 0 code 0 and band 7 code 31, and every sweep point) | 0 | 0 | 0 | 0 | vco, extracted |
| least overlap of adjacent bands | 10 % or more | 346 % | 254 % | 407 % | vco, extracted |
| reference spur at 800 MHz, vctl's ripple in lock times K_vco | -35 dBc or lower | -81.1 dBc | -85.0 dBc | -83.8 dBc | spur, extracted |
| reference spur at 800 MHz, vctl's ripple in lock times K_vco, eight mismatch samples at tt | -35 dBc or lower | -83.3 to -78.0 dBc | | | spur, extracted |
| lock at N = 16: both settling runs settle, the window holds within 1 ns with 16 clock edges in every cycle, corrections of the right sign from 2 ns and from a 20 ps kick | locks | yes | yes | yes | lock, settling runs and window run, extracted |
| deterministic jitter, peak-to-peak TIE at 800 MHz | 20 ps or less | 6.7 ps | 8.8 ps | 5.2 ps | lock, window run, extracted |
| static phase error | 150 ps or less | 6.1 ps | 2.4 ps | 5.8 ps | lock, window run's fit, extracted |
| static phase error, four mismatch samples at tt | 150 ps or less | 10.2 to 32.1 ps | | | lock, settling runs, extracted |
| power in lock at 800 MHz | 14 mW or less | 4.97 mW | | | lock, window run, extracted |
| random jitter, 10 kHz to 25 MHz, worst of N = 8 and 16 (estimate) | 12 ps rms or less | 8.39 ps | 9.74 ps | 8.37 ps | model, model of the extracted loop |
| bandwidth at N = 8, worst over the bands calibration can pick | 1.875 to 3.125 MHz | 2.18 MHz | 2.84 MHz | 2.15 MHz | model, model of the extracted loop |
| bandwidth at N = 16, worst over the bands calibration can pick | 1.875 to 3.125 MHz | 2.70 MHz | 2.65 MHz | 2.36 MHz | model, model of the extracted loop |
| peaking at N = 8 | 2 dB or less | 1.26 dB | 1.02 dB | 1.57 dB | model, model of the extracted loop |
| peaking at N = 16 | 2 dB or less | 1.17 dB | 0.93 dB | 1.55 dB | model, model of the extracted loop |
| relock from hold and deep standby, worst of N = 8, 12, 16 and of a wake after 10 ms of hold standby, each from the model's own state | 2 us or less | 1.32 us | 1.58 us | 1.58 us | model, model of the extracted loop and RTL |
| relock, stretch | 1 us or less (missed) | 1.32 us | 1.58 us | 1.58 us | model, model of the extracted loop and RTL |
| cold lock with calibration, worst of N = 8, 12, 16 | 20 us or less | 15.51 us | 15.91 us | 15.77 us | model, model of the extracted loop and RTL |
| model against transistors, phase step at N = 8 | 20 % or less | 5.7 % | 12.0 % | 8.3 % | compare, model against extracted loop |
| model against transistors, frequency step at N = 8 | 20 % or less | 3.1 % | 5.1 % | 5.4 % | compare, model against extracted loop |
| logic cases run | 8 or more | 40 | | | logic, RTL around the model |
| logic case failures | 0 | 0 | | | logic, RTL around the model |
| a target outside every band ends in cal_fail | flagged | yes | | | logic, RTL around the model |
| unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| stock flow: detailed-route DRC and antenna violations | 0 | 0 | | | flow, sky130hd |
| stock flow: worst setup slack at the slow corner (ss_n40C_1v60), 5 % derate | 0 ns or more | 0.241 ns | | | flow, sky130hd |
| stock flow: worst hold slack at the slow corner, 5 % derate | 0 ns or more | 0.570 ns | | | flow, sky130hd |
| stock flow: worst setup slack at the fast corner (ff_n40C_1v95), 5 % derate | 0 ns or more | 2.629 ns | | | flow, sky130hd |
| stock flow: worst hold slack at the fast corner, 5 % derate | 0 ns or more | 0.171 ns | | | flow, sky130hd |
| stock flow: unconstrained endpoints and check_setup lines (goals) | 0 | 0 and 0 | | | flow, sky130hd |
| vint's worst departure from its code over 10 ms of hold standby, bands 0 and 7 (goal) | 1/8 LSB or less | 0.096 LSB | 0.076 LSB | 0.121 LSB | hold, schematic and extracted block |
| vint's worst departure from its code after the wake from hold, to the end of the preset, with the converter (goal) | 1/4 LSB or less | 0.412 LSB (missed) | 0.575 LSB (missed) | 0.448 LSB (missed) | hold, schematic and extracted block |
| vint's distance from its code when the wake preset ends (goal) | 1/8 LSB or less | 0.028 LSB | 0.071 LSB | 0.013 LSB | hold, schematic and extracted block |
| supply power of the pump, filter and DAC in hold standby, refreshes included (goal) | 0.3 mW or less | 0.120 mW | | | hold, schematic |

The spur bench reads vctl's ripple alone. The divider's input load on clk_int changes with its state and moves clk_out's edges once a division, and that reference-rate spur is not in these figures.

A row marked open is listed in `signoff/pending` with its reason, and so is every row of the specification whose part is not built yet (the supply ripple). Random jitter is an estimate from `.noise` and the ring's impulse sensitivity, not a simulated jitter. Relock is judged on the DAC's measured hold: the model bench runs the hold deck at its corner for vint's drift rate, and its logic cases relock from hold and deep standby and after 10 ms of hold standby.

Eight goals of `signoff/pll.toml` hold figures that no row of the specification judges: the window run's drift at 5 ps or less (1.15, 1.85 and 0.26 ps at tt, ss_hot and ff_cold), `divider_counts_ok` at 1 (1 at every corner), the four hold figures in the table above, of which the wake step is missed at every corner, and the flow's unconstrained endpoints and check_setup lines at 0. The miss is listed in `signoff/pending` with its reason. At ss_hot the N = 8 bandwidth is band 0's, where calibration locks (2.84 MHz).

## Use

```
make signoff    # every configuration in signoff/, then the pending list
make test       # the measurement, model, logic and netlist tests, the logic's synthesis check, the drawn block's supply and antenna tests
```

`make signoff` builds the drawn block's layout and its extraction first (`make extraction`), and both commands install the Python packages they need. The sign-off command is `signoff`, a tool that the project needs on the machine: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `make lock CORNER=tt`, `make vco CORNER=tt`, `make logic` and `make flow` run one bench outside the sign-off tool, with their outputs in `build/`, and `make plots` draws the tuning curves and the lock transient from those runs. `make params` rewrites the logic bench's parameter files and the closed-loop plot from the model bench's measurement of the drawn block's extraction and the other blocks' schematics, at tt and, for the drift case, on a typical die at 1.89 V, -40 C and at 1.71 V, 125 C. `make d2s` runs the D2S's duty, delay and standby decks and `make pump` the pump's mismatch and pulsed decks at the corners (the pump also at the crossings), each outside the sign-off tool. `make stress` prints B over the control window with the drawn diffusion lengths at tt, and `make currents` writes the drawn block's pin and device currents at ff, 1.89 V, 125 C, which the supply path test takes (`tests/cases/vco_currents_ff_hot.json`, generated).

## The lock bench

The lock bench at N = 16 has the specification's two runs, because one transistor run from the preset code that settles and then gives a 10-cycle window at 200 steps a cycle would take several times its CPU budget.

The settling runs close the loop from the preset code with the CLOSE state's order, once with +2 ns and once with -2 ns of phase error. The PFD, pump, filter, DAC and converter are transistors, and the ring and the dividers are one behavioural phase integrator (`benches/behav/phase_vco.spice`) whose frequency law comes from this bench's own two open-loop transistor points at the corner, so the runs step at the reference's rate. Their integrator follows vctl through a first-order pole at the ring mirror's time constant, which the bench measures at the lock band with the model bench's step deck. The two runs go on together and are fitted together (`ragwort/settle.py`): one constant and one time constant within 9 to 36 reference cycles over the last 30 errors of each, each run with its own remainder, because each run alone trades its constant against its time constant by several ps. They settle at the first check where every remainder is under 10 ps and no residual exceeds 3 ps, and read not settled if that does not come within 200 cycles. The settled phase error is the joint constant (`settled_spe_ps`).

The window run is the whole transistor loop, extracted block included, started with vctl and vint at the lock voltage that calibration measured and its first comparison at the joint constant; a short run of the same deck reads where that comparison lands and moves the reference by the difference, so that it lands within 3 ps of its intended start whatever N and band, or the bench fails. One lead cycle is followed by ten reference cycles at 200 steps a VCO cycle with no device bypassed and no restart, and then by one comparison whose reference edge comes 20 ps late. It gives the static phase error as the level of a decay fitted to the ten cycles' errors, whose time constant lies between one cycle and the settling runs' own (the mean of a window still moving is printed beside it), the deterministic jitter, the drift, the power and the clock edges in every reference cycle from the ten cycles, and the sign of the pump's answer to the late edge: the PFD's up time less its dn time, read from both outputs of each steering pair, must move against the kick, both taken against the window's median. Started at its settled error the loop's first comparison sits at the PFD's zero of charge, where a sign is only noise, so the window's correction is read on the kick. `locked` is 1 only when both settling runs settle, the window holds within 1 ns, every cycle holds 16 clock edges, and the first corrections of the settling runs and the answer to the kick have the right sign.

| figure, sign-off run of commit b6f4323 | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| band and code that calibration picks | 4, 16 | 5, 15 | 2, 16 | calibration |
| settled phase error from +2 ns and from -2 ns | 6.7 and 8.5 ps | 11.6 and 12.5 ps | 3.5 and 6.2 ps | settling runs |
| settle time, worse of the two | 2.15 us | 2.43 us | 1.43 us | settling runs |
| window's first phase error | 8.8 ps | 13.6 ps | 7.9 ps | window run |
| window's drift, last three cycles less the first three | -1.19 ps | -6.40 ps | -1.04 ps | window run |
| kicked comparison: error and up-less-dn steering time against the window's median | -20.2 and -21.1 ps | -21.0 and -22.8 ps | -20.4 and -21.1 ps | window run |
| CPU-s: calibration, settling, window | 69, 152, 203 | 65, 147, 195 | 78, 119, 216 | all |

The bench takes N (`--n`, or `--at n=8` through the sign-off tool; the sign-off runs N = 16). Once, outside CI, it ran at N = 8 at every corner on the lock bench of commit 62e36dc (extracted block; tt and ss_hot before the filter's last switch sizes and without the third open-loop point that calibration now adds when the lock voltage lies more than 2 mV outside the first two):

| figure, N = 8, outside CI | tt | ss_hot | ff_cold |
|---|---|---|---|
| joint constant of the settling runs, and their time constant | 8.61 ps, 16.3 cycles | 18.07 ps, 29.5 cycles | -4.31 ps, 13.4 cycles |
| mirror pole at the lock band | 3.65 ns | 4.65 ns | 3.34 ns |
| window's static phase error from its fit, and its mean | 0.52 and 1.88 ps | 4.93 and 7.97 ps | 6.59 and -6.40 ps |
| window's drift (goal 5 ps at N = 16) | 5.07 ps | 7.22 ps | 0.53 ps |
| deterministic jitter | 8.62 ps | 12.63 ps | 5.66 ps |
| first comparison against its intended start | -0.49 ps | 0.00 ps | -1.22 ps |

Every N = 8 run locked with 8 clock edges in every window cycle and corrections of the right sign. The drift at tt and ss_hot is over the 5 ps that the goal holds at N = 16. At ff_cold, before the third open-loop point, the window started from a lock voltage extrapolated 12 to 40 mV outside the two points and drifted 40.5 ps with 29.7 ps of deterministic jitter.

In a mismatch sample the bench runs its calibration (with 50 steps a cycle in the open-loop points) and the two settling runs only, whose PFD, pump, filter, DAC and converter carry the sample's mismatch, and the mismatch row reads the settled phase error. The four samples settled in 1.73 to 2.15 us.

Once, outside CI, at tt on the schematic block, the window was also started from aligned edges: it read 21.45 ps of deterministic jitter and 25.01 ps of drift, against 6.72 and 0.67 ps from the settled error (`python3 benches/lock.py --aligned`).

![lock at tt](doc/lock_tt.png)

The lock plot is the tt lock bench of the sign-off run of commit b6f4323 (extracted block), drawn by `doc/plots.py --only lock` from that run's `lock_waves.npz` and `lock_errors.npz`. It shows vctl and the phase error at the PFD's inputs, once a reference cycle, over both settling runs, and the window run's phase error cycle by cycle.

## Comparison with the model

The compare bench runs the transistor loop at N = 8 in the band that calibration picks, started at the model's lock point, with a 1 ns phase step of the reference and then a 0.5 % frequency step in one run, at 100 steps a ring cycle with no device bypassed. The model runs the same steps from the jump that the transistor loop made. Both records are cut at the same cycles after each step (1.15 times the model's own settling time plus five cycles) and read by one function (`ragwort.steps.read_steps`): the final level is the constant of a fit of a constant and one slow pole to the later half of both windows, and the frequency step's baseline is that fitted tail carried on. Each figure is the worse relative error of the peak and of the settling time.

| figure, sign-off run of commit b6f4323 | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and code | 0, 14 | 0, 15 | 0, 10 |
| phase step: peak, model and transistors | 149.4 and 155.5 ps | 146.2 and 152.1 ps | 168.2 and 169.4 ps |
| phase step: settling, model and transistors | 804 and 773 ns | 896 and 809 ns | 744 and 707 ns |
| frequency step: peak, model and transistors | 422.1 and 432.2 ps | 451.7 and 469.6 ps | 396.7 and 410.9 ps |
| frequency step: settling, model and transistors | 862 and 844 ns | 1135 and 1108 ns | 650 and 631 ns |
| cycles cut after each step | 52 and 55 | 54 and 70 | 50 and 44 |

The model takes the charge per comparison that its bench measured at the N = 8 lock point and the ring mirror's pole in each band. Before it did (charge taken as I_pump times the offset, no mirror pole, the PFD not yet linear), the same bench read 29.5, 75.8 and 19.5 % on the phase step and 15.7, 18.3 and 13.0 % on the frequency step (sign-off run of commit 7daebbe).

## Faults and CPU

The planted faults each fail their row: the filter's base capacitor written with one leg's plates (peaking_n8, model bench) and `late` read on the falling edge of the reference instead of caught (logic_failures) in `signoff/pll.toml`, and in `signoff/vco.toml` the deep n-well left out (LVS) and the ring mirror at 1:1, drawn in the layout with the schematic to match so that LVS still passes (vco_range_high on the block alone, whose tune deck then gives no value because band 0 at code 0 is too slow for its window). Three more are planted by project tests in `make test`, since the sign-off tool checks neither current nor antennas: the ring strap's via2 array drawn as one cut and one inner nfet source column of the ring drawn with one via1 cut each fail the supply path test, and the band inputs drawn as one met4 run fail the antenna test.

| bench | budget, CPU-s a run | CPU-s a run, sign-off run of commit 0e88d9e | CPU-s a run, sign-off run of commit 8cdf130 |
|---|---|---|---|
| compare | 1200 | 659 to 729 | 1768 and 1824 at tt and ff_cold (ss_hot stopped); 1973 to 2051 in the run of commit 9a695fe |
| lock, corners | 900 | 498 to 553 | 1875, 1944 and 1881 at tt, ss_hot and ff_cold |
| lock, mismatch samples | 360 | 201 to 226 | 793 to 1028 |
| vco | 720 | 491 to 666 | 2043, 1910 and 2470 |
| model | 600 | under 230 | 568, 508 and 734 |
| spur | 120 | under 40 | 87 to 129 |
| logic | 120 | 25 | 72 |
| flow | 900 | 361 | 767 |
| hold | 480 | 462 to 475 | 1019, 961 and 1011 |

The sign-off run of commit 0e88d9e on a clean clone took 9158 CPU-s of benches and 1713 s of sign-off wall time, with every run within its budget. The run of commit 8cdf130 on a clean clone of this issue's work took 2 to 4 times the CPU of that run in every analog bench, the spur bench and the flow among them, whose decks and scripts this issue changed little or not at all, so most of the difference is the machine it ran on: 3988 s for the rows of `signoff/pll.toml` and 523 s for its faults, and it stopped on the compare bench at ss_hot before `signoff/vco.toml`. The hold bench there adds about 100 to 200 CPU-s of wake runs to its two 10 ms decks, and the lock bench a short start run of its window. Which runs are over their budgets on the machine that the budgets were set on is not known until a sign-off run there, so `cpu_budget` stands in `signoff/pending`.

## Blocks and model

![tuning curves at tt](doc/tuning_tt.png)

The tuning curves come from `make tuning` at tt (every other code, schematic) on the first transistor loop's oscillator bench, before the block was drawn. The extracted block is 5.0 % slower at band 0, code 0 and 6.3 % slower at band 7, code 31 than the schematic was in that bench, and the curves have not been drawn again on the extraction.

### Loop model

The model (`ragwort/model.py`) is sampled once per reference cycle. Each comparison at offset e delivers the charge I_pump(vctl) · q(e) to a filter of R_F, C and C2, where q(e) is the charge per comparison over I_pump that the model bench measured, the oscillator's frequency follows vctl through f(vctl) and the ring mirror's pole, and the divider samples the oscillator's phase at the next reference edge. Its frequency response is the exact z-domain form of that loop, with the slope of q at its zero as the charge gain and the divider's delay, and its time-domain loop steps the same blocks between the edges of a cycle for the logic's testbench, adding at each PFD reset the charge that brings the comparison's total onto q(e). The model bench measures every parameter at its corner: the DAC's levels and Thevenin resistance, vint's drift in hold standby from the hold deck over six refresh periods, the converter's I_ring(vctl) and I_pump(vctl) in every band with the ring's f(I_ring) from two transients, the filter's R_F, C and C2 from its impedance on vctl with the converter's gates, the pump's mismatch and leakage, the PFD's reset delay, late threshold and divider delay, the charge per comparison from the PFD driving the pump into vctl held at the lock point over +-600 ps of offset, and the mirror's pole in each band from the ring current's answer to a 15 mV step of vctl.

The parameters that the model bench measured in the sign-off run of commit b6f4323 (extracted oscillator block, other blocks schematic):

| parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0, codes 0 to 31 | 131.8 to 713.8 MHz | 150.1 to 656.6 MHz | 150.3 to 924.5 MHz |
| band 7, codes 0 to 31 | 314.6 to 1628.5 MHz | 364.5 to 1439.1 MHz | 357.3 to 2024.1 MHz |
| I_pump, band 0 at code 0 to band 7 at code 31 | 3.6 to 66.6 uA | 3.9 to 54.6 uA | 3.7 to 83.0 uA |
| R_F, band 0 and band 7 | 9.04 and 3.31 kohm | 10.80 and 3.98 kohm | 7.54 and 2.76 kohm |
| C, band 0 and band 7 | 55.3 and 152.3 pF | 62.5 and 170.8 pF | 48.9 and 134.7 pF |
| C2 with the converter's gates, band 0 and band 7 | 2.77 and 3.83 pF | 3.12 and 4.17 pF | 2.58 and 3.54 pF |
| N = 8 lock: band, K_vco, I_pump | 0, 725 MHz/V, 12.9 uA | 0, 680 MHz/V, 11.8 uA | 0, 939 MHz/V, 11.6 uA |
| N = 16 lock: band, K_vco, I_pump | 4, 1324 MHz/V, 28.2 uA | 5, 1305 MHz/V, 25.5 uA | 2, 1253 MHz/V, 25.9 uA |
| pump mismatch at the N = 16 lock point, worst over the window | -0.77 %, 2.16 % | -0.49 %, 2.10 % | -1.54 %, 2.65 % |
| charge per comparison at the N = 16 lock point: slope over +-150 ps, slope at the lock offset, zero (aim) | 1.045, 1.066, +0.33 ps (11.8) | 1.060, 1.085, -1.67 ps (11.4) | 1.050, 1.067, -0.96 ps (13.2) |
| ring mirror's pole, band 0 and band 7 | 3.50 and 2.09 ns | 4.62 and 2.45 ns | 2.41 and 2.03 ns |
| leakage into vint in hold standby | 0.07 nA | -4.18 nA | 0.07 nA |
| PFD reset delay, late threshold, divider delay | 238, 910, 190 ps | 295, 991, 255 ps | 210, 869, 142 ps |
| DAC Thevenin resistance at code 16 | 282 ohm | 351 ohm | 225 ohm |
| vint's drift rate in hold between refreshes, band 0 at code 0 and band 7 at code 31 (six refresh periods) | 1.64 and -0.78 V/s | -89.91 and -125.81 V/s | 1.94 and -0.23 V/s |

Bands 0 and 7 give the ring the same frequency at the same current within 0.08 %, which is what lets f(vctl) in every band come from I_ring(vctl) and one f(I_ring). The filter's fit to R_F, C and C2 is within 4.9 % up to 25 MHz. In hold standby the model moves vint and vctl at the drift rate that its bench's own hold deck measured over six refresh periods, the faster of band 0 at code 0 and band 7 at code 31 for every band, and the DAC's refreshes drive them to the code through its Thevenin resistance.

The pump's bias diode has 36 fingers against its legs' 32, so I_pump is 8/9 of the converter's pump branch: with the linear PFD and the mirror's pole the loop's bandwidth had reached 3.16 MHz at N = 8 in band 0 at ss_hot, and this re-centres it on 2.5 MHz (`doc/failures.rst`). The late threshold is in the model's terms, the inputs' offset at which `late` rises plus the reset delay.


![closed loop at tt](doc/closed_loop_tt.png)

The closed-loop plot is drawn by `doc/closed_loop.py` from the committed tt parameter file `benches/logic/params_tt.json`, which `make params` has the model bench's own code write from the drawn block's merged extraction and the other blocks' schematics (model, extracted block); the file's first line says so.

![phase noise by source at tt](doc/phase_noise_tt.png)

The phase noise by source is drawn by `doc/phase_noise.py` from the noise estimate (`phase_noise.json`) of the model bench's tt run in the sign-off run of commit b6f4323, on the extracted block. It is an estimate from `.noise` at the ring's bias points weighted by its impulse sensitivity, plus the converter's, pump's and filter resistor's noise, shaped by the loop model. The pump's and filter's noise reach the ring through the mirror's pole. The converter's share (6.23 to 7.60 ps at N = 8 over the corners in that run) is three times its 2 ps target, mostly the channel noise of the 1:5 ring mirror's diode; no quieter mirror tried so far kept band 7's top (`signoff/pending`, `converter_noise`).

### Standby and the DAC's hold

The DAC is a 5-bit resistor string with a 32:1 switch tree driven straight from the code bits. With en low its string's top opens and its bottom stays tied to vss, so the taps sit near vss and the open devices at its output are reverse-biased; its output path is standard-Vt and closes only with en high and hold low. In hold standby the preset switches tie vint and vctl to that output, and the logic refreshes it from the string for 8 cycles in every 512.

The hold bench (`benches/hold.py`) runs the pump, filter and DAC (schematic) through 10 ms of hold standby on the logic's schedule, read from `rtl/ragwort_pkg.sv`, in band 0 at code 0 and band 7 at code 31, the ends of the window. A second deck then starts from the hold run's last vint, vctl and dac and wakes the block with the converter and ring (the drawn block), the D2S and osc_en in it: the string turns on, 8 cycles later the output path closes and osc_en rises on that edge, as the sequencer orders them, and the full DAC presets for 8 cycles. An operating point of the whole block gives its static power in each standby mode, with the D2S parked by its en pin. Figures from the sign-off run of commit 8cdf130 on a clean clone (drawn block extracted, other blocks schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vint's worst departure from its code over 10 ms, worst of bands 0 and 7 | 0.096 LSB | 0.076 LSB | 0.121 LSB |
| vint's worst departure after the wake, to the end of the preset | 0.412 LSB (missed) | 0.575 LSB (missed) | 0.448 LSB (missed) |
| vint's distance from its code when the 8-cycle preset ends | 0.028 LSB | 0.071 LSB | 0.013 LSB |
| the same with a 4-cycle preset, the same hold records (outside CI) | 0.091 LSB | 0.189 LSB | 0.058 LSB |
| vctl's dip at the wake, band 7 | 6.0 LSB | 6.9 LSB | 6.3 LSB |
| supply power of the pump, filter and DAC in hold, refreshes included | 0.120 mW | 0.094 mW | 0.155 mW |
| the whole block's power in hold standby, refreshes included, and in deep standby | 114.2 and 0.110 uW | 89.0 and 1.83 uW | 149.5 and 0.047 uW |

The wake step is the converter's enable drawing its source nodes' charge from vctl as osc_en rises; vint follows through the filter's resistor, and the preset brings it back within 1/8 LSB by its end at every corner with 8 cycles, where 4 left 0.189 LSB at ss_hot. The goal on the wake step is missed and listed in `signoff/pending` with its attempts. Before the D2S had its en pin its level shifter sat at its latch's balance with the ring stopped and drew 0.81 mW at tt in either standby mode.

### Control logic

`ragwort_ctrl` (`rtl/`) sequences the loop from reset through calibration to lock, and through REFRESH and standby back to lock. Calibration is a SAR over three band steps at code 16 and five code steps, each a count of divider edges over 64 reference cycles after 16 cycles of settling, then a final count that picks the nearer code. A target below band 0, code 0 or above band 7, code 31 ends in `cal_fail`. The divider's edge count crosses into the reference domain Gray-coded through two flip-flops on the falling edge of ref, then through two rising-edge stages, one before the decode and one after it, so the decode and then the subtraction and compares each have a whole reference cycle. Lock is 16 reference cycles in a row with the PFD's `late` not seen, caught by a flip-flop that `late` sets asynchronously and that the falling edge of ref samples and clears: near lock a `late` pulse starts after a rising edge or spans one and ends within the PFD's reset delay, so each pulse counts in exactly one cycle. Loss of lock is a count off by 2 or more over 64 cycles, or `late` in 4 cycles in a row. A DIV write during calibration, CLOSE or REFRESH restarts calibration with the new N, and a wake after N changed recalibrates. A `cal_fail` or a CLOSE time-out parks the ring, pump and DAC as deep standby does, with the divider held and the code stale, until recal, a new N or a cleared and set enable; standby set then quiets the tile in STANDBY. Standby set in CLOSE goes to REFRESH without raising lock, and lock is low from the entry to REFRESH on, so the clock may run several LSB off its target until standby. recal restarts calibration in every state but RESET and STANDBY; in standby it marks the code stale and keeps the ring off. A calibration that completes clears stale. In hold standby the logic refreshes the DAC: every 512 cycles the string turns on, 8 cycles later the output path closes for 8 cycles, and it opens a cycle before the string turns off, and the entry from REFRESH first drives the stored code for 16 cycles (`rtl/ragwort_pkg.sv`). A wake or a cleared enable in hold standby waits in STANDBY, with the output path open, until the string has been on for 8 cycles, whatever the phase of the refresh schedule, and the wake then presets with the full DAC for its whole 8 cycles. dac_hold is high in STANDBY alone. STATUS shows the standby mode in force, since deep is taken on entry to STANDBY. The logic synthesises in yosys (`rtl/check.sh`: `read_slang`, `synth`, then `dfflibmap` and `abc` on the kit's sky130hd Liberty as the stock flow maps it) to 1251 cells with no latch, no warning and no cell left unmapped.

| address | register | field | bits | access |
|---|---|---|---|---|
| 0x00 | CTRL | enable | 0 | read/write, reset 0 |
| | | standby | 1 | read/write |
| | | deep | 2 | read/write |
| | | recal | 3 | write 1, clears itself |
| 0x04 | DIV | n | 4:0 | read/write, reset 16. A value outside 8 to 16 is refused with PSLVERR and the old value stays |
| 0x08 | STATUS | cal_fail | 0 | sticky, write 1 to clear |
| | | loss_of_lock | 1 | sticky, write 1 to clear |
| | | close_timeout | 2 | sticky, write 1 to clear |
| | | dropped_edges | 3 | sticky, write 1 to clear |
| | | lock | 8 | read only |
| | | stale (the next wake recalibrates) | 12 | read only |
| | | deep, the standby mode in force (1 in deep standby) | 13 | read only |
| | | state | 18:16 | read only: 0 RESET, 1 CAL_BAND, 2 CAL_CODE, 3 CLOSE, 4 LOCKED, 5 REFRESH, 6 STANDBY |
| 0x0C | CAL | band | 2:0 | read only |
| | | code | 12:8 | read only |
| 0x10 | IRQ_EN | one enable for each sticky flag | 3:0 | read/write, reset 0 |

Any other address answers with PSLVERR. `irq` is the registered OR of the enabled sticky flags.

The logic bench (`benches/logic.py`) runs the RTL in Icarus under cocotb and closes its loops around the model with the tt parameter file. Its 40 self-checking cases cover cold start at N = 8, 12 and 16, targets below, between and above the bands' reach, closing 5 % off, 10,000 locked cycles with ±100 ps on the feedback, a forced cycle slip, a loss of lock from the count alone (late held low, two slips), `late` pulses from either side, hold and deep standby, 10 ms of hold standby on the hold deck's drift (two refresh periods live, the rest with the logic's recorded period replayed in the model), the refresh pattern and the wake's lead, REFRESH, lock low through REFRESH, standby after `cal_fail` and after a CLOSE time-out, standby set in CLOSE, recal and a cleared enable in standby, a wake after N changed, the CLOSE time-out, a divider that drops edges, DIV writes during calibration and CLOSE, register writes, irq with its enable clear, 1, 2 and 3 `late` pulses of each sign (each read as one late cycle, no loss of lock), a wake at each of the 17 phases of a refresh pulse, recal with standby during calibration, the standby mode in STATUS, a parked tile left by recal, a new N and enable, and a drift since calibration: a typical die calibrated with the model's parameters at 1.89 V and -40 C relocks with those at 1.71 V and 125 C from the code that REFRESH counted, without recalibrating (`make params` writes both files and each names what it was made on). Every case checks each cycle the enables that the architecture's state table gives the state of the cycle before, and the DAC's order. The reset test fails on any unknown output and reads every register and the reserved addresses after release against their reset values.

### Stock flow

The flow bench (`benches/flow.py`) takes `ragwort_ctrl` through the kit's stock OpenROAD flow on sky130hd, unchanged, with the project's configuration, constraints and three small hooks in `flow/`. The flow repairs and times two corners, the kit's ss_n40C_1v60 Liberty as slow (slower than ss_100C_1v60 on this kit) and ff_n40C_1v95 as fast, with a 5 % derate early and late on cells and nets. ref_clk is declared at 20 ns and div_clk at 3.59 ns, the divider's output at N = 8 with the ring 10 % over its highest extracted frequency (2025 MHz at ff_cold). The two clocks are asynchronous, and the Gray count, their one crossing, is bounded by a data-path-only maximum delay of one div_clk period with no hold check. `late` is a false path, because it only sets the catch flop asynchronously and a synchroniser samples it. The APB port and `lock` and `irq` have 6 ns of the cycle outside the block, the analog enables must reach their pins 5 ns after the falling edge that retimes them, and band, code, N and div_rst 5 ns after the rising edge. A hook in the flow's final report writes each corner's worst setup and hold paths and the count of unconstrained endpoints (`6_finish_corners.rpt`), since the flow's own report gives the worst of both corners together. The bench reads that report and the flow's route and final metrics, and fails on a missing report, a missing section or an unreadable line. It runs the flow on one thread in the sign-off; `make flow` runs it on two.

| figure | limit | value |
|---|---|---|
| detailed-route DRC and antenna violations | 0 | 0 |
| worst setup slack, slow corner | 0 ns or more | 0.317 ns |
| worst hold slack, slow corner | 0 ns or more | 0.522 ns |
| worst setup slack, fast corner | 0 ns or more | 2.644 ns |
| worst hold slack, fast corner | 0 ns or more | 0.154 ns |
| unconstrained endpoints (goal) | 0 | 0 |
| lines that check_setup prints (goal) | 0 | 0 |
| standard cells, tap cells included, fill left out | reported | 2394 |
| their area | reported | 16976 um^2 |

The figures come from the sign-off run of commit 0188c6e on a clean clone (373 CPU-s on one thread). The narrowest setup path is the div_clk counter at the slow corner; in the ref_clk domain it is the reset's release into a falling-edge flop, with 1.35 ns, and the count path through the two rising-edge stages kept 13.9 ns in a flow run outside CI on the RTL of commit d1729c7. The flow's `make lvs` fails as installed, and the bench does not run it.

### Blocks

Each block has its own decks under `benches/<block>/`. The figures below come from runs of those decks on the committed netlists (schematic). The sign-off tool does not run these decks.

| block | figure | aim | tt | ss_hot | ff_cold | deck |
|---|---|---|---|---|---|---|
| pfd | reset delay | 200 to 300 ps | 238.6 ps | 296.3 ps | 210.3 ps | `pfd/phase.sp` |
| pfd | pulse width at which `late` rises, read between the edges that steer the pump | 0.8 to 1.2 ns | 0.98 ns | 1.14 ns | 0.90 ns | `pfd/late.sp` |
| pfd and pump | charge per comparison over I_pump, slope over +-150 ps about its zero | 0.9 to 1.1 | 1.048 | 1.062 | 1.035 | `pfd/charge.sp` |
| pfd and pump | offset of zero charge | within the pump's own offset plus 10 ps (10.8, 10.0 and 11.6 ps) | +0.50 ps | -2.14 ps | +0.37 ps | `pfd/charge.sp` |
| pump | \|I_up - I_dn\| / I_pump over the window, pump branch at 15 to 80 uA, I_pump = (I_up + I_dn) / 2 | 5 % or less | 3.25 % | 2.78 % | 4.29 % | `pump/mismatch.sp` |
| pump | leakage into vctl with en low at 125 C | 10 nA or less | 0.29 nA | 0.29 nA | not run | `pump/leakage.sp` |
| pump | vctl kick when the pump is enabled | | 0.59 mV | not rerun | not rerun | `pump/enable.sp` |
| filter and dac | vint settling from 8 LSB to 1/4 LSB, worst of the steps in bands 0 and 7 | 320 ns or less | 241.5 ns | 318.1 ns | 178.7 ns | `filter/preset.sp` |
| filter and dac | leakage into vctl and into vint in lock (DAC off, path open), worst of bands 0, 4, 7 and three vctl, at 125 C with tt, ss and ff devices | 3 nA or less at 125 C | 0.41 and 1.07 nA | 0.39 and 0.96 nA | 0.44 and 1.28 nA (ff at 125 C) | `filter/leakage_dac_off.sp` |
| dac | Thevenin resistance at code 16, and worst over the codes | 0.5 kohm or less | 282 and 303 ohm | 351 and 370 ohm | 225 and 242 ohm | `dac/transfer.sp` |
| dac | supply power when on | about 2 mW | 3.29 mW | 2.49 mW | 4.33 mW | `dac/transfer.sp` |
| dac | out's current into a held node with en low, worst over codes 0, 16, 31 and the window | | 0.21 nA | 18.8 nA | 0.17 nA | `dac/leakage.sp` |
| converter | B with the drawn diffusion lengths over B with none, codes 0 to 31: ten copies of the pump's finger (first drawing's five 32 um fingers) | | 0.9994 to 1.0000 (1.020 to 1.121) | not run | not run | `vco/stress.sp` |
| drawn block | vdd, vss and I_ring at 125 C (merged extraction), at the 800 MHz lock point and at band 7, code 31 | | not run | not run | 1.449, 1.472, 1.218 mA and 5.621, 5.717, 4.660 mA (ff at 125 C) | `vco/currents.sp` |
| d2s | duty cycle, 400 MHz to 1.2 GHz | 50 +- 5 % | 48.6 to 49.4 % | 48.3 to 49.4 % | 49.0 to 49.6 % | `vco/tune.sp` |
| d2s | duty cycle and delay at 800 MHz, band 4, with en | 50 +- 5 % | 48.99 %, 491 ps | 48.78 %, 542 ps | 49.24 %, 470 ps | `d2s/duty.sp` |
| d2s | supply current with en low and the ring stopped, worst of both latch states and balance | | 2.27 nA | 34.8 nA | 0.72 nA | `d2s/standby.sp` |
| divider | highest input frequency counted exactly | 1.1 times the ring's top | 2.9 GHz | 2.3 GHz | 3.7 GHz | `divider/count.sp` |
| clkbuf | 10-90 % rise and fall into the tile load | 100 ps or less | 73 and 63 ps | 89 and 88 ps | 61 and 48 ps | `clkbuf/clkbuf.sp` |

The D2S's rows were run again on the oscillator's schematic in the drawn fingers (commit c371936), where the duty deck needs vctl of 0.9, 0.8907 and 0.8149 V for 800 MHz at tt, ss_hot and ff_cold (`make d2s`). The duty row over 400 MHz to 1.2 GHz takes every `vco/tune.sp` point in that range at codes 0, 16 and 31 of every band, with vctl at the DAC's ideal level; its highest at ff_cold is band 7, code 0 at 402 MHz. The leakage row at ss_hot and the one marked tt were both run at 125 C, the tt one with typical models. The charge deck drives the PFD through kit inverters into the pump with vctl held near the lock point, one comparison every 20 ns from -600 to +600 ps of offset, and normalises by the pump's measured DC current; its ss_hot and ff_cold figures, the reset delay, `late` and the enable kick were run before the pump's bias diode went from 32 to 36 fingers (which scales I_pump and leaves the normalised figures), the tt charge and mismatch figures after. The pump's vctl kick was not run again at ss_hot and ff_cold after the PFD's outputs changed. The pump's mismatch deck, here and at the crossings, divides by the mean of I_up and I_dn, and its rows and the D2S's two rows at 800 MHz come from the decks of `make pump` and `make d2s`, run once outside CI on the circuits of this issue; with the branch current as divisor the mismatch read 8/9 of these figures. The clock buffer takes 0.75 mW at tt against a design target of 0.6 mW. The DAC takes 3.29 mW when on at tt against the architecture's 2 mW: at 2.52 mW its preset settled in 399 ns at ss_hot.


### Crossings

Each block's shortest deck was run once outside CI at the crossings that the specification's ranges allow (schematic). Misses are listed in `signoff/pending`.

| block | figure | aim | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | ss, 125 C, 1.71 V, res and cap low | ff, -40 C, 1.89 V, res and cap high | deck |
|---|---|---|---|---|---|---|---|
| pfd | reset delay | 200 to 300 ps | 326.7 ps (missed) | 204.5 ps | 296.3 ps | 210.3 ps | `pfd/phase.sp` |
| pfd | pulse width at which `late` rises | 0.8 to 1.2 ns | 1.27 ns (missed) | 0.85 ns | 1.14 ns | 0.90 ns | `pfd/late.sp` |
| pfd and pump | charge slope over +-150 ps, and the offset of zero charge | 0.9 to 1.1, and the pump's own offset plus 10 ps | 1.025, -0.06 ps | 1.060, -4.16 ps | 1.060, -2.40 ps | not run | `pfd/charge.sp` |
| pump | \|I_up - I_dn\| / I_pump, pump branch at 15, 30 and 80 uA | 5 % or less | 3.11 % | 3.83 % | 2.78 % | 4.29 % | `pump/mismatch.sp` |
| pump | leakage into vctl with en low | 10 nA or less | not run (aim at 125 C) | 0.29 nA | 0.29 nA | not run (aim at 125 C) | `pump/leakage.sp` |
| filter | vint settling from 8 LSB to 1/4 LSB at band 7 | 320 ns or less | not rerun | not rerun | not rerun | not rerun | `filter/preset.sp` |
| dac | Thevenin resistance at code 16 | 0.5 kohm or less | not rerun | not rerun | not rerun | not rerun | `dac/transfer.sp` |
| divider | highest input frequency counted exactly (N = 8, 12, 15, 16, 100 MHz steps) | 1.1 times the ring's top | 1.9 GHz (aim 1.51) | 2.9 GHz (aim 2.30) | 2.3 GHz (aim 2.03) | 3.7 GHz (aim 2.14) | `divider/count.sp` |
| clkbuf | 10-90 % rise and fall into the tile load | 100 ps or less | 91 and 68 ps | 72 and 68 ps | 89 and 88 ps | 61 and 48 ps | `clkbuf/clkbuf.sp` |
| vco | band 0, code 0 | 400 MHz or less | 45.4 MHz | 258.6 MHz | 182.1 MHz | 140.7 MHz | `vco/tune.sp` |
| vco | band 7, code 31 | 800 MHz or more | 1316 MHz | 1956 MHz | 1779 MHz | 1801 MHz | `vco/tune.sp` |
| vco | ring starts from four initial states at band 0, code 0 and band 7, code 31 | every state | yes | yes | yes | yes | `vco/startup.sp` |

The oscillator points of these decks take vctl from a source at the DAC's ideal level, and were run again on the schematic in the drawn fingers (commit c371936), with start-up from every state at every crossing. At both cold crossings the band 0 point was read over a longer window (1 us instead of 200 ns) in a copy of `vco/tune.sp`, and at the cold ss crossing its start-up too (600 ns, a copy of `vco/startup.sp`), because the ring runs at 45 and 130 MHz there. The divider's N = 15 was added to the deck's moduli because it is the first to use the first cell's divide-by-3; with the first cell's modulus loop widened, N = 15 is the first to fail at the cold ss crossing and at ff, 125 C, and every N fails together one step above the figure at the hot ss crossing. The crossing figures of the PFD and of the charge deck were run before the pump's bias diode went from 32 to 36 fingers, the pump's mismatch after. The pump's leakage aim is at 125 C and was not run at the cold crossings. The filter's preset and the DAC were not run at the crossings again after the DAC became a switch tree. The fs and sf processes were not run.


### Drawn block

The converter, the ring's supply mirror with the band enables, and the ring are drawn as the cell `vco` by `layout/vco.tcl`, one Magic script that places the kit's generated devices and wires them. `make layout` writes `build/layout/vco.gds`, which is never committed. Its schematic is `spice/vco.spice`, the loop's converter and ring with each band unit written out once, so that the layout's eleven identical units match it, and with no wire estimates.

| part | contents |
|---|---|
| converter, 165 x 97 um | eleven band units in a row. In each unit the pump nfet (one 16 um finger) and the ring nfet (the pump's cell ten times over, two rows of five, each copy in its own diffusion and tap ring) sit in their own isolated p-wells, body at source, inside one deep n-well under the whole row. Below them the unit's eleven res_high_po segments stand side by side as P P P P P R P P P P P, the ring segment among the pump's ten, and the two cell switches |
| mirror and enables, 42 x 63 um | the 1:5 mirror as one row of 24 fingers of 50 um in two ringed halves, the dmir pairs at positions 3 and 8 of 12 so that both devices share the row's centroid, with a dummy at each end of each half; the off switch and the three band AND gates |
| ring, 21 x 33 um | four half stages side by side, mirror-symmetric about the centre, pfets in an nwell at vring above the nfets, the four ring nodes on equal-length tracks between them; vss leaves on a 2.75 um met2 source band and vring arrives on a 2.6 um met2 strap, each through a via2 array to met3 and met4 |

The block is 172.3 by 181 um (31,186 um2) inside its outline, drawn on the boundary layer, with one substrate tap ring round it, and every device keeps its generator's guard ring. Every pin is a met4 shape at the outline: vctl, ipump, en and vss at the left edge, vdd, band0 to band2, outp and outn at the top. The ring sits against the top edge, so that outp and outn reach their pins through 2.5 um of met4. `make layout` also writes Magic's LEF abstract of the block (`build/layout/vco.lef`, pins and obstructions), never committed, with each pin's use and direction from the layout script: vdd power, vss ground, vctl (input) and ipump (output) analog, band0 to band2 and en inputs, outp and outn outputs. `tests/test_lef.py` reads them back from the LEF. `signoff run signoff/vco.toml` passes: DRC in the kit's KLayout deck and in Magic's full rules, LVS with 202 devices and 10 ports matched, 3.34 pF of extracted wiring, the LEF check (size, each pin on its own net's metal, all metal covered), and the row below on the extracted block at each corner. Its layout fault, the deep n-well left out (`tests/faults/vco_deep_nwell_dropped.patch`), fails LVS.

Two project tests read the drawn block, each built by `make layout` in a copy of the sources, since the sign-off tool checks neither current nor antennas:

- `tests/test_supply.py` holds every hop of the block's supply paths to the kit's technology LEF (0.29 to 0.48 mA a cut, 2.8 to 6.8 mA/um, limits that hold at a junction of 90 C) with `ragwort/supply.py`. `ragwort/vco_supply.py` builds a path to every source and drain column: the ring's 16 nfet source columns on vss and 16 pfet source columns on vring, the mirror's 10 output drain columns on vring, 14 source columns on vdd and 2 diode drain columns on dmir, dmir on to every converter unit that the band turns on, and the converter's return to the vss pin. A column carries its fingers' shares of its devices' currents, and paths through the same cuts or the same stretch of metal add their currents there, with each rail split at every column it feeds. The currents are the merged extraction's at ff, 1.89 V, 125 C (`make currents`, `benches/vco/currents.py`, run outside CI): at the 800 MHz lock point, band 4 with vctl at 0.671 V, I_ring is 1.218 mA and the block's vss 1.472 mA, and at band 7, code 31 they are 4.660 and 5.717 mA. Each hop is held at the lock current to the limits times 0.37 (Black's law from 90 to 125 C, Ea 0.7 eV, n 2), and at band 7, code 31, which calibration visits only briefly, to the limits as given. All 358 hops pass both. The closest are the ring nfets' inner source columns, whose two via1 cuts carry 0.131 mA against 0.215 in lock and 0.525 mA against 0.58 at band 7, code 31, with their 0.23 um met1 at 0.82 of its limit there; li1 has no limit in the LEF, so each path ends at its column's mcon cuts. The test also reads each ring finger's gate net from the GDS, so that the main and latch fingers stand where the column currents take them. Two planted patches fail it: the ring strap's via2 array drawn as one cut, and one inner nfet source column of the third half stage drawn with one via1 cut.
- `tests/test_antenna.py` runs Magic's antenna check on the block, which finds nothing. Each band input comes down from its pin in met3 and joins its gates through a 2 um met4 jumper, so no long wire reaches a gate before the last metal; drawn as one met4 run instead (a planted patch), the three band gates stand at 429 against 400 and the test catches them.

The ring nfet is ten copies of the pump's finger because Magic writes no diffusion lengths (sa, sb), so the kit's stress terms never act on the extraction. `make stress` runs `benches/vco/stress.sp`, the kit's devices with the drawn sa and sb at tt: with the first drawing's five 32 um fingers B stood 12.1 % high at code 0 and 3.4 % high at the lock point, unseen; with the ten copies it stays within 0.06 % of its value without stress from code 0 to code 31.

The `tune` deck drives the block alone at band 7 with vctl at the DAC's code-31 level (0.74 vdd), and at band 0 at code 0 (0.29 vdd), each with the D2S (schematic) as its load. The extraction factor is the extracted frequency over that of `spice/vco.spice` in the same deck (`signoff sim signoff/vco.toml tune --schematic`).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band 7, code 31, extracted | 800 MHz or more | 1632 MHz | 1443 MHz | 2026 MHz |
| band 7, code 31, schematic | | 1768 MHz | 1545 MHz | 2212 MHz |
| band 0, code 0, extracted | | 132.1 MHz | 147.3 MHz | 154.6 MHz |
| band 0, code 0, schematic | | 144.2 MHz | 158.3 MHz | 170.9 MHz |
| extraction factor at band 7, code 31 | | 0.923 | 0.934 | 0.916 |
| extraction factor at band 0, code 0 | | 0.916 | 0.930 | 0.905 |

The schematic writes every ring device and the ring switch in the drawn finger width and count (nfets w 8, pfets w 16, the switch w 5), so schematic and merged extraction take the same model bins, and the factor is the wiring and the shared diffusions alone. The extracted figures come from the sign-off run of commit 4c2efe8 on a clean clone (`signoff run signoff/vco.toml`, with dmir on its two-by-two via pads), the same to the digits shown as in the runs of commits b6f4323 and 3cdd9cc. The schematic ones come from the same deck run alone on the drawn fingers (`signoff sim signoff/vco.toml tune --schematic`, outside CI); the narrower fingers written before gave 1774, 1560 and 2137 MHz and 142.3, 160.5 and 160.9 MHz, factors of 0.917 to 0.961. The ring keeps 0.90 to 0.93 of its schematic frequency, well above the 0.45 to 0.8 that the plan allowed for, because its own wiring is small beside the gates of its wide devices. The tune deck took 130 to 143 CPU-s a corner extracted and 31 to 33 on the schematic in those runs on this machine.

![layout of the vco block](doc/layout_vco.png)

The picture is drawn from `build/layout/vco.gds` by `doc/layout.py` (`make layout-plot`).

#### The extraction in the loop

`signoff/pll.toml` lists `vco` with its layout, so every loop bench simulates the drawn block as extracted, with the other blocks' schematics. `make extraction` takes Magic's extraction through `signoff extract` and merges each transistor's parallel fingers into one device with m (`tools/merge_fingers.py`). Magic writes each finger and each copy as a device, 249 transistors against the schematic's 81 (194 in the first drawing); merged, the `tune` deck at tt took 81.8 CPU-s against 160.6 on Magic's netlist of the first drawing and gave the same f_max and f_min to seven digits at tt and ss_hot (one paired run, outside CI). Benches that hold the ring's supply apart (the converter sweeps of the model bench, the noise estimate and the spur bench) use a copy of the block whose mirror output and ring supply are separate ports, and the noise estimate takes the ring's own devices and wiring from the same netlist.

B (I_ring over I_pump) over the DAC's window in every band, and kappa (the change of the voltage across a pump cell's string per volt of vctl) at mid-window, from the model bench's converter sweeps, on the merged extraction in the sign-off run of commit b6f4323 and on `spice/vco.spice` run alone outside CI (`--blocks-only`):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| B over the window, extracted | 48.59 to 51.03 | 48.61 to 51.41 | 48.72 to 51.07 |
| B over the window, schematic | 48.56 to 51.01 | 48.55 to 51.36 | 48.69 to 51.05 |
| kappa at mid-window, extracted and schematic | 0.896 | 0.876 | 0.909 |

The extraction carries capacitance only, so in DC it differs from the schematic only where the drawn devices differ: kappa is the same to seven digits, because each pump nfet is drawn as the schematic writes it, and B moves by 0.13 % at most, since the drawn ring nfets and mirror now have the schematic's finger widths (16 and 50 um); the first drawing's 32 um ring fingers, which the models bin apart from 16 um ones, moved it by up to 0.4 %. The model bench prints both figures at every corner (`b_window_min`, `b_window_max`, `kappa_mid`).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| Magic 8.3, netgen, KLayout | the drawn block's layout, its checks inside the sign-off tool, and its picture |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard cells that drive and load the benches |
| Icarus Verilog 13, cocotb | the logic bench |
| OpenROAD flow scripts (`$FLOW_HOME`), OpenROAD, yosys | the flow bench, on sky130hd |
| yosys with `read_slang` | the logic's synthesis check |
| Python 3.11 with numpy, scipy, matplotlib, pytest | benches, model, measurements and tests |

## Layout

| path | contents |
|---|---|
| `spice/` | one block a file, and `pll.spice`, which only instantiates them. `spice/gen/` holds the generators of the netlists that are written by script |
| `layout/` | the drawn block's Magic script |
| `rtl/` | the control logic and its synthesis check |
| `flow/` | the stock flow's configuration, constraints and hooks for the logic |
| `benches/*.py` | command benches of the sign-off configuration: lock, vco, spur, model, compare, hold, logic and flow |
| `benches/tune.sp` | the drawn block's deck in `signoff/vco.toml` |
| `benches/logic/` | the cocotb cases, the testbenches and the parameter files (tt, and a typical die at 1.89 V, -40 C and at 1.71 V, 125 C) |
| `benches/<block>/` | each block's own decks |
| `benches/behav/` | behavioural stand-ins with the blocks' ports, for debugging the loop a block at a time |
| `ragwort/` | loop model, measurements, noise estimate, netlist assembly, ngspice runs, and the drawn block's supply paths and their check |
| `signoff/` | the sign-off configurations (`pll.toml` of kind models, `vco.toml` of kind analog), the locked limits and the pending list |
| `tests/` | tests of the measurements, the model and the benches, the drawn block's supply path, LEF and antenna tests with the block's measured currents in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | the CPU summary that CI prints, and the merge of the drawn block's extracted fingers |
| `doc/` | design review, design failures, plots and their generators |
