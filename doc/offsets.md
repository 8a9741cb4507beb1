# Comparator offset before trim

Raw input-referred offset of `lagaz_comp` (extracted core) at trim code 64, fixed-seed mismatch samples 1 to 10 at each corner, from the operating point (benches/raw_offset.py: 7 strobes, 1 mV brackets, so each value is the middle of a 1.024 mV bracket). No row reads it; it is the datasheet's histogram.

Run: `signoff sim benches/raw_offset.toml raw_offset --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/offsets` (through `make offsets`), commit cbbaaf3, 2026-12-26 08:28 UTC to 2026-12-26 08:44 UTC, exit 0.

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | mean | sigma | min | max |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +3.584 | -1.536 | -7.680 | -6.656 | -0.512 | -0.512 | +4.608 | +3.584 | +14.848 | +8.704 | +1.843 | 6.793 | -7.680 | +14.848 |
| ss_cold | +2.560 | -1.536 | -6.656 | -5.632 | -0.512 | -1.536 | +5.632 | +3.584 | +14.848 | +8.704 | +1.946 | 6.587 | -6.656 | +14.848 |
| ss_hot | +3.584 | -1.536 | -8.704 | -7.680 | -0.512 | +0.512 | +4.608 | +2.560 | +15.872 | +7.680 | +1.638 | 7.167 | -8.704 | +15.872 |
| ff_hot | +5.632 | -1.536 | -9.728 | -7.680 | +0.512 | +0.512 | +4.608 | +2.560 | +15.872 | +7.680 | +1.843 | 7.401 | -9.728 | +15.872 |

Values in mV; Vos > 0 means the comparator says 1 at zero input.
