# Enable benches over mismatch

`make enable-mismatch` (outside CI) runs the benches enable (first enable into 1 mA) and enable_reen
(re-enable at 1 mA from 2.43 V) with 30 mismatch samples (fixed seeds) at ff_hot and ss_cold, through
`signoff sim`, which prints the spread of each figure over the samples.

Run of 2026-12-24 on the working tree of this commit, schematic.

| corner | bench | samples with a value | inrush mA: least to greatest (sigma) | settling us: least to greatest (sigma) |
|---|---|---|---|---|
| ff_hot | enable | 30 of 30 | 63.98 to 70.59 (1.62) | 42.36 to 45.89 (0.92) |
| ff_hot | enable_reen | 30 of 30 | 15.88 to 16.65 (0.18) | 4.10 to 4.79 (0.17) |
| ss_cold | enable | 24 of 30 | 52.12 to 56.56 (1.15) | 73.46 to 77.23 (1.03) |
| ss_cold | enable_reen | 28 of 30 | 14.35 to 15.31 (0.23) | 20.29 to 21.64 (0.31) |

The ff_hot figures are signoff's own summary. At ss_cold signoff printed only the failed runs, so the
spread there was read from the post.log of every sample that gave figures (awk over the run folders,
leaving out the nominal run and the two runs whose log holds an ngspice error). Every sample that gave
figures meets the rows enable_inrush and reenable_inrush (at most 80 mA) and enable_settle (at most
100 us); the worst inrush is 70.6 mA at ff_hot.

Runs without a value, listed in signoff/pending as enable_mismatch:
- enable at ss_cold, samples 3, 7, 13, 24 and 30: ngspice found no DC operating point of the disabled
  regulator and took the transient fallback's end state, which measure.py refuses. This bench starts
  disabled, and in that revision it did not use the start-up pass of benches/start.inc.
- enable at ss_cold, sample 25: the enable transient itself stopped at 91.5 us with "timestep too small"
  at vin, the same failure as the start-up passes' below.
- enable_reen at ss_cold, samples 22 and 24: the start-up pass ended in NaN at vin (timestep too
  small), the failure of doc/failures.md under "Operating points".

Since this run, the enable bench takes its disabled state's operating point from the start-up pass of
benches/start.inc with en held low, and every start-up pass integrates by backward Euler (doc/failures.md,
"Operating points"). `make enable-mismatch` has not been run again on that revision, so the table above
is the previous revision's, and signoff/pending keeps enable_mismatch.
