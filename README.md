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
Values from the whole `make test` run of commit 694ee1b in a clean clone on 2026-12-22 (`signoff run -j 8 signoff/pll.toml`, SIGNOFF OPEN), on schematic netlists with estimated wire loads (nothing is drawn yet). A cell holds the value at that corner, or the range over the five mismatch samples at tt. Made by doc/results.py from that run's build/signoff/pll/spec/values.csv; do not edit by hand.

| Row | Limit | tt | ss_hot | ff_cold | Samples at tt | Source | Status (signoff), and open reason |
|---|---|---|---|---|---|---|---|
| tuning_low | ≤ 2.9 GHz | 2.762 | 2.682 | 2.841 | – | schematic | met on the schematic |
| tuning_high | ≥ 3.02 GHz | 3.164 | 3.085 | 3.236 | – | schematic | met on the schematic |
| band_overlap | ≥ 25 % | 38.69 | 28.63 | 45.96 | – | schematic | met on the schematic |
| oscillator_fom | ≤ -170 dB | -162 | -164.4 | -161.8 | – | schematic | missed on the schematic; pending: the phase_noise estimate misses by 5.6 to 8.2 dB: -162.0 dB at tt, -164.4 at ss_hot, -161.8 at ff_cold, each at 3.02 GHz. 59 to 68% of L(1 MHz) is the tail mirror's noise (the diode's flicker, the 5 kohm gate filter resistor, the bias input), which about 46 MHz/mA of pushing turns into FM, half of it from the fixed PMOS leaving strong inversion on the swing, and the varactors' 10 kohm bias resistors give 15 to 28%. Attempt 1, the amplitude loop with a 5 kohm and 0.5 pF tail filter in place of 20 kohm and 2 pF, took tt from -153.1 to -162.0 dB. Attempt 2, tail source degeneration, stopped the start-up at ss_hot and read -158.4 dB at tt, and was not kept. A filter corner well below 1 MHz would slow every oscillator run about a hundredfold unless the amplitude loop acts on the tail apart from the filter |
| dtc_range | ≥ 380 ps | 636.7 | 962.6 | 412.2 | – | schematic | met on the schematic |
| dtc_step | ≤ 2 ps | 0.7184 | 1.053 | 0.6121 | – | schematic | met on the schematic |
| dtc_step_mismatch | ≤ 2 ps | – | – | – | 0.7499 to 1.512 | schematic | met on the schematic |
| ref_spur | ≤ -42 dBc | -100.6 | -99.28 | -104.7 | – | schematic | met on the schematic |
| ref_spur_mismatch | ≤ -42 dBc | – | – | – | -105.1 to -98.88 | schematic | met on the schematic |
| bandwidth | ≥ 0.8 and ≤ 1.5 MHz | – | – | – | – | – | not measured; pending: the model bench (phase-domain model fed by this corner's block simulations) is not built yet |
| peaking | ≤ 1.5 dB | – | – | – | – | – | not measured; pending: the model bench is not built yet |
| jitter | ≤ 3 ps | – | – | – | – | – | not measured; pending: the model bench is not built yet |
| frac_spur | ≤ -40 dBc | – | – | – | – | – | not measured; pending: the model bench is not built yet; the LMS and offset trim logic are not built yet |
| frac_spur_stretch | ≤ -48 dBc (stretch) | – | – | – | – | – | not measured (stretch) |
| lock_time | ≤ 40 us | – | – | – | – | – | not measured; pending: the model bench is not built yet; the sequencer and band search are not built yet |
| lock_tt | ≥ 1 | 1 | – | – | – | schematic | met on the schematic |
| lock_corners | ≥ 1 | – | – | – | – | – | not measured; pending: the loop bench fails at both extremes, not yet worked on: at ss_hot the detector drives the pump for 7.75 ns net before the first comparison (the start state is wrong there), and at ff_cold its first preset run passed its 10-minute limit |
| model_agreement | ≤ 20 % | – | – | – | – | – | not measured; pending: the model's phase-step response is not built yet, so the loop bench prints no step_error_pct |
| power | ≤ 30 mW | 11.19 | – | – | – | schematic | met on the schematic |
| logic_checks | ≤ 0 | – | – | – | – | – | not measured; pending: the logic bench (sequencer, band search, lock detection, registers, LMS around the model) is not built yet |
| logic_reset | ≤ 0 | – | – | – | – | – | not measured; pending: the whole logic's Icarus reset test is not built yet; only the accumulator exists |
| calibration_failure | ≥ 1 | – | – | – | – | – | not measured; pending: the LMS calibration and its cal_fail case are not built yet |
| dtc_never_wraps | ≤ 0 | – | – | – | – | – | not measured; pending: the logic bench is not built yet |
| flow_violations | ≤ 0 | – | – | – | – | – | not measured; pending: the logic's stock OpenROAD flow script is not built yet |
| setup_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| hold_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| logic_power | printed mW (stretch) | – | – | – | – | – | not measured (stretch) |
| oscillator_stress | ≤ 1.98 V | 1.813 | 1.725 | 1.905 | – | schematic | met on the schematic |
| tuning_margin_low | ≥ 2 % | 4.773 | 7.524 | 2.035 | – | schematic | met on the schematic |
| tuning_margin_high | ≥ 2 % | 4.777 | 2.153 | 7.158 | – | schematic | met on the schematic |
| dtc_history | ≤ 0.2 ps | 0.06914 | 0.1391 | 0.02822 | – | schematic | met on the schematic |
| dtc_history_mismatch | ≤ 0.2 ps | – | – | – | 0.04765 to 0.07937 | schematic | met on the schematic |
| clk_out_swing | ≥ 0.6 V | 0.9247 | 0.7476 | 1.103 | – | schematic | met on the schematic |
| clk_out_frequency | ≥ 3.02 GHz | 3.18 | 3.099 | 3.253 | – | schematic | met on the schematic |
<!-- /results -->

## CPU time

<!-- cpu -->
CPU minutes of each bench run in the whole `make test` run of commit 694ee1b in a clean clone on 2026-12-22 (`signoff run -j 8 signoff/pll.toml`, SIGNOFF OPEN), as each run printed them. Made by doc/cpu.py; do not edit by hand.

| Bench | tt | ss_hot | ff_cold | Samples at tt | Bench total |
|---|---|---|---|---|---|
| dtc | 25.1 | 23.6 | 27.1 | 5 runs, 25.8, 25.3, 25.0, 24.6, 24.9 | 201.3 |
| loop | 38.4 | failed, none printed | failed, none printed | – | 38.4 |
| outbuf | 0.2 | 0.3 | 0.2 | – | 0.7 |
| phase_noise | 10.8 | 11.3 | 9.8 | – | 31.9 |
| pump | 3.5 | 3.7 | 3.4 | 5 runs, 4.4, 4.4, 4.3, 4.3, 4.3 | 32.3 |
| vco | 3.9 | 4.4 | 3.3 | – | 11.7 |

The benches took 316 CPU minutes in all and the run 76 minutes of wall time on 8 cores. On 2 cores the same runs, longest first, would take about 159 minutes (an estimate from these figures, without the unit tests and setup; no 2-core run was timed).
<!-- /cpu -->

## Known departures

- **CI time.** The specification aims at 30 minutes for CI, and the whole `signoff run` must stay within 150 CPU minutes for now (180 with every bench in). It does not yet: the run named above took 316 CPU minutes in its benches and 76 minutes on 8 cores, about 159 minutes on 2 cores by estimate, past CI's 120. The dtc bench takes 24 to 27 CPU minutes a run (1024 codes, each costing about 640 time points at its edges) at three corners and in five mismatch samples, 201 minutes in all. A floating node in the DTC's steering gate was found and fixed, but every looser simulator setting tried moved DTC delays by more than the fine check's 0.1 ps (doc/failures.rst). The bias and divider design benches, which have no row, run outside CI (`make design-benches`, recorded in doc/design_benches.rst).
- **Loop bench time.** The loop bench at tt took 38.4 CPU minutes in the run named above, over the 30 minutes after which the specification has two runs serve in its place. That two-run fallback (a settling run on the behavioural oscillator and divider fitted at the corner, and ten cycles on transistors started in lock) is not wired into the loop bench yet. `behavioural/` holds the two cells and their fit, tested on their own. lock_tt is judged on the direct transistor run.
- **No behavioural loop first.** The loop was closed on transistors directly. The behavioural cells have not closed a loop.
- **Lock at the corners.** The loop bench fails at ss_hot (its start state lets the detector drive the pump for 7.75 ns net before the first comparison) and at ff_cold (its first preset run passed its 10-minute limit). Lock there is not yet worked on, and lock_corners stands on the open list.
- **Static offset in the loop.** After 1.2 µs at tt the detector error still sits at about +16 ps, against +5.2 ps of pump and detector offset on an integer channel. Part of the earlier drift was the oscillator's own settling after each preset step, which the oscillator bench now measures. The loop bench's preset and the zero-charge point at the loop's operating point are the next step (DR-18), and the offset trim and the LMS, which would act on it, are not built.
- **Oscillator phase noise.** The estimate misses oscillator_fom by 5.6 to 8.2 dB (−162.0 dB at tt). Tail current noise, most of it the mirror diode's flicker and the tail gate filter's resistor, reaches the frequency through about 46 MHz/mA of pushing, and the varactors' bias resistors add 15 to 28%. Two recorded attempts are in signoff/pending and doc/failures.rst.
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
