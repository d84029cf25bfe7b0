.. made by longleaf.synth from params/lpf6_prototype.toml through params/lpf6_unrounded.toml; make synth writes it again

Integrators
~~~~~~~~~~~

========== ====== ========== ============= =============== ========= ========= ==============================
Integrator g      Ideal (fF) Predistortion At tt code (fF) Cmid (fF) Unit (um) Bank
========== ====== ========== ============= =============== ========= ========= ==============================
1          0.5176 343.4      0.831         285.5           334.1     1.37      capbank_s1p37_b5_f15_w0p42_st
2          1.4142 938.2      0.989         928.0           1088.4    2.7       capbank_s2p7_b5_f15_w0p76_st
3          1.9319 1281.6     1.298         1663.7          1950.1    3.705     capbank_s3p705_b5_f15_w1p06_st
4          1.9319 1281.6     0.805         1031.0          1209.1    2.86      capbank_s2p86_b5_f15_w0p81_st
5          1.4142 938.2      0.939         880.6           1030.4    2.62      capbank_s2p62_b5_f15_w0p74_st
6          0.5176 343.4      0.893         306.7           358.7     1.435     capbank_s1p435_b5_f15_w0p42_st
========== ====== ========== ============= =============== ========= ========= ==============================

Cmid is the bank at the middle of its codes, at typical passives and with its wiring.

The unit resistor is 79.97 kOhm at tt, 4 segments of 0.35 x 2.755 um, and the tt code is 11.

Trim range
~~~~~~~~~~

============ =========================== ============================== ==============================
Corner       R factor, model / simulated C factor, 1.37 / 3.705 um bank Needed code, model / simulated
============ =========================== ============================== ==============================
tt           1.000 / 1.005               1.000 / 1.000                  11.0 / 10.9
ss_cold      1.232 / 1.155               1.218 / 1.159                  2.8 / 3.9
ss_hot       0.986 / 1.155               1.218 / 1.159                  7.2 / 4.0
ff_cold      0.905 / 0.854               0.817 / 0.858                  19.4 / 21.4
ff_hot       0.744 / 0.854               0.817 / 0.858                  26.8 / 21.4
ss_cold_low  0.905 / 0.855               0.817 / 0.858                  19.4 / 21.4
ss_hot_low   0.744 / 0.854               0.817 / 0.858                  26.8 / 21.4
ff_hot_3v0   0.744 / 0.854               0.817 / 0.858                  26.8 / 21.4
ff_cold_high 1.232 / 1.155               1.218 / 1.159                  2.8 / 3.9
============ =========================== ============================== ==============================

Q error
~~~~~~~

====== ================ =========================== ================================== =============================
Pole Q GBW / fc for 5 % Eq. 1 at 37.5 / 26.2 fc (%) Eq. 1 left after predistortion (%) Model after predistortion (%)
====== ================ =========================== ================================== =============================
0.518  21.7             2.8 / 4.1                   1.3                                +0.20 / +0.86
0.707  29.7             3.9 / 5.7                   1.8                                +2.06 / +8.22
1.932  81.1             11.5 / 17.3                 5.8                                +2.12 / +10.62
====== ================ =========================== ================================== =============================

The ft ratios are the OTA's start values at tt and ss over the 4m corner. The model's errors are those of the predistorted filter at its tt code, with the OTA at each ft.

Corners
~~~~~~~

============ ========= ==== ==== ================ ============ ============
Corner       Resistor  Mode Code Corner error (%) Peaking (dB) At 2 fc (dB)
============ ========= ==== ==== ================ ============ ============
tt           model     3m   11   -0.61            0.00         35.9
tt           model     4m   11   +0.58            0.06         36.4
tt           simulated 3m   11   -1.11            0.00         36.1
tt           simulated 4m   11   +0.07            0.06         36.6
ss_cold      model     3m   3    +1.75            0.13         36.9
ss_cold      model     4m   4    -2.55            0.34         40.4
ss_cold      simulated 3m   5    -2.48            0.10         38.9
ss_cold      simulated 4m   5    -1.20            0.35         39.7
ss_hot       model     3m   8    -0.50            0.11         37.9
ss_hot       model     4m   8    +0.81            0.37         38.7
ss_hot       simulated 3m   5    -2.40            0.10         38.9
ss_hot       simulated 4m   5    -1.11            0.35         39.7
ff_cold      model     3m   18   +0.32            0.00         34.0
ff_cold      model     4m   18   +1.37            0.00         34.3
ff_cold      simulated 3m   20   +0.18            0.00         34.1
ff_cold      simulated 4m   20   +1.23            0.00         34.4
ff_hot       model     3m   25   +0.68            0.00         33.8
ff_hot       model     4m   26   -0.84            0.00         35.4
ff_hot       simulated 3m   20   +0.27            0.00         34.0
ff_hot       simulated 4m   20   +1.32            0.00         34.4
ss_cold_low  model     3m   19   -0.44            0.07         36.4
ss_cold_low  model     4m   19   +1.00            0.30         37.2
ss_cold_low  simulated 3m   21   -0.41            0.07         36.4
ss_cold_low  simulated 4m   21   +1.03            0.30         37.2
ss_hot_low   model     3m   26   +0.45            0.07         36.0
ss_hot_low   model     4m   27   -0.63            0.28         38.0
ss_hot_low   simulated 3m   21   -0.32            0.07         36.4
ss_hot_low   simulated 4m   21   +1.12            0.30         37.1
ff_hot_3v0   model     3m   25   +0.66            0.00         33.8
ff_hot_3v0   model     4m   26   -0.85            0.00         35.4
ff_hot_3v0   simulated 3m   20   +0.25            0.00         34.0
ff_hot_3v0   simulated 4m   20   +1.30            0.00         34.4
ff_cold_high model     3m   3    -0.50            0.00         35.9
ff_cold_high model     4m   3    +0.49            0.00         36.2
ff_cold_high simulated 3m   4    +0.58            0.00         35.3
ff_cold_high simulated 4m   4    +1.59            0.00         35.7
============ ========= ==== ==== ================ ============ ============

The worst corner error after the best code is -2.55 % (ss_cold, model, 4m).

Loads
~~~~~

=== ======= ==== =================== ============== =========================== ======================
OTA Corner  Mode Bank at 0 / 31 (fF) To ground (fF) Legs in / out / back (kOhm) Margin at 0 / 31 (deg)
=== ======= ==== =================== ============== =========================== ======================
1   ff_cold 3m   136 / 409           155            3 / 1 / 1 of 68.3           95.8 / 84.5
2   ff_cold 3m   456 / 1387          224            2 / 2 / 0 of 68.3           80.9 / 77.8
3   ff_cold 3m   826 / 2518          284            2 / 2 / 0 of 68.3           77.5 / 75.7
4   ff_cold 3m   508 / 1545          234            2 / 2 / 0 of 68.3           80.2 / 77.4
5   ff_cold 3m   432 / 1311          219            2 / 2 / 0 of 68.3           81.3 / 78.0
6   ff_cold 3m   146 / 440           655            1 / 1 / 1 of 68.3           75.5 / 70.2
=== ======= ==== =================== ============== =========================== ======================

Faults
~~~~~~

======================== ================== ======= ====== ========== ======
Fault                    Row                Corner  Design With fault Caught
======================== ================== ======= ====== ========== ======
second_stage_half        peaking_4m         ss_hot  0.35   0.36       no
second_stage_half_margin phase_margin_floor ff_cold 70.22  63.35      no
miller_tenth_margin      phase_margin_floor ff_cold 70.22  18.08      yes
miller_tenth_im3         im3                none    0.00   0.00       no
msb_via_corner           corner_4m          ff_hot  1.32   0.35       no
======================== ================== ======= ====== ========== ======

second_stage_half: worst peaking over the corners, dB.
second_stage_half_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_im3: corners where the filter has a pole in the right half plane at its best code.
msb_via_corner: corner error in % at the best code, 20 whole and 28 with the MSB of bank 3 open, where peaking is 0.00 and 0.73 dB.

Area estimate
~~~~~~~~~~~~~

======== ================================= =========== ============= =========== =============== ===================================================================================
R (kOhm) Units (um)                        Lowest code Half step (%) Banks (um2) Resistors (um2) Total (um2)
======== ================================= =========== ============= =========== =============== ===================================================================================
40       1.98 3.78 5.155 4 3.675 2.06      4.5         2.56          41092       2429            74520
60       1.57 3.03 4.155 3.21 2.945 1.635  4.2         2.58          32864       2561            66425
70       1.425 2.79 3.825 2.955 2.71 1.49  4.2         2.59          30225       2627            63852
80       1.37 2.7 3.705 2.86 2.62 1.435    2.8         2.80          29260       2692            62952
90       1.375 2.705 3.715 2.865 2.63 1.44 0.7         3.16          29332       2758            63090
100                                                                                              the span cannot cover the corners: at no tt code do the needed codes fit in 0 to 30
======== ================================= =========== ============= =========== =============== ===================================================================================
