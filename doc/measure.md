# Measurement library

The command benches read ngspice results through the Tcl namespace `measure` in `scripts/measure.tcl`. It is plain Tcl 8.6 and needs no package. Every procedure raises a Tcl error with the procedure's name and the reason when a file or a measurement is unusable. No procedure returns 0 or an empty string in place of a result.

## Data files

ngspice 45 writes the files with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. We ran it on `tests/cases/wrdata_formats.cir` and saw the following:

- The first line holds the column names, each padded to 15 characters and separated by at least one space. A long name such as `v(a_very_long_node_name_here)` is followed by a single space.
- The scale comes first, as `frequency` for AC and noise and as `time` for a transient.
- A complex vector (an AC node voltage) takes two adjacent columns under the same name, real part then imaginary part. Real vectors (`onoise_spectrum`, `inoise_spectrum`, a transient node, or a `let` of `real()` in an AC plot) take one column.
- Numbers are written as `%.8e` with a leading space or minus sign, and every data line ends in a space.
- Without `wr_singlescale` the scale is repeated before every vector.

`measure::read_table` returns a dict from column name to a list of numbers. A complex vector `v(out)` comes back as `real(v(out))` and `imag(v(out))`, which are the names ngspice itself uses for those expressions. The reader fails on a missing or empty file, a header that is missing or has a repeated column (the sign of a missing `wr_singlescale`), a header with no rows, a blank line between rows, a row with the wrong number of fields, and any field that is not a plain decimal number, `nan` and `inf` included.

## Procedures

Frequencies are in Hz, times in s and magnitudes linear (not dB). A sweep can be given ascending or descending, and results are the same either way. A sweep that is not strictly monotonic fails, and so does a time axis that does not increase strictly.

| Procedure | Inputs | Result |
|---|---|---|
| `read_table path` | wrdata file | dict of column name to list |
| `column table name` | dict, column name | list, error when the column is absent |
| `magnitude re im` | two lists | list of `hypot(re, im)` |
| `peak freqs mags` | sweep | `{f0 peakmag}`, peak refined by a parabola in log frequency and dB |
| `band_edges freqs mags` | sweep | `{flow fhigh}` at the peak minus 3.01 dB, always `flow < fhigh` |
| `q freqs mags` | sweep | `f0 / (fhigh - flow)` |
| `db_at freqs mags f` | sweep, Hz | dB at `f`, interpolated in log frequency and dB |
| `rejection_db freqs mags f` | sweep, Hz | refined peak dB minus `db_at f` |
| `growing freqs re im` | complex sweep | 1 when the unwrapped phase rises across the -3 dB band, 0 when it falls |
| `nf_db freqs inoise f rs` | V/sqrt(Hz), Hz, ohm | `10 log10(inoise^2 / (4 k T0 Rs))` with T0 = 290 K |
| `envelope times values t1 t2` | transient, window | (max - min) / 2 in the window |
| `decay_ratio times values early late` | two `{t1 t2}` windows | envelope in `late` over envelope in `early` |
| `still_falling times values windows ?margin?` | list of windows | 1 when every window is below the one before by more than `margin` (0.01) |
| `start_time times values t0 settle` | s, settle window | time from `t0` until the envelope reaches 90% of the settled amplitude |
| `frequency times values t1 t2` | window | frequency from crossings about the window mean |

Notes on the less obvious choices:

- The maximum sample must have a neighbour on each side. A maximum at the sweep end is not a peak and fails.
- The band edges are the crossings nearest the peak. When either side never falls 3.01 dB below the peak, `band_edges`, `q` and `growing` fail and name the missing side.
- `growing` fails when the phase moves less than 30 degrees across the band, because a second-order resonance moves 90 degrees there.
- `nf_db` fails when the input noise is below that of the source resistor alone, since the source was then not at 290 K or not in the input path.
- `envelope` refines the highest and lowest sample by a parabola through their neighbours. `start_time` samples the envelope at every local extremum after `t0`, measured from the centre of the settle window, and interpolates between extrema. It fails when no extremum reaches 90%, which is the case for a step without a ring.
- `frequency` averages the period from rising crossings with the period from falling crossings. On a decaying ring the window mean is off the true centre, which moved the rising crossings alone by about 1% on the Q 8 ring of the test deck. The average cancels that shift.

## Noise figure benches

The source resistor must be at 290 K in `.noise`. In ngspice 45 the resistor instance parameter `temp=` gave a noise temperature of about `temp` + 300.15 K, at a circuit temperature of both 27 C and 85 C, so it must not be used. `dtemp=` is added to the circuit temperature and gave the expected noise. The benches therefore set `dtemp = 16.85 - T` for a circuit at `T` degrees C.

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test` file with tcltest, prints the tcltest summary line and exits with 1 when a case fails or a test file errors. `tests/measure.test` holds 58 cases. The known answers come from the formulas in the test itself or from ngspice output. Inputs for the failure cases (empty and garbled files) are written to a scratch folder under `$TMPDIR` or `/tmp` and removed at the end.

| Group | What is checked |
|---|---|
| read_table-1.x | The committed ngspice AC, transient and noise files give the expected columns, row counts and values |
| read_table-2.x, column-1.1 | Missing file, empty file, blank file, header only, garbled field, short row, `nan`, no header, one scale per vector, blank line inside the data and an unknown column all fail |
| peak-1.1, band_edges-1.1, q-1.1 | Band-pass at 2.44 GHz and Q 8, 100 points a decade, gives f0 and both edges within 0.1% and Q within 1% |
| q-1.2 | The ngspice series RLC with the same f0 and Q meets the same limits |
| band_edges-2.x | A descending sweep gives the same ordered edges and Q. A missing lower or upper edge and an unsorted sweep fail |
| peak-2.x | Two unequal peaks in both orders give the larger one. A maximum at the sweep end, a zero magnitude and lists of unequal length fail |
| db_at, rejection_db | -3.01 dB at the upper edge, rejection at 1.8 GHz within 0.02 dB of the formula, and an error outside the data |
| growing-1.x | The right-half-plane mirror has the same magnitude and is flagged, the stable pair is not, in both sweep directions and for the ngspice negative-resistor mirror. A flat phase fails |
| nf_db-1.1 | ngspice is run on `tests/cases/nf_series.cir`, a 50 ohm resistor at 85 C after a 290 K 50 ohm source, and must read 3.49 dB within 0.01 dB. The case fails when ngspice is not on the PATH |
| nf_db-1.2 to 1.4 | The committed noise file gives the same figure, the source alone gives 0 dB, and a source of the wrong resistance fails |
| envelope-1.x | A sine with an offset, and the largest swing at the start or the end of the window, give the same known amplitude. A window outside the data fails |
| decay_ratio-1.x | A decaying ring over ten periods within 1%, its windows swapped giving the inverse, a ring that falls then holds, the ngspice RLC ring against exp(-w0 t / 2Q), and a malformed window |
| still_falling-1.x | A decaying ring gives 1. A ring that falls then holds, a steady oscillation and a growing ring give 0. A single window fails |
| start_time-1.x | A ring growing as 1 - exp(-t/tau) gives tau ln 10 within 2%. A step without a ring fails |
| frequency-1.x | A 2.44 GHz sine with uneven time steps within 0.05%, the ngspice RLC ring at its damped frequency within 0.1%, and a flat signal fails |

The ngspice files `tests/cases/ac.dat`, `tran.dat` and `noise.dat` are committed as ngspice wrote them, so they carry no comment line. They are written by `tests/cases/wrdata_formats.cir` and regenerated with `tclsh tests/cases/make_cases.tcl`.
