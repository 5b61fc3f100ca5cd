# The kit's ss_100C_1v60 tables against its own models: inv_1

The flip-flops' delays and slews at ss_100C_1v60 lie 14.3% from the kit's tables at the median, all of them faster, where at tt_025C_1v80 they lie 4.2% from them, most of them slower (`runs/kit_comparison_ss_100C_1v60.md`, `runs/kit_comparison_tt_025C_1v80.md`). signoff's own simulation of the same library's arcs passes at both corners. This run checks whether the gap is the flops' or the kit's. The kit's inverter, sky130_fd_sc_hd__inv_1, is simulated from the kit's SPICE netlist (no parasitics) with the combined models at each corner, at the first input slew index (0.01 ns, 20 to 80%) and the fourth load index of that corner. Its delays are compared with the kit's table entries at exactly those indices, so no interpolation enters.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 19:20 |
| Decks | `tests/cases/kit_ss/inv_1_tt_025C_1v80.sp`, `tests/cases/kit_ss/inv_1_ss_100C_1v60.sp` |
| Command | `ngspice -b DECK` (ngspice 45), with PDK_ROOT and PDK set as `.ci/run` sets them |

| Corner | Load (pF) | Table | ngspice (ps) | Kit (ps) | ngspice / kit |
| --- | ---: | --- | ---: | ---: | ---: |
| tt_025C_1v80 | 0.0095206 | cell_fall | 40.20 | 45.50 | 0.883 |
| tt_025C_1v80 | 0.0095206 | cell_rise | 86.43 | 72.85 | 1.186 |
| ss_100C_1v60 | 0.0143127 | cell_fall | 83.07 | 111.96 | 0.742 |
| ss_100C_1v60 | 0.0143127 | cell_rise | 166.94 | 150.15 | 1.112 |

The ratio at ss_100C_1v60 over the ratio at tt_025C_1v80 is 0.840 for cell_fall and 0.937 for cell_rise. The kit's ss_100C_1v60 entries are therefore slower against the kit's own ss models than its tt_025C_1v80 entries are against the tt models, by 16% and 6%. The five cells of the library show the same sign. Over all their cell_fall entries the median ratio is 0.855 at ss_100C_1v60 and 1.034 at tt_025C_1v80 (0.827 from one to the other), and over their cell_rise entries it is 0.854 and 1.047 (0.816). These ratios come from signoff's reference tables (`models/reference.CORNER.csv`) of the run that judged the ss_100C_1v60 library (Method, Corners).

With the same deck, the inverter's cell_fall stays below the kit's 111.96 ps down to 1.40 V, at 100 C (96.61 ps at 1.45 V, 102.76 ps at 1.40 V) and at 150 C (101.16 and 107.18 ps). Supply and temperature were varied in a copy of the ss deck for that sweep (ss section, 0.01 ns slew, 0.0143127 pF).
