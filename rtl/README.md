# Logic

The logic is clocked by the inverted buffered reference, so every register is written on the falling reference edge, 5 ns before the rising edge on which the DTC and the divider act. Modules are written with rising-edge registers and the inversion is done at the level above. Reset asserts asynchronously and is released through `reset_sync`, which holds it for two more edges.

The top is `pll_logic`. Its ports, registers, states and calibration loops are described in doc/logic.rst, and it is the same algorithm as the model's `Logic` in model/discrete.py. Every constant comes from `constants.svh`, which `model/constants_sv.py` generates from model/constants.toml.

| Module | Function |
|---|---|
| pll_logic | Top: wires the modules below, with a reset synchroniser on clock and one on fdiv |
| regs | Register block, shadowed frequency word applied by CTRL.apply with the channel-range clamp, sticky flags |
| word_glide | The running word, stepped to an applied word in 16 equal steps after an apply without auto_band in track |
| sequencer | idle, bias, hold, band search, close, fast, helper and track, and the CTRL overrides |
| band_search | Two trials of 512 counted cycles, and the retries after closing |
| freq_counter | Gray counter on fdiv, two synchroniser flops into clock |
| lock_detect | Inside and outside run lengths, lock and the loss event |
| dtc_lms | Sign-LMS on G with its gear, the helper word's rule and the rescale divider and multiplier |
| offset_trim | Sign loop on the early/late balance driving the bleed DAC |
| accumulator | F accumulation, modulus and DTC code (below) |
| reset_sync | Asynchronous assert, synchronous release |

## Accumulator

The accumulator adds F to its 16-bit content on every edge. The carry c gives the modulus N = Nint + c, which is sent as p with N = 28 + 2·p[1] + p[0], and the new content a gives the DTC code round(G·(1 − a/65536)), clipped at 1023. The modulus and the code of one update leave the launch stage on the same edge.

The 11 × 17 bit multiply does not fit one 10 ns period at the slow Liberty corner (ss_100C_1v60), so it is split over two. The update runs two edges ahead of the launch stage, the product stage forms G·~a[7:0] + G and G·~a[15:8], and the launch stage adds them, rounds and clips. The carry travels alongside in two registers. Because of this, the code launched at an edge is scaled by the gain present at the edge before, and a load at one edge launches the pair of `preset` + F two edges later.

For example, with F = 24248, Nint = 29 and G = 900, a run that shows content 20000 at one edge shows the following at the next edges:

| Edge | Content | Carry | N | Code |
|---|---|---|---|---|
| 0 | 20000 | 1 | 30 | 625 |
| 1 | 44248 | 0 | 29 | 292 |
| 2 | 2960 | 1 | 30 | 859 |
| 3 | 27208 | 0 | 29 | 526 |

| Port | Direction | Bits | Meaning |
|---|---|---|---|
| clock | in | 1 | Inverted buffered reference |
| reset | in | 1 | Asynchronous assert, released by `reset_sync` |
| load | in | 1 | The update restarts from `preset` |
| nint | in | 1 | Nint = 29 + nint |
| frac | in | 16 | F |
| gain | in | 11 | G |
| preset | in | 16 | Content to restart from |
| p | out | 2 | Modulus bits P1, P0 |
| code | out | 10 | DTC code c9..c0 |
| clip | out | 1 | The code was clipped at 1023 |
| content | out | 16 | Content that `code` was computed from, for the LMS |

| Parameter | Default | Meaning |
|---|---|---|
| MODULUS_LEAD | 0 | 1 launches each code with the carry of the following update, for a divider that applies a modulus one interval late |
| START_CONTENT, START_FRAC, START_GAIN, START_NINT | 0, 0, 0, 29 | The run that the registers hold out of reset |

Out of reset the chip's defaults give N = 29 and code 0. The co-simulation wrapper sets the START parameters so that the outputs already carry the pair of its start content, with the next two updates in the pipeline.

## Tests

`make -C rtl test` runs the checks below and fails when any of them fails. Logs are written to build/rtl/. `make -C rtl synth` synthesises `pll_logic` in Yosys through read_slang.

| Test | What it checks |
|---|---|
| lint | iverilog -g2012 -Wall prints nothing on the product modules. |
| tb/lockstep.py (`make lockstep`) | `pll_logic` under cocotb in Icarus against `model.discrete.Logic` on the same detector outputs and register writes, every cycle, in random streams and in closed loops around the model's analog side. Prints `model_mismatches`, which must be 0. `LOCKSTEP_CYCLES` sets the length of each random stream (30000 by default). |
| tb/tb_accumulator.sv | p, code, clip and content against a model of the pipeline, for F = 0, 1, 100, 24248, 32768 and 65535, both Nint values, gains that clip and gains that do not, a reset in mid-run, the clip boundary, a held load and 4000 random updates, with MODULUS_LEAD 0 and 1. Prints `failures` and `code_wraps`. |
| tb/tb_reset.sv | No output of `pll_logic`, the accumulator or either wrapper is x or z from the moment reset is asserted, at power-up and in mid-run, with every input of `pll_logic` driven and random register writes after release. Prints `reset_unknowns`. |
| tests/cases/accumulator_cosim.sp | The wrapper in ngspice on a 100 MHz pulse, checked by tb/cosim_check.py against the sequence for F = 24248 from content 20000. |
| tests/cases/pll_logic_cosim.sp (`make logic-smoke`) | `pll_logic_cosim` in ngspice, started in lock on band 2 with G 900, content 20000 and bleed −3 held, for 130 cycles with early high one cycle in three and outside high for cycles 30 to 39. tb/logic_cosim_check.py feeds the sampled early and outside to the model's `Logic` started in the same state and compares p, code, band, hold, icp, bleed and lock on every cycle. Lock falls on the eighth cycle outside, the trim then steps the bleed, and lock rises again 64 cycles later. Prints `failures`, which must be 0. |

`tb/rtl_logic.py` puts the RTL behind the model's interface for other benches:

```python
from rtl_logic import RtlLogic
from model import registers

logic = RtlLogic(dut)                      # dut is pll_logic_harness
await logic.configure(29, 24248)           # as Logic(29, 24248) from reset
drive = logic.drive()                      # model.discrete.Drive for the next edge
await logic.write("FREQ_FRAC", registers.freq_frac(30000))
await logic.clock(detector)                # one edge; the write above is taken on it
```

## Co-simulation

`accumulator_cosim` takes the reference as its one input and gives {p1, p0, c9..c0} as its one output vector. It resets itself at 1 ps, so the deck needs no reset source, and it holds the last known reference level while the adc_bridge reports an unknown. The channel and the start are compiled in:

```
make -C rtl cosim OUT=$SIGNOFF_DIR/logic.vvp FRAC=24248 NINT=29 GAIN=900 CONTENT=20000 LEAD=0
```

The deck then uses these lines, with the .vvp path relative to the folder where ngspice runs:

```
aclock [refclk] [refclk_digital] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [refclk_digital] [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=350p
abridge [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [p1_a p0_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
```

The d_cosim delay defaults to 1 ns and must be set. We use 350 ps, close to the clock-to-Q of the kit's dfrtp_1 in its typical Liberty. Note that the bridge outputs are 0 V in the operating point and reach the reset pair about 0.4 ns after time zero. An output that stays x from the start is never sent by d_cosim, so it also shows as 0 V rather than as `out_undef`, and the Icarus reset test is what catches it.

### The whole logic

The loop bench runs all of `pll_logic` in d_cosim through `pll_logic_cosim`. Its one input vector is {reference, early, outside, fdiv} and its one output vector is {p1, p0, c9..c0, b1, b0, hold, t2, t1, t0, s4..s0, lock}. Every input keeps its last known level while its bridge reports an unknown.

The wrapper starts the logic where acquisition would have left it: track on the channel and band, G, the accumulator content, the bleed and the trim's hold as given, lock high with the inside count at lock_count, and the LMS on its slow step. It does this through the reset values of the product modules. `pll_logic` has the parameters below, and each module takes the ones it needs. With `START_LOCKED` at 0, which is the default, every reset value is the chip's own and synthesis gives the same netlist. The register port was not used because no register reaches the sequencer state, the lock counts or the LMS gear.

| Parameter | Default | Meaning |
|---|---|---|
| START_LOCKED | 0 | 1 starts in track with lock high, the search done and the LMS on the LMS register's step |
| START_NINT, START_FRAC | 29, 0 | The running and shadow word |
| START_BAND | 0 | The searched band |
| START_GAIN | 0 | G in codes, used only with START_LOCKED (else the DTC_GAIN reset value) |
| START_CONTENT | 0 | Content whose pair is on the outputs out of reset |
| START_BLEED, START_TRIM_HELD | 0, 0 | Signed bleed steps, and whether the trim holds |

The logic's reset synchroniser would hold reset for the first two reference edges and stall the accumulator for two cycles, which is a phase step of its own. So the wrapper gives the core two clock pulses of its own by 6 ps, after its reset pulse at 1 ps. Note that every timed event in the wrapper lies in the first picoseconds, because d_cosim stops with "time reversal" when ngspice steps back past an event that Icarus has already run. An output delay written in the Verilog did exactly that.

```
make -C rtl logic-cosim OUT=$SIGNOFF_DIR/logic_band2.vvp NINT=29 FRAC=24248 BAND=2 GAIN=547 CONTENT=0 BLEED=0 HELD=1
```

The deck's lines are written by `logic_lines` in benches/loop.py. The d_cosim delay is 1 ps there, not 350 ps, because the bridges hold no state at the operating point. Every output starts at 0 V and reaches its preset only after the delay, and for the band that is a stretch on band 0 with the tank already swinging. A flip-flop's 0.35 ns would move nothing that acts before the next rising reference edge, 5 ns after the clock.

The model's `Logic(..., start="lock", trim_held=...)` is the same start, and `model.discrete.step_response` runs it when given a bleed.
