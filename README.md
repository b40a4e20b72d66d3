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
amplifiers and comparators. The control logic `pll_ctrl`, clocked at
62.5 MHz, starts the blocks, searches the band with the loop closed, judges
lock on the phase of the divided clocks and holds the APB registers. A
real-number SystemVerilog model of the blocks, fitted at each corner, runs
the logic's cold start, drift and wake cases.

```
 clk_ref ─► refbuf ─► pfd ─► chargepump ─► loopfilter ──vctrl──► vco_varactor
 125 MHz    │ref_div2  ▲ up/dn              │ vint                 │
            │          │                    ▼                      ▼
            │          │             window_cmp ◄─cmp_clk   coil + vco_core + vco_bank ◄─ band[4:0]
            │          │               │ cmp_hi/lo                 │ tank p/n
            ▼          │               ▼                           ▼
          pll_ctrl     │                                      vco_buffer ─► clk_out_p/n
                       └─ refbuf ◄── fb ◄── pcount ◄── swallow ◄── presc45 ◄─┘ ck_div
                          fb_div2                                 (nsel: N = 32 or 31)
   bias: VDD/R reference feeds chargepump and vco_core, beta multiplier feeds window_cmp
```

## Results

Every figure below comes from `signoff run signoff/intact.toml` in the CI
run of 2026-12-22 on a clean clone of commit c312df5, at the corners of
`signoff/intact.limits.toml` (tt 1.8 V 27 °C, ss 1.71 V 125 °C, ff 1.89 V
-40 °C), and the prescaler rows from `signoff run signoff/presc45.toml` in
the same run. The prescaler presc45 is drawn, and every bench that holds it
simulates its extraction; the other blocks are schematics. Model figures come
from the real-number model fitted to block simulations of the same netlists
at the same corner. Each row gives its worst value.

| Row | Figure | Worst value | Where | Limit | Source, bench |
|---|---|---|---|---|---|
| reach_low | osc.f_low_ghz | 3.761 GHz | ff, -40 °C | at most 3.875 GHz | schematic, osc |
| reach_high | osc.f_high_ghz | 4.156 GHz | ss, 125 °C | at least 4.0 GHz | schematic, osc |
| band_overlap | osc.overlap_pct | 141 % | ss, 125 °C | at least 30 % | schematic, osc |
| divider_headroom | divider.headroom_pct | 17.2 % | ss, -40 °C | at least 5 % | extracted presc45 with schematic counters, divider |
| divider_fmax (stretch) | divider.fmax_ghz | 4.96 GHz | ss, 125 °C | none | extracted presc45 with schematic counters, divider |
| prescaler_headroom | prescaler.headroom_pct | 16.5 % | ss, -40 °C | at least 5 % | extracted, prescaler (presc45.toml) |
| prescaler_fmax (stretch) | prescaler.fmax_ghz | 4.96 GHz | ss, -40 °C and 125 °C | none | extracted, prescaler (presc45.toml) |
| prescaler_area (stretch) | presc45.area_um2 | 216.7 µm² | drawn cell | none | layout |
| ref_spur | pfdcp.spur_dbc | -76.8 dBc | ss | at most -42 dBc | schematic, pfdcp |
| static_phase_error | pfdcp.spe_ps | 9.3 ps | ss | at most 25 ps | schematic, pfdcp |
| static_phase_error_mismatch | pfdcp.spe_ps | 32.8 ps, not met | tt, sample 9 | at most 25 ps | schematic, pfdcp, pending |
| lock_tt | loop.locked | 1 | tt | 1 | schematic with extracted presc45, loop |
| lock_every_corner | loop.locked | 0, not met | ss | 1 | schematic with extracted presc45, loop, pending |
| settle_lock | settle.locked | 1 | every corner | 1 | schematic and fitted stand-ins, settle |
| cycle_count | cycles.count | 32 | every corner | 32 | schematic with extracted presc45, cycles |
| cycle_correction | cycles.correction | 1 | every corner | 1 | schematic with extracted presc45, cycles |
| model_agreement | loop.model_error_pct | 13.5 % | ss | at most 20 % | model, and schematic with extracted presc45, loop |
| power | loop.power_mw | 19.6 mW | tt | at most 36 mW | schematic with extracted presc45, loop |
| cold_lock | model.cold_lock_us | 7.97 µs | tt and ss | at most 10 µs | model, model |
| phase_margin | model.pm_deg | 60.0° | ff, -40 °C | at least 55° | model, model |
| drift_band_changes | model.drift_band_changes | 0 | every corner | 0 | model, model |
| drift_lock_losses | model.drift_lock_losses | 0 | every corner | 0 | model, model |
| wake_searches | model.wake_searches | 0 | every corner | 0 | model, model |
| model_assertions | model.assertion_failures | 0 | every corner | 0 | model, model |
| logic_bench | logic.failures | 0 | no corner | 0 | logic |
| logic_cases | logic.cases | 14 | no corner | at least 8 | logic |
| logic_reset_x | logic.x_outputs | 0 | no corner | 0 | logic (Icarus) |
| jitter | noise.jitter_ps | not built | | at most 1.5 ps | pending |
| setup_slack, hold_slack, route_violations | flow | not built | | 0 | pending |

The loop at ss ends 32.8 ps off, and the static phase error over mismatch
reaches 32.8 ps. Both stand in `signoff/pending` with their attempts, as do
the noise budget, the flow, the corner crossings and five runs that went
over their CPU caps. In that run (commit c312df5) the benches took 127
CPU-minutes and the faults' reruns 15.1 more, 142 in all against a budget of
180; `signoff/intact.toml` ended in `SIGNOFF OPEN` and
`signoff/presc45.toml` in `SIGNOFF PASS`, and `.ci/run` exited 0. The
datasheet (`doc/datasheet.rst`) gives the loop values at each corner, the
registers and the figures behind each row.

## Commands

Two commands do everything on a fresh machine, each installing what it uses
first (Debian and Python packages, through `scripts/setup.sh`):

| Command | What it does |
|---|---|
| `make lock` | Runs the whole transistor loop at tt (bench `loop`), draws `doc/plots/lock_tt.png`, and fails unless the loop locked |
| `make test` | Runs the measurement tests (`tests/`, pytest); `.ci/run` calls it |

`make osc`, `make divider`, `make pfdcp`, `make loop`, `make cycles`, `make
settle`, `make model`, `make logic` and `make prescaler` run one bench at one
corner (`CORNER=ss`, for example). `make layout` draws the prescaler's GDS
into `build/layout/`, which every bench that holds the prescaler needs, and
`make layout-plot` redraws `doc/plots/presc45_layout.png`. `make loop-n31`, `make cycles-n31` and `make
settle-n31` run the same benches at N = 31, outside CI. `make search-plot`
draws the model's band search at cold start, and `make plots` redraws the
tuning curves and the lock transient. `.ci/run` runs the tests, draws the
prescaler, then runs `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine, with ngspice, the
sky130A kit under `$PDK_ROOT`, Verilator, Icarus Verilog, and Python 3 with
numpy and the klayout module (`$PYTHON_EXE` where plain `python3` lacks it).
`signoff run signoff/intact.toml` judges every row of the specification at
the tt, ss and ff corners, and `signoff run signoff/presc45.toml` judges the
drawn prescaler: its DRC, LVS and extracted speed. Only a run whose last line is `SIGNOFF PASS` is signed off. Until
then the run ends in `SIGNOFF OPEN`, and every row or part that is not met or
not built stands in `signoff/pending` with its figure or reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and the top level `pll_top.spice` |
| `rtl/` | `pll_ctrl`: sequencer, band search, lock detector and APB registers |
| `model/` | Real-number SystemVerilog block models around `pll_ctrl`, with assertions |
| `behavioural/` | Phase-domain oscillator and divider for bring-up and the settling run |
| `layout/` | The prescaler's drawing, a klayout.db script |
| `benches/` | Command benches run by `signoff`: `osc`, `divider`, `prescaler`, `pfdcp`, `loop`, `cycles`, `settle`, `model`, `logic` |
| `python/intact/` | One measuring module a block, the model's fit and the deck writing |
| `tests/` | Tests of the measuring code, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, failures and plots |
