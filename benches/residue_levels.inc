* residue bench input staircase, written by model/residue_levels.py; do not edit
vstep_p sp 0 pwl(
+ 0.000000e+00 0.900000
+ 1.605000e-08 0.900000
+ 1.615000e-08 0.900000
+ 2.405000e-08 0.900000
+ 2.415000e-08 0.900000
+ 3.205000e-08 0.900000
+ 3.215000e-08 0.900000
+ 4.005000e-08 0.900000
+ 4.015000e-08 0.650000
+ 4.805000e-08 0.650000
+ 4.815000e-08 0.657813
+ 5.605000e-08 0.657813
+ 5.615000e-08 0.665625
+ 6.405000e-08 0.665625
+ 6.415000e-08 0.673438
+ 7.205000e-08 0.673438
+ 7.215000e-08 0.681250
+ 8.005000e-08 0.681250
+ 8.015000e-08 0.689063
+ 8.805000e-08 0.689063
+ 8.815000e-08 0.696875
+ 9.605000e-08 0.696875
+ 9.615000e-08 0.704688
+ 1.040500e-07 0.704688
+ 1.041500e-07 0.712500
+ 1.120500e-07 0.712500
+ 1.121500e-07 0.720313
+ 1.200500e-07 0.720313
+ 1.201500e-07 0.728125
+ 1.280500e-07 0.728125
+ 1.281500e-07 0.735938
+ 1.360500e-07 0.735938
+ 1.361500e-07 0.743750
+ 1.440500e-07 0.743750
+ 1.441500e-07 0.751563
+ 1.520500e-07 0.751563
+ 1.521500e-07 0.759375
+ 1.600500e-07 0.759375
+ 1.601500e-07 0.767188
+ 1.680500e-07 0.767188
+ 1.681500e-07 0.775000
+ 1.760500e-07 0.775000
+ 1.761500e-07 0.782813
+ 1.840500e-07 0.782813
+ 1.841500e-07 0.790625
+ 1.920500e-07 0.790625
+ 1.921500e-07 0.798438
+ 2.000500e-07 0.798438
+ 2.001500e-07 0.806250
+ 2.080500e-07 0.806250
+ 2.081500e-07 0.814063
+ 2.160500e-07 0.814063
+ 2.161500e-07 0.821875
+ 2.240500e-07 0.821875
+ 2.241500e-07 0.829688
+ 2.320500e-07 0.829688
+ 2.321500e-07 0.837500
+ 2.400500e-07 0.837500
+ 2.401500e-07 0.845313
+ 2.480500e-07 0.845313
+ 2.481500e-07 0.853125
+ 2.560500e-07 0.853125
+ 2.561500e-07 0.860938
+ 2.640500e-07 0.860938
+ 2.641500e-07 0.868750
+ 2.720500e-07 0.868750
+ 2.721500e-07 0.876563
+ 2.800500e-07 0.876563
+ 2.801500e-07 0.884375
+ 2.880500e-07 0.884375
+ 2.881500e-07 0.892188
+ 2.960500e-07 0.892188
+ 2.961500e-07 0.900000
+ 3.040500e-07 0.900000
+ 3.041500e-07 0.907813
+ 3.120500e-07 0.907813
+ 3.121500e-07 0.915625
+ 3.200500e-07 0.915625
+ 3.201500e-07 0.923438
+ 3.280500e-07 0.923438
+ 3.281500e-07 0.931250
+ 3.360500e-07 0.931250
+ 3.361500e-07 0.939063
+ 3.440500e-07 0.939063
+ 3.441500e-07 0.946875
+ 3.520500e-07 0.946875
+ 3.521500e-07 0.954688
+ 3.600500e-07 0.954688
+ 3.601500e-07 0.962500
+ 3.680500e-07 0.962500
+ 3.681500e-07 0.970313
+ 3.760500e-07 0.970313
+ 3.761500e-07 0.978125
+ 3.840500e-07 0.978125
+ 3.841500e-07 0.985938
+ 3.920500e-07 0.985938
+ 3.921500e-07 0.993750
+ 4.000500e-07 0.993750
+ 4.001500e-07 1.001562
+ 4.080500e-07 1.001562
+ 4.081500e-07 1.009375
+ 4.160500e-07 1.009375
+ 4.161500e-07 1.017187
+ 4.240500e-07 1.017187
+ 4.241500e-07 1.025000
+ 4.320500e-07 1.025000
+ 4.321500e-07 1.032812
+ 4.400500e-07 1.032812
+ 4.401500e-07 1.040625
+ 4.480500e-07 1.040625
+ 4.481500e-07 1.048437
+ 4.560500e-07 1.048437
+ 4.561500e-07 1.056250
+ 4.640500e-07 1.056250
+ 4.641500e-07 1.064062
+ 4.720500e-07 1.064062
+ 4.721500e-07 1.071875
+ 4.800500e-07 1.071875
+ 4.801500e-07 1.079687
+ 4.880500e-07 1.079687
+ 4.881500e-07 1.087500
+ 4.960500e-07 1.087500
+ 4.961500e-07 1.095312
+ 5.040500e-07 1.095312
+ 5.041500e-07 1.103125
+ 5.120500e-07 1.103125
+ 5.121500e-07 1.110937
+ 5.200500e-07 1.110937
+ 5.201500e-07 1.118750
+ 5.280500e-07 1.118750
+ 5.281500e-07 1.126562
+ 5.360500e-07 1.126562
+ 5.361500e-07 1.134375
+ 5.440500e-07 1.134375
+ 5.441500e-07 1.142187
+ 5.520500e-07 1.142187
+ 5.521500e-07 1.150000
+ 5.600500e-07 1.150000
+ 5.601500e-07 0.900000
+ )
vstep_n sn 0 pwl(
+ 0.000000e+00 0.900000
+ 1.605000e-08 0.900000
+ 1.615000e-08 0.900000
+ 2.405000e-08 0.900000
+ 2.415000e-08 0.900000
+ 3.205000e-08 0.900000
+ 3.215000e-08 0.900000
+ 4.005000e-08 0.900000
+ 4.015000e-08 1.150000
+ 4.805000e-08 1.150000
+ 4.815000e-08 1.142187
+ 5.605000e-08 1.142187
+ 5.615000e-08 1.134375
+ 6.405000e-08 1.134375
+ 6.415000e-08 1.126562
+ 7.205000e-08 1.126562
+ 7.215000e-08 1.118750
+ 8.005000e-08 1.118750
+ 8.015000e-08 1.110937
+ 8.805000e-08 1.110937
+ 8.815000e-08 1.103125
+ 9.605000e-08 1.103125
+ 9.615000e-08 1.095312
+ 1.040500e-07 1.095312
+ 1.041500e-07 1.087500
+ 1.120500e-07 1.087500
+ 1.121500e-07 1.079687
+ 1.200500e-07 1.079687
+ 1.201500e-07 1.071875
+ 1.280500e-07 1.071875
+ 1.281500e-07 1.064062
+ 1.360500e-07 1.064062
+ 1.361500e-07 1.056250
+ 1.440500e-07 1.056250
+ 1.441500e-07 1.048437
+ 1.520500e-07 1.048437
+ 1.521500e-07 1.040625
+ 1.600500e-07 1.040625
+ 1.601500e-07 1.032812
+ 1.680500e-07 1.032812
+ 1.681500e-07 1.025000
+ 1.760500e-07 1.025000
+ 1.761500e-07 1.017187
+ 1.840500e-07 1.017187
+ 1.841500e-07 1.009375
+ 1.920500e-07 1.009375
+ 1.921500e-07 1.001562
+ 2.000500e-07 1.001562
+ 2.001500e-07 0.993750
+ 2.080500e-07 0.993750
+ 2.081500e-07 0.985938
+ 2.160500e-07 0.985938
+ 2.161500e-07 0.978125
+ 2.240500e-07 0.978125
+ 2.241500e-07 0.970313
+ 2.320500e-07 0.970313
+ 2.321500e-07 0.962500
+ 2.400500e-07 0.962500
+ 2.401500e-07 0.954688
+ 2.480500e-07 0.954688
+ 2.481500e-07 0.946875
+ 2.560500e-07 0.946875
+ 2.561500e-07 0.939063
+ 2.640500e-07 0.939063
+ 2.641500e-07 0.931250
+ 2.720500e-07 0.931250
+ 2.721500e-07 0.923438
+ 2.800500e-07 0.923438
+ 2.801500e-07 0.915625
+ 2.880500e-07 0.915625
+ 2.881500e-07 0.907813
+ 2.960500e-07 0.907813
+ 2.961500e-07 0.900000
+ 3.040500e-07 0.900000
+ 3.041500e-07 0.892188
+ 3.120500e-07 0.892188
+ 3.121500e-07 0.884375
+ 3.200500e-07 0.884375
+ 3.201500e-07 0.876563
+ 3.280500e-07 0.876563
+ 3.281500e-07 0.868750
+ 3.360500e-07 0.868750
+ 3.361500e-07 0.860938
+ 3.440500e-07 0.860938
+ 3.441500e-07 0.853125
+ 3.520500e-07 0.853125
+ 3.521500e-07 0.845313
+ 3.600500e-07 0.845313
+ 3.601500e-07 0.837500
+ 3.680500e-07 0.837500
+ 3.681500e-07 0.829688
+ 3.760500e-07 0.829688
+ 3.761500e-07 0.821875
+ 3.840500e-07 0.821875
+ 3.841500e-07 0.814063
+ 3.920500e-07 0.814063
+ 3.921500e-07 0.806250
+ 4.000500e-07 0.806250
+ 4.001500e-07 0.798438
+ 4.080500e-07 0.798438
+ 4.081500e-07 0.790625
+ 4.160500e-07 0.790625
+ 4.161500e-07 0.782813
+ 4.240500e-07 0.782813
+ 4.241500e-07 0.775000
+ 4.320500e-07 0.775000
+ 4.321500e-07 0.767188
+ 4.400500e-07 0.767188
+ 4.401500e-07 0.759375
+ 4.480500e-07 0.759375
+ 4.481500e-07 0.751563
+ 4.560500e-07 0.751563
+ 4.561500e-07 0.743750
+ 4.640500e-07 0.743750
+ 4.641500e-07 0.735938
+ 4.720500e-07 0.735938
+ 4.721500e-07 0.728125
+ 4.800500e-07 0.728125
+ 4.801500e-07 0.720313
+ 4.880500e-07 0.720313
+ 4.881500e-07 0.712500
+ 4.960500e-07 0.712500
+ 4.961500e-07 0.704688
+ 5.040500e-07 0.704688
+ 5.041500e-07 0.696875
+ 5.120500e-07 0.696875
+ 5.121500e-07 0.689063
+ 5.200500e-07 0.689063
+ 5.201500e-07 0.681250
+ 5.280500e-07 0.681250
+ 5.281500e-07 0.673438
+ 5.360500e-07 0.673438
+ 5.361500e-07 0.665625
+ 5.440500e-07 0.665625
+ 5.441500e-07 0.657813
+ 5.520500e-07 0.657813
+ 5.521500e-07 0.650000
+ 5.600500e-07 0.650000
+ 5.601500e-07 0.900000
+ )
