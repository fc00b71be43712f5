# Crossing runs

`make crossing` (outside CI) runs each block's shortest bench once at four corners: the specification's
ss_cold (slow, -40 C, 2.8 V, passives wcs) and three more of benches/crossing.toml: ff_hot_2v8 (fast,
105 C, 2.8 V, passives bcs), ss_cold_bcs (slow, -40 C, 2.8 V, passives bcs) and ff_hot_wcs (fast, 105 C,
3.6 V, passives wcs). The benches: shb (vr_shb), buffer (vr_buf, at 0.1, 10 and 50 mA), enable (vr_en,
1 mA), and for the loop's blocks (vr_ea, vr_comp, vr_pass, vr_fb) dc and loop at 10 mA; dc also runs at
2.8 V, as the dropout row asks.

Run of 2026-12-24 on the working tree of this commit, schematic (signoff sim of each bench, one run a
corner, no mismatch). Every figure met its row; nothing needed mending.

| corner | shb start_us | I_min, I_max uA | buffer overshoot % (released, armed) | enable settle us, inrush mA | dc vout V | loop pm deg, ugb kHz, gm dB |
|---|---|---|---|---|---|---|
| ss_cold | 4.18 | 1.07, 2.31 | 3.31, 8.24 | 75.1, 54.2 | 2.4934 | 80.1, 117.7, 29.5 |
| ff_hot_2v8 | 1.89 | 2.04, 6.22 | 0.10, 2.52 | 48.3, 64.0 | 2.4965 | 76.4, 118.4, 16.3 |
| ss_cold_bcs | 2.75 | 1.35, 2.93 | 2.14, 6.83 | 58.2, 65.7 | 2.4931 | 77.7, 119.9, 30.2 |
| ff_hot_wcs | 1.84 | 1.71, 5.11 | 0.56, 4.41 | 54.3, 55.0 | 2.4970 | 77.6, 129.2, 19.0 |

The buffer's overshoot is the greatest of its three loads. The tightest figures are shb_start at ss_cold
(4.18 us against 5 us; the 8 pF on nmax, doc/failures.md) and the enable inrush at ss_cold_bcs
(65.7 mA against 80 mA): the limit is set from vref over rppd, so low passives raise it.
