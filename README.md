# colpittsfracpll

colpittsfracpll is a fractional-N clock synthesizer IP on SKY130 that makes 2.90 to 3.02 GHz from a 100 MHz reference, at 1.8 V ±5% from −40 to 125 °C. The oscillator is a differential noise-shifting Colpitts. A first-order accumulator dithers the divider between 29, 30 and 31, and a 10-bit digital-to-time converter (DTC) on the reference path delays each reference edge by the phase error that the accumulator predicts, so the detector sees almost no quantization error.

```
 ref_in ─50Ω─► refbuf ─► dtc ──────────────► pfd ─► cp ─► lpf ─► vctrl ─► vco ═► outbuf ═► clk_out±
                 │       ▲ code[9:0]          ▲  │ early, outside           ║ band[1:0]
                 │       │                    │  ▼                          ▼
                 └─► logic (falling ref edge) ◄── fdiv ◄── div_tspc ×3 ◄── div_cml (÷2/3)
                        │ p[1:0] ────────────────────────────────────────────►  (modulus)
                        └► band, hold, icp, bleed              bias ─► every block
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, wired by `analog/pll_top.spice`. The accumulator is SystemVerilog in `rtl/`. The benches in `benches/` are Python commands that run plain ngspice decks on the kit's models through the project's sign-off tool.

## Results

<!-- results -->
Values from the whole `make test` run of commit 1cab7a5 in a clean clone on 2026-12-22 (`signoff run -j 8 signoff/pll.toml`, SIGNOFF OPEN), on schematic netlists with estimated wire loads (nothing is drawn yet). A cell holds the value at that corner, or the range over the five mismatch samples at tt. Made by doc/results.py from that run's build/signoff/pll/spec/values.csv; do not edit by hand.

| Row | Limit | tt | ss_hot | ff_cold | Samples at tt | Source | Status (signoff), and open reason |
|---|---|---|---|---|---|---|---|
| tuning_low | ≤ 2.9 GHz | 2.767 | 2.69 | 2.853 | – | schematic | met on the schematic |
| tuning_high | ≥ 3.02 GHz | 3.142 | 3.056 | 3.229 | – | schematic | met on the schematic |
| band_overlap | ≥ 25 % | 42.45 | 34.57 | 47.3 | – | schematic | met on the schematic |
| oscillator_fom | ≤ -170 dB | – | – | – | – | – | not measured; pending: the phase_noise bench (ISF by charge injection and .noise at each corner) is not built yet |
| dtc_range | ≥ 380 ps | 636.6 | 962.5 | 412.1 | – | schematic | met on the schematic |
| dtc_step | ≤ 2 ps | 0.7227 | 1.049 | 0.6192 | – | schematic | met on the schematic |
| dtc_step_mismatch | ≤ 2 ps | – | – | – | 0.8277 to 1.539 | schematic | met on the schematic |
| ref_spur | ≤ -42 dBc | -98.99 | -100 | -107.3 | – | schematic | met on the schematic |
| ref_spur_mismatch | ≤ -42 dBc | – | – | – | -102.8 to -97.27 | schematic | met on the schematic |
| bandwidth | ≥ 0.8 and ≤ 1.5 MHz | – | – | – | – | – | not measured; pending: the model bench (phase-domain model fed by this corner's block simulations) is not built yet |
| peaking | ≤ 1.5 dB | – | – | – | – | – | not measured; pending: the model bench is not built yet |
| jitter | ≤ 3 ps | – | – | – | – | – | not measured; pending: the model bench is not built yet |
| frac_spur | ≤ -40 dBc | – | – | – | – | – | not measured; pending: the model bench is not built yet; the LMS and offset trim logic are not built yet |
| frac_spur_stretch | ≤ -48 dBc (stretch) | – | – | – | – | – | not measured (stretch) |
| lock_time | ≤ 40 us | – | – | – | – | – | not measured; pending: the model bench is not built yet; the sequencer and band search are not built yet |
| lock_tt | ≥ 1 | 1 | – | – | – | schematic | met on the schematic |
| lock_corners | ≥ 1 | – | – | – | – | – | not measured; pending: the loop bench fails at both extremes, not yet worked on: at ss_hot the detector drives the pump for 7.8 ns net before the first comparison (the start state is wrong there), and at ff_cold the operating point of the whole loop deck, which lists its state nodes, had not converged after 10 minutes |
| model_agreement | ≤ 20 % | – | – | – | – | – | not measured; pending: the model's phase-step response is not built yet, so the loop bench prints no step_error_pct |
| power | ≤ 30 mW | 11.38 | – | – | – | schematic | met on the schematic |
| logic_checks | ≤ 0 | – | – | – | – | – | not measured; pending: the logic bench (sequencer, band search, lock detection, registers, LMS around the model) is not built yet |
| logic_reset | ≤ 0 | – | – | – | – | – | not measured; pending: the whole logic's Icarus reset test is not built yet; only the accumulator exists |
| calibration_failure | ≥ 1 | – | – | – | – | – | not measured; pending: the LMS calibration and its cal_fail case are not built yet |
| dtc_never_wraps | ≤ 0 | – | – | – | – | – | not measured; pending: the logic bench is not built yet |
| flow_violations | ≤ 0 | – | – | – | – | – | not measured; pending: the logic's stock OpenROAD flow script is not built yet |
| setup_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| hold_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| logic_power | printed mW (stretch) | – | – | – | – | – | not measured (stretch) |
| clk_out_swing | ≥ 0.6 V | 0.9539 | 0.7655 | 1.138 | – | schematic | met on the schematic |
| clk_out_frequency | ≥ 3.02 GHz | 3.15 | 3.068 | 3.229 | – | schematic | met on the schematic |
<!-- /results -->

## CPU time

<!-- cpu -->
<!-- /cpu -->

## Known departures

- **CI time.** The specification aims at 30 minutes for CI, and the whole `signoff run` must stay within 150 CPU minutes for now (180 with every bench in). It does not yet: the dtc bench takes 25 to 29 CPU minutes a run (1024 codes, each costing about 640 time points at its edges), and it runs at three corners and in five mismatch samples. Every looser setting tried moved DTC delays by more than the fine check's 0.1 ps (doc/failures.rst). The table above gives each bench's CPU minutes and the 2-core estimate. The bias and divider design benches, which have no row, run outside CI (`make design-benches`, recorded in doc/design_benches.rst).
- **Loop bench time.** The loop bench at tt took 42.8 CPU minutes in a design run on this round's oscillator, over the 30 minutes after which the specification has two runs serve in its place. That two-run fallback (a settling run on the behavioural oscillator and divider fitted at the corner, and ten cycles on transistors started in lock) is not wired into the loop bench yet. `behavioural/` holds the two cells and their fit, tested on their own. lock_tt is judged on the direct transistor run.
- **No behavioural loop first.** The loop was closed on transistors directly. The behavioural cells have not closed a loop.
- **Lock at the corners.** The loop bench fails at ss_hot (its start state lets the detector drive the pump for 7.8 ns net before the first comparison) and at ff_cold (the whole loop deck's operating point had not converged after 10 minutes). Lock there is not yet worked on, and lock_corners stands on the open list.
- **Static offset in the loop.** After 1.2 µs at tt the detector error still sits at about +16 ps. Part of the earlier drift was the oscillator's own settling after each preset step, which the oscillator bench now measures. The loop bench's preset and the zero-charge point at the loop's operating point are the next step (DR-18), and the offset trim and the LMS, which would act on it, are not built.
- **Oscillator phase noise.** oscillator_fom misses (see the table and doc/datasheet.rst): tail current noise reaches the frequency through the oscillator's pushing.
- Block-level departures (Kvco, junction voltages, bleed range, detector pulse width, DTC time) are listed at the end of doc/datasheet.rst.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository; only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything failing is on the open list in `signoff/pending`. It also needs ngspice 45 with d_cosim and Icarus Verilog 13, and Python 3 for a virtual environment that `make setup` builds from `requirements.txt`.

On a fresh machine, the main job (the closed loop on transistors at the typical corner) is

    make loop

and the tests (unit tests, the logic's Icarus benches, then `signoff run signoff/pll.toml` whole) are

    make test

`.ci/run` installs what is missing and runs `make test`. `make bench BENCH=vco CORNER=ss_hot` runs one bench at one corner, and `make design-benches` runs the bias and divider design benches at every corner outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block, and the top-level wiring |
| `benches/` | Command benches run by `signoff`, and their measurements |
| `behavioural/` | Behavioural oscillator and divider for the fallback loop run |
| `design/` | Generators of the gm/ID and inverter delay tables, the tables, and the design benches' configuration |
| `rtl/` | Accumulator, co-simulation wrapper, Icarus benches |
| `tests/` | Unit tests of every measurement, test decks in `tests/cases/` |
| `doc/` | Datasheet, design review, design failures |
| `signoff/` | Sign-off configuration, the locked limits and the open list |
| `tools/` | `cores`: the core count that `make test` gives signoff, capped by a cgroup CPU quota, and `design_benches`, which runs the design benches at every corner |
