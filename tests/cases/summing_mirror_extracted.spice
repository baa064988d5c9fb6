* Test input of tests/test_wiring.py: the netlist of summing_mirror that
* `signoff run signoff/bb_buffer.toml --only drc,lvs,pex` left in
* build/signoff/bb_buffer/netlists at commit 0db2354, whose quiet net B has
* two free tracks beside its bus. signoff gave summing_mirror.wiring_fF =
* 120.31625.
* summing_mirror, extracted by Magic
.subckt summing_mirror B BL BR D5 VCN VSS
X0 BL__label1xt1 VCN__label4xt2 D5__label3xt1 VSS__label5xt6 sg13_lv_nmos ad=1.5637p pd=8.61u as=2.7982p ps=17.14u w=8.23u l=8u pre_layout=0
X1 B__label0xt1 VCN__label4xt4 BR__label2xt2 VSS__label5xt4 sg13_lv_nmos ad=1.5637p pd=8.61u as=2.7982p ps=17.14u w=8.23u l=8u pre_layout=0
X2 B__label0xt0 VCN__label4xt0 BR__label2xt0 VSS__label5xt8 sg13_lv_nmos ad=2.7982p pd=17.14u as=2.7982p ps=17.14u w=8.23u l=8u pre_layout=0
X3 VSS__label5xt12 VSS__label5xt9 VSS__label5xt11 VSS__label5xt10 sg13_lv_nmos ad=2.7982p pd=17.14u as=0 ps=0 w=8.23u l=8u pre_layout=0
X4 BR__label2xt3 VCN__label4xt3 B__label0xt1 VSS__label5xt5 sg13_lv_nmos ad=2.7982p pd=17.14u as=1.5637p ps=8.61u w=8.23u l=8u pre_layout=0
X5 VSS__label5xt24 VSS__label5xt21 VSS__label5xt23 VSS__label5xt22 sg13_lv_nmos ad=0.6086p pd=4.26u as=0 ps=0 w=1.79u l=10u pre_layout=0
X6 VSS__label5xt1 D5__label3xt4 BL__label1xt2 VSS__label5xt0 sg13_lv_nmos ad=0.3401p pd=2.17u as=0.6086p ps=4.26u w=1.79u l=10u pre_layout=0
X7 D5__label3xt2 VCN__label4xt1 BL__label1xt1 VSS__label5xt7 sg13_lv_nmos ad=2.7982p pd=17.14u as=1.5637p ps=8.61u w=8.23u l=8u pre_layout=0
X8 VSS__label5xt16 VSS__label5xt13 VSS__label5xt15 VSS__label5xt14 sg13_lv_nmos ad=2.7982p pd=17.14u as=0 ps=0 w=8.23u l=8u pre_layout=0
X9 BR__label2xt1 D5__label3xt3 VSS__label5xt1 VSS__label5xt2 sg13_lv_nmos ad=0.6086p pd=4.26u as=0.3401p ps=2.17u w=1.79u l=10u pre_layout=0
X10 D5__label3xt0 VCN__label4xt5 BL__label1xt0 VSS__label5xt3 sg13_lv_nmos ad=2.7982p pd=17.14u as=2.7982p ps=17.14u w=8.23u l=8u pre_layout=0
X11 VSS__label5xt20 VSS__label5xt17 VSS__label5xt19 VSS__label5xt18 sg13_lv_nmos ad=0.6086p pd=4.26u as=0 ps=0 w=1.79u l=10u pre_layout=0
Rw0 B B__label0xn0 12.3621
Rw1 B__label0xn0 B__label0xt0 13.5284
Rw2 B__label0xn0 B__label0xt1 23.7721
Rw3 BR BR__label2xt1 36.6867
Rw4 BR BR__label2xn1 16.7958
Rw5 BR__label2xn1 BR__label2xt0 11.4659
Rw6 BR__label2xn0 BR__label2xn1 5.32743
Rw7 BR__label2xn0 BR__label2xt3 11.4659
Rw8 BR__label2xn0 BR__label2xt2 16.3827
Rw9 D5__label3xt3 D5__label3xt4 2.99746
Rw10 D5 D5__label3xn1 17.7976
Rw11 D5 D5__label3xt3 36.7335
Rw12 D5 D5__label3xt4 510.795
Rw13 D5__label3xn1 D5__label3xt2 11.8784
Rw14 D5__label3xn1 D5__label3xt1 20.1895
Rw15 D5__label3xn1 D5__label3xt0 29.2446
Rw16 D5__label3xt0 D5__label3xt1 70.6519
Rw17 BL BL__label1xt2 42.4518
Rw18 BL BL__label1xn0 19.5473
Rw19 BL__label1xn0 BL__label1xt1 12.2914
Rw20 BL__label1xn0 BL__label1xt0 22.5346
Rw21 VCN__label4xt4 VCN__label4xt5 3.70532
Rw22 VCN__label4xt3 VCN__label4xt4 3.71912
Rw23 VCN__label4xt3 VCN__label4xt5 32.0576
Rw24 VCN__label4xt2 VCN__label4xt3 4.17484
Rw25 VCN__label4xt2 VCN__label4xt4 36.0568
Rw26 VCN__label4xt2 VCN__label4xt5 310.798
Rw27 VCN__label4xn3 VCN__label4xt1 0.345203
Rw28 VCN__label4xn3 VCN__label4xt2 2.98619
Rw29 VCN__label4xn3 VCN__label4xt0 3.00296
Rw30 VCN__label4xn3 VCN__label4xt3 28.5677
Rw31 VCN__label4xn3 VCN__label4xt4 246.73
Rw32 VCN__label4xn3 VCN__label4xt5 2126.73
Rw33 VCN VCN__label4xt0 26.6213
Rw34 VCN VCN__label4xn3 201.958
Rw35 VSS VSS__label5xt1 41.2792
Rw36 VSS VSS__label5xn14 28.6662
Rw37 VSS VSS__label5xn17 17081.2
Rw38 VSS VSS__label5xn133 4028.81
Rw39 VSS VSS__label5xn162 4028.81
Rw40 VSS VSS__label5xn35 428.209
Rw41 VSS VSS__label5xn32 289.068
Rw42 VSS VSS__label5xt15 618.261
Rw43 VSS VSS__label5xt13 648.704
Rw44 VSS VSS__label5xt16 787.467
Rw45 VSS__label5xn14 VSS__label5xt10 6.91151
Rw46 VSS__label5xn14 VSS__label5xt18 4.80531
Rw47 VSS__label5xn14 VSS__label5xt7 13.7621
Rw48 VSS__label5xn14 VSS__label5xt8 10.2666
Rw49 VSS__label5xn14 VSS__label5xt14 6.90197
Rw50 VSS__label5xn14 VSS__label5xn162 0.560586
Rw51 VSS__label5xn14 VSS__label5xn17 0.185939
Rw52 VSS__label5xn14 VSS__label5xt3 10.2603
Rw53 VSS__label5xn14 VSS__label5xt0 13.1996
Rw54 VSS__label5xn14 VSS__label5xt4 13.7609
Rw55 VSS__label5xn14 VSS__label5xt2 8.72372
Rw56 VSS__label5xn14 VSS__label5xt5 8.72286
Rw57 VSS__label5xn14 VSS__label5xt22 11.5199
Rw58 VSS__label5xn14 VSS__label5xt6 8.72037
Rw59 VSS__label5xn14 VSS__label5xt12 189.645
Rw60 VSS__label5xn14 VSS__label5xt9 204.159
Rw61 VSS__label5xn14 VSS__label5xt11 244.572
Rw62 VSS__label5xn14 VSS__label5xt20 8.5419
Rw63 VSS__label5xn14 VSS__label5xt17 1.81092
Rw64 VSS__label5xn14 VSS__label5xt19 14.4315
Rw65 VSS__label5xn14 VSS__label5xn32 0.0154922
Rw66 VSS__label5xn14 VSS__label5xn35 0.588982
Rw67 VSS__label5xn14 VSS__label5xt23 78.0787
Rw68 VSS__label5xn14 VSS__label5xt21 16.1886
Rw69 VSS__label5xn14 VSS__label5xt24 129.508
Rw70 VSS__label5xn14 VSS__label5xt15 3.37414
Rw71 VSS__label5xn14 VSS__label5xt13 3.54028
Rw72 VSS__label5xn14 VSS__label5xt16 4.29757
Rw73 VSS__label5xt10 VSS__label5xt18 7735.38
Rw74 VSS__label5xt22 VSS__label5xt5 1.67139e+06
Rw75 VSS__label5xt22 VSS__label5xt6 701941
Rw76 VSS__label5xt6 VSS__label5xt7 292989
Rw77 VSS__label5xt14 VSS__label5xt8 1.90412e+06
Rw78 VSS__label5xn162 VSS__label5xt14 43517
Rw79 VSS__label5xn162 VSS__label5xn32 0.632026
Rw80 VSS__label5xn162 VSS__label5xn35 43.0855
Rw81 VSS__label5xn162 VSS__label5xn17 61786.9
Rw82 VSS__label5xn162 VSS__label5xt23 152607
Rw83 VSS__label5xn162 VSS__label5xt21 31640.9
Rw84 VSS__label5xn162 VSS__label5xt24 253126
Rw85 VSS__label5xn162 VSS__label5xt15 72.5882
Rw86 VSS__label5xn162 VSS__label5xt13 76.1625
Rw87 VSS__label5xn162 VSS__label5xt16 92.4542
Rw88 VSS__label5xn162 VSS__label5xt20 6.03342e+07
Rw89 VSS__label5xn162 VSS__label5xt17 1.27911e+07
Rw90 VSS__label5xn162 VSS__label5xt19 1.01935e+08
Rw91 VSS__label5xt18 VSS__label5xt3 2.01648e+06
Rw92 VSS__label5xt7 VSS__label5xt8 368005
Rw93 VSS__label5xn17 VSS__label5xt12 0.752502
Rw94 VSS__label5xn17 VSS__label5xt9 0.810092
Rw95 VSS__label5xn17 VSS__label5xt11 0.970449
Rw96 VSS__label5xn17 VSS__label5xt20 14.2006
Rw97 VSS__label5xn17 VSS__label5xt17 3.0106
Rw98 VSS__label5xn17 VSS__label5xt19 23.992
Rw99 VSS__label5xn17 VSS__label5xn35 918.216
Rw100 VSS__label5xn17 VSS__label5xn32 3516.72
Rw101 VSS__label5xn17 VSS__label5xt15 9535.85
Rw102 VSS__label5xn17 VSS__label5xt13 10005.4
Rw103 VSS__label5xn17 VSS__label5xt16 12145.6
Rw104 VSS__label5xn17 VSS__label5xt23 105246
Rw105 VSS__label5xn17 VSS__label5xt21 21821.4
Rw106 VSS__label5xn17 VSS__label5xt24 174570
Rw107 VSS__label5xt11 VSS__label5xt9 7.35278
Rw108 VSS__label5xt11 VSS__label5xt12 45.532
Rw109 VSS__label5xt12 VSS__label5xt9 38.0083
Rw110 VSS__label5xt2 VSS__label5xt4 293010
Rw111 VSS__label5xt2 VSS__label5xt5 470331
Rw112 VSS__label5xt0 VSS__label5xt3 441880
Rw113 VSS__label5xt0 VSS__label5xt4 603607
Rw114 VSS__label5xn133 VSS__label5xn14 0.567251
Rw115 VSS__label5xn133 VSS__label5xn32 0.632026
Rw116 VSS__label5xn133 VSS__label5xn162 14.2331
Rw117 VSS__label5xn133 VSS__label5xn35 43.0855
Rw118 VSS__label5xn133 VSS__label5xn17 61786.9
Rw119 VSS__label5xn133 VSS__label5xt23 152607
Rw120 VSS__label5xn133 VSS__label5xt21 31640.9
Rw121 VSS__label5xn133 VSS__label5xt24 253126
Rw122 VSS__label5xn133 VSS__label5xt15 72.5882
Rw123 VSS__label5xn133 VSS__label5xt13 76.1625
Rw124 VSS__label5xn133 VSS__label5xt16 92.4542
Rw125 VSS__label5xn133 VSS__label5xt20 6.03342e+07
Rw126 VSS__label5xn133 VSS__label5xt17 1.27911e+07
Rw127 VSS__label5xn133 VSS__label5xt19 1.01935e+08
Rw128 VSS__label5xn32 VSS__label5xn35 0.806605
Rw129 VSS__label5xn32 VSS__label5xt23 232.734
Rw130 VSS__label5xn32 VSS__label5xt21 48.2543
Rw131 VSS__label5xn32 VSS__label5xt24 386.032
Rw132 VSS__label5xn32 VSS__label5xt15 3.67612
Rw133 VSS__label5xn32 VSS__label5xt13 3.85714
Rw134 VSS__label5xn32 VSS__label5xt16 4.6822
Rw135 VSS__label5xn32 VSS__label5xt20 92135.9
Rw136 VSS__label5xn32 VSS__label5xt17 19533.2
Rw137 VSS__label5xn32 VSS__label5xt19 155664
Rw138 VSS__label5xn35 VSS__label5xt23 15.4276
Rw139 VSS__label5xn35 VSS__label5xt21 3.19871
Rw140 VSS__label5xn35 VSS__label5xt24 25.5895
Rw141 VSS__label5xn35 VSS__label5xt15 3.93987
Rw142 VSS__label5xn35 VSS__label5xt13 4.13387
Rw143 VSS__label5xn35 VSS__label5xt16 5.01813
Rw144 VSS__label5xn35 VSS__label5xt20 5902.01
Rw145 VSS__label5xn35 VSS__label5xt17 1251.25
Rw146 VSS__label5xn35 VSS__label5xt19 9971.45
Rw147 VSS__label5xt15 VSS__label5xt16 6.23584
Rw148 VSS__label5xt13 VSS__label5xt16 3.96496
Rw149 VSS__label5xt13 VSS__label5xt15 5.137
Rw150 VSS__label5xt23 VSS__label5xt24 50.2487
Rw151 VSS__label5xt21 VSS__label5xt24 5.47
Rw152 VSS__label5xt21 VSS__label5xt23 6.28112
Rw153 VSS__label5xt17 VSS__label5xt19 7.26243
Rw154 VSS__label5xt17 VSS__label5xt20 12.5711
Rw155 VSS__label5xt17 VSS__label5xt23 123480
Rw156 VSS__label5xt17 VSS__label5xt21 25601.9
Rw157 VSS__label5xt17 VSS__label5xt24 204814
Rw158 VSS__label5xt20 VSS__label5xt23 582439
Rw159 VSS__label5xt20 VSS__label5xt21 120761
Rw160 VSS__label5xt20 VSS__label5xt24 966083
Rw161 VSS__label5xt19 VSS__label5xt20 100.181
Rw162 VSS__label5xt19 VSS__label5xt23 984032
Rw163 VSS__label5xt19 VSS__label5xt21 204026
Rw164 VSS__label5xt19 VSS__label5xt24 1.6322e+06
Cw0 BL__label1xn0 BR__label2xn0 2.03927e-15
Cw1 BL__label1xn0 BR__label2xn1 2.03927e-15
Cw2 BL__label1xn0 B__label0xn0 6.7979e-16
Cw3 BL__label1xn0 D5__label3xn1 2.45233e-15
Cw4 BL__label1xn0 D5__label3xt1 2.45233e-15
Cw5 BL__label1xn0 VCN__label4xt0 3.65113e-16
Cw6 BL__label1xn0 VCN__label4xt2 3.65113e-16
Cw7 BL__label1xn0 VSS 3.29226e-15
Cw8 BL__label1xt1 BR__label2xt1 2.03927e-15
Cw9 BL__label1xt1 B__label0xt0 3.39895e-16
Cw10 BL__label1xt1 D5__label3xt3 2.45233e-15
Cw11 BL__label1xt1 VCN__label4xt3 3.65113e-16
Cw12 BL__label1xt1 VSS 1.64613e-15
Cw13 BL__label1xt2 BR__label2xt2 2.03927e-15
Cw14 BL__label1xt2 B__label0xt1 3.39895e-16
Cw15 BL__label1xt2 D5__label3xt4 2.45233e-15
Cw16 BL__label1xt2 VCN__label4xt5 3.65113e-16
Cw17 BL__label1xt2 VSS 1.64613e-15
Cw18 BR__label2xn0 B__label0xn0 1.77775e-17
Cw19 BR__label2xn0 D5__label3xn1 3.01053e-15
Cw20 BR__label2xn0 VCN__label4xt0 5.86243e-16
Cw21 BR__label2xn0 VSS 2.34463e-15
Cw22 BR__label2xn1 B__label0xn0 1.77775e-17
Cw23 BR__label2xn1 D5__label3xt1 3.01053e-15
Cw24 BR__label2xn1 VCN__label4xt2 5.86243e-16
Cw25 BR__label2xn1 VSS 2.34463e-15
Cw26 BR__label2xt1 B__label0xt0 1.77775e-17
Cw27 BR__label2xt1 D5__label3xt3 3.01053e-15
Cw28 BR__label2xt1 VCN__label4xt3 5.86243e-16
Cw29 BR__label2xt1 VSS 2.34463e-15
Cw30 BR__label2xt2 B__label0xt1 1.77775e-17
Cw31 BR__label2xt2 D5__label3xt4 3.01053e-15
Cw32 BR__label2xt2 VCN__label4xt5 5.86243e-16
Cw33 BR__label2xt2 VSS 2.34463e-15
Cw34 B__label0xn0 D5__label3xn1 1.2655e-17
Cw35 B__label0xn0 D5__label3xt1 1.2655e-17
Cw36 B__label0xn0 VCN__label4xt0 2.71868e-16
Cw37 B__label0xn0 VCN__label4xt2 2.71868e-16
Cw38 B__label0xn0 VSS 1.99311e-15
Cw39 B__label0xt0 D5__label3xt3 1.2655e-17
Cw40 B__label0xt0 VCN__label4xt3 2.71868e-16
Cw41 B__label0xt0 VSS 9.96555e-16
Cw42 B__label0xt1 D5__label3xt4 1.2655e-17
Cw43 B__label0xt1 VCN__label4xt5 2.71868e-16
Cw44 B__label0xt1 VSS 9.96555e-16
Cw45 D5__label3xn1 VCN__label4xt0 3.82478e-16
Cw46 D5__label3xn1 VSS 3.60957e-15
Cw47 D5__label3xt1 VCN__label4xt2 3.82478e-16
Cw48 D5__label3xt1 VSS 3.60957e-15
Cw49 D5__label3xt3 VCN__label4xt3 3.82478e-16
Cw50 D5__label3xt3 VSS 3.60957e-15
Cw51 D5__label3xt4 VCN__label4xt5 3.82478e-16
Cw52 D5__label3xt4 VSS 3.60957e-15
Cw53 VCN__label4xt0 VSS 1.2004e-14
Cw54 VCN__label4xt2 VSS 1.2004e-14
Cw55 VCN__label4xt3 VSS 1.2004e-14
Cw56 VCN__label4xt5 VSS 1.2004e-14
.ends summing_mirror
