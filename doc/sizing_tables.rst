..
   ----------------------------------------------------------------------------
   sizing_tables.rst : tables of the sizing study, generated
   ----------------------------------------------------------------------------

.. Written by doc/sizing_tables.py from runs/2026-12-24-sizing-428d2c4, runs/2026-12-24-sizing-19bdad6 and runs/2026-12-24-column-af08b9d; do not edit.


.. _headroom:

.. list-table:: Headroom of the committed sizing
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 11 9

   * - Corner
     - FD reset (V)
     - Barrier (V)
     - FD floor (V)
     - FD full (V)
     - Column dark (V)
     - Column full (V)
     - M6 VDS - VDSAT (V)
     - Swing (V)
   * - tt_m40
     - 1.708
     - 0.681
     - 0.802
     - 0.802
     - 0.919
     - 0.210
     - 0.130
     - 0.709
   * - tt_27
     - 1.703
     - 0.753
     - 0.753
     - 0.803
     - 0.945
     - 0.252
     - 0.153
     - 0.692
   * - tt_85
     - 1.700
     - 0.814
     - 0.715
     - 0.864
     - 0.964
     - 0.336
     - 0.223
     - 0.627
   * - ss_m40
     - 1.713
     - 0.658
     - 0.831
     - 0.831
     - 0.903
     - 0.210
     - 0.126
     - 0.693
   * - ss_27
     - 1.710
     - 0.729
     - 0.782
     - 0.782
     - 0.928
     - 0.210
     - 0.107
     - 0.718
   * - ss_85
     - 1.706
     - 0.789
     - 0.744
     - 0.839
     - 0.947
     - 0.290
     - 0.172
     - 0.658
   * - ff_m40
     - 1.701
     - 0.705
     - 0.773
     - 0.773
     - 0.932
     - 0.210
     - 0.133
     - 0.722
   * - ff_27
     - 1.696
     - 0.778
     - 0.724
     - 0.828
     - 0.959
     - 0.299
     - 0.203
     - 0.660
   * - ff_85
     - 1.693
     - 0.840
     - 0.685
     - 0.890
     - 0.979
     - 0.383
     - 0.273
     - 0.596
   * - sf_m40
     - 1.702
     - 0.721
     - 0.762
     - 0.771
     - 0.939
     - 0.218
     - 0.140
     - 0.721
   * - sf_27
     - 1.697
     - 0.795
     - 0.713
     - 0.845
     - 0.965
     - 0.322
     - 0.226
     - 0.643
   * - sf_85
     - 1.694
     - 0.857
     - 0.674
     - 0.907
     - 0.985
     - 0.405
     - 0.295
     - 0.580
   * - fs_m40
     - 1.712
     - 0.642
     - 0.842
     - 0.842
     - 0.895
     - 0.210
     - 0.127
     - 0.685
   * - fs_27
     - 1.709
     - 0.713
     - 0.793
     - 0.793
     - 0.922
     - 0.210
     - 0.108
     - 0.712
   * - fs_85
     - 1.705
     - 0.773
     - 0.755
     - 0.823
     - 0.941
     - 0.267
     - 0.150
     - 0.674

.. _figures:

.. list-table:: Figures of the committed sizing on the deck
   :header-rows: 1
   :widths: 10 10 11 11 10 9 9 10 10

   * - Corner
     - bw (MHz)
     - bw charge (MHz)
     - Noise (µVrms)
     - IDD (µA)
     - A dark
     - A full
     - CFD dark (fF)
     - CG dark (µV/e-)
   * - tt_m40
     - 6.46
     - 3.89
     - 50.4
     - 8.90
     - 0.630
     - 0.848
     - 5.77
     - 17.5
   * - tt_27
     - 5.42
     - 3.27
     - 58.5
     - 8.67
     - 0.638
     - 0.849
     - 5.70
     - 17.9
   * - tt_85
     - 4.79
     - 2.90
     - 65.0
     - 8.50
     - 0.643
     - 0.845
     - 5.65
     - 18.2
   * - ss_m40
     - 5.62
     - 3.51
     - 50.1
     - 7.52
     - 0.569
     - 0.848
     - 5.74
     - 15.9
   * - ss_27
     - 4.78
     - 2.99
     - 58.1
     - 7.49
     - 0.588
     - 0.843
     - 5.69
     - 16.6
   * - ss_85
     - 4.25
     - 2.66
     - 64.4
     - 7.44
     - 0.594
     - 0.847
     - 5.65
     - 16.9
   * - ff_m40
     - 7.44
     - 4.33
     - 50.7
     - 10.43
     - 0.675
     - 0.848
     - 5.76
     - 18.8
   * - ff_27
     - 6.15
     - 3.60
     - 58.9
     - 9.98
     - 0.679
     - 0.851
     - 5.69
     - 19.1
   * - ff_85
     - 5.41
     - 3.18
     - 65.5
     - 9.68
     - 0.682
     - 0.827
     - 5.63
     - 19.4
   * - sf_m40
     - 7.32
     - 4.24
     - 51.1
     - 10.55
     - 0.670
     - 0.849
     - 5.65
     - 19.0
   * - sf_27
     - 6.00
     - 3.51
     - 59.3
     - 9.99
     - 0.671
     - 0.851
     - 5.58
     - 19.3
   * - sf_85
     - 5.26
     - 3.09
     - 65.9
     - 9.64
     - 0.671
     - 0.812
     - 5.51
     - 19.5
   * - fs_m40
     - 5.64
     - 3.55
     - 49.7
     - 7.39
     - 0.566
     - 0.848
     - 5.84
     - 15.5
   * - fs_27
     - 4.85
     - 3.05
     - 57.6
     - 7.45
     - 0.588
     - 0.844
     - 5.79
     - 16.3
   * - fs_85
     - 4.34
     - 2.73
     - 64.1
     - 7.45
     - 0.602
     - 0.845
     - 5.76
     - 16.8

.. _comparison:

.. list-table:: Predictions against the deck
   :header-rows: 1
   :widths: 10 16 8 12 12 10 10

   * - Corner
     - Figure
     - Unit
     - Predicted
     - Deck
     - Error (%)
     - Limit (%)
   * - tt_27
     - sf\_id\_a
     - uA
     - 8.0435
     - 8.1692
     - -1.54
     - 10
   * - tt_27
     - sf\_gm\_s
     - uS
     - 126.125
     - 128.810
     - -2.08
     - 10
   * - tt_27
     - sf\_gmb\_s
     - uS
     - 14.258
     - 14.368
     - -0.77
     - 10
   * - tt_27
     - sf\_cgs\_f
     - fF
     - 6.582
     - 6.590
     - -0.12
     - 10
   * - tt_27
     - m7\_id\_a
     - uA
     - 6.5007
     - 6.6248
     - -1.87
     - 10
   * - tt_27
     - m7\_gm\_s
     - uS
     - 25.161
     - 25.419
     - -1.01
     - 10
   * - tt_27
     - m7\_gmb\_s
     - uS
     - 4.864
     - 4.910
     - -0.93
     - 10
   * - tt_27
     - m7\_cgs\_f
     - fF
     - 21.072
     - 21.104
     - -0.15
     - 10
   * - tt_27
     - bw\_hz
     - MHz
     - 5.264
     - 5.419
     - -2.86
     - 15
   * - tt_27
     - out\_uvrms
     - uVrms
     - 57.37
     - 58.45
     - -1.85
     - 25
   * - tt_27
     - a\_dark
     - 
     - 0.6304
     - 0.6379
     - -1.19
     - 15
   * - tt_27
     - a\_full
     - 
     - 0.8476
     - 0.8487
     - -0.13
     - 15
   * - tt_27
     - cfd\_dark\_f
     - fF
     - 5.660
     - 5.701
     - -0.71
     - 15
   * - tt_27
     - cfd\_full\_f
     - fF
     - 5.400
     - 5.489
     - -1.62
     - 15
   * - ss_85
     - sf\_id\_a
     - uA
     - 6.6333
     - 6.9401
     - -4.42
     - 10
   * - ss_85
     - sf\_gm\_s
     - uS
     - 96.729
     - 101.205
     - -4.42
     - 10
   * - ss_85
     - sf\_gmb\_s
     - uS
     - 11.460
     - 11.803
     - -2.90
     - 10
   * - ss_85
     - sf\_cgs\_f
     - fF
     - 6.355
     - 6.387
     - -0.50
     - 10
   * - ss_85
     - m7\_id\_a
     - uA
     - 5.0938
     - 5.3324
     - -4.47
     - 10
   * - ss_85
     - m7\_gm\_s
     - uS
     - 18.696
     - 19.181
     - -2.53
     - 10
   * - ss_85
     - m7\_gmb\_s
     - uS
     - 3.762
     - 3.849
     - -2.28
     - 10
   * - ss_85
     - m7\_cgs\_f
     - fF
     - 20.959
     - 21.006
     - -0.22
     - 10
   * - ss_85
     - bw\_hz
     - MHz
     - 4.049
     - 4.245
     - -4.63
     - 15
   * - ss_85
     - out\_uvrms
     - uVrms
     - 63.18
     - 64.44
     - -1.97
     - 25
   * - ss_85
     - a\_dark
     - 
     - 0.5864
     - 0.5944
     - -1.35
     - 15
   * - ss_85
     - a\_full
     - 
     - 0.8442
     - 0.8465
     - -0.27
     - 15
   * - ss_85
     - cfd\_dark\_f
     - fF
     - 5.517
     - 5.647
     - -2.30
     - 15
   * - ss_85
     - cfd\_full\_f
     - fF
     - 5.332
     - 5.535
     - -3.67
     - 15
   * - sf_85
     - sf\_id\_a
     - uA
     - 9.1784
     - 9.1494
     - +0.32
     - 10
   * - sf_85
     - sf\_gm\_s
     - uS
     - 125.437
     - 126.109
     - -0.53
     - 10
   * - sf_85
     - sf\_gmb\_s
     - uS
     - 14.514
     - 14.441
     - +0.50
     - 10
   * - sf_85
     - sf\_cgs\_f
     - fF
     - 6.527
     - 6.522
     - +0.07
     - 10
   * - sf_85
     - m7\_id\_a
     - uA
     - 7.6241
     - 7.7046
     - -1.04
     - 10
   * - sf_85
     - m7\_gm\_s
     - uS
     - 23.600
     - 23.823
     - -0.94
     - 10
   * - sf_85
     - m7\_gmb\_s
     - uS
     - 4.687
     - 4.723
     - -0.76
     - 10
   * - sf_85
     - m7\_cgs\_f
     - fF
     - 21.382
     - 21.422
     - -0.19
     - 10
   * - sf_85
     - bw\_hz
     - MHz
     - 5.166
     - 5.257
     - -1.74
     - 15
   * - sf_85
     - out\_uvrms
     - uVrms
     - 65.25
     - 65.86
     - -0.92
     - 25
   * - sf_85
     - a\_dark
     - 
     - 0.6749
     - 0.6713
     - +0.54
     - 15
   * - sf_85
     - a\_full
     - 
     - 0.8117
     - 0.8124
     - -0.09
     - 15
   * - sf_85
     - cfd\_dark\_f
     - fF
     - 5.675
     - 5.514
     - +2.93
     - 15
   * - sf_85
     - cfd\_full\_f
     - fF
     - 5.542
     - 5.414
     - +2.37
     - 15
   * - fs_m40
     - sf\_id\_a
     - uA
     - 6.4075
     - 6.8889
     - -6.99
     - 10
   * - fs_m40
     - sf\_gm\_s
     - uS
     - 122.884
     - 131.917
     - -6.85
     - 10
   * - fs_m40
     - sf\_gmb\_s
     - uS
     - 13.569
     - 14.304
     - -5.14
     - 10
   * - fs_m40
     - sf\_cgs\_f
     - fF
     - 6.715
     - 6.754
     - -0.58
     - 10
   * - fs_m40
     - m7\_id\_a
     - uA
     - 4.8803
     - 5.2054
     - -6.25
     - 10
   * - fs_m40
     - m7\_gm\_s
     - uS
     - 26.578
     - 27.410
     - -3.03
     - 10
   * - fs_m40
     - m7\_gmb\_s
     - uS
     - 5.074
     - 5.220
     - -2.80
     - 10
   * - fs_m40
     - m7\_cgs\_f
     - fF
     - 20.664
     - 20.726
     - -0.30
     - 10
   * - fs_m40
     - bw\_hz
     - MHz
     - 5.331
     - 5.641
     - -5.49
     - 15
   * - fs_m40
     - out\_uvrms
     - uVrms
     - 47.32
     - 49.70
     - -4.80
     - 25
   * - fs_m40
     - a\_dark
     - 
     - 0.5341
     - 0.5660
     - -5.63
     - 15
   * - fs_m40
     - a\_full
     - 
     - 0.8460
     - 0.8477
     - -0.20
     - 15
   * - fs_m40
     - cfd\_dark\_f
     - fF
     - 5.638
     - 5.844
     - -3.51
     - 15
   * - fs_m40
     - cfd\_full\_f
     - fF
     - 5.447
     - 5.689
     - -4.24
     - 15
   * - sf_m40
     - sf\_id\_a
     - uA
     - 10.2559
     - 10.0502
     - +2.05
     - 10
   * - sf_m40
     - sf\_gm\_s
     - uS
     - 175.614
     - 174.572
     - +0.60
     - 10
   * - sf_m40
     - sf\_gmb\_s
     - uS
     - 18.691
     - 18.387
     - +1.65
     - 10
   * - sf_m40
     - sf\_cgs\_f
     - fF
     - 6.930
     - 6.924
     - +0.09
     - 10
   * - sf_m40
     - m7\_id\_a
     - uA
     - 8.7074
     - 8.6378
     - +0.81
     - 10
   * - sf_m40
     - m7\_gm\_s
     - uS
     - 35.923
     - 35.803
     - +0.34
     - 10
   * - sf_m40
     - m7\_gmb\_s
     - uS
     - 6.610
     - 6.586
     - +0.36
     - 10
   * - sf_m40
     - m7\_cgs\_f
     - fF
     - 21.199
     - 21.198
     - +0.00
     - 10
   * - sf_m40
     - bw\_hz
     - MHz
     - 7.274
     - 7.318
     - -0.60
     - 15
   * - sf_m40
     - out\_uvrms
     - uVrms
     - 49.90
     - 51.11
     - -2.37
     - 25
   * - sf_m40
     - a\_dark
     - 
     - 0.6655
     - 0.6700
     - -0.67
     - 15
   * - sf_m40
     - a\_full
     - 
     - 0.8480
     - 0.8488
     - -0.09
     - 15
   * - sf_m40
     - cfd\_dark\_f
     - fF
     - 5.773
     - 5.654
     - +2.09
     - 15
   * - sf_m40
     - cfd\_full\_f
     - fF
     - 5.450
     - 5.338
     - +2.10
     - 15
   * - tt_27
     - idd\_sigma\_a
     - uA
     - 0.1079
     - 0.1363
     - -20.80
     - 30

.. _share:

.. list-table:: Worst-corner margins (%) against the share of M7
   :header-rows: 1
   :widths: 8 8 7 8 9 10 7 10 8 13

   * - M7
     - M6 fingers
     - Share
     - Noise
     - Bandwidth
     - Conversion gain
     - Swing
     - Nonlinearity
     - Supply
     - Bandwidth lost without M7
   * - 1x4
     - 2
     - 0.86
     - -3.9
     - -2.7
     - -25.4
     - 12.1
     - -108.5
     - 10.4
     - 80.5
   * - 1x4
     - 4
     - 0.76
     - -13.8
     - 5.1
     - -22.8
     - 16.6
     - -95.4
     - 2.8
     - 67.3
   * - 1x4
     - 6
     - 0.67
     - -24.4
     - 12.7
     - -20.4
     - 19.2
     - -83.2
     - -4.9
     - 57.4
   * - 1x4
     - 8
     - 0.60
     - -36.7
     - 19.7
     - -18.2
     - 20.8
     - -72.5
     - -12.8
     - 49.9
   * - 1x4
     - 10
     - 0.54
     - -48.6
     - 26.4
     - -16.2
     - 22.0
     - -62.8
     - -20.8
     - 43.8
   * - 1x4
     - 12
     - 0.49
     - -59.8
     - 32.8
     - -14.4
     - 23.0
     - -54.2
     - -29.0
     - 38.8
   * - 1x4
     - 14
     - 0.44
     - -70.4
     - 39.0
     - -12.7
     - 23.8
     - -46.3
     - -37.3
     - 34.7
   * - 1x4
     - 16
     - 0.41
     - -80.4
     - 45.0
     - -11.4
     - 24.3
     - -39.9
     - -45.7
     - 31.2
   * - 1x4
     - 20
     - 0.34
     - -99.2
     - 56.4
     - -9.5
     - 25.1
     - -31.1
     - -62.7
     - 26.1
   * - 1x2
     - 2
     - 0.92
     - -11.1
     - 46.2
     - -30.9
     - 4.7
     - -138.0
     - -41.1
     - 86.6
   * - 1x2
     - 4
     - 0.84
     - -15.8
     - 51.7
     - -28.9
     - 9.1
     - -127.2
     - -48.1
     - 76.6
   * - 1x2
     - 6
     - 0.78
     - -21.2
     - 57.0
     - -27.0
     - 11.9
     - -117.0
     - -55.2
     - 68.7
   * - 1x2
     - 8
     - 0.72
     - -27.0
     - 62.2
     - -25.2
     - 13.9
     - -107.6
     - -62.6
     - 62.0
   * - 1x2
     - 10
     - 0.67
     - -33.1
     - 67.3
     - -23.7
     - 15.5
     - -100.0
     - -70.0
     - 56.3

.. _share_2:

.. list-table:: Worst-corner figures against the share of M7
   :header-rows: 1
   :widths: 9 6 6 8 9 8 7 10 9 10 8 6

   * - M7
     - M6 units
     - Share
     - Noise (µVrms)
     - Bandwidth (MHz)
     - CG (µV/e-)
     - Swing (V)
     - Nonlinearity (%)
     - Supply with 3 sigma (µA)
     - Bandwidth without M7 (MHz)
     - Bandwidth lost (%)
     - Holds
   * - none
     - 1
     - not predicted: sizing at ff_85: column level: no solution between 0.200 and 1.200 V
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - none
     - 2
     - 0.00
     - 62.04
     - 0.74
     - 32.47
     - 0.64
     - 4.80
     - 1.56
     - 0.74
     - 0.0
     - no
   * - none
     - 3
     - 0.00
     - 62.83
     - 1.09
     - 32.32
     - 0.64
     - 4.82
     - 2.09
     - 1.09
     - 0.0
     - no
   * - none
     - 4
     - 0.00
     - 63.47
     - 1.43
     - 32.19
     - 0.64
     - 4.83
     - 2.61
     - 1.43
     - 0.0
     - no
   * - none
     - 5
     - 0.00
     - 63.96
     - 1.76
     - 32.09
     - 0.64
     - 4.85
     - 3.14
     - 1.76
     - 0.0
     - no
   * - none
     - 6
     - 0.00
     - 64.37
     - 2.09
     - 32.03
     - 0.64
     - 4.86
     - 3.67
     - 2.09
     - 0.0
     - no
   * - none
     - 7
     - 0.00
     - 64.88
     - 2.40
     - 31.97
     - 0.64
     - 4.87
     - 4.19
     - 2.40
     - 0.0
     - no
   * - none
     - 8
     - 0.00
     - 65.36
     - 2.71
     - 31.92
     - 0.64
     - 4.88
     - 4.72
     - 2.71
     - 0.0
     - no
   * - reg 1x1/8
     - 1
     - 0.84
     - 45.78
     - 1.99
     - 26.19
     - 0.55
     - 5.73
     - 4.83
     - 0.38
     - 74.6
     - no
   * - reg 1x1/8
     - 2
     - 0.71
     - 48.14
     - 2.26
     - 26.89
     - 0.57
     - 5.55
     - 5.29
     - 0.74
     - 58.7
     - no
   * - reg 1x1/8
     - 3
     - 0.62
     - 50.14
     - 2.54
     - 27.44
     - 0.58
     - 5.55
     - 5.74
     - 1.09
     - 47.5
     - no
   * - reg 1x1/8
     - 4
     - 0.54
     - 51.83
     - 2.82
     - 27.88
     - 0.59
     - 5.53
     - 6.20
     - 1.43
     - 39.5
     - no
   * - reg 1x1/8
     - 5
     - 0.48
     - 53.27
     - 3.09
     - 28.17
     - 0.60
     - 5.50
     - 6.66
     - 1.76
     - 33.5
     - no
   * - reg 1x1/8
     - 6
     - 0.43
     - 54.61
     - 3.35
     - 28.37
     - 0.60
     - 5.46
     - 7.12
     - 2.08
     - 29.0
     - no
   * - reg 1x1/8
     - 7
     - 0.39
     - 55.79
     - 3.61
     - 28.54
     - 0.61
     - 5.44
     - 7.59
     - 2.40
     - 25.4
     - no
   * - reg 1x1/8
     - 8
     - 0.36
     - 56.83
     - 3.87
     - 28.69
     - 0.61
     - 5.42
     - 8.06
     - 2.71
     - 22.5
     - no
   * - reg 1x1/4
     - 1
     - 0.90
     - 47.75
     - 3.27
     - 24.73
     - 0.52
     - 5.92
     - 8.02
     - 0.38
     - 82.9
     - no
   * - reg 1x1/4
     - 2
     - 0.82
     - 48.90
     - 3.51
     - 25.36
     - 0.54
     - 5.89
     - 8.46
     - 0.74
     - 70.6
     - no
   * - reg 1x1/4
     - 3
     - 0.75
     - 50.04
     - 3.75
     - 25.77
     - 0.56
     - 5.75
     - 8.89
     - 1.09
     - 60.9
     - no
   * - reg 1x1/4
     - 4
     - 0.69
     - 51.13
     - 3.99
     - 26.12
     - 0.57
     - 5.76
     - 9.34
     - 1.43
     - 53.3
     - no
   * - reg 1x1/4
     - 5
     - 0.63
     - 52.15
     - 4.23
     - 26.43
     - 0.58
     - 5.74
     - 9.78
     - 1.76
     - 47.2
     - no
   * - reg 1x1/4
     - 6
     - 0.59
     - 53.11
     - 4.47
     - 26.71
     - 0.58
     - 5.72
     - 10.24
     - 2.08
     - 42.2
     - yes
   * - reg 1x1/4
     - 7
     - 0.55
     - 54.01
     - 4.71
     - 26.95
     - 0.59
     - 5.70
     - 10.69
     - 2.40
     - 38.1
     - no
   * - reg 1x1/4
     - 8
     - 0.51
     - 54.85
     - 4.94
     - 27.13
     - 0.59
     - 5.68
     - 11.14
     - 2.71
     - 34.6
     - no
   * - reg 1x1/2
     - 1
     - 0.94
     - 54.97
     - 5.01
     - 22.75
     - 0.50
     - 6.17
     - 13.62
     - 0.38
     - 88.8
     - no
   * - reg 1x1/2
     - 2
     - 0.89
     - 55.17
     - 5.30
     - 23.31
     - 0.52
     - 6.17
     - 14.04
     - 0.74
     - 79.8
     - no
   * - reg 1x1/2
     - 3
     - 0.84
     - 55.42
     - 5.60
     - 23.82
     - 0.53
     - 5.98
     - 14.47
     - 1.09
     - 72.3
     - no
   * - reg 1x1/2
     - 4
     - 0.79
     - 55.70
     - 5.86
     - 24.28
     - 0.54
     - 6.00
     - 14.89
     - 1.43
     - 65.9
     - no
   * - reg 1x1/2
     - 5
     - 0.75
     - 56.01
     - 6.07
     - 24.63
     - 0.55
     - 6.01
     - 15.33
     - 1.76
     - 60.5
     - no
   * - reg 1x1/2
     - 6
     - 0.72
     - 56.34
     - 6.29
     - 24.86
     - 0.56
     - 6.01
     - 15.76
     - 2.08
     - 55.8
     - no
   * - reg 1x1/2
     - 7
     - 0.68
     - 56.67
     - 6.50
     - 25.00
     - 0.56
     - 5.99
     - 16.19
     - 2.40
     - 51.6
     - no
   * - reg 1x1/2
     - 8
     - 0.65
     - 57.02
     - 6.71
     - 25.13
     - 0.57
     - 5.98
     - 16.63
     - 2.71
     - 47.8
     - no
   * - lvt 1x1/6
     - 1
     - 0.91
     - 43.93
     - 3.20
     - 25.94
     - 0.54
     - 5.56
     - 8.60
     - 0.38
     - 86.2
     - no
   * - lvt 1x1/6
     - 2
     - 0.83
     - 45.60
     - 3.45
     - 26.40
     - 0.55
     - 5.44
     - 9.04
     - 0.74
     - 75.8
     - no
   * - lvt 1x1/6
     - 3
     - 0.76
     - 47.15
     - 3.70
     - 26.77
     - 0.56
     - 5.38
     - 9.49
     - 1.09
     - 67.4
     - no
   * - lvt 1x1/6
     - 4
     - 0.70
     - 48.57
     - 3.94
     - 27.06
     - 0.57
     - 5.38
     - 9.94
     - 1.43
     - 60.6
     - no
   * - lvt 1x1/6
     - 5
     - 0.65
     - 49.86
     - 4.18
     - 27.24
     - 0.58
     - 5.43
     - 10.39
     - 1.76
     - 54.9
     - no
   * - lvt 1x1/6
     - 6
     - 0.61
     - 51.05
     - 4.43
     - 27.38
     - 0.58
     - 5.46
     - 10.84
     - 2.08
     - 50.1
     - yes
   * - lvt 1x1/6
     - 7
     - 0.57
     - 52.14
     - 4.67
     - 27.51
     - 0.59
     - 5.47
     - 11.30
     - 2.40
     - 46.0
     - yes
   * - lvt 1x1/6
     - 8
     - 0.53
     - 53.14
     - 4.90
     - 27.63
     - 0.59
     - 5.47
     - 11.76
     - 2.71
     - 42.4
     - no
   * - lvt 1x1/4
     - 1
     - 0.93
     - 43.97
     - 4.21
     - 25.20
     - 0.53
     - 5.69
     - 11.66
     - 0.38
     - 89.5
     - no
   * - lvt 1x1/4
     - 2
     - 0.87
     - 45.20
     - 4.44
     - 25.58
     - 0.54
     - 5.65
     - 12.09
     - 0.74
     - 81.1
     - no
   * - lvt 1x1/4
     - 3
     - 0.82
     - 46.38
     - 4.67
     - 25.92
     - 0.55
     - 5.50
     - 12.54
     - 1.09
     - 74.0
     - no
   * - lvt 1x1/4
     - 4
     - 0.77
     - 47.49
     - 4.90
     - 26.22
     - 0.56
     - 5.48
     - 12.98
     - 1.43
     - 68.0
     - no
   * - lvt 1x1/4
     - 5
     - 0.72
     - 48.54
     - 5.13
     - 26.43
     - 0.57
     - 5.48
     - 13.42
     - 1.76
     - 62.9
     - no
   * - lvt 1x1/4
     - 6
     - 0.68
     - 49.53
     - 5.36
     - 26.55
     - 0.57
     - 5.53
     - 13.87
     - 2.08
     - 58.3
     - no
   * - lvt 1x1/4
     - 7
     - 0.65
     - 50.46
     - 5.58
     - 26.67
     - 0.58
     - 5.56
     - 14.32
     - 2.40
     - 54.2
     - no
   * - lvt 1x1/4
     - 8
     - 0.62
     - 51.33
     - 5.81
     - 26.78
     - 0.58
     - 5.57
     - 14.78
     - 2.71
     - 50.6
     - no
   * - lvt 1x1/2
     - 1
     - 0.96
     - 47.77
     - 6.96
     - 23.84
     - 0.50
     - 5.96
     - 19.37
     - 0.38
     - 93.1
     - no
   * - lvt 1x1/2
     - 2
     - 0.92
     - 48.03
     - 7.16
     - 24.11
     - 0.51
     - 5.89
     - 19.78
     - 0.74
     - 87.3
     - no
   * - lvt 1x1/2
     - 3
     - 0.89
     - 48.30
     - 7.36
     - 24.33
     - 0.52
     - 5.88
     - 20.20
     - 1.09
     - 82.1
     - no
   * - lvt 1x1/2
     - 4
     - 0.86
     - 48.57
     - 7.55
     - 24.54
     - 0.53
     - 5.76
     - 20.61
     - 1.43
     - 77.5
     - no
   * - lvt 1x1/2
     - 5
     - 0.82
     - 48.85
     - 7.75
     - 24.72
     - 0.54
     - 5.75
     - 21.03
     - 1.76
     - 73.3
     - no
   * - lvt 1x1/2
     - 6
     - 0.80
     - 49.31
     - 7.93
     - 24.90
     - 0.54
     - 5.73
     - 21.45
     - 2.08
     - 69.5
     - no
   * - lvt 1x1/2
     - 7
     - 0.77
     - 49.82
     - 8.11
     - 25.06
     - 0.55
     - 5.70
     - 21.87
     - 2.40
     - 65.9
     - no
   * - lvt 1x1/2
     - 8
     - 0.74
     - 50.33
     - 8.29
     - 25.21
     - 0.55
     - 5.74
     - 22.29
     - 2.71
     - 62.7
     - no

.. _figures_2:

.. list-table:: Figures of the committed sizing on the deck
   :header-rows: 1
   :widths: 10 10 11 11 10 9 9 10 10

   * - Corner
     - bw (MHz)
     - bw charge (MHz)
     - Noise (µVrms)
     - IDD (µA)
     - A dark
     - A full
     - CFD dark (fF)
     - CG dark (µV/e-)
   * - tt_m40
     - 7.40
     - 5.53
     - 38.4
     - 8.34
     - 0.740
     - 0.856
     - 4.22
     - 28.1
   * - tt_27
     - 6.23
     - 4.69
     - 45.0
     - 8.28
     - 0.737
     - 0.859
     - 4.21
     - 28.0
   * - tt_85
     - 5.44
     - 4.12
     - 50.2
     - 8.24
     - 0.730
     - 0.867
     - 4.21
     - 27.8
   * - ss_m40
     - 6.45
     - 4.86
     - 39.7
     - 7.09
     - 0.743
     - 0.852
     - 4.28
     - 27.8
   * - ss_27
     - 5.45
     - 4.14
     - 46.3
     - 7.19
     - 0.736
     - 0.840
     - 4.28
     - 27.6
   * - ss_85
     - 4.78
     - 3.65
     - 51.7
     - 7.24
     - 0.729
     - 0.850
     - 4.28
     - 27.3
   * - ff_m40
     - 8.53
     - 6.32
     - 37.1
     - 9.98
     - 0.738
     - 0.862
     - 4.15
     - 28.5
   * - ff_27
     - 7.15
     - 5.34
     - 43.6
     - 9.71
     - 0.737
     - 0.873
     - 4.14
     - 28.5
   * - ff_85
     - 6.20
     - 4.66
     - 48.6
     - 9.55
     - 0.731
     - 0.860
     - 4.14
     - 28.3
   * - sf_m40
     - 8.49
     - 6.26
     - 38.2
     - 9.79
     - 0.747
     - 0.860
     - 4.06
     - 29.5
   * - sf_27
     - 7.02
     - 5.22
     - 44.9
     - 9.44
     - 0.743
     - 0.870
     - 4.05
     - 29.4
   * - sf_85
     - 6.02
     - 4.50
     - 50.2
     - 9.26
     - 0.736
     - 0.854
     - 4.05
     - 29.1
   * - fs_m40
     - 6.43
     - 4.87
     - 39.0
     - 7.11
     - 0.736
     - 0.855
     - 4.37
     - 27.0
   * - fs_27
     - 5.53
     - 4.22
     - 45.4
     - 7.28
     - 0.730
     - 0.844
     - 4.37
     - 26.8
   * - fs_85
     - 4.88
     - 3.74
     - 50.5
     - 7.36
     - 0.724
     - 0.849
     - 4.37
     - 26.6

.. _headroom_2:

.. list-table:: Headroom of the committed sizing
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 11 9

   * - Corner
     - FD reset (V)
     - Barrier (V)
     - FD floor (V)
     - FD full (V)
     - Column dark (V)
     - Column full (V)
     - M6 VDS - VDSAT (V)
     - Swing (V)
   * - tt_m40
     - 1.673
     - 0.681
     - 0.816
     - 0.816
     - 0.926
     - 0.210
     - 0.066
     - 0.716
   * - tt_27
     - 1.667
     - 0.753
     - 0.763
     - 0.803
     - 0.960
     - 0.245
     - 0.067
     - 0.715
   * - tt_85
     - 1.662
     - 0.814
     - 0.718
     - 0.864
     - 0.987
     - 0.335
     - 0.130
     - 0.651
   * - ss_m40
     - 1.684
     - 0.658
     - 0.875
     - 0.875
     - 0.890
     - 0.210
     - 0.061
     - 0.680
   * - ss_27
     - 1.678
     - 0.729
     - 0.823
     - 0.823
     - 0.923
     - 0.210
     - 0.026
     - 0.713
   * - ss_85
     - 1.673
     - 0.789
     - 0.779
     - 0.839
     - 0.948
     - 0.260
     - 0.047
     - 0.688
   * - ff_m40
     - 1.660
     - 0.705
     - 0.750
     - 0.755
     - 0.965
     - 0.214
     - 0.075
     - 0.751
   * - ff_27
     - 1.654
     - 0.778
     - 0.695
     - 0.828
     - 1.002
     - 0.326
     - 0.155
     - 0.675
   * - ff_85
     - 1.651
     - 0.840
     - 0.648
     - 0.890
     - 1.032
     - 0.419
     - 0.221
     - 0.612
   * - sf_m40
     - 1.661
     - 0.721
     - 0.754
     - 0.771
     - 0.963
     - 0.225
     - 0.086
     - 0.738
   * - sf_27
     - 1.655
     - 0.795
     - 0.700
     - 0.845
     - 0.997
     - 0.335
     - 0.162
     - 0.662
   * - sf_85
     - 1.653
     - 0.857
     - 0.656
     - 0.907
     - 1.026
     - 0.426
     - 0.225
     - 0.600
   * - fs_m40
     - 1.683
     - 0.642
     - 0.879
     - 0.879
     - 0.886
     - 0.210
     - 0.062
     - 0.676
   * - fs_27
     - 1.677
     - 0.713
     - 0.825
     - 0.825
     - 0.921
     - 0.210
     - 0.028
     - 0.711
   * - fs_85
     - 1.672
     - 0.773
     - 0.780
     - 0.823
     - 0.948
     - 0.246
     - 0.035
     - 0.702

.. _comparison_2:

.. list-table:: Predictions against the deck
   :header-rows: 1
   :widths: 10 16 8 12 12 10 10

   * - Corner
     - Figure
     - Unit
     - Predicted
     - Deck
     - Error (%)
     - Limit (%)
   * - tt_27
     - sf\_id\_a
     - uA
     - 7.6626
     - 7.7822
     - -1.54
     - 10
   * - tt_27
     - sf\_gm\_s
     - uS
     - 154.376
     - 158.365
     - -2.52
     - 10
   * - tt_27
     - sf\_gmb\_s
     - uS
     - 8.784
     - 8.761
     - +0.26
     - 10
   * - tt_27
     - sf\_cgs\_f
     - fF
     - 2.067
     - 2.070
     - -0.19
     - 10
   * - tt_27
     - m7\_id\_a
     - uA
     - 4.6443
     - 4.7623
     - -2.48
     - 10
   * - tt_27
     - m7\_gm\_s
     - uS
     - 17.422
     - 17.664
     - -1.37
     - 10
   * - tt_27
     - m7\_gmb\_s
     - uS
     - 3.369
     - 3.413
     - -1.29
     - 10
   * - tt_27
     - m7\_cgs\_f
     - fF
     - 31.539
     - 31.600
     - -0.19
     - 10
   * - tt_27
     - bw\_hz
     - MHz
     - 6.002
     - 6.226
     - -3.59
     - 15
   * - tt_27
     - out\_uvrms
     - uVrms
     - 43.82
     - 45.02
     - -2.67
     - 25
   * - tt_27
     - a\_dark
     - 
     - 0.7274
     - 0.7366
     - -1.25
     - 15
   * - tt_27
     - a\_full
     - 
     - 0.8499
     - 0.8588
     - -1.04
     - 15
   * - tt_27
     - cfd\_dark\_f
     - fF
     - 4.168
     - 4.215
     - -1.11
     - 15
   * - tt_27
     - cfd\_full\_f
     - fF
     - 4.246
     - 4.311
     - -1.52
     - 15
   * - ss_85
     - sf\_id\_a
     - uA
     - 6.3491
     - 6.7454
     - -5.88
     - 10
   * - ss_85
     - sf\_gm\_s
     - uS
     - 113.291
     - 121.648
     - -6.87
     - 10
   * - ss_85
     - sf\_gmb\_s
     - uS
     - 7.615
     - 7.921
     - -3.87
     - 10
   * - ss_85
     - sf\_cgs\_f
     - fF
     - 2.003
     - 2.015
     - -0.60
     - 10
   * - ss_85
     - m7\_id\_a
     - uA
     - 3.3355
     - 3.6372
     - -8.29
     - 10
   * - ss_85
     - m7\_gm\_s
     - uS
     - 12.418
     - 12.995
     - -4.44
     - 10
   * - ss_85
     - m7\_gmb\_s
     - uS
     - 2.503
     - 2.611
     - -4.12
     - 10
   * - ss_85
     - m7\_cgs\_f
     - fF
     - 31.220
     - 31.376
     - -0.50
     - 10
   * - ss_85
     - bw\_hz
     - MHz
     - 4.426
     - 4.780
     - -7.42
     - 15
   * - ss_85
     - out\_uvrms
     - uVrms
     - 51.05
     - 51.65
     - -1.16
     - 25
   * - ss_85
     - a\_dark
     - 
     - 0.7252
     - 0.7290
     - -0.52
     - 15
   * - ss_85
     - a\_full
     - 
     - 0.8331
     - 0.8505
     - -2.04
     - 15
   * - ss_85
     - cfd\_dark\_f
     - fF
     - 4.133
     - 4.277
     - -3.35
     - 15
   * - ss_85
     - cfd\_full\_f
     - fF
     - 4.235
     - 4.409
     - -3.95
     - 15
   * - ff_m40
     - sf\_id\_a
     - uA
     - 9.8279
     - 9.4881
     - +3.58
     - 10
   * - ff_m40
     - sf\_gm\_s
     - uS
     - 221.193
     - 215.119
     - +2.82
     - 10
   * - ff_m40
     - sf\_gmb\_s
     - uS
     - 10.345
     - 9.510
     - +8.78
     - 10
   * - ff_m40
     - sf\_cgs\_f
     - fF
     - 2.181
     - 2.176
     - +0.22
     - 10
   * - ff_m40
     - m7\_id\_a
     - uA
     - 6.8037
     - 6.5719
     - +3.53
     - 10
   * - ff_m40
     - m7\_gm\_s
     - uS
     - 26.706
     - 26.169
     - +2.05
     - 10
   * - ff_m40
     - m7\_gmb\_s
     - uS
     - 4.925
     - 4.837
     - +1.83
     - 10
   * - ff_m40
     - m7\_cgs\_f
     - fF
     - 31.748
     - 31.749
     - -0.00
     - 10
   * - ff_m40
     - bw\_hz
     - MHz
     - 8.632
     - 8.529
     - +1.20
     - 15
   * - ff_m40
     - out\_uvrms
     - uVrms
     - 35.46
     - 37.14
     - -4.51
     - 25
   * - ff_m40
     - a\_dark
     - 
     - 0.7197
     - 0.7379
     - -2.46
     - 15
   * - ff_m40
     - a\_full
     - 
     - 0.8569
     - 0.8617
     - -0.56
     - 15
   * - ff_m40
     - cfd\_dark\_f
     - fF
     - 4.212
     - 4.146
     - +1.58
     - 15
   * - ff_m40
     - cfd\_full\_f
     - fF
     - 4.278
     - 4.209
     - +1.65
     - 15
   * - sf_85
     - sf\_id\_a
     - uA
     - 8.8926
     - 8.7606
     - +1.51
     - 10
   * - sf_85
     - sf\_gm\_s
     - uS
     - 154.214
     - 153.539
     - +0.44
     - 10
   * - sf_85
     - sf\_gmb\_s
     - uS
     - 8.547
     - 8.374
     - +2.06
     - 10
   * - sf_85
     - sf\_cgs\_f
     - fF
     - 2.068
     - 2.066
     - +0.10
     - 10
   * - sf_85
     - m7\_id\_a
     - uA
     - 5.8673
     - 5.8882
     - -0.35
     - 10
   * - sf_85
     - m7\_gm\_s
     - uS
     - 16.949
     - 17.061
     - -0.66
     - 10
   * - sf_85
     - m7\_gmb\_s
     - uS
     - 3.380
     - 3.396
     - -0.45
     - 10
   * - sf_85
     - m7\_cgs\_f
     - fF
     - 32.169
     - 32.218
     - -0.15
     - 10
   * - sf_85
     - bw\_hz
     - MHz
     - 5.968
     - 6.023
     - -0.91
     - 15
   * - sf_85
     - out\_uvrms
     - uVrms
     - 48.82
     - 50.24
     - -2.82
     - 25
   * - sf_85
     - a\_dark
     - 
     - 0.7388
     - 0.7363
     - +0.34
     - 15
   * - sf_85
     - a\_full
     - 
     - 0.8505
     - 0.8535
     - -0.35
     - 15
   * - sf_85
     - cfd\_dark\_f
     - fF
     - 4.198
     - 4.049
     - +3.69
     - 15
   * - sf_85
     - cfd\_full\_f
     - fF
     - 4.241
     - 4.101
     - +3.41
     - 15
   * - ff_85
     - sf\_id\_a
     - uA
     - 9.1264
     - 9.0494
     - +0.85
     - 10
   * - ff_85
     - sf\_gm\_s
     - uS
     - 157.520
     - 157.011
     - +0.32
     - 10
   * - ff_85
     - sf\_gmb\_s
     - uS
     - 7.512
     - 7.203
     - +4.29
     - 10
   * - ff_85
     - sf\_cgs\_f
     - fF
     - 2.084
     - 2.078
     - +0.30
     - 10
   * - ff_85
     - m7\_id\_a
     - uA
     - 6.1013
     - 6.1083
     - -0.12
     - 10
   * - ff_85
     - m7\_gm\_s
     - uS
     - 17.700
     - 17.740
     - -0.23
     - 10
   * - ff_85
     - m7\_gmb\_s
     - uS
     - 3.538
     - 3.546
     - -0.22
     - 10
   * - ff_85
     - m7\_cgs\_f
     - fF
     - 32.139
     - 32.219
     - -0.25
     - 10
   * - ff_85
     - bw\_hz
     - MHz
     - 6.149
     - 6.205
     - -0.90
     - 15
   * - ff_85
     - out\_uvrms
     - uVrms
     - 47.59
     - 48.64
     - -2.16
     - 25
   * - ff_85
     - a\_dark
     - 
     - 0.7304
     - 0.7313
     - -0.12
     - 15
   * - ff_85
     - a\_full
     - 
     - 0.8531
     - 0.8602
     - -0.82
     - 15
   * - ff_85
     - cfd\_dark\_f
     - fF
     - 4.237
     - 4.142
     - +2.28
     - 15
   * - ff_85
     - cfd\_full\_f
     - fF
     - 4.271
     - 4.188
     - +1.98
     - 15
   * - tt_27
     - idd\_sigma\_a
     - uA
     - 0.1155
     - 0.1291
     - -10.54
     - 30

.. _side_2:

.. list-table:: Each row at its worst corner, predicted, on the deck and signed off
   :header-rows: 1
   :widths: 18 16 22 22 22

   * - Row
     - Limit
     - Predicted (ferry size)
     - Deck
     - Column schematic (signoff)
   * - integrated\_noise
     - ≤ 60 µVrms
     - 51.0 at ss_85
     - 51.7 at ss_85
     - 52.5 at sf_85
   * - bandwidth
     - ≥ 4 MHz
     - 4.43 at ss_85
     - 4.78 at ss_85
     - 4.62 at ss_85
   * - conversion\_gain
     - ≥ 20 µV/e-
     - 27.4 at ff_m40
     - 26.6 at fs_85
     - 25.5 at fs_85
   * - output\_swing
     - ≥ 0.5 V
     - 0.585 at sf_85
     - 0.600 at sf_85
     - 0.676 at sf_m40
   * - nonlinearity
     - ≤ 2 %
     - 5.46 at ff_85
     - not measured
     - 4.24 at fs_27
   * - supply\_current
     - ≤ 12 µA
     - 10.84 at ff_m40
     - 10.37 at ff_m40
     - 9.85 at ff_m40

.. _end:
