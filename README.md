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

Every figure below comes from the schematics, simulated in ngspice with junction areas and estimated wire loads, by the benches of signoff/pll.toml in one `signoff run signoff/pll.toml` of .ci/run on a clean clone (`signoff sim signoff/pll.toml BENCH --corner CORNER` reproduces one). Nothing is extracted yet. The corners are tt (1.8 V, 27 C), ss (1.71 V, 105 C, passives high) and ff (1.89 V, -40 C, passives low).

| Figure | Limit | tt | ss | ff | Bench and run |
|---|---|---|---|---|---|
| Lowest frequency reached in the window (MHz) | at most 600 | 365 | 278 | 486 | tuning |
| Highest frequency reached in the window (MHz) | at least 800 | 1372 | 1120 | 1694 | tuning |
| Smallest overlap of adjacent bands (%) | at least 5 | 28.1 | 25.6 | 30.2 | tuning |
| Wrong divided periods, N = 12 to 16, at 1.1 times the fastest ring (periods) | 0 | 0 at 1471 MHz | 0 at 1202 MHz | 0 at 1816 MHz | divider |
| Lock error over the last 20 reference cycles (ps) | at most 100 | 12.5 | 11.7 | 9.4 | loop, settling run |
| Feedback periods in lock that are not N ring periods | 0 | 0 | 0 | 0 | loop, ten cycles on transistors |
| Cycles whose pump correction has the wrong sign | 0 | 0 | 1 (missed) | 1 (missed) | loop, ten cycles on transistors |
| Supply power locked at 800 MHz, eight phases into lane loads (mW) | at most 20 at tt | 9.77 | 8.75 | 11.57 | loop, ten cycles on transistors |

The closed loop runs at N = 16. Its band and preset control voltage come from oscillator runs made by the same bench at that corner, and it starts with the feedback edge 1 ns late. A full transistor run would take about 74 minutes a corner (doc/notes/loop-timing.md), so the loop bench makes the specification's two runs. The settling run keeps the bias, detector, pump and loop filter as transistors around an oscillator and divider fitted to the transistor oscillator at that corner, and gives the lock error. The second run has every block on transistors for ten reference cycles, started in lock, and gives the count, the sign of the correction and the power.

At ss and ff one of the ten cycles reads the wrong sign. It is the cycle in which the offset has just crossed 12 to 17 ps below the settled offset, and its net charge (+1.0 and +0.6 fC) still holds the tail of the previous cycle's 18 fC correction while the pump's replica and buffer amplifiers settle. The row stands in signoff/pending with that reason. The ten-cycle run also starts about 0.1 % off frequency, because the preset control voltage is interpolated linearly between two oscillator runs, so the offset drifts by up to 250 ps over the ten cycles.

The loop model (`make loop-model`, model/loop.py, figures from the model with the sized filter values) gives a bandwidth of 1.33 to 2.61 MHz and a phase margin of 46.7 to 50.4 deg over N = 12 to 16, K_rel at +-20 %, the corner passives and the gain budget of 0.65 to 1.45. These are not yet the specification's rows, which need the model fitted at each corner.

Every figure of the specification not listed here (jitter, reference spur, static phase error, phase spacing, model rows, logic, bring-up code, layout) is not built yet and stands in signoff/pending with its reason.

![ring tuning curves at tt](doc/tuning_tt.png)

Tuning curves at tt, from `make plots` (the tuning bench at tt, then doc/plots.py).

![lock transient at tt](doc/lock_tt.png)

Control voltage and feedback offset of the settling run at tt, from `make plots` (the loop bench at tt, then doc/plots.py).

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
