# Library change at tt_025C_1v80

Every value of `liberty/vicorner__tt_025C_1v80.lib` (vicorner__tt_025C_1v80) is compared with the value of `build/release_old/vicorner__tt_025C_1v80.lib` (vicorner__tt_025C_1v80) at the same index point, table by table. The change is the new value less the old. Index values are taken as equal within 1e-9 of their unit (ns or pF), and an index point found in only one of the two tables is counted and not interpolated. Setup and hold constraints, delays and transitions are given in ps, and the capacitances of input pins in fF.

## Run

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 00:37 |
| Commit | 7630079+changes |
| Command | `vicorner report change --old build/release_old/vicorner__tt_025C_1v80.lib --new liberty/vicorner__tt_025C_1v80.lib --markdown runs/change_tt_025C_1v80.md` |

## Changes

Medians are taken over the magnitude of the changes, and the largest change is the one of largest magnitude.

| Kind | Values | Median change (ps) | Largest change (ps) | Largest at |
| --- | ---: | ---: | ---: | --- |
| setup | 642 | 0.00 | -1.00 | sky130_fd_sc_hd__edfxtp_1 CLK-D setup_rising fall_constraint (0.01, 1.5) |
| hold | 839 | 0.25 | -6.00 | sky130_fd_sc_hd__dfrtp_2 CLK-D hold_rising fall_constraint (0.07125, 1.5) |
| delay | 637 | 0.00 | +0.00 |  |
| transition | 637 | 0.00 | +0.00 |  |

## Histograms

The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, and they are chosen from the changes of its kind so that the two outer bins hold at most 5% of the values. A bin holds the changes from its lower edge up to, but not including, its upper edge.

| Setup change (ps) | Values |
| --- | ---: |
| < -0.25 | 13 |
| [-0.25, -0.2) | 128 |
| [-0.2, -0.15) | 0 |
| [-0.15, -0.1) | 0 |
| [-0.1, -0.05) | 0 |
| [-0.05, 0) | 0 |
| [0, 0.05) | 430 |
| [0.05, 0.1) | 0 |
| [0.1, 0.15) | 0 |
| [0.15, 0.2) | 0 |
| [0.2, 0.25) | 0 |
| [0.25, 0.3) | 67 |
| >= 0.3 | 4 |
| total | 642 |

| Hold change (ps) | Values |
| --- | ---: |
| < -2.8 | 9 |
| [-2.8, -2.6) | 5 |
| [-2.6, -2.4) | 3 |
| [-2.4, -2.2) | 7 |
| [-2.2, -2) | 0 |
| [-2, -1.8) | 7 |
| [-1.8, -1.6) | 12 |
| [-1.6, -1.4) | 3 |
| [-1.4, -1.2) | 14 |
| [-1.2, -1) | 0 |
| [-1, -0.8) | 36 |
| [-0.8, -0.6) | 54 |
| [-0.6, -0.4) | 105 |
| [-0.4, -0.2) | 255 |
| [-0.2, 0) | 0 |
| [0, 0.2) | 300 |
| >= 0.2 | 29 |
| total | 839 |

| Delay change (ps) | Values |
| --- | ---: |
| < -0.5 | 0 |
| [-0.5, -0.4) | 0 |
| [-0.4, -0.3) | 0 |
| [-0.3, -0.2) | 0 |
| [-0.2, -0.1) | 0 |
| [-0.1, 0) | 0 |
| [0, 0.1) | 637 |
| [0.1, 0.2) | 0 |
| [0.2, 0.3) | 0 |
| [0.3, 0.4) | 0 |
| [0.4, 0.5) | 0 |
| [0.5, 0.6) | 0 |
| >= 0.6 | 0 |
| total | 637 |

| Transition change (ps) | Values |
| --- | ---: |
| < -0.5 | 0 |
| [-0.5, -0.4) | 0 |
| [-0.4, -0.3) | 0 |
| [-0.3, -0.2) | 0 |
| [-0.2, -0.1) | 0 |
| [-0.1, 0) | 0 |
| [0, 0.1) | 637 |
| [0.1, 0.2) | 0 |
| [0.2, 0.3) | 0 |
| [0.3, 0.4) | 0 |
| [0.4, 0.5) | 0 |
| [0.5, 0.6) | 0 |
| >= 0.6 | 0 |
| total | 637 |

## Largest changes

These are the 10 changes of largest magnitude, the largest first. The related slew is the transition of the related pin, and the second index is the data slew of a constraint or the load of a delay or transition.

| Cell | Pin | Related pin | Timing type | Table | Related slew (ns) | Data slew (ns) or load (pF) | Old (ps) | New (ps) | Change (ps) |
| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.07125 | 1.5 | -452.75 | -458.75 | -6.00 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -465.75 | -471.50 | -5.75 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1.5 | -445.75 | -450.75 | -5.00 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.255 | 1.5 | -428.00 | -432.25 | -4.25 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.3775 | 1.5 | -411.50 | -415.50 | -4.00 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.5 | 1.5 | -397.50 | -401.25 | -3.75 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.75 | 1.5 | -375.25 | -378.50 | -3.25 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.1325 | 1.5 | -501.50 | -504.75 | -3.25 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 0.01 | 1.5 | -508.25 | -511.25 | -3.00 |
| sky130_fd_sc_hd__dfrtp_2 | D | CLK | hold_rising | fall_constraint | 0.01 | 1 | -362.25 | -365.00 | -2.75 |

## Pin capacitances

42 capacitances are compared, and the median change is 0.0006 fF. The largest is +0.5632 fF (sky130_fd_sc_hd__edfxtp_1 D rise_capacitance).

| Cell | Pin | Attribute | Old (fF) | New (fF) | Change (fF) |
| --- | --- | --- | ---: | ---: | ---: |
| sky130_fd_sc_hd__edfxtp_1 | D | rise_capacitance | 1.4256 | 1.9888 | +0.5632 |
| sky130_fd_sc_hd__edfxtp_1 | D | capacitance | 1.4431 | 1.9878 | +0.5447 |
| sky130_fd_sc_hd__edfxtp_1 | D | fall_capacitance | 1.4607 | 1.9869 | +0.5262 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | rise_capacitance | 3.7392 | 4.2148 | +0.4755 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | capacitance | 3.7555 | 4.2147 | +0.4591 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | fall_capacitance | 3.7718 | 4.2145 | +0.4428 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | fall_capacitance | 1.6496 | 1.9407 | +0.2911 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | capacitance | 1.6617 | 1.9486 | +0.2869 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | rise_capacitance | 1.6738 | 1.9565 | +0.2827 |
| sky130_fd_sc_hd__edfxtp_1 | DE | fall_capacitance | 3.5724 | 3.7098 | +0.1374 |
| sky130_fd_sc_hd__edfxtp_1 | DE | capacitance | 3.5857 | 3.7130 | +0.1273 |
| sky130_fd_sc_hd__edfxtp_1 | DE | rise_capacitance | 3.5989 | 3.7162 | +0.1172 |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | rise_capacitance | 3.7899 | 3.8067 | +0.0167 |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | capacitance | 3.7678 | 3.7791 | +0.0113 |
| sky130_fd_sc_hd__dfrtp_2 | RESET_B | fall_capacitance | 3.7457 | 3.7516 | +0.0059 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | fall_capacitance | 2.0347 | 2.0363 | +0.0016 |
| sky130_fd_sc_hd__sdfxtp_1 | D | fall_capacitance | 1.7964 | 1.7979 | +0.0015 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | fall_capacitance | 1.9806 | 1.9817 | +0.0011 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | capacitance | 2.0358 | 2.0368 | +0.0010 |
| sky130_fd_sc_hd__sdfxtp_1 | D | capacitance | 1.7974 | 1.7982 | +0.0008 |
| sky130_fd_sc_hd__edfxtp_1 | CLK | fall_capacitance | 2.0355 | 2.0361 | +0.0007 |
| sky130_fd_sc_hd__dfrtp_2 | D | rise_capacitance | 2.1509 | 2.1515 | +0.0006 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | capacitance | 1.9816 | 1.9822 | +0.0005 |
| sky130_fd_sc_hd__dfxtp_4 | D | fall_capacitance | 1.6933 | 1.6937 | +0.0005 |
| sky130_fd_sc_hd__edfxtp_1 | CLK | capacitance | 2.0361 | 2.0365 | +0.0003 |
| sky130_fd_sc_hd__dfxtp_4 | CLK | fall_capacitance | 2.0353 | 2.0356 | +0.0003 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise_capacitance | 2.0370 | 2.0372 | +0.0003 |
| sky130_fd_sc_hd__dfxtp_4 | D | rise_capacitance | 1.6941 | 1.6939 | -0.0002 |
| sky130_fd_sc_hd__dfrtp_2 | D | capacitance | 2.1514 | 2.1516 | +0.0002 |
| sky130_fd_sc_hd__dlxtp_1 | D | fall_capacitance | 2.0419 | 2.0422 | +0.0002 |
| sky130_fd_sc_hd__dfxtp_4 | CLK | capacitance | 2.0361 | 2.0363 | +0.0002 |
| sky130_fd_sc_hd__dfrtp_2 | CLK | fall_capacitance | 2.0690 | 2.0688 | -0.0002 |
| sky130_fd_sc_hd__dfrtp_2 | D | fall_capacitance | 2.1519 | 2.1517 | -0.0002 |
| sky130_fd_sc_hd__dfrtp_2 | CLK | capacitance | 2.0699 | 2.0698 | -0.0001 |
| sky130_fd_sc_hd__dfxtp_4 | D | capacitance | 1.6937 | 1.6938 | +0.0001 |
| sky130_fd_sc_hd__dfxtp_4 | CLK | rise_capacitance | 2.0369 | 2.0370 | +0.0001 |
| sky130_fd_sc_hd__dfrtp_2 | CLK | rise_capacitance | 2.0708 | 2.0707 | -0.0001 |
| sky130_fd_sc_hd__dlxtp_1 | D | capacitance | 2.0431 | 2.0431 | +0.0001 |
| sky130_fd_sc_hd__dlxtp_1 | D | rise_capacitance | 2.0442 | 2.0441 | -0.0001 |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise_capacitance | 1.7984 | 1.7984 | +0.0001 |
| sky130_fd_sc_hd__edfxtp_1 | CLK | rise_capacitance | 2.0368 | 2.0368 | +0.0000 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | rise_capacitance | 1.9826 | 1.9826 | -0.0000 |

## Not compared

These tables have index points that only one of the two libraries holds.

| Table | Points only in the old | Points only in the new |
| --- | ---: | ---: |
| sky130_fd_sc_hd__dfrtp_2 CLK-D setup_rising fall_constraint | 0 | 17 |
| sky130_fd_sc_hd__dfxtp_4 CLK-D hold_rising fall_constraint | 0 | 45 |
| sky130_fd_sc_hd__dfxtp_4 CLK-D hold_rising rise_constraint | 0 | 8 |
| sky130_fd_sc_hd__dfxtp_4 CLK-D setup_rising rise_constraint | 0 | 15 |
| sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling fall_constraint | 0 | 8 |
| sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling rise_constraint | 0 | 15 |
| sky130_fd_sc_hd__sdfxtp_1 CLK-SCD hold_rising rise_constraint | 0 | 6 |

## Files

Every compared value is listed in `build/reports/change_tt_025C_1v80.csv`, where index_1 is the related slew in ns and index_2 the data slew in ns or the load in pF. The histograms are drawn in `build/reports/change_tt_025C_1v80_setup.png`, `build/reports/change_tt_025C_1v80_hold.png`, `build/reports/change_tt_025C_1v80_delay.png`, `build/reports/change_tt_025C_1v80_transition.png`.
