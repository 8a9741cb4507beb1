# Comparator offset before trim

Raw input-referred offset of `lagaz_comp` (extracted core) at trim code 64, fixed-seed mismatch samples 1 to 10 at each corner, from the operating point (benches/raw_offset.py: 7 strobes, 1 mV brackets, so each value is the middle of a 1.024 mV bracket). No row reads it; it is the datasheet's histogram.

Run: `signoff sim benches/raw_offset.toml raw_offset --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/offsets` (through `make offsets`), commit 6101c50, 2026-12-25 03:30 UTC to 2026-12-25 03:55 UTC, exit 0.

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | mean | sigma | min | max |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.536 | +5.632 | -0.512 | -9.728 | +6.656 | -1.536 | +6.656 | +5.632 | -6.656 | -1.536 | +0.307 | 5.748 | -9.728 | +6.656 |
| ss_cold | -1.536 | +6.656 | -0.512 | -9.728 | +6.656 | -1.536 | +6.656 | +5.632 | -6.656 | -1.536 | +0.410 | 5.862 | -9.728 | +6.656 |
| ss_hot | -0.512 | +5.632 | -0.512 | -10.752 | +6.656 | -1.536 | +6.656 | +6.656 | -5.632 | -1.536 | +0.512 | 5.912 | -10.752 | +6.656 |
| ff_hot | +0.512 | +5.632 | -0.512 | -10.752 | +6.656 | -2.560 | +7.680 | +5.632 | -5.632 | -1.536 | +0.512 | 5.971 | -10.752 | +7.680 |

Values in mV; Vos > 0 means the comparator says 1 at zero input.
