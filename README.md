# fenbeam phase shifter

A 4-bit active phase shifter IP for 2.3 to 2.5 GHz on IHP SG13G2, one per element of a phased-array
beamformer. A switched active balun gives the 180 degree step and drives a differential second-order
all-pass network whose inductors are active gyrators tuned by an 8-bit current DAC. A shunt-feedback
buffer drives the 50 ohm output. At start-up a phase detector across the network and the calibration
logic find the DAC codes of -90 and -270 degrees at 2.4 GHz, and every other state code is derived from
those two codes. There are no coils.

```
 rf_in ──> balun (CG/CS, 0/180) ──> in_p/in_n ──> all-pass network ──> out_p/out_n ──> buffer ──> rf_out
                 ^ invert               |          4 inductor units          |
                 |                      |          ^ tuning current          |
   bias ────> dac (8 bit) ─> tuning mirror                                    |
     |                    ^ code[7:0]    └── detector: limiter x2, mixer, RC, StrongARM ──> comp
 clk, rst_n, state[3:0], weight_1..7[7:0] ──> calibration logic ──> code, invert, strobe, cal_done, cal_error
```

## Results

The figures below come from one whole `signoff run signoff/phase_shifter.toml`, run by `.ci/run` on a
clean clone with 8 cores (22 minutes), every block as a schematic with estimated wire loads; nothing is
drawn or extracted yet. The run ended `SIGNOFF OPEN`.
`scripts/results_table.py` makes the table from that run's `spec/values.csv`. Only function_tt is
required at this stage. Every row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | 8 mismatch samples (worst) |
|---|---|---|---|---|---|---|
| function_tt | at most 6 deg | 3.02 |  |  |  |  |
| function | at most 6 deg | 3.02 | 18.1 | 150 | 8.71 |  |
| phase_rms | at most 6 deg | 16.9 | 32.9 | 151 | 25.4 |  |
| gain_rms | at most 1.5 dB | 1.67 | 3.79 | 20.1 | 2.33 |  |
| s21_min | at least -3 dB | 5.2 | -1.97 | -22.4 | 9.89 |  |
| s11_max | at most -8 dB | -11.1 | -11.3 | -11.4 | -10.6 |  |
| mu_min | at least 1  | 1.11 | 1.18 | 1.18 | 1.07 |  |
| cal_time | at most 500 ns | 428 | 429 | 430 | 427 |  |
| cal_m90 | at most 6 deg | 2.99 | 38.4 | 166 | 3.15 |  |
| cal_m270 | at most 6 deg | 6.62 | 8.11 | 7.03 | 3.61 |  |
| cal_time_mismatch | at most 500 ns |  |  |  |  | 428 |
| cal_m90_mismatch | at most 6 deg |  |  |  |  | 8.54 |
| cal_m270_mismatch | at most 6 deg |  |  |  |  | 27.8 |
| power | at most 24 mW | 22.7 |  |  |  |  |
| p1db (stretch) | at least -16 dBm | -16.1 |  |  |  |  |
| noise_figure (stretch) | at most 16 dB | 18.5 |  |  |  |  |
| model_agreement | at most 1.5 deg | not measured |  |  |  |  |
| inductor_stability | at least 1  | 0.999 | 0.998 | 0.999 | 0.999 |  |
| buffer_stability | at least 1  | 1.11 | 1.17 | 1.18 | 1.07 |  |
| bias_startup | at most 1000 ns | 20.5 | 282 | 34.5 | 15.5 |  |
| logic_bench | at most 0  | 0 |  |  |  |  |
| logic_reset | at most 0  | 0 |  |  |  |  |
| flow_violations | at most 0  | not measured |  |  |  |  |
| flow_setup_slack | at least 0 ns | not measured |  |  |  |  |
| flow_hold_slack | at least 0 ns | not measured |  |  |  |  |

One typical run of the `shifter` bench takes 11 minutes 40 seconds on one core (about 9.5 minutes of
it the whole-circuit transient of 1.35 us), so the bench is given 25 minutes.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog, Python 3 with
NumPy and pytest, and the `signoff` command, which is the project's sign-off. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`.

Run the calibrated shifter at typical and print its state table:

    make shifter

Run the tests (the unit tests of the measurement code, the logic testbench and `signoff run` on every
configuration in `signoff/`):

    make test

## Files

| Folder | Contents |
|---|---|
| `cells/` | One leaf block per file, hand-written SPICE |
| `netlists/` | The all-pass network, the detector, the analog core and the whole circuit, which only instantiate leaves |
| `rtl/` | Calibration logic (SystemVerilog), run in ngspice through d_cosim |
| `benches/` | Sign-off benches; `benches/blocks/` holds the block decks for development |
| `fenbeam/` | Measurement code (Fourier phase, RMS errors, mu) and design constants |
| `scripts/` | gm/ID tables, the corner table of calibration codes, the development runner |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review |
