# Mismatch sigmas at tt_025C_1v80

Every term of the kit's combined models that `MC_MM_SWITCH` turns on is evaluated for each transistor of the extracted netlist, from its own l, w and mult, with the kit's own expression and the corner section's parameters and `MC_MM_SWITCH` set to 1. A sigma is the change of the parameter that the term reaches for one standard normal. File written by `vicorner mismatch --markdown`.

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-21 10:23 |
| Commit | 35541eb |
| Command | `vicorner mismatch dfxtp_4 dlxtp_1 --corner tt_025C_1v80 --markdown runs/mismatch_sigmas_tt_025C_1v80.md` |

| Cell | Instances | D |
| --- | ---: | ---: |
| sky130_fd_sc_hd__dfxtp_4 | 30 | 38 |
| sky130_fd_sc_hd__dlxtp_1 | 18 | 24 |

| Term | Parameter | Smallest sigma | at | Largest sigma | at |
| --- | --- | ---: | --- | ---: | --- |
| sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.146e-11 m | 0.36/0.15 | 6.146e-11 m | 0.36/0.15 |
| sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 0.03012 V | 0.36/0.15 | 0.03012 V | 0.36/0.15 |
| sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 0.01444 V | 0.36/0.15 | 0.01444 V | 0.36/0.15 |
| sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.03219 V | 0.65/0.15 | 0.05545 V | 0.42/0.15 |
| sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.0142 V | 1/0.15 | 0.02191 V | 0.42/0.15 |

| Term | Kit statement | Parameter | Set per instance by, for the first instance |
| --- | --- | --- | --- |
| sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe (sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:303) | toxe | `altermod @xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[toxe]` |
| sky130_fd_pr__special_nfet_01v8__voff_slope | voff (sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:303) | voff | `altermod @xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[voff]` |
| sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 (sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:303) | vth0 | `altermod @xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]` |
| sw_mm_vth0_sky130_fd_pr__nfet_01v8 | swx_vth (models_fet.spice:10039) | delvto | `alter @m.xdut.x4.msky130_fd_pr__nfet_01v8[delvto]` |
| sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto (models_fet.spice:21820) | delvto | `alter @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]` |

No term is pending: every one can be set per instance.
sky130_fd_pr__special_nfet_01v8 declares sky130_fd_pr__special_nfet_01v8__lint_slope = 0.0, sky130_fd_pr__special_nfet_01v8__nfactor_slope = 0.0, sky130_fd_pr__special_nfet_01v8__vth0_slope1 = 7.356e-03, sky130_fd_pr__special_nfet_01v8__wint_slope = 0, which no live statement reads.

## sky130_fd_sc_hd__dfxtp_4

Every instance listed carries the sigmas of its row (w/l in um, a mult other than 1 written as xN).

| Model | w/l | Instances | Term | Parameter | Sigma |
| --- | --- | --- | --- | --- | ---: |
| nfet_01v8 | 0.42/0.15 | X8, X14, X23, X27, X28 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.05545 V |
| nfet_01v8 | 0.64/0.15 | X4 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.03277 V |
| nfet_01v8 | 0.65/0.15 | X10, X16, X17, X19, X22 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.03219 V |
| pfet_01v8_hvt | 0.42/0.15 | X3, X6, X9, X11, X13, X15, X25 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.02191 V |
| pfet_01v8_hvt | 0.64/0.15 | X5, X21 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.01775 V |
| pfet_01v8_hvt | 0.75/0.15 | X12 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.0164 V |
| pfet_01v8_hvt | 1/0.15 | X0, X18, X20, X24, X29 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.0142 V |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X7, X26 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.146e-11 m |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X7, X26 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 0.03012 V |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X7, X26 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 0.01444 V |

## sky130_fd_sc_hd__dlxtp_1

Every instance listed carries the sigmas of its row (w/l in um, a mult other than 1 written as xN).

| Model | w/l | Instances | Term | Parameter | Sigma |
| --- | --- | --- | --- | --- | ---: |
| nfet_01v8 | 0.42/0.15 | X4, X9, X13, X17 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.05545 V |
| nfet_01v8 | 0.65/0.15 | X3, X7 | sw_mm_vth0_sky130_fd_pr__nfet_01v8 | delvto | 0.03219 V |
| pfet_01v8_hvt | 0.42/0.15 | X8, X14, X16 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.02191 V |
| pfet_01v8_hvt | 0.64/0.15 | X0, X5, X11, X15 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.01775 V |
| pfet_01v8_hvt | 1/0.15 | X10, X12 | sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt | delvto | 0.0142 V |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X6 | sky130_fd_pr__special_nfet_01v8__toxe_slope | toxe | 6.146e-11 m |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X6 | sky130_fd_pr__special_nfet_01v8__voff_slope | voff | 0.03012 V |
| special_nfet_01v8 | 0.36/0.15 | X1, X2, X6 | sky130_fd_pr__special_nfet_01v8__vth0_slope | vth0 | 0.01444 V |
