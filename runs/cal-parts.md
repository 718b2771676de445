# taphase calibration on the model over parts

The calibration logic taphase_cal runs on the Verilog-A model through d_cosim, as in the cal bench,
for parts whose ring runs from 16 to 24 MHz at code 64 in 0.25 MHz steps, and for a part whose ring
never starts. The model is fitted at tt by the cal bench. Each part is that fit with the ring's
capacitances and lag poles (ca_ref, cb_ref, c_ab, c_an, c_bn and every tau_*_ref) scaled by one
factor, so its ring runs on a longer or shorter time scale while the DAC, the amplitude loops and the
comparator keep their fit. The stopped part has a main transconductance of 1 pS (gm_ref = 1e-12), so its ring never starts.

Each part's frequency at code 64 comes from the model alone (`model/model_osc.tcl`). After done, the
frequency and the comparator edges are taken over one window of 16 clk_ref cycles at the chosen code.
Figures come from the model, not from the transistors.

## Run

| Item | Value |
| --- | --- |
| Command | `make cal-parts` (`tclsh sweeps/cal_parts.tcl`) |
| Commit | 2200a10 |
| Date | 2026-12-25 14:39 UTC |
| Minutes | 46 |
| Fitted part at code 64 | 22.756 MHz |

## Parts

| Part at code 64 (MHz) | Model at code 64 (MHz) | Code | After calibration (MHz) | Error (%) | Edges in 16 us | End |
| --- | --- | --- | --- | --- | --- | --- |
| 16.00 | 16.055 | 104 | 19.9988 | 0.006 | 320 | done |
| 16.25 | 16.306 | 101 | 20.0131 | 0.066 | 320 | done |
| 16.50 | 16.556 | 98 | 20.0174 | 0.087 | 320 | done |
| 16.75 | 16.806 | 95 | 20.0130 | 0.065 | 320 | done |
| 17.00 | 17.057 | 92 | 19.9974 | 0.013 | 320 | done |
| 17.25 | 17.307 | 89 | 19.9721 | 0.140 | 320 | done |
| 17.50 | 17.557 | 87 | 20.0443 | 0.222 | 320 | done |
| 17.75 | 17.806 | 84 | 20.0005 | 0.002 | 320 | done |
| 18.00 | 18.056 | 81 | 19.9471 | 0.265 | 320 | done |
| 18.25 | 18.305 | 79 | 19.9964 | 0.018 | 320 | done |
| 18.50 | 18.555 | 77 | 20.0387 | 0.194 | 321 | done |
| 18.75 | 18.802 | 74 | 19.9583 | 0.209 | 320 | done |
| 19.00 | 19.051 | 72 | 19.9856 | 0.072 | 319 | done |
| 19.25 | 19.300 | 70 | 20.0065 | 0.033 | 320 | done |
| 19.50 | 19.547 | 68 | 20.0202 | 0.101 | 321 | done |
| 19.75 | 19.796 | 66 | 20.0278 | 0.139 | 320 | done |
| 20.00 | 20.044 | 64 | 20.0281 | 0.141 | 320 | done |
| 20.25 | 20.291 | 62 | 20.0246 | 0.123 | 320 | done |
| 20.50 | 20.539 | 60 | 20.0117 | 0.059 | 320 | done |
| 20.75 | 20.785 | 58 | 19.9917 | 0.042 | 320 | done |
| 21.00 | 21.031 | 56 | 19.9651 | 0.174 | 319 | done |
| 21.25 | 21.277 | 54 | 19.9322 | 0.339 | 319 | done |
| 21.50 | 21.523 | 53 | 20.0277 | 0.139 | 321 | done |
| 21.75 | 21.768 | 51 | 19.9827 | 0.087 | 320 | done |
| 22.00 | 22.013 | 49 | 19.9300 | 0.350 | 319 | done |
| 22.25 | 22.259 | 48 | 20.0121 | 0.060 | 320 | done |
| 22.50 | 22.503 | 46 | 19.9486 | 0.257 | 319 | done |
| 22.75 | 22.750 | 45 | 20.0220 | 0.110 | 321 | done |
| 23.00 | 22.994 | 43 | 19.9458 | 0.271 | 319 | done |
| 23.25 | 23.240 | 42 | 20.0111 | 0.055 | 320 | done |
| 23.50 | 23.482 | 40 | 19.9223 | 0.389 | 319 | done |
| 23.75 | 23.728 | 39 | 19.9796 | 0.102 | 320 | done |
| 24.00 | 23.971 | 38 | 20.0328 | 0.164 | 320 | done |
| stopped | - | - | - | - | - | running |

The worst error of the parts that finish is 0.389%.
