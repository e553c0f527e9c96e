# Behavioural oscillator and divider

These two cells stand in for the transistor oscillator and the divider chain, for the settling run of the specification's two-run fallback, fitted at that corner. They are tested on their own (tests/test_behavioural.py). benches/fallback.py fits them at its corner from fresh oscillator and divider runs and closes the loop with them in its settling run. The loop was first closed on transistors directly, without a behavioural loop. Both are plain ngspice (B sources, a lossless line and XSPICE gates), so they need no kit models and no compiled code.

The oscillator integrates its phase. The fitted frequency of the band and vctrl charges a 1 nF node, whose voltage is the phase in cycles, and each tank node follows the cosine of that phase from 50 ohm. Trap integrates the slowly moving frequency exactly at any time step, so the phase keeps its picoseconds over a long run without fine steps, and its large charge never limits the step through truncation error. The divider counts falling zero crossings of its input in XSPICE flops. It takes every fdiv edge from an analog zero crossing of a delayed copy of the input, so no digital event time reaches fdiv.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| vco_behavioural | vdd vss outp outn vctrl b0 b1 ib | band k = 2*b1 + b0 at CMOS levels; ib ends in a diode (0.6 V at 100 uA) |
| divider_behavioural | vdd vss inp inn p0 p1 fdiv | N = 28 + 2*p1 + p0; fdiv is 0 to vdd behind 500 ohm |

The oscillator drives its tank nodes from 50 ohm, so the level above must leave the two coils out when it stands in. outp and outn sit at vdd with the differential swing of vco_swing, and their loads move neither frequency nor phase. vctrl sees vco_cvctrl and no DC current. The divider loads each input with 20 fF and each P input with 3 fF.

## Parameters

A deck includes one parameter file before the two cells. behavioural/nominal.param holds the defaults, and fit.py writes the same names for a corner.

| Parameter | Nominal | Meaning |
|---|---|---|
| vco_bandK_a0 .. a3 | 2.78 + 0.09*K GHz, 125 MHz/V, 0, 0 | cubic in (vctrl - vco_vref) for band K |
| vco_bandK_low, vco_bandK_high | 0.35, 1.40 V | fitted span, tangent line outside it |
| vco_vref | 0.35 V | origin of the cubics |
| vco_swing | 1.2 V | differential peak-to-peak at outp, outn; the loop bench sets the oscillator bench's swing at the channel |
| vco_idd | 4 mA | supply current when ib carries vco_ib |
| vco_ib | 100 uA | nominal bias current |
| vco_cvctrl | 100 fF | vctrl input capacitance; the loop bench sets the oscillator's measured load at the channel (1.6 to 1.7 pF) |
| divider_delay | 250 ps | rising input zero crossing to fdiv at vdd/2, no load |
| divider_width | 4 | fdiv high time in oscillator cycles (1 to 27) |
| divider_sample | 24 | cycle of each interval in which P is latched (1 to 27) |

The divider's three settings can also be given on an instance (`delay=`, `width=`, `sample=`).

The interval that ends at fdiv edge k reads P about (sample - 0.5) cycles after edge k - 1, that is (N - sample + 0.5) cycles plus the delay before edge k. With the default of 24, a P change 5 ns before edge k sets the interval that ends at k. With sample = 4 it sets the one that ends at k + 1.

## Fitting

```
build/venv/bin/python behavioural/fit.py --tuning tuning.csv --delay 2.45e-10 --out fitted.param
```

The CSV has the columns band, vctrl and frequency_ghz. From Python (`from behavioural import fit` with the project root on the path), `fit.parameters(table, delay=...)` takes a table shaped as `{band: (vctrl, frequency_ghz)}`, as benches/vco.py gives it, and `fit.include()` turns the result into the file. Each band gets a cubic (a line or quadratic for two or three points). The loop bench runs every band only up to the first grid point at or above vhold, which is all that the band search's rule reads, so every band but the channel's is a line. It also passes `swing=` and `cvctrl=` from the oscillator bench's settled swing and the oscillator's small-signal load on vctrl (benches/model.py vctrl_load), both at the channel's band and vctrl, because the loop's phase margin and overshoot depend on the load. The fit fails on a missing band, a non-number, a repeated vctrl, frequencies not in GHz, a curve that does not rise, or a cubic that misses its table by more than 1%.

## Results

These come from the behavioural cells alone, on ngspice-45 with trap and one thread. CPU times are user time on a shared 8-core machine.

| Check | Run | Result |
|---|---|---|
| Frequency against the fit | tests/cases/behavioural_pair.sp, 200 ns, 20 ps maximum step | 2.9137500 GHz for 2.91375 |
| Same | 6 ps maximum step | 2.9137500 GHz |
| fdiv period less N oscillator periods | behavioural_pair.sp, N = 29, 30, 31, 20 ps | within 0.25 ps |
| Same | 6 ps | within 0.15 ps |
| Delay with 10 fF on fdiv | both runs | 253.4 ps for 250 ps set |
| CPU time of the 200 ns run | 20 ps, oscillator and two dividers | 1.2 s |
| Same | 6 ps | 3.4 s |

The unit test tests/test_behavioural.py runs behavioural_pair.sp on a fitted curved table. It checks the frequency within 0.1%, the swing, common mode and supply current, every interval within 1 ps of its N cycles, and the interval at which each P change lands for sample = 24 and sample = 4.

## Hazards

- ib's soft threshold is written so that exp never sees a large argument. Newton steps of an operating point with the bias cell on transistors put volts far off on ib, and the plain ln(1 + exp(x)) overflowed there.
- Any XSPICE device makes ngspice force trtol to 1 for the whole deck, so transistor blocks in the same deck may take more time points. An `.options trtol` line does not undo it.
- Breakpoints from the bridges and the line leave time steps under a femtosecond. wrdata prints nine digits by default, so two points can share a time stamp and pllbench.crossings rejects the file. Use `set numdgt=15` before wrdata.
- The divider's flops switch 60 to 90 ps after a crossing, which must fall near the quarter cycle where the edge weight is flat. We ran it from 2.7 to 3.15 GHz and down to 0.25 V of differential peak input, where every interval stayed within 0.05 ps of its N cycles.
- The phase source turns on 1 fs after time zero, because ngspice's u(0) is 0.5 and at the operating point it charged the phase node through its 1 Tohm to 1.5e12 cycles, where the cosine has no digits left.
- The counter starts at 0 and the phase at zero, each tank node at its peak, so the first fdiv edge comes about N + 0.75 cycles plus the delay after time 0 (10.2 ns at N = 29 and 2.99 GHz). A bench can find it with a short run and place the reference against it.
