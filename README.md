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
clean clone with 8 cores (@CI_MINUTES@ minutes). The inductor core is drawn and every bench that holds
it (shifter, sparam, power, p1db, noise) takes it extracted with its wiring capacitance; the other
blocks are schematics with estimated wire loads, and the stability bench judges the lone unit's
schematic. The run ended `@CI_VERDICT@`. `scripts/results_table.py` makes the table from that
run's `spec/values.csv`. Every row that is not met stands in `signoff/pending` with its figure and
reason.

@CI_TABLE@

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
there, so function, s21_min and cal_m90 miss at ss_cold and ss_hot. phase_rms misses at every corner,
because the network alone with ideal codes is already at 5.9 degrees at tt and the detector's crossing
adds about 3.4 degrees. Under mismatch the detector's untrimmed offset (15.5 degrees one sigma) moves
both calibration codes, so the mismatch rows of cal_m90 and cal_m270 miss. The design notes give the
corner table, the node budget, the power split and the attempts behind each open row, and the design
review lists each case with the run that shows it.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog, KLayout (for the
layout script), Magic and Netgen (which sign-off runs), Python 3 with NumPy and pytest, and the
`signoff` command, which is the project's sign-off. Only a run of
`signoff run` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`.

Run the calibrated shifter at typical and print its state table:

    make shifter

Draw the inductor core into `build/gds/inductor_core.gds`:

    make layout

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
| `scripts/` | gm/ID tables, the corner table of calibration codes, the development runner, the layout script and its PNG |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review and the layout plot |
| `tests/` | Unit tests, the logic testbench and the planted faults (`tests/faults/`) |
