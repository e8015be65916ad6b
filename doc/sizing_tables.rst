..
   ----------------------------------------------------------------------------
   sizing_tables.rst : tables of the sizing study, generated
   ----------------------------------------------------------------------------

.. Written by doc/sizing_tables.py from runs/2026-12-24-sizing-428d2c4; do not edit.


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
