.. made by longleaf.synth from params/lpf6_prototype.toml through params/lpf6_unrounded.toml; make synth writes it again

Integrators
~~~~~~~~~~~

========== ====== ========== ============= =============== ========= ========= ==============================
Integrator g      Ideal (fF) Predistortion At tt code (fF) Cmid (fF) Unit (um) Bank
========== ====== ========== ============= =============== ========= ========= ==============================
1          0.5176 343.5      0.829         284.6           321.7     1.365     capbank_s1p365_b5_f15_w0p42_st
2          1.4142 938.3      0.986         924.9           1043.0    2.655     capbank_s2p655_b5_f15_w0p75_st
3          1.9319 1281.8     1.294         1658.4          1872.5    3.64      capbank_s3p64_b5_f15_w1p04_st
4          1.9319 1281.8     0.802         1027.4          1161.6    2.815     capbank_s2p815_b5_f15_w0p8_st
5          1.4142 938.3      0.935         877.8           989.6     2.58      capbank_s2p58_b5_f15_w0p73_st
6          0.5176 343.5      0.890         305.7           344.3     1.425     capbank_s1p425_b5_f15_w0p42_st
========== ====== ========== ============= =============== ========= ========= ==============================

Cmid is the bank at the middle of its codes, at typical passives and with its wiring.

The unit resistor is 79.96 kOhm at tt, 4 segments of 0.35 x 2.695 um, and the tt code is 12.

Trim range
~~~~~~~~~~

============ =========================== ============================== ==============================
Corner       R factor, model / simulated C factor, 1.365 / 3.64 um bank Needed code, model / simulated
============ =========================== ============================== ==============================
tt           1.000 / 1.005               1.000 / 1.000                  12.0 / 11.9
ss_cold      1.240 / 1.165               1.225 / 1.161                  3.3 / 4.5
ss_hot       1.004 / 1.169               1.225 / 1.161                  7.6 / 4.4
ff_cold      0.899 / 0.850               0.810 / 0.856                  21.0 / 23.1
ff_hot       0.747 / 0.854               0.810 / 0.856                  28.4 / 22.9
ss_cold_low  0.920 / 0.870               0.810 / 0.856                  20.2 / 22.2
ss_hot_low   0.768 / 0.875               0.810 / 0.856                  27.2 / 22.0
ff_hot_3v0   0.755 / 0.862               0.810 / 0.856                  27.9 / 22.6
ff_cold_high 1.219 / 1.144               1.225 / 1.161                  3.6 / 4.8
============ =========================== ============================== ==============================

Q error
~~~~~~~

====== ================ =========================== ================================== =============================
Pole Q GBW / fc for 5 % Eq. 1 at 37.5 / 26.2 fc (%) Eq. 1 left after predistortion (%) Model after predistortion (%)
====== ================ =========================== ================================== =============================
0.518  21.7             2.8 / 4.1                   1.3                                +0.15 / +0.81
0.707  29.7             3.9 / 5.7                   1.8                                +1.71 / +7.80
1.932  81.1             11.5 / 17.3                 5.8                                +0.43 / +8.63
====== ================ =========================== ================================== =============================

The ft ratios are the OTA's start values at tt and ss over the 4m corner. The model's errors are those of the predistorted filter at its tt code, with the OTA at each ft.

Corners
~~~~~~~

============ ========= ==== ==== ================ ============ ============
Corner       Resistor  Mode Code Corner error (%) Peaking (dB) At 2 fc (dB)
============ ========= ==== ==== ================ ============ ============
tt           model     3m   12   -0.81            0.00         35.8
tt           model     4m   12   -0.51            0.01         36.6
tt           simulated 3m   12   -1.29            0.00         36.0
tt           simulated 4m   12   -1.00            0.01         36.9
ss_cold      model     3m   4    -0.81            0.07         38.0
ss_cold      model     4m   4    -0.55            0.29         39.2
ss_cold      simulated 3m   5    +0.27            0.07         37.4
ss_cold      simulated 4m   5    +0.45            0.29         38.7
ss_hot       model     3m   8    +0.84            0.04         37.0
ss_hot       model     4m   8    +0.61            0.23         38.4
ss_hot       simulated 3m   5    -0.20            0.06         37.6
ss_hot       simulated 4m   5    -0.19            0.27         39.0
ff_cold      model     3m   20   -1.09            0.00         34.5
ff_cold      model     4m   20   -0.72            0.00         35.1
ff_cold      simulated 3m   22   -1.02            0.00         34.4
ff_cold      simulated 4m   22   -0.68            0.00         35.0
ff_hot       model     3m   27   -0.93            0.00         34.3
ff_hot       model     4m   27   -0.93            0.00         35.1
ff_hot       simulated 3m   21   +1.19            0.00         33.3
ff_hot       simulated 4m   21   +1.33            0.00         34.0
ss_cold_low  model     3m   19   +1.45            0.01         35.2
ss_cold_low  model     4m   19   +1.41            0.18         36.6
ss_cold_low  simulated 3m   21   +1.20            0.01         35.3
ss_cold_low  simulated 4m   21   +1.07            0.17         36.7
ss_hot_low   model     3m   26   +0.45            0.00         35.5
ss_hot_low   model     4m   26   -0.14            0.13         37.2
ss_hot_low   simulated 3m   21   +0.50            0.00         35.5
ss_hot_low   simulated 4m   21   +0.14            0.14         37.1
ff_hot_3v0   model     3m   26   +0.15            0.00         33.7
ff_hot_3v0   model     4m   26   -0.27            0.00         34.6
ff_hot_3v0   simulated 3m   21   -0.05            0.00         33.8
ff_hot_3v0   simulated 4m   21   -0.31            0.00         34.7
ff_cold_high model     3m   4    -1.07            0.00         36.1
ff_cold_high model     4m   4    -0.55            0.00         36.6
ff_cold_high simulated 3m   5    +0.15            0.00         35.4
ff_cold_high simulated 4m   5    +0.66            0.00         36.0
============ ========= ==== ==== ================ ============ ============

The worst corner error after the best code is +1.45 % (ss_cold_low, model, 3m).

Loads
~~~~~

=== ====== ==== =================== ============== =========================== ======================
OTA Corner Mode Bank at 0 / 31 (fF) To ground (fF) Legs in / out / back (kOhm) Margin at 0 / 31 (deg)
=== ====== ==== =================== ============== =========================== ======================
1   ff_hot 3m   129 / 392           147            3 / 1 / 1 of 68.3           96.8 / 85.0
2   ff_hot 3m   435 / 1326          212            2 / 2 / 0 of 68.3           81.4 / 78.2
3   ff_hot 3m   791 / 2414          270            2 / 2 / 0 of 68.3           77.9 / 76.1
4   ff_hot 3m   486 / 1481          221            2 / 2 / 0 of 68.3           80.7 / 77.8
5   ff_hot 3m   412 / 1256          207            2 / 2 / 0 of 68.3           81.7 / 78.4
6   ff_hot 3m   138 / 421           647            1 / 1 / 1 of 68.3           75.9 / 70.5
=== ====== ==== =================== ============== =========================== ======================

Faults
~~~~~~

======================== ================== ======= ====== ========== ======
Fault                    Row                Corner  Design With fault Caught
======================== ================== ======= ====== ========== ======
second_stage_half        peaking_4m         ss_cold 0.29   0.30       no
second_stage_half_margin phase_margin_floor ff_hot  70.52  63.70      no
miller_tenth_margin      phase_margin_floor ff_hot  70.52  18.22      yes
miller_tenth_im3         im3                none    0.00   0.00       no
msb_via_corner           corner_4m          ff_hot  1.33   0.57       no
======================== ================== ======= ====== ========== ======

second_stage_half: worst peaking over the corners, dB.
second_stage_half_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_margin: least margin, OTA 6 at code 31, degrees.
miller_tenth_im3: corners where the filter has a pole in the right half plane at its best code.
msb_via_corner: corner error in % at the best code, 21 whole and 29 with the MSB of bank 3 open, where peaking is 0.00 and 0.58 dB.

Area estimate
~~~~~~~~~~~~~

======== ================================= =========== ============= =========== =============== ===================================================================================
R (kOhm) Units (um)                        Lowest code Half step (%) Banks (um2) Resistors (um2) Total (um2)
======== ================================= =========== ============= =========== =============== ===================================================================================
40       1.995 3.78 5.15 4 3.675 2.075     4.2         2.60          25038       2471            58508
60       1.59 3.045 4.16 3.22 2.96 1.655   4.1         2.61          18602       2603            52205
70       1.45 2.8 3.835 2.965 2.72 1.515   4.0         2.62          16614       2670            50284
80       1.365 2.655 3.64 2.815 2.58 1.425 3.3         2.72          15603       2736            49339
90       1.265 2.49 3.42 2.64 2.42 1.325   3.2         2.73          14479       2803            48281
100      1.7 2.35 3.23 2.49 2.285 1.235    3.3         2.72          13677       2870            47547
120      1.53 2.125 2.925 2.255 2.065 1.6  3.3         2.71          12155       3003            46158
140      1.375 1.955 2.69 2.07 1.9 1.445   3.2         2.73          11046       3136            45182
160      1.245 1.815 2.5 1.92 1.76 1.315   3.2         2.73          10261       3269            44531
180      1.135 1.7 2.345 1.8 1.65 1.2      3.1         2.74          9584        3402            43986
200      1.075 1.635 2.26 1.735 1.585 1.14 2.4         2.85          9189        3536            43724
220      1.06 1.62 2.24 1.72 1.575 1.125   1.1         3.09          9103        3669            43772
240                                                                                              the span cannot cover the corners: at no tt code do the needed codes fit in 0 to 30
======== ================================= =========== ============= =========== =============== ===================================================================================
