# ragwort-clock

ragwort-clock is the clock IP of each tile of a many-core accelerator on SKY130. It is a self-biased integer-N ring PLL that multiplies a 50 MHz reference by N = 8 to 16 (400 to 800 MHz) from one 1.8 V supply, and relocks from standby in microseconds. A source-degenerated V-I converter with no bias branch feeds the ring and sets the charge-pump current in a fixed ratio B = 50, so the loop bandwidth stays near a twentieth of the reference at every N and band. The analog blocks are hand-written SPICE on the kit's devices.

```
ref ─► PFD ─up/dn─► pump ──vctl──┬── filter (n legs of R_F, C, C2) ◄── DAC (preset, start-up)
        ▲  └─late─► logic  ▲     │
        │               i_pump   ▼
        │                 └── converter ─ i_ring ─► ring ─► D2S ─┬─► clock buffer ─► clk_out
        └──────────── divider (÷N) ◄──────────────────────────────┘
```

## Results

The command benches print the figures, and the sign-off tool judges them against the specification at tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 C, low). No figure yet comes from the model or from an extracted layout.

Figures from `signoff run signoff/pll.toml` on commit 173dd66 (schematic, kit devices with junction areas and estimated wire loads):

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest frequency, band 0 at code 0 | 400 MHz or less | 139.7 MHz | 158.6 MHz | 156.9 MHz | vco |
| highest frequency, band 7 at code 31 | 800 MHz or more | 1746 MHz | 1531 MHz | 2102 MHz | vco |
| least overlap of adjacent bands | 10 % or more | 350 % | 251 % | 383 % | vco |
| divider counts N = 8, 12 and 16 at 1.1 times the top frequency | exact | exact (2093 MHz) | exact | exact | vco |
| loop locks at N = 16 from preset with about 2 ns of error | locks | yes, in 0.23 us | yes, in 0.07 us | yes, in 0.09 us | lock |
| static phase error | 150 ps or less | 66.3 ps | 85.6 ps | 43.4 ps | lock |
| static phase error, four mismatch samples at tt | 150 ps or less | 74.7 to 110.6 ps | | | lock |
| deterministic jitter, peak-to-peak TIE (not met) | 20 ps or less | 35.4 ps | 55.0 ps | 19.2 ps | lock |
| power in lock at 800 MHz | 14 mW or less | 4.72 mW | 4.14 mW | 4.91 mW | lock |
| sign of the first correction after close | shrinks the error | yes | yes | yes | lock |
| CPU time of the lock bench on one core | under 30 min | 1389 s | 1271 s | 1407 s | lock |

The deterministic jitter figure is dominated by the numerical wander that ngspice's device bypass adds to the loop phase. Both lock runs use bypass to keep a corner under 30 CPU minutes, and the row stays in `signoff/pending` until the bench is fast enough to run without it. A frequency read at one point can differ by a few percent between runs whose time steps differ, because the oscillator runs are at 50 steps a cycle of the expected frequency.

The rows of the loop model (bandwidth, peaking, random jitter, relock, cold lock), the model's agreement with the transistors, the reference spur, the control logic and its flow wait for parts that are not built yet.

![lock at tt](doc/lock_tt.png)

The lock transient is the tt lock bench of the sign-off run on commit ec3f1a7, whose circuits and benches are those of commit 173dd66: It shows vctl over the settle run, and the phase error at the PFD's inputs for every reference edge after the PFD's release, settle and fine runs together.

![tuning curves at tt](doc/tuning_tt.png)

The tuning curves come from `make tuning` at tt (every other code, schematic), run while the pump's netlist was being changed. The pump is disabled in that bench and does not feed the ring, and the curves agree with the sign-off run's tt figures at codes 0 and 31 within 1.6 %.

### Blocks

Each block has its own decks under `benches/<block>/`. The figures below come from runs of those decks on the committed netlists (schematic). The sign-off tool does not run these decks.

| block | figure | aim | tt | ss_hot | ff_cold | deck |
|---|---|---|---|---|---|---|
| pfd | reset delay | 200 to 300 ps | 250.8 ps | 277.8 ps | 222.7 ps | `pfd/phase.sp` |
| pfd | pulse width at which `late` rises | 0.8 to 1.2 ns | 0.97 ns | 1.09 ns | 0.91 ns | `pfd/late.sp` |
| pump | \|I_up - I_dn\| / I_pump over the window, 15 to 80 uA | 5 % or less | 2.59 % | 2.83 % | 3.52 % | `pump/mismatch.sp` |
| pump | leakage into vctl with en low at 125 C | 10 nA or less | 0.29 nA | 0.29 nA | not run | `pump/leakage.sp` |
| pump | vctl kick when the pump is enabled | | 0.61 mV | 0.48 mV | 0.79 mV | `pump/enable.sp` |
| filter | vint settling from 8 LSB to 1/4 LSB at band 7 | 320 ns or less | 196 ns | 273 ns | 135 ns | `filter/preset.sp` |
| dac | Thevenin resistance at code 16 | 0.5 kohm or less | 283 ohm | 354 ohm | 228 ohm | `dac/transfer.sp` |
| d2s | duty cycle, 400 MHz to 1.2 GHz | 50 +- 5 % | 48.6 to 49.4 % | 48.3 to 48.9 % | 48.9 to 49.1 % | `vco/tune.sp` |
| divider | highest input frequency counted exactly | 1.1 times the ring's top | 2.5 GHz | 1.9 GHz | 3.1 GHz | `divider/count.sp` |
| clkbuf | 10-90 % rise and fall into the tile load | 100 ps or less | 73 and 63 ps | 89 and 88 ps | 61 and 48 ps | `clkbuf/clkbuf.sp` |

The leakage row at ss_hot and the one marked tt were both run at 125 C, the tt one with typical models. The clock buffer takes 0.75 mW at tt against a design target of 0.6 mW, and the DAC takes 3.3 mW when on against the 1.6 mW hold-standby target of the plan.

Figures not met, and every part of the specification not built yet, are listed in `signoff/pending` with the reason. CI prints that list.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard cells that drive and load the benches |
| Python 3.11 with numpy, scipy, matplotlib, pytest | benches, measurements and tests |

## Use

```
make signoff    # every configuration in signoff/, then the pending list
make test       # the measurement and netlist tests
```

Both install the Python packages they need. `make lock CORNER=tt` and `make vco CORNER=tt` run one bench outside the sign-off tool, with their waveforms in `build/`, and `make plots` draws the tuning curves and the lock transient from those runs.

## Layout

| path | contents |
|---|---|
| `spice/` | one block a file, and `pll.spice`, which only instantiates them. `spice/gen/` holds the generators of the netlists that are written by script |
| `benches/lock.py`, `benches/vco.py` | command benches of the sign-off configuration |
| `benches/<block>/` | each block's own decks |
| `benches/behav/` | behavioural stand-ins with the blocks' ports, for debugging the loop a block at a time |
| `ragwort/` | measurements, netlist assembly and ngspice runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots and their generator |
