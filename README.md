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

Every figure below is from a schematic simulation (kit devices with junction areas and estimated wire loads), not from the model or an extracted layout, and names the run that made it. The command benches print the figures; `signoff run signoff/pll.toml` judges them against the specification at tt, ss_hot and ff_cold.

RESULTS_TABLE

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
