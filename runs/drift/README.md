# Lock over temperature (finding D1): the drift bench at five corners

The `drift` bench (benches/drift.sp with benches/reading.inc) of commit
9814d49 on the project's extraction (`make pex`), once at each locked
corner, three runs at a time, one thread each:

    /usr/bin/time -v signoff sim signoff/vco.toml drift --corner C --samples 0 --out build/drift/C

The tt run was started from the same two files (unchanged since) before
they were committed; the other four ran on the commit. Each
corner's process, supply, res and cap are its own; the deck runs each
reading at -20 C or 100 C itself (`option temp` after every reset).

## Rows

| Row | Limit | tt | ss_1v62_100 | ss_1v62_m20 | ff_1v98_m20 | ff_1v62_100 |
|---|---|---|---|---|---|---|
| `lock_overlap` (MHz) | >= 0 | **-11.357** | **-8.616** | **-8.616** | **-13.078** | **-8.931** |
| `lock_low` (GHz) | <= 2.1 | 2.00965 | 1.94915 | 1.94915 | 2.06969 | 2.06129 |
| `lock_high` (GHz) | >= 2.4 | 2.43891 | 2.43507 | 2.43507 | 2.44183 | 2.43404 |
| `drift_settled` (MHz) | <= 0.1 | 0.0304 | 0.0326 | 0.0326 | 0.0339 | 0.0348 |
| CPU, user + sys (s) | | 695.6 | 681.4 | 652.8 | 685.8 | 674.8 |
| Wall (s) | | 737 | 724 | 703 | 730 | 717 |

`lock_overlap` misses at all five (signoff/pending); the other three rows
are met. ss_1v62_100 and ss_1v62_m20 differ only in temperature, which the
deck sets: every printed line of the two runs is equal. At every corner the
least overlap lies between codes 0 and 1 (jobs 0 and 10 decide it, and are
the two readings taken again after 70 ns).

## Windows (GHz): low end f(1.5 V, -20 C), high end f(0.3 V, 100 C)

| Code | tt | ss_1v62_* | ff_1v98_m20 | ff_1v62_100 |
|---|---|---|---|---|
| 0 | 2.38516-2.43891 | 2.36979-2.43507 | 2.39829-2.44183 | 2.38725-2.43404 |
| 1 | 2.32156-2.37380 | 2.29628-2.36118 | 2.34353-2.38521 | 2.33307-2.37832 |
| 2 | 2.26157-2.31300 | 2.22744-2.29234 | 2.29183-2.33205 | 2.28178-2.32589 |
| 3 | 2.20606-2.25725 | 2.16443-2.22940 | 2.24382-2.28298 | 2.23409-2.27744 |
| 4 | 2.15222-2.20328 | 2.10429-2.16861 | 2.19688-2.23527 | 2.18742-2.23023 |
| 5 | 2.10147-2.15270 | 2.04842-2.11191 | 2.15211-2.19010 | 2.14296-2.18553 |
| 6 | 2.05365-2.10489 | 1.99648-2.05836 | 2.10945-2.14729 | 2.10065-2.14309 |
| 7 | 2.00965-2.06053 | 1.94915-2.00887 | 2.06969-2.10746 | 2.06129-2.10357 |
| Widths (MHz) | 50.9-53.8 | 59.7-65.3 | 37.8-43.5 | 42.3-46.8 |

Overlap of codes k and k+1 (MHz, k = 0 to 6; negative: a gap):

| Corner | 0/1 | 1/2 | 2/3 | 3/4 | 4/5 | 5/6 | 6/7 |
|---|---|---|---|---|---|---|---|
| tt | -11.4 | -8.6 | -4.3 | -2.8 | +0.5 | +3.4 | +6.9 |
| ss_1v62_* | -8.6 | -3.9 | +2.0 | +4.2 | +7.6 | +9.9 | +12.4 |
| ff_1v98_m20 | -13.1 | -11.5 | -8.9 | -8.6 | -6.8 | -4.8 | -2.0 |
| ff_1v62_100 | -8.9 | -7.2 | -4.3 | -3.9 | -1.9 | +0.1 | +2.9 |

## Sign of the drift, code 3 (GHz)

| Reading | tt | ss_1v62_* | ff_1v98_m20 | ff_1v62_100 |
|---|---|---|---|---|
| 1.5 V, -20 C | 2.20606 | 2.16443 | 2.24382 | 2.23409 |
| 1.5 V, 100 C | 2.16148 | 2.12785 | 2.19337 | 2.18767 |
| 0.3 V, -20 C | 2.32103 | 2.27897 | 2.35528 | 2.34888 |
| 0.3 V, 100 C | 2.25725 | 2.22940 | 2.28298 | 2.27744 |
| Fall, 1.5 / 0.3 V (MHz) | 44.6 / 63.8 | 36.6 / 49.6 | 50.5 / 72.3 | 46.4 / 71.4 |

`drift_sign` 1 at every corner: frequency falls as the die warms.

## The temperature takes effect

One settled reading (code 3, VCTRL 0.3 V, a one-job scratch deck through
benches/reading.inc) three ways, through a scratch configuration
(build/tempcheck/: signoff/vco.toml including a copy of the limits with a
corner tt_1v8_100, process tt, 1.8 V, 100 C; not committed):

| Run | Temperature from | f (GHz) | 20 periods (s) |
|---|---|---|---|
| `signoff sim build/tempcheck/vco.toml tcopt --corner tt` | `option temp=100` (rd_temp, jtemp 100) | 2.25725 | 8.860331e-09 |
| `signoff sim build/tempcheck/vco.toml tchdr --corner tt_1v8_100` | the header's `.temp 100` | 2.25725 | 8.860331e-09 |
| `signoff sim build/tempcheck/vco.toml tchdr --corner tt` | the header's `.temp 27` | 2.29846 | |

The first two agree in every printed digit (the period's trigger and target
times too); ngspice's log names 100 C for every analysis of both. The drift
bench's own reading of the same point at tt (job 12) is 2.25725 GHz.

## The failure values

The deck's figure logic alone, its two reading.inc includes replaced by the
tt readings above (scratch decks under build/tempcheck/, through `signoff
sim build/tempcheck/vco.toml NAME --corner tt`; not committed): the tt
readings as they are give lock_overlap_mhz -11.36, lock_low_ghz 2.00965,
lock_high_ghz 2.43891, settle_err_mhz 0.03 (the readings rounded as
printed); with code 5's cold reading unsettled (-1), with code 3 hot at
1.5 V above its cold reading (a wrong sign) and with a repeat unsettled,
each prints -999, 99, 0 and 99, failing all four rows.

## CPU

The machine was shared with other sign-off runs during these (load 9-14 on
8 cores); CPU seconds ran four to five times those of earlier records
(`tuning` 130 s a corner in the design notes, "Settled readings"). The same command for `tuning` at tt, started
with the tt drift run: 623.8 user + 4.6 sys = 628.4 s (its log equal, byte
for byte, to a later run with this commit's reading.inc: 543.0 + 3.6 s,
lighter load). drift costs about 1.1 tuning: 18 readings and 2 repeats
against 16 and 1. Each figure includes signoff's own extraction of the core
(about 30 s of wall time before ngspice starts).
