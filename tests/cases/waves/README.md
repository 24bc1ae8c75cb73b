# Waveform tables

The `.txt` files here are real output of ngspice-45, written by `wrdata` from the two decks beside
them for `tests/test_waves.py`. A wrdata table has no room for a comment line, so their origin is
given here. Each was made in this folder with

    OMP_NUM_THREADS=1 HOME=$PWD ngspice -b DECK

and a second run gave identical files.

| file | deck | contents |
|---|---|---|
| rc_step.txt | rc_step.cir | RC step with an enable pulse, 124 time points of v(vc), v(en), v(xdut.xbias.d1g) and i(vgm) |
| late_edge.txt | late_edge.cir | RC pulse with 1 ps edges at 10 and 11 ms, printed at the default 8 digits |
| late_edge_numdgt12.txt | late_edge.cir | the same run after `set numdgt=12` |

## Format

With `set wr_singlescale` and `set wr_vecnames`, the first line holds the column names and every
later line holds one time point, time first:

     time            v(vc)           v(en)           v(xdut.xbias.d1g) i(vgm)
     0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00

Every line begins and ends with a space. The columns are 16 characters apart at 8 digits and 20
apart at 12 digits. A name longer than that runs on into the next column with a single space, so
the columns must be split on whitespace rather than by position. Node names keep the instance path
in lower case (`v(xdut.xbias.d1g)`), and the current of a voltage source is `i(vgm)`.

We found no repeated time in rc_step.txt, including at the edges of its pulses. The solver does
not repeat a time point in late_edge either, as the 12-digit file shows (the least step is 80 fs).
At the default 8 digits, however, 14 lines in a row print the time as `1.00000000e-02` after the
rising edge and 14 as `1.10000000e-02` after the falling one. The reader therefore refuses equal
times as well as falling ones.
