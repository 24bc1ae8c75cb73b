# Benches

Every bench is a plain ngspice deck with a title line, listed as a `[[bench]]` of
`signoff/gmcell.toml`. It instantiates gmcell by name, takes its supplies from `{vdd}` and prints each
figure as `name = number` in the unit of its row of the specification. A bench used in CI is the short
form of the characterisation bench of the same name.

| bench | what it does | figures of rows |
|---|---|---|
| gm.sp | one DC sweep through VTUNE of 10, 20 and 50 mV with vinp 5 mV either side of vagnd, then `gm_post.py` | gm_10mV, gm_20mV, gm_50mV, gm_ratio, idd_50mV, idd_bias_50mV |
| gm_post.py | runs `gm_chain.sp`, four reference chains of 52 segments at the bias that gm.sp probed, and voids the run on a dead replica | gm_check_pct |
| noise.sp | .noise of the unity-gain integrator with 60 pF at VTUNE = 20 mV, 0.1 to 10 Hz | vn_rms_uV |
| pd.sp | en low, solved at 27 C and ramped to the corner's temperature, at two shunt resistances | idd_pd_nA |
| startup.sp | the cell solved live, then six 1 us rising edges of en into on-windows at VTUNE = 10, 20, 0 and -10 mV, the first after 10 ms of power-down and the others after 5 ms, with iout held at vagnd; writes the waves and the state at each window end | none (figures from startup_post.py) |
| startup_post.py | solves an operating point with en high from each window end, and voids the run on a window that ends off it, a dead loop, a wrong iout or a boost that does not end | vc_settle_ms, i_boost_uA |
| thd.sp | transient of the integrator loop of noise.sp with vinp 100 mV peak at 1 Hz, two periods, `fourier` over the last | thd_pct |
| thd_post.py | FFT of the last period of the wave that thd.sp writes, and voids the run where it parts from thd_pct | none (prints thd_fft_pct) |

## Operating points

The operating point of the cell is the costly part of every run. Each bench therefore does one
operating-point search, from a full nodeset of the cell (`gmcell_on.nodeset`, `gmcell_noise.nodeset`
and `gmcell_pd.nodeset`). `make nodeset` writes them from converged runs at tt_27 of the benches' own
sources, and they are committed. The thd bench has the loop of the noise bench and starts from its
nodeset. A nodeset that names a node the netlist no longer has only costs time in ngspice, so
tests/test_nodeset.py holds every name against views/gmcell.spice.

The gm sweep starts at the state where the nodeset was taken and ramps vinp to its first measured
state, because the point at the end of gmin stepping is not fully converged. The reference chains sit
in a small deck of their own, so that the sweep is the only search of the cell. `gm_post.py` takes the
models, temperature and seed of the run from the lines of `run.sp` before the cells. Where its chain
deck fails or a probe value is missing or no number, it prints nothing and exits with an error, and
signoff then voids the whole run.

With en low the nodes carry femtoamperes, and ngspice needs a shunt from every node to ground. The pd
bench runs its ramp at 1e14 and at 5e13 ohm and takes the supply current without shunts as twice the
first less the second, since the shunt current follows 1/R.

With en high the start-up devices leave nets that only off devices reach (the inner nets of the
off pull-ups, the source of the clamp switch), and the kit's PSP devices put no conductance of their
own there. The gm, thd and startup decks therefore carry 1e14 ohm on every net; without it the gm
search found no operating point at the 70 C corners. At tt_27 the shunts move gm_10mV and the ratio
by about 0.35 % and gm_20mV by about 0.1 % (doc/gmcell.md, section Results).

## THD

The thd bench drives the integrator loop of the noise bench with 100 mV peak at 1 Hz around agnd. The
loop is a low pass near 5 Hz whose start transient decays within about 30 ms, so two periods are
run and the second is measured. The transient keeps ngspice's default tolerances, uses KLU and a
maximum step of 1 ms, and keeps its points from 0.99 s on. `fourier 1 v(iout)` takes the last 1 s
on a grid of 200 points, and thd_pct is the root sum of harmonics 2 to 10 over the fundamental.
Note that `fourier` counts DC as the first of its `nfreqs` frequencies, so its default of 10 stops
at the ninth harmonic and the bench sets 11.

`thd_post.py` takes the same figure a second way. It reads the wave that the bench writes with
`wrdata` (thd_wave.txt in the run folder), interpolates its last period onto 4096 uniform points and
takes harmonics 2 to 10 of a numpy FFT as thd_fft_pct. It voids the run when thd_fft_pct / thd_pct lies
outside 0.8 to 1.25, when the wave is missing, spans less than one period or holds a line that is not
two finite numbers with rising time, and when run.log gives thd_pct other than exactly once.

The figures below come from `signoff sim signoff/gmcell.toml thd --schematic` at all 15 corners and
from scratch runs of the same deck, both of 2026-12-23 on the branch that added the bench.

- thd_pct lies between 0.135 % (ss_70) and 0.205 % (ff_0), and thd_fft_pct / thd_pct lies within
  1.4e-5 of 1 at every corner. The bound of 0.8 to 1.25 catches a factor of two with a wide margin.
- On the stand-in of tests/test_thd_bench.py with 1 % of second and 2 % of tenth harmonic, thd_pct
  reads 2.2354 % and thd_fft_pct 2.2355 %, against 2.2361 %.
- At tt_27 a maximum step of 250 us or 100 us moved thd_pct by at most 0.03 % of itself, and a run
  of 4 s moved it by 0.001 %. At ss_0 the same changes gave 0.007 % (250 us) and 0.02 % (4 s).
- A run takes 11.2 to 12.7 s (make bench-times, three runs at a time), nearly all of it in the
  transient of about 2,000 time points at two Newton iterations each. The operating point from the
  nodeset takes 13 iterations at tt_27 and 26 at ss_0.

## Waveforms

`waves.py` holds the measurements on transient waveforms, for the benches that need them. It reads
the table that `wrdata` writes after `set wr_singlescale` and `set wr_vecnames`, and it raises
`WaveError`, naming the file and line, on a missing column, a short row, a value that is no finite
number and a time that does not rise. A measurement that cannot be made raises too.

| function | result |
|---|---|
| `read(path, names)` | time and `{name: values}` of the table |
| `windows(time, enable, threshold)` | `(start, stop)` from each rising crossing of enable to the next falling one, or to the end of the data |
| `settle_time(time, values, final, tolerance, start, stop)` | seconds from start until the values stay within tolerance of final up to stop |
| `peak(time, values, start, stop)` | greatest value from start to stop |
| `latest(settling)` | greatest of several settling times |
| `value_at(time, values, when)` | value at a time |

Every crossing and every value between samples is interpolated linearly. A settling time fails when
the value at stop is outside the tolerance.

ngspice prints 8 digits by default, and late in a long run with fast edges several time points then
print alike (see `tests/cases/waves/README.md`). A bench that writes waveforms must therefore set
`numdgt=12` before its `wrdata`. Note also that `wrdata` of a vector that does not exist writes no
file while ngspice still exits with 0. The post then fails when it reads the table.

## Run times

`make bench-times` prints the time of every run of the last `signoff run` (or `make bench-times
RUNS=build/signoff/gmcell.sim.gm` for a `signoff sim`), from the times of the files in each run
folder. It is a measurement and gates nothing.
