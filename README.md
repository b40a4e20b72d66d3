# INTACT

INTACT is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V (1.71 V to
1.89 V, -40 °C to 125 °C). It makes the forwarded clock of a die-to-die link
on a chiplet interface die from a 125 MHz reference, with N = 32 (4.000 GHz)
or N = 31 (3.875 GHz) and a loop bandwidth of 4 MHz.

A complementary cross-coupled LC oscillator is tuned coarsely by a 5-bit bank
of MIM capacitors and finely by AC-coupled MOS varactors. Self-biased
inverters square the tank for the output and for an E-TSPC divide-by-4/5
prescaler, which TSPC pulse-swallow counters complete. A tristate PFD with a
reset delay drives a current-steering charge pump with a replica amplifier
into a second-order passive filter. Two clocked comparators watch the
filter's integrating node against a window for the band search. The pump and
the oscillator's tail take their current from a VDD/R reference whose
resistor matches the filter's, and a beta multiplier with start-up biases the
amplifiers and comparators.

```
 clk_ref ─► refbuf ─► pfd ─► chargepump ─► loopfilter ──vctrl──► vco_varactor
 125 MHz    │ref_div2  ▲ up/dn              │ vint                 │
            │          │                    ▼                      ▼
            │          │             window_cmp ◄─cmp_clk   coil + vco_core + vco_bank ◄─ band[4:0]
            │          │               │ cmp_hi/lo                 │ tank p/n
            ▼          │               ▼                           ▼
       (control logic) │                                      vco_buffer ─► clk_out_p/n
                       └─ refbuf ◄── fb ◄── pcount ◄── swallow ◄── presc45 ◄─┘ ck_div
                          fb_div2                                 (nsel: N = 32 or 31)
   bias: VDD/R reference feeds chargepump and vco_core, beta multiplier feeds window_cmp
```

## Results

Every figure below is from schematics (no layout is drawn yet), simulated in
ngspice by `signoff run signoff/intact.toml` on 2026-12-21, at the corners of
`signoff/intact.limits.toml`. The worst value over the corners and
temperatures that each row names is given.

| Row | Figure | Worst value | Where | Limit | Source, run |
|---|---|---|---|---|---|
| reach_low | osc.f_low_ghz | 3.761 GHz | ff, -40 °C | at most 3.875 GHz | schematic, bench osc |
| reach_high | osc.f_high_ghz | 4.156 GHz | ss, 125 °C | at least 4.0 GHz | schematic, bench osc |
| band_overlap | osc.overlap_pct | 141 % | ss, 125 °C | at least 30 % | schematic, bench osc |
| divider_headroom | divider.headroom_pct | 34.6 % | ss, -40 °C | at least 5 % | schematic, bench divider |
| divider_fmax (stretch) | divider.fmax_ghz | 5.74 GHz | ss, -40 °C | none | schematic, bench divider |
| lock_tt | loop.locked | 1 | tt | 1 | schematic, bench loop |
| power | loop.power_mw | 18.9 mW | tt | at most 36 mW | schematic, bench loop |
| lock_every_corner | loop.locked | not run at ss and ff | | 1 | pending |

The loop bench starts the whole transistor deck at tt from a preset band and
filter voltage, delays the reference by 200 ps at 0.2 us and runs to 1.2 us.
Over the last 20 reference cycles every feedback edge was within 20.9 ps of
its reference edge and vctrl moved 0.11 mV (schematic, bench loop at tt,
about 1100 CPU seconds). The
osc bench also reports a least swing of 1.05 V (ss, -40 °C) and a least reach
beyond the window of 2.0 times the band's drift over temperature (ss, 125 °C).
The rows of the model, the noise budget, the PFD and pump bench, the logic and
the flow are not built yet and stand in `signoff/pending`.

## Commands

Two commands do everything on a fresh machine, each installing what it uses
first (Debian and Python packages, through `scripts/setup.sh`):

| Command | What it does |
|---|---|
| `make lock` | Runs the whole transistor loop at tt (bench `loop`) and draws `doc/plots/lock_tt.png` |
| `make test` | Runs the measurement tests (`tests/`, pytest); `.ci/run` calls it |

`make osc`, `make divider` and `make loop` run one bench at one corner
(`CORNER=ss`, for example), and `make plots` redraws the committed plots.
`.ci/run` runs the tests, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine, with ngspice, the
sky130A kit under `$PDK_ROOT` and Python 3 with numpy. `signoff run
signoff/intact.toml` judges every row of the specification at the tt, ss and
ff corners. Only a run whose last line is `SIGNOFF PASS` is signed off. Until
then the run ends in `SIGNOFF OPEN`, and every row or part that is not met or
not built stands in `signoff/pending` with its figure or reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and the top level `pll_top.spice` |
| `behavioural/` | Phase-domain oscillator and divider for bring-up and the settling run |
| `benches/` | Command benches run by `signoff`: `osc`, `divider`, `loop` |
| `python/intact/` | Deck writing and measuring shared by the benches |
| `tests/` | Tests of the measuring code and of the loop bench |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, failures and plots |
