# Texphasa eight-phase clock PLL

Texphasa is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz in eight phases, 45 degrees apart, to the receive lanes of a serial link. Every analog block is designed at transistor level with the kit's devices: a tri-state phase-frequency detector with a reset delay, a current-steering charge pump whose up and down currents a replica amplifier matches, a passive third-order loop filter, a four-stage pseudo-differential ring with sixteen capacitor bands, eight matched phase buffers, a TSPC 4/5 prescaler with pulse-swallow counters, and a resistor-referenced bias shared by pump and ring.

```
clk_ref ──► pfd ─► cp ─► loop_filter ─► vctrl ─► ring (4 differential stages, 16 bands)
             ▲  └─► pe (phase window)                    │ eight ring nodes
             fb                                          ▼
          counters ◄── prescaler 4/5 ◄── tap ◄── phase_buffer x8 ──► ph[7:0] to the lanes
             ▲ b, a, rst
bias ──► ib_cp, ib_ring, vmid (shared by pump and ring)
```

The loop filter is sized by the exact third-order equations from the phase margin, the gamma optimization parameter and the T31 pole ratio (Banerjee, PLL Performance, Simulation, and Design, third edition, the chapters on the passive third order loop filter and on optimal phase margin and gamma). Its phase margin is taken from the sampled loop gain with the loop's real delay, and gamma is chosen so that the margin peaks at the crossover, where a spread of loop gain moves it least.

## Results

RESULTS_TABLE

## Using it

Two commands from a fresh clone do the setup and the checks:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells and runs the closed loop on transistors at the typical corner, printing its figures |
| `make test` | runs the project's tests, then `signoff run signoff/pll.toml` over every corner |

The project needs these tools on the path: ngspice, xschem, and `signoff`, the sign-off tool that holds every figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. Python 3 with numpy and pytest runs the benches and tests, and `make plots` also needs matplotlib.

Further targets record design sweeps that CI does not run:

| Target | Contents |
|---|---|
| `make loop-model` | loop filter values checked in ngspice, and the loop model over N, the control window, the corner passives and the gain budget |
| `make headroom` | pump currents over the control window and the ring's V-to-I gain at the corners and crossings |
| `make ring-start` | ring start-up from the latched state and from an enable ramp |
| `make plots` | the plots in doc/ |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE above the leaves (vco, divider, pll_core) |
| bench/ | benches and the measurement code |
| model/ | loop filter sizing and the loop model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | the project's own tests |
