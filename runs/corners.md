# Corners

The kit's shipped corners are read from the operating conditions of its Liberty files. The specification's corners are those of the locked limits file. A corner the kit does not ship takes its kit index values, loads and thresholds from the shipped corner of the same process nearest in supply and then temperature, and its own process, supply and temperature everywhere else. A corner outside -40 to 125 C is characterised and marked as extrapolation.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 07:31 |
| Commit | abe3b65+changes |
| Command | `vicorner corners --liberty liberty --markdown runs/corners.md` |

| Corner | Process | VDD (V) | Temperature (C) | Standing | Specification | Kit grid from | Library |
| --- | --- | ---: | ---: | --- | --- | --- | --- |
| ss_100C_1v60 | ss | 1.60 | 100 | shipped | yes |  | not built |
| ss_125C_1v60 | ss | 1.60 | 125 | new | yes | ss_100C_1v60 | not built |
| tt_n40C_1v80 | tt | 1.80 | -40 | new | yes | tt_025C_1v80 | committed |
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

## Worst corner of each arc

A greater setup or hold constrains more, so the worst corner of a table holds its greatest value. Every committed library is read by bilinear interpolation, as a timing tool reads it, at each index value of any corner inside the slew range that all corners share. The value given is the greatest over those points, and the last column of each test names the other corners that are worst at some point.

| Cell | Pin | Related | Data edge | Worst setup | Setup (ps) at slews (ns) | Setup also worst at | Worst hold | Hold (ps) at slews (ns) | Hold also worst at |
| --- | --- | --- | --- | --- | ---: | --- | --- | ---: | --- |
| dfrtp_2 | D | CLK | fall | tt_n40C_1v80 | 767.75 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 170.00 at 1.5, 0.01 | tt_025C_1v80 |
| dfrtp_2 | D | CLK | rise | tt_n40C_1v80 | 303.50 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 51.75 at 1.5, 0.01 | tt_025C_1v80 |
| dfxtp_4 | D | CLK | fall | tt_n40C_1v80 | 760.00 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 143.50 at 1.5, 0.01 | tt_025C_1v80 |
| dfxtp_4 | D | CLK | rise | tt_n40C_1v80 | 291.75 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 49.50 at 1.5, 0.01 | tt_025C_1v80 |
| dlxtp_1 | D | GATE | fall | tt_n40C_1v80 | 515.00 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 509.50 at 1.5, 0.01 | tt_025C_1v80 |
| dlxtp_1 | D | GATE | rise | tt_n40C_1v80 | 330.00 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 150.25 at 1.5, 0.01 | tt_025C_1v80 |
| edfxtp_1 | D | CLK | fall | none |  |  | none |  |  |
| edfxtp_1 | D | CLK | rise | none |  |  | none |  |  |
| edfxtp_1 | DE | CLK | fall | none |  |  | none |  |  |
| edfxtp_1 | DE | CLK | rise | none |  |  | none |  |  |
| sdfxtp_1 | D | CLK | fall | tt_n40C_1v80 | 867.50 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 71.75 at 1.5, 0.01 | tt_025C_1v80 |
| sdfxtp_1 | D | CLK | rise | tt_n40C_1v80 | 411.50 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 3.75 at 1.5, 0.01 | tt_025C_1v80 |
| sdfxtp_1 | SCD | CLK | fall | tt_n40C_1v80 | 908.75 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 11.50 at 1.5, 0.01 | tt_025C_1v80 |
| sdfxtp_1 | SCD | CLK | rise | tt_n40C_1v80 | 441.00 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | -16.00 at 1.5, 0.01 | tt_025C_1v80 |
| sdfxtp_1 | SCE | CLK | fall | tt_n40C_1v80 | 828.25 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 66.50 at 1.5, 0.01 | tt_025C_1v80 |
| sdfxtp_1 | SCE | CLK | rise | tt_n40C_1v80 | 444.25 at 0.01, 1.5 | tt_025C_1v80 | tt_n40C_1v80 | 9.00 at 1.5, 0.01 | tt_025C_1v80 |

Tables a corner's library lacks:

- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/D/CLK/hold_rising/fall_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/D/CLK/hold_rising/rise_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/D/CLK/setup_rising/fall_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/D/CLK/setup_rising/rise_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/DE/CLK/hold_rising/fall_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/DE/CLK/hold_rising/rise_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/DE/CLK/setup_rising/fall_constraint
- tt_n40C_1v80: sky130_fd_sc_hd__edfxtp_1/DE/CLK/setup_rising/rise_constraint
