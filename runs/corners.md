# Corners

The kit's shipped corners are read from the operating conditions of its Liberty files. The specification's corners are those of the locked limits file. A corner the kit does not ship takes its kit index values, loads and thresholds from the shipped corner of the same process nearest in supply and then temperature, and its own process, supply and temperature everywhere else. A corner outside -40 to 125 C is characterised and marked as extrapolation.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 02:24 |
| Commit | a8b5283+changes |
| Command | `vicorner corners --liberty liberty --markdown runs/corners.md` |

| Corner | Process | VDD (V) | Temperature (C) | Standing | Specification | Kit grid from | Library |
| --- | --- | ---: | ---: | --- | --- | --- | --- |
| ss_100C_1v60 | ss | 1.60 | 100 | shipped | yes |  | none, left out (issue 27) |
| ss_125C_1v60 | ss | 1.60 | 125 | new | yes | ss_100C_1v60 | none, not built (issue 26) |
| tt_n40C_1v80 | tt | 1.80 | -40 | new | yes | tt_025C_1v80 | none, taken out (issue 24) |
| tt_025C_1v80 | tt | 1.80 | 25 | shipped | yes |  | committed |
| ff_n40C_1v56 | ff | 1.56 | -40 | shipped | no |  |  |
| ff_n40C_1v65 | ff | 1.65 | -40 | shipped | no |  |  |
| ff_100C_1v65 | ff | 1.65 | 100 | shipped | no |  |  |
| ff_n40C_1v76 | ff | 1.76 | -40 | shipped | no |  |  |
| ff_n40C_1v95 | ff | 1.95 | -40 | shipped | no |  |  |
| ff_100C_1v95 | ff | 1.95 | 100 | shipped | no |  |  |
| ss_n40C_1v28 | ss | 1.28 | -40 | shipped | no |  |  |
| ss_n40C_1v35 | ss | 1.35 | -40 | shipped | no |  |  |
| ss_n40C_1v40 | ss | 1.40 | -40 | shipped | no |  |  |
| ss_100C_1v40 | ss | 1.40 | 100 | shipped | no |  |  |
| ss_n40C_1v44 | ss | 1.44 | -40 | shipped | no |  |  |
| ss_n40C_1v60 | ss | 1.60 | -40 | shipped | no |  |  |
| ss_n40C_1v76 | ss | 1.76 | -40 | shipped | no |  |  |
| tt_100C_1v80 | tt | 1.80 | 100 | shipped | no |  |  |
