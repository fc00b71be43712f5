# Enable benches over mismatch

`make enable-mismatch` (outside CI) runs the benches enable (first enable into 1 mA from the disabled
state) and enable_reen (en low for 70 us at 1 mA, then high again with the output near 2.43 V) with 30
mismatch samples (fixed seeds) at ff_hot and ss_cold, through `signoff sim`, which prints the spread of
each figure over the samples.

Run of 2026-12-25 on commit f686e43, schematic. Every one of the 120 samples gave a value.

| Corner | Bench | Inrush mA, least to greatest (sigma) | Settling us, least to greatest (sigma) | vout at the end, V |
|---|---|---|---|---|
| ff_hot | enable | 65.16 to 70.80 (1.33) | 42.27 to 55.57 (2.25) | 2.4836 to 2.5118 |
| ff_hot | enable_reen | 16.40 to 17.09 (0.19) | 3.18 to 5.49 (0.51) | 2.4837 to 2.5118 |
| ss_cold | enable | 52.59 to 57.09 (1.04) | 72.65 to 77.85 (1.27) | 2.4806 to 2.5088 |
| ss_cold | enable_reen | 14.94 to 15.90 (0.25) | 20.40 to 22.37 (0.50) | 2.4806 to 2.5088 |

Every sample meets the rows enable_inrush and reenable_inrush (at most 80 mA), enable_settle (at most
100 us) and the end-level rows (2.45 to 2.55 V). Settling is judged against 2.5 V within 2%.

In 20 of the 31 runs of enable_reen at ss_cold (30 samples and the nominal run), which start in
regulation at 1 mA, ngspice's own op failed, and those runs took their operating point from the
start-up pass of benches/start.sh. The standing limit after the timeout is not exercised here, because
a 1 mA load never holds the output below fbh's threshold; the enable_sink benches were not run over
mismatch.
