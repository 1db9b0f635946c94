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
clean clone with 8 cores (60.9 minutes, on commit 35477b8; to the digits shown, every figure but
cal_time and flow_setup_slack equals that of the runs on commits 536a537 and dfa1c14). The inductor
core is drawn and every bench that holds it (shifter, sparam, power, p1db, noise) takes it
extracted with its wiring capacitance; the other
blocks are schematics with estimated wire loads, and the stability bench judges the lone unit's
schematic. The logic's rows come from its RTL testbench and from the routed layout of the OpenROAD
flow, and model_agreement compares the phase model, fitted in each shifter run, with the transistors.
The run ended `SIGNOFF OPEN`. `scripts/results_table.py` makes the table from that run's
`spec/values.csv`. Every row that is not met stands in `signoff/pending` with its figure and reason.
The datasheet (`doc/datasheet.rst`) gives the same table with the ports, the weights, the calibration
and the model's records.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | 8 mismatch samples (worst) | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | at most 6 deg | 1.37 |  |  |  |  | extracted core, other blocks schematic |
| function | at most 6 deg | 1.37 | 15.3 | 13.9 | 3.07 |  | extracted core, other blocks schematic |
| phase_rms | at most 6 deg | 6.42 | 16.3 | 15.8 | 6.05 |  | extracted core, other blocks schematic |
| gain_rms | at most 1.5 dB | 0.502 | 0.36 | 0.791 | 1.23 |  | extracted core, other blocks schematic |
| s21_min | at least -3 dB | -1.77 | -8.53 | -7.41 | -0.72 |  | extracted core, other blocks schematic |
| s11_max | at most -8 dB | -12 | -11.3 | -11.6 | -12 |  | extracted core, other blocks schematic |
| mu_min | at least 1 | 1.15 | 1.19 | 1.19 | 1.11 |  | extracted core, other blocks schematic |
| cal_time | at most 500 ns | 475 | 475 | 475 | 475 |  | extracted core, other blocks schematic |
| cal_m90 | at most 6 deg | 0.172 | 41.2 | 29.5 | 0.412 |  | extracted core, other blocks schematic |
| cal_m270 | at most 6 deg | 0.753 | 0.104 | 2.32 | 1.03 |  | extracted core, other blocks schematic |
| cal_time_mismatch | at most 500 ns |  |  |  |  | 475 | extracted core, other blocks schematic |
| cal_m90_mismatch | at most 6 deg |  |  |  |  | 20.2 | extracted core, other blocks schematic |
| cal_m270_mismatch | at most 6 deg |  |  |  |  | 12.4 | extracted core, other blocks schematic |
| power | at most 24 mW | 23.4 |  |  |  |  | extracted core, other blocks schematic |
| p1db (stretch, reference state) | at least -16 dBm | -13.1 |  |  |  |  | extracted core, other blocks schematic |
| noise_figure (stretch) | at most 16 dB | 25.7 |  |  |  |  | extracted core, other blocks schematic |
| model_agreement | at most 1.5 deg | 0.174 | 0.0996 | 1.1 | 0.142 |  | model against the extracted core |
| inductor_stability | at least 1 | 1.01 | 1.01 | 1.01 | 1.02 |  | schematic |
| buffer_stability | at least 1 | 1.15 | 1.19 | 1.19 | 1.11 |  | schematic |
| bias_startup | at most 1000 ns | 54.5 | 250 | 60.5 | 44.5 |  | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL |
| flow_violations | at most 0 | 0 |  |  |  |  | routed logic |
| flow_setup_slack | at least 0 ns | 0.199 |  |  |  |  | routed logic |
| flow_hold_slack | at least 0 ns | 0.122 |  |  |  |  | routed logic |

The drawn core has a configuration of its own, `signoff/inductor_core.toml`: DRC clean, LVS matched,
and a unit of the extracted core as a two-port at the DAC's code-0 and code-255 currents of each
corner (core_stability, at least 1):

| Row | tt | ss_cold | ss_hot | ff_cold | Netlist |
|---|---|---|---|---|---|
| core_stability | 1.007 | 1.003 | 1.004 | 1.011 | extracted |

The layout (`doc/inductor_core_layout.png`, made from the GDS by `scripts/layout_png.py`) places the
four units as two mirrored pairs around the tuning mirror, whose five devices are interdigitated in a
common-centroid array with a dummy at each end.

The slow corners do not calibrate: the network never reaches -90 degrees within the DAC's range
there, so function, s21_min and cal_m90 miss at ss_cold and ss_hot. phase_rms misses at every corner
(6.42 degrees at tt, 6.05 at ff_cold), because the network alone with ideal codes is already at 5.9
degrees at tt. The calibration transient runs at a step whose own phase error was measured below 0.2
degree (`make step-convergence`), and at tt and ff_cold both calibration points now land within the
DAC's code step. The detector stores its own offset in a muted trial ahead of each search, which
brings the untrimmed error of the detector's block deck from 17.7 to 4.0 degrees one sigma, but the
whole circuit under mismatch still misses cal_m90 in two of eight samples and cal_m270 in four, so
both mismatch rows miss. The design notes give the
corner table, the node budget, the power split and the attempts behind each open row, and the design
review lists each case with the run that shows it.

Four planted faults, each a patch that sign-off applies to a copy, are caught: a crossed mirror
connection in the layout script (LVS of the core), a negative unit tail (inductor_stability), a -90
degree window bound of 254 in the logic (logic_bench) and a shunt unit shorted in the network netlist
(`make model-check`).

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog, KLayout (for the
layout script), Magic and Netgen (which sign-off runs), OpenROAD, Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME` (for the logic's flow), Python 3 with NumPy and pytest (matplotlib for `make plots`
only), and the `signoff` command, which is the project's sign-off. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`.

Run the calibrated shifter at typical and print its state table:

    make shifter

Draw the inductor core into `build/gds/inductor_core.gds`:

    make layout

Run the tests (the unit tests of the measurement code, the model and the scripts, with a short run of
the corner table's decks, the logic testbench, the model check and `signoff run` on every
configuration in `signoff/`):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make model-check` | Fits the phase model at tt from block simulations of the schematic cells and compares its network phase with the transistor core at nine codes (at most 1 degree apart) |
| `make flow` | Takes `rtl/cal_logic.sv` through OpenROAD-flow-scripts on ihp-sg13g2 at the slow and fast corners with a 5% derate, and prints violations and slacks. LVS of the logic is left to sign-off, because the flow's own LVS target fails as installed |
| `make extracted` | Extracts the drawn core into `build/extracted` |
| `make model-records` | Model records too long for CI: error against frequency from 2.2 to 2.6 GHz at each corner, and the codes of each corner held over temperature and supply |
| `make model-drive` | Model record of phase against drive from -35 to -16 dBm at tt, from a large-signal unit law fitted to transient block simulations (`--transistors` on the script adds a whole-core check) |
| `make dac-reference` | The tuning DAC's reference and code-181 current at tt, nominal and over 8 fixed mismatch seeds |
| `make plots` | The datasheet's curves from a sign-off run and the model records |
| `make tables` | gm/ID tables and the corner table of calibration codes, S21 weights, node budget and the network alone, with the extracted core |
| `make unit-corners` | The all-pass network in AC against the tuning current at every corner, and a lone unit at the -90 and -270 degree currents: common-mode loop gain, mu, least saturation margin, L and R, port capacitance and self-resonance |
| `make step-convergence` | Network phase of the analog core in transients at six maximum steps, gear and trapezoidal, against AC at the -90 and -270 degree codes at tt and ff_cold |

## Files

| Folder | Contents |
|---|---|
| `cells/` | One leaf block per file, hand-written SPICE |
| `netlists/` | The all-pass network, the detector, the analog core and the whole circuit, which only instantiate leaves |
| `rtl/` | Calibration logic (SystemVerilog), run in ngspice through d_cosim |
| `benches/` | Sign-off benches; `benches/blocks/` holds the block decks for development |
| `fenbeam/` | Measurement code (Fourier phase, RMS errors, mu), design constants, the phase model and its block simulations |
| `flow/` | Configuration and constraints of the logic's OpenROAD flow |
| `scripts/` | gm/ID tables, the corner table of calibration codes, the development runner, the layout script and its PNG, the logic flow, the model check and records, the plots and the results table |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design notes, the design review and the plots |
| `tests/` | Unit tests, the logic testbench and the planted faults (`tests/faults/`) |
