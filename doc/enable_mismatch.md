# Enable benches over mismatch

`make enable-mismatch` (outside CI) runs the benches enable (first enable into 1 mA from the disabled
state) and enable_reen (en low for 70 us at 1 mA, then high again with the output near 2.43 V) with 30
mismatch samples (fixed seeds) at ff_hot and ss_cold, through `signoff sim`, which prints the spread of
each figure over the samples.

Run of 2026-12-25 on commit 6cb2fdd, schematic, 18.4 minutes on 8 cores. Every one of the 120 samples
gave a value.

| Corner | Bench | Inrush mA, least to greatest (sigma) | Settling us, least to greatest (sigma) | vout at the end, V |
|---|---|---|---|---|
| ff_hot | enable | 63.91 to 70.53 (1.52) | 41.91 to 54.91 (2.19) | 2.4836 to 2.5118 |
| ff_hot | enable_reen | 16.35 to 17.19 (0.21) | 3.21 to 5.41 (0.48) | 2.4837 to 2.5118 |
| ss_cold | enable | 51.59 to 56.92 (1.19) | 72.48 to 77.95 (1.36) | 2.4806 to 2.5088 |
| ss_cold | enable_reen | 14.92 to 15.91 (0.28) | 20.18 to 22.29 (0.48) | 2.4806 to 2.5088 |

Every sample meets the rows enable_inrush and reenable_inrush (at most 80 mA), enable_settle (at most
100 us) and the end-level rows (2.45 to 2.55 V). Settling is judged against 2.5 V within 2%.

All 124 runs (30 samples and the nominal run of each case) took their operating point from ngspice's
own op, in the disabled state for enable and in regulation at 1 mA for enable_reen. The standing limit
after the timeout is not exercised here, because a 1 mA load never holds the output below fbh's
threshold; the enable_sink benches were not run over mismatch.
