# Test inputs

The records here are generated, except the cpu_*.log files and the merge_*.spice netlists
(a small Magic extraction with merged fingers, its schematic and three damaged copies), which
are typed in, and missing_cosim.sp, a hand-written deck whose logic library is not built.

| files | generator |
|---|---|
| dc_*.dat, array_*.dat, settle_*.dat, startup_*.dat | `python3 tests/cases/make_cases.py` |
| path_*.dat | `python3 tests/cases/path_make_cases.py` |

Each generator writes its synthetic waveforms with known answers, then the damaged copies
(a garbled value, a row cut short, a missing unit or a short record) that the tests expect
to fail.
