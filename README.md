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

RESULTS_TABLE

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
