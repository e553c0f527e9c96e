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

Every analog block is a hand-written SPICE subcircuit in `analog/`, wired by `analog/pll_top.spice`. The logic is SystemVerilog in `rtl/` (`pll_logic`, doc/logic.rst), the same algorithm as the model's Logic, which a cocotb lockstep bench checks cycle for cycle. The benches in `benches/` are Python commands that run plain ngspice decks on the kit's models through the project's sign-off tool. The phase-domain model in `model/` (doc/model.rst) takes its parameters from the model bench's block runs at each corner and carries the bandwidth, peaking, jitter, fractional spur and lock time rows.

## Results

<!-- results -->
Values from the whole `make test` run of commit c761f88 in a clean clone on 2026-12-25 (`signoff run -j 8 signoff/pll.toml`, SIGNOFF OPEN), on schematic netlists with estimated wire loads (nothing is drawn yet). A cell holds the value at that corner, or the range over the five mismatch samples at tt. Made by doc/results.py from that run's build/signoff/pll/spec/values.csv; do not edit by hand.

| Row | Limit | tt | ss_hot | ff_cold | Samples at tt | Source | Status (signoff), and open reason |
|---|---|---|---|---|---|---|---|
| tuning_low | ≤ 2.9 GHz | 2.762 | 2.682 | 2.84 | – | schematic | met on the schematic |
| tuning_high | ≥ 3.02 GHz | 3.163 | 3.084 | 3.234 | – | schematic | met on the schematic |
| band_overlap | ≥ 25 % | 39.04 | 28.89 | 46.44 | – | schematic | met on the schematic |
| oscillator_fom | ≤ -170 dB | -166.5 | -168.8 | -166.3 | – | schematic | missed on the schematic; pending: the phase_noise estimate misses by 1.2 to 3.7 dB after three recorded attempts: -166.5 dB at tt, -168.8 at ss_hot, -166.3 at ff_cold, each at 3.02 GHz (L(1 MHz) -101.8 dBc/Hz at 3.10 mW at tt; whole run of a7b3e39). 50 to 64% of L(1 MHz) is the tail mirror group, led by the bias cell's own noise on ib_vco (27 to 37%) and the mirror diode (21 to 23%), 15 to 19% the amplitude detectors and 12 to 23% the tail and switch pair, which about 46 MHz/mA of pushing turns into FM, half of it from the fixed PMOS leaving strong inversion on the swing. Attempt 1, the amplitude loop with a 5 kohm and 0.5 pF tail filter in place of 20 kohm and 2 pF, took tt from -153.1 to -162.0 dB. Attempt 2, tail source degeneration, stopped the start-up at ss_hot and read -158.4 dB at tt, and was not kept. Attempt 3 halved the mirror ratio with 200 uA of ib, doubled the diode's length, cut the tail gate filter resistor to 0.6 kohm and doubled the detectors (-162.0 to -166.5 dB at tt). Still open: a tail gate filter with its corner well below 1 MHz, which needs the bench to measure the ISF's mean at the offset rather than at DC and the amplitude loop to act on the tail apart from the filter, a quieter ib_vco, and less pushing, where a lower fixed PMOS gate is held by oscillator_stress at ff_cold (1.90 of 1.98 V) |
| dtc_range | ≥ 380 ps | 636.7 | 962.5 | 412.2 | – | schematic | met on the schematic |
| dtc_step | ≤ 2 ps | 0.7528 | 1.099 | 0.6357 | – | schematic | met on the schematic |
| dtc_step_mismatch | ≤ 2 ps | – | – | – | 0.7016 to 1.429 | schematic | met on the schematic |
| ref_spur | ≤ -42 dBc | -100.6 | -99.35 | -104.3 | – | schematic | met on the schematic |
| ref_spur_mismatch | ≤ -42 dBc | – | – | – | -105.2 to -97.96 | schematic | met on the schematic |
| bandwidth | ≥ 0.8 and ≤ 1.5 MHz | 1.382 | 1.323 | 1.462 | – | model, from schematic block runs | met on the schematic |
| peaking | ≤ 1.5 dB | 0.6934 | 0.9093 | 0.8405 | – | model, from schematic block runs | met on the schematic |
| jitter | ≤ 3 ps | 1.928 | 2.148 | 1.617 | – | model, from schematic block runs | met on the schematic |
| frac_spur | ≤ -40 dBc | -42.66 | -40.79 | -51.77 | – | model, from schematic block runs | met on the schematic |
| frac_spur_stretch | ≤ -48 dBc (stretch) | -42.66 | -40.79 | -51.77 | – | model, from schematic block runs | missed on the schematic (stretch) |
| lock_time | ≤ 40 us | 37.2 | 37.9 | 33.69 | – | model, from schematic block runs | met on the schematic |
| lock_tt | ≥ 1 | 1 | – | – | – | schematic, two-run fallback | met on the schematic |
| lock_corners | ≥ 1 | 1 | 1 | 1 | – | schematic, two-run fallback | met on the schematic |
| model_agreement | ≤ 20 % | 1.826 | 2.989 | 4.2 | – | schematic, two-run fallback | met on the schematic |
| power | ≤ 30 mW | 11.3 | – | – | – | schematic, two-run fallback | met on the schematic |
| logic_checks | ≤ 0 | 0 | – | – | – | configured | met |
| logic_reset | ≤ 0 | 0 | – | – | – | configured | met |
| calibration_failure | ≥ 1 | 1 | – | – | – | configured | met |
| dtc_never_wraps | ≤ 0 | 0 | – | – | – | configured | met |
| flow_violations | ≤ 0 | – | – | – | – | – | not measured; pending: the logic's stock OpenROAD flow script is not built yet |
| setup_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| hold_slack | ≥ 0 ns | – | – | – | – | – | not measured; pending: the flow is not built yet |
| logic_power | printed mW (stretch) | – | – | – | – | – | not measured (stretch) |
| trim_margin | ≥ 3 ps | 24.83 | 18.41 | 29.26 | – | schematic | met on the schematic |
| trim_margin_mismatch | ≥ 3 ps | – | – | – | 15.4 to 27.46 | schematic | met on the schematic |
| bandwidth_blocks | ≥ 0.8 and ≤ 1.5 MHz | 1.38 | 1.313 | 1.464 | – | model, from schematic block runs | met on the schematic |
| peaking_blocks | ≤ 1.5 dB | 0.6939 | 0.895 | 0.84 | – | model, from schematic block runs | met on the schematic |
| bleed_settling | ≤ 80 ns | 6.1 | 14.4 | 6.3 | – | schematic | met on the schematic |
| oscillator_stress | ≤ 1.98 V | 1.813 | 1.726 | 1.904 | – | schematic | met on the schematic |
| tuning_margin_low | ≥ 2 % | 4.764 | 7.51 | 2.062 | – | schematic | met on the schematic |
| tuning_margin_high | ≥ 2 % | 4.736 | 2.127 | 7.07 | – | schematic | met on the schematic |
| dtc_history | ≤ 0.2 ps | 0.09729 | 0.1227 | 0.07919 | – | schematic | met on the schematic |
| dtc_history_mismatch | ≤ 0.2 ps | – | – | – | 0.0721 to 0.1048 | schematic | met on the schematic |
| clk_out_swing | ≥ 0.6 V | 0.9186 | 0.7429 | 1.096 | – | schematic | met on the schematic |
| clk_out_frequency | ≥ 3.02 GHz | 3.179 | 3.099 | 3.25 | – | schematic | met on the schematic |
| pump_matching | ≤ 2 % | 1.057 | 1.651 | 1.154 | – | schematic | met on the schematic |
| pump_matching_mismatch | ≤ 2 % | – | – | – | 0.8996 to 1.691 | schematic | met on the schematic |
<!-- /results -->

## CPU time

<!-- cpu -->
CPU minutes of each bench run in the whole `make test` run of commit c761f88 in a clean clone on 2026-12-25 (`signoff run -j 8 signoff/pll.toml`, SIGNOFF OPEN), as each run printed them. Made by doc/cpu.py; do not edit by hand.

| Bench | tt | ss_hot | ff_cold | Samples at tt | Bench total |
|---|---|---|---|---|---|
| bleed | 0.1 | 0.1 | 0.1 | – | 0.4 |
| dtc | 22.8 | 20.9 | 24.2 | 5 runs, 22.6, 22.2, 22.0, 22.1, 22.3 | 179.1 |
| logic | none printed | – | – | – | 0.0 |
| loop | 28.2 | 24.5 | 31.3 | – | 83.9 |
| loop_blocks | 2.7 | 2.3 | 2.8 | – | 7.8 |
| model | 24.6 | 22.4 | 29.4 | – | 76.4 |
| offset | 9.4 | 7.1 | 20.9 | 5 runs, 7.8, 8.7, 9.0, 8.9, 12.7 | 84.5 |
| outbuf | 0.3 | 0.3 | 0.3 | – | 0.9 |
| phase_noise | 13.7 | 13.4 | 13.7 | – | 40.9 |
| pump | 3.8 | 3.3 | 3.7 | 5 runs, 4.7, 4.7, 4.8, 4.7, 4.7 | 34.4 |
| pump_matching | 2.3 | 2.3 | 2.2 | 5 runs, 2.2, 2.2, 2.1, 2.1, 2.1 | 17.5 |
| vco | 3.6 | 3.0 | 3.1 | – | 9.6 |

The benches took 535 CPU minutes in all and the run 82 minutes of wall time on 8 cores. On 2 cores the same runs, longest first, would take about 268 minutes (an estimate from these figures, without the unit tests and setup; no 2-core run was timed).
<!-- /cpu -->

## Known departures

- **CI time.** The specification aims at 30 minutes for CI, and the whole `signoff run` must stay within 180 CPU minutes with every bench in, no bench run over 30. The run named above took 535 CPU minutes in its benches, 179 of them in the dtc bench's eight runs (20.9 to 24.2 CPU minutes each), and 82 minutes of wall time on 8 cores with the planted faults (spec 74 minutes, faults 6), and about 268 minutes on 2 cores by estimate, past CI's 120. It ran on a machine that ran the dtc, model and loop decks about a third slower than the runs recorded in signoff/pll.toml, while the small benches (bleed, outbuf) took the same time, and a design job ran beside it for its first half hour. The loop bench at ff_cold took 31.3 CPU minutes, over the 30 of one run; the model bench at ff_cold took 29.4 and the offset bench at ff_cold 20.9, where both judged runs on the loop's own edges settle for sixteen cycles because the transient start leaves UP or DN on. The model and offset benches have the loop bench's 60-minute time-out, since in the whole run of da027b5 the model bench at ff_cold had not ended after 30 minutes of wall time (doc/failures.rst). The planted faults took about 6 minutes of wall time, the two filter faults on the loop blocks bench, whose own three runs took 2.3 to 2.8 CPU minutes. The logic bench prints its CPU in words (1.06 minutes in its command.log), so the table above shows none. Each of the DTC sweep's 1024 reference cycles costs about 640 accepted time points at the DTC's own edges, and no simulator setting tried took fewer Newton iterations at an error within the fine check's 0.1 ps (doc/failures.rst). Each ngspice run is limited by its own CPU time, so a loaded machine slows the run but does not stop it. The bias and divider design benches, which have no row, run outside CI (`make design-benches`, recorded in doc/design_benches.rst from runs at commit 81e114c).
- **Loop bench time and the two-run fallback.** The direct run of the whole loop on transistors took 53 to 66 CPU minutes at tt and ss_hot (design runs at commit 556d3c2, `make loop-direct`), over the 30 minutes after which the specification has two runs serve in its place. So the loop bench runs that fallback at every corner (benches/fallback.py): a settling run of 1.2 µs from a 100 ps phase step with the behavioural oscillator and divider fitted inside the bench to fresh runs of their transistor benches, every other block on transistors, judged for lock on its last 20 cycles, and ten reference cycles on transistors alone from the quiet loop's preset, which must show the accumulator's count in every divider interval and a pump charge and vctrl step of the right sign for errors of both signs. Both runs, and the direct run, carry the whole logic in d_cosim (rtl/pll_logic_cosim.sv), which drives the modulus, the DTC code, the band, hold, the Icp trim and the bleed from the detector's early and outside and the divider's output. It starts in lock on the run's band, with G from the DTC's end points, content 0, and the bleed and the trim's hold from the model's steady state on the corner's nominal set, because the bench's own detector and pump figures come only after the settling run. The bench's locked figure is 1 only when all three hold and the logic's lock output stays high over the settling run's judged cycles (lock_flag). At ff_cold the 100 ps step lies outside the detector's ±80 ps window for nine cycles, so the lock output falls on the eighth and the trim restarts, and lock rises again at 0.72 µs, 64 cycles after the error came inside and before the judged cycles (`signoff sim signoff/pll.toml loop --corner ff_cold` at commit 345879b, which took 24.4 CPU minutes against 24.8 at tt and 20.1 at ss_hot). The model's comparison keeps its default ±100 ps window, so the model does not drop lock there. lock_tt and lock_corners are judged on it, and power_mw comes from the ten transistor cycles.
- **Lock at ff_cold.** Every stepping method fails on the operating point of the whole transistor deck at ff_cold, so no transistor run of the loop bench solves it. The quiet loop is powered up from rest with the supplies ramped, and every later run starts from the whole state of an earlier one with each node held by .ic, which leaves the operating point only the devices' internal body nodes and the coils' inner nodes (doc/failures.rst). The fallback locks at all three corners in the run named above. The direct run shares the start, but the oscillator's gate bias ladder still drifts after the 300 ns power-up, so its preset did not come within its 10 kHz/µs drift limit in eight runs at ff_cold (6.9 MHz/µs at the last, design run at commit 79c09e9), and `make loop-direct` does not run there.
- **Static offset in the loop.** fdiv reaches the detector through a buffer in pll_top whose output inverter and load copy those of dref (the DTC's output inverter and 7 fF of wire). Straight from the TSPC cell's modout, fdiv rose in 103 ps against dref's 67 ps at tt, and the loop's zero-charge point sat at +13.0, +22.2 and +8.7 ps at tt, ss_hot and ff_cold (model bench, whole run of 14e4970). With the buffer the offset bench reads −2.15 ps at tt, and the fallback's ten transistor cycles −2.4 ps at tt and +1.3 ps at ss_hot. The early threshold sits behind the same flip-flops and moved with the zero-charge point (−6.09 ps at tt), so the offset that the trim must null stayed at 3.9 ps and trim_margin at 23.1 ps at tt (`signoff sim signoff/pll.toml offset --corner tt --samples 0`, code of commit f941fa8, schematic). In the whole run named above the offset bench reads −1.88, −0.51 and −0.86 ps at tt, ss_hot and ff_cold and −28.0 to +4.0 ps in the five samples at tt, with trim_margin 24.8, 18.4 and 29.3 ps and 15.4 to 27.5 ps in the samples. Before it, mismatch moved the offset far more than the corners did (−6.9 to +17.6 ps in five samples at tt). Every bench reads the detector error at dref and fdiv_pfd, the detector's own inputs. The bleed bench steps the bleed through one-code steps on both sides of zero and across it, and its worst 90% settling (row bleed_settling, at most 80 ns) reads 6.1, 14.4 and 6.3 ns at tt, ss_hot and ff_cold on the schematic, well inside the trim's 160 ns window (doc/datasheet.rst).
- **Model agreement.** The loop bench compares its settling run with the model that carries the rows, built by the model bench's own measurement functions from block runs at the settling run's band and vctrl: the zero-charge point and threshold on the loop's own edges, Icp and the reset pulse, the filter, the band's gain about the operating point, the vctrl load and the line through the DTC's simulated end points (doc/model.rst). Only the start comes from the run (the 100 ps step, frequency offset, band, vctrl, G and the bleed off). step_error_pct over the first 0.8 µs read 1.83% at tt, 2.99% at ss_hot and 4.18% at ff_cold (`signoff sim signoff/pll.toml loop`, code of commits a5db557, 63f3d3c and 38a4678, schematic), and the bench took 31.1, 21.3 and 27.2 CPU minutes. Lock held at every corner, with 11.30, 8.87 and 14.18 mW. The tt run, on a machine that ran the same decks a third to two thirds slower than an hour before, is over the 30 CPU minutes of one bench run, and ff_cold is over the 25 aimed at (doc/failures.rst). `make agreement` uses the same model against the direct transistor run at tt, but has not been run with it: its preset shares the power-up, whose oscillator bias ladder still moves by 10 to 14 MHz/µs, so it did not settle within its 10 kHz/µs on a clean clone. The fallback's aim-ahead start can't serve it, since by a hand estimate from the loop's gain 10 MHz/µs of drift alone holds a standing error of several hundred picoseconds, so the ladder must settle before the preset.
- **Fractional spur over seeds.** The worst word's spur moves by more than the 2 dB over three seeds of the reference jitter that the design review asks for at tt (8.3 dB) and ss_hot (5.3 dB) in the run named above, and by 0.7 dB at ff_cold (model estimates), on near-integer words, because 384 helper cycles cannot place G within a code at the DTC's estimated 3 to 5 ps an edge. frac_spur is the worst over words and seeds, and the case is on the open list.
- **Oscillator phase noise.** The estimate misses oscillator_fom by 1.2 to 3.7 dB (−166.5 dB at tt, −168.8 dB at ss_hot, −166.3 dB at ff_cold). The tail mirror group gives 50 to 64% of L(1 MHz), led by the bias cell's own noise on ib_vco and the mirror diode, and reaches the frequency through about 46 MHz/mA of pushing. Three recorded attempts are in signoff/pending and doc/failures.rst.
- Block-level departures (Kvco, junction voltages, bleed range, detector pulse width, DTC time) are listed at the end of doc/datasheet.rst.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository; only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything failing is on the open list in `signoff/pending`. It also needs ngspice 45 with d_cosim and Icarus Verilog 13, and Python 3 for a virtual environment that `make setup` builds from `requirements.txt`.

On a fresh machine, the main job (the loop bench at the typical corner, the two-run fallback as in CI) is

    make loop

and the tests (unit tests, the logic's Icarus benches, then `signoff run signoff/pll.toml` whole) are

    make test

`.ci/run` installs what is missing and runs `make test`. `make bench BENCH=vco CORNER=ss_hot` runs one bench at one corner, `make loop-direct` runs the whole loop on transistors in one run, `make agreement` compares the model with that direct run at tt, `make channels` runs the two-run fallback at tt on six channels and writes doc/channels.rst, `make dtc-jitter` estimates the DTC's edge jitter in a transient with seeded noise currents (doc/dtc_jitter.rst), `make design-benches` runs the bias and divider design benches at every corner, `make logic` runs the logic bench alone (`LOGIC=model` with the model's Logic standing in for the RTL), and `make logic-parameters` reruns the model bench at tt, ss_hot and ff_cold to renew the parameter sets that the logic bench runs on. None of these but the logic bench is part of CI.

After a whole `make test`, `doc/results.py` and `doc/cpu.py` rewrite the two tables above from its folder, and `doc/datasheet.py` rewrites every measured table of doc/datasheet.rst from the command.log of each bench run in it, naming the run in each caption:

    build/venv/bin/python doc/datasheet.py build/signoff/pll "the whole make test run of commit COMMIT"

It writes nothing if a log, a figure or a mismatch sample of any table is missing or unreadable. The datasheet's tables were last written by it from the whole run named above.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block, and the top-level wiring |
| `benches/` | Command benches run by `signoff`, and their measurements |
| `behavioural/` | Behavioural oscillator and divider for the fallback loop run |
| `model/` | Phase-domain model (noise and discrete-time parts), its parameter set, the logic's constants with their SystemVerilog generator, and the register map |
| `design/` | Generators of the gm/ID and inverter delay tables, the tables, and the design benches' configuration |
| `rtl/` | The logic (`pll_logic` and its modules), the accumulator's co-simulation wrapper, Icarus and cocotb benches |
| `tests/` | Unit tests of every measurement, test decks and the logic bench's parameter sets in `tests/cases/` |
| `doc/` | Datasheet, design review, design failures |
| `signoff/` | Sign-off configuration, the locked limits and the open list |
| `tools/` | `cores`: the core count that `make test` gives signoff, capped by a cgroup CPU quota, `design_benches`, which runs the design benches at every corner, and `logic_parameters`, which keeps the model bench's parameter sets for the logic bench |
