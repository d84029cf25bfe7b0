.. made by longleaf.synth from params/lpf6_prototype.toml through params/lpf6_unrounded.toml; make synth writes it again

Integrators
~~~~~~~~~~~

========== ====== ========== ============= =============== ========= ========= ==============================
Integrator g      Ideal (fF) Predistortion At tt code (fF) Cmid (fF) Unit (um) Bank
========== ====== ========== ============= =============== ========= ========= ==============================
1          0.5176 343.5      0.829         284.6           332.3     1.365     capbank_s1p365_b5_f15_w0p42_st
2          1.4142 938.3      0.986         924.9           1084.8    2.695     capbank_s2p695_b5_f15_w0p76_st
3          1.9319 1281.8     1.294         1658.5          1945.2    3.7       capbank_s3p7_b5_f15_w1p06_st
4          1.9319 1281.8     0.802         1027.4          1205.3    2.855     capbank_s2p855_b5_f15_w0p81_st
5          1.4142 938.3      0.935         877.8           1026.9    2.615     capbank_s2p615_b5_f15_w0p74_st
6          0.5176 343.5      0.890         305.7           358.7     1.435     capbank_s1p435_b5_f15_w0p42_st
========== ====== ========== ============= =============== ========= ========= ==============================

Cmid is the bank at the middle of its codes, at typical passives and with its wiring.

The unit resistor is 79.96 kOhm at tt, 4 segments of 0.35 x 2.695 um, and the tt code is 11.

Trim range
~~~~~~~~~~

============ =========================== ============================= ==============================
Corner       R factor, model / simulated C factor, 1.365 / 3.7 um bank Needed code, model / simulated
============ =========================== ============================= ==============================
tt           1.000 / 1.005               1.000 / 1.000                 11.0 / 10.9
ss_cold      1.240 / 1.165               1.218 / 1.159                 2.6 / 3.8
ss_hot       1.004 / 1.169               1.218 / 1.159                 6.8 / 3.7
ff_cold      0.899 / 0.850               0.817 / 0.858                 19.6 / 21.6
ff_hot       0.747 / 0.854               0.817 / 0.858                 26.7 / 21.4
ss_cold_low  0.920 / 0.870               0.817 / 0.858                 18.8 / 20.7
ss_hot_low   0.768 / 0.875               0.817 / 0.858                 25.5 / 20.5
ff_hot_3v0   0.755 / 0.862               0.817 / 0.858                 26.2 / 21.1
ff_cold_high 1.219 / 1.144               1.218 / 1.159                 2.9 / 4.1
============ =========================== ============================= ==============================

Q error
~~~~~~~

====== ================ =========================== ================================== =============================
Pole Q GBW / fc for 5 % Eq. 1 at 37.5 / 26.2 fc (%) Eq. 1 left after predistortion (%) Model after predistortion (%)
====== ================ =========================== ================================== =============================
0.518  21.7             2.8 / 4.1                   1.3                                +0.21 / +0.88
0.707  29.7             3.9 / 5.7                   1.8                                +1.63 / +7.72
1.932  81.1             11.5 / 17.3                 5.8                                +0.51 / +8.73
====== ================ =========================== ================================== =============================

The ft ratios are the OTA's start values at tt and ss over the 4m corner. The model's errors are those of the predistorted filter at its tt code, with the OTA at each ft.

Corners
~~~~~~~

============ ========= ==== ==== ================ ============ ============
Corner       Resistor  Mode Code Corner error (%) Peaking (dB) At 2 fc (dB)
============ ========= ==== ==== ================ ============ ============
tt           model     3m   11   -0.84            0.00         35.8
tt           model     4m   11   -0.54            0.01         36.7
tt           simulated 3m   11   -1.33            0.00         36.0
tt           simulated 4m   11   -1.03            0.01         36.9
ss_cold      model     3m   3    +1.06            0.08         37.1
ss_cold      model     4m   3    +1.35            0.32         38.3
ss_cold      simulated 3m   4    +1.86            0.08         36.6
ss_cold      simulated 4m   4    +2.08            0.31         37.9
ss_hot       model     3m   7    +1.71            0.05         36.5
ss_hot       model     4m   7    +1.51            0.24         38.0
ss_hot       simulated 3m   4    +1.40            0.07         36.8
ss_hot       simulated 4m   4    +1.44            0.29         38.2
ff_cold      model     3m   18   +0.86            0.00         33.6
ff_cold      model     4m   18   +1.26            0.00         34.2
ff_cold      simulated 3m   20   +0.61            0.00         33.7
ff_cold      simulated 4m   20   +0.96            0.00         34.3
ff_hot       model     3m   25   -0.00            0.00         33.9
ff_hot       model     4m   25   +0.01            0.00         34.6
ff_hot       simulated 3m   20   -0.01            0.00         33.9
ff_hot       simulated 4m   20   +0.12            0.00         34.6
ss_cold_low  model     3m   18   +0.41            0.01         35.7
ss_cold_low  model     4m   18   +0.37            0.16         37.1
ss_cold_low  simulated 3m   20   -0.01            0.00         35.9
ss_cold_low  simulated 4m   20   -0.14            0.15         37.3
ss_hot_low   model     3m   25   -1.10            0.00         36.3
ss_hot_low   model     4m   24   +0.96            0.13         36.7
ss_hot_low   simulated 3m   20   -0.70            0.00         36.1
ss_hot_low   simulated 4m   20   -1.06            0.13         37.7
ff_hot_3v0   model     3m   24   +1.21            0.00         33.2
ff_hot_3v0   model     4m   24   +0.80            0.00         34.1
ff_hot_3v0   simulated 3m   20   -1.24            0.00         34.4
ff_hot_3v0   simulated 4m   20   -1.49            0.00         35.3
ff_cold_high model     3m   3    +0.71            0.00         35.2
ff_cold_high model     4m   3    +1.28            0.00         35.7
ff_cold_high simulated 3m   4    +1.67            0.00         34.7
ff_cold_high simulated 4m   4    +2.21            0.00         35.3
============ ========= ==== ==== ================ ============ ============

The worst corner error after the best code is +2.21 % (ff_cold_high, simulated, 4m).

Loads
~~~~~

=== ====== ==== =================== ============== =========================== ======================
OTA Corner Mode Bank at 0 / 31 (fF) To ground (fF) Legs in / out / back (kOhm) Margin at 0 / 31 (deg)
=== ====== ==== =================== ============== =========================== ======================
1   ff_hot 3m   136 / 407           155            3 / 1 / 1 of 68.3           95.9 / 84.6
2   ff_hot 3m   455 / 1382          224            2 / 2 / 0 of 68.3           80.9 / 77.8
3   ff_hot 3m   824 / 2511          284            2 / 2 / 0 of 68.3           77.5 / 75.7
4   ff_hot 3m   506 / 1540          233            2 / 2 / 0 of 68.3           80.2 / 77.4
5   ff_hot 3m   430 / 1306          219            2 / 2 / 0 of 68.3           81.3 / 78.0
6   ff_hot 3m   146 / 440           655            1 / 1 / 1 of 68.3           75.5 / 70.2
=== ====== ==== =================== ============== =========================== ======================

Faults
~~~~~~

======================== ================== ======= ====== ========== ======
Fault                    Row                Corner  Design With fault Caught
======================== ================== ======= ====== ========== ======
second_stage_half        peaking_4m         ss_cold 0.31   0.32       no
second_stage_half_margin phase_margin_floor ff_hot  70.22  63.36      no
miller_tenth_margin      phase_margin_floor ff_hot  70.22  18.08      yes
miller_tenth_im3         im3                none    0.00   0.00       no
msb_via_corner           corner_4m          ff_hot  0.12   -0.60      no
======================== ================== ======= ====== ========== ======

second_stage_half: worst peaking over the corners, dB.
second_stage_half_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_im3: corners where the filter has a pole in the right half plane at its best code.
msb_via_corner: corner error in % at the best code, 20 whole and 28 with the MSB of bank 3 open, where peaking is 0.00 and 0.59 dB.

Area estimate
~~~~~~~~~~~~~

======== ================================== =========== ============= =========== =============== ===================================================================================
R (kOhm) Units (um)                         Lowest code Half step (%) Banks (um2) Resistors (um2) Total (um2)
======== ================================== =========== ============= =========== =============== ===================================================================================
40       1.97 3.765 5.14 3.985 3.66 2.055   4.2         2.59          40907       2418            74325
60       1.565 3.025 4.145 3.205 2.94 1.635 4.1         2.61          32803       2549            66352
70       1.42 2.785 3.82 2.95 2.705 1.49    4.0         2.61          30177       2615            63792
80       1.365 2.695 3.7 2.855 2.615 1.435  2.6         2.82          29215       2681            62895
90       1.37 2.7 3.71 2.86 2.625 1.435     0.6         3.18          29280       2746            63026
100                                                                                               the span cannot cover the corners: at no tt code do the needed codes fit in 0 to 30
======== ================================== =========== ============= =========== =============== ===================================================================================
