.model arm varsel
+ freq_hz=6e+10
+ sw_g0_s=0.000136347442
+ sw_c0_f=1.71336266e-13
+ sw_r1_ohm=1.50856739
+ sw_l1_h=5.76097206e-11
+ sw_c1_f=1.02200633e-12
+ sw_r2_ohm=3.10461716
+ sw_l2_h=2.82781744e-11
+ sw_c2_f=2.27022613e-14
+ sw_r3_ohm=2.88945982
+ sw_l3_h=1.14614277e-10
+ sw_c3_f=6.104621e-13
+ sw_c4_f=4.12996391e-25
+ sw_g0_tx_s=0.00400164682
+ sw_c0_tx_f=1.19874137e-13
+ sw_r2_tx_ohm=3.15051986
+ sw_l2_tx_h=2.01049412e-12
+ sw_c2_tx_f=2.55593829e-12
+ s1_tau_s=0
+ s1_11_d=0.0605591832
+ s1_11_e=1.05104461e-14
+ s1_11_fr=4.41629598e+10
+ s1_11_g=-0.0449947544
+ s1_11_f1=1.9666031e+09
+ s1_11_q1=1.53594002
+ s1_11_a1=-1.97799371e-05
+ s1_11_b1=-4.84670852e-07
+ s1_11_f2=1.5914072e+11
+ s1_11_q2=0.948736438
+ s1_11_a2=-0.0249853235
+ s1_11_b2=-0.0144570695
+ s1_12_d=-0.00172437648
+ s1_12_e=-7.64315178e-15
+ s1_12_fr=576624457
+ s1_12_g=-2.21461115e-05
+ s1_12_f1=3.6761946e+09
+ s1_12_q1=1.97090101
+ s1_12_a1=-4.54953713e-05
+ s1_12_b1=-1.977115e-05
+ s1_12_f2=1.62135783e+11
+ s1_12_q2=5.92218808
+ s1_12_a2=0.00667085322
+ s1_12_b2=0.00175619751
+ s1_21_d=-0.0361351067
+ s1_21_e=1.03948205e-14
+ s1_21_fr=269074552
+ s1_21_g=-0.000444711317
+ s1_21_f1=1.26478266e+11
+ s1_21_q1=41.447726
+ s1_21_a1=-0.00038780806
+ s1_21_b1=-0.00054436615
+ s1_21_f2=7.59249954e+10
+ s1_21_q2=0.435972375
+ s1_21_a2=0.0252411055
+ s1_21_b2=0.164239356
+ s1_22_d=0.00221716908
+ s1_22_e=4.05105048e-14
+ s1_22_fr=1.60116641e+09
+ s1_22_g=0.0600250727
+ s1_22_f1=5.69766689e+09
+ s1_22_q1=1.20066661
+ s1_22_a1=0.328606058
+ s1_22_b1=0.0290639225
+ s1_22_f2=1.30596629e+11
+ s1_22_q2=5.49194958
+ s1_22_a2=-0.000690095275
+ s1_22_b2=-0.00165234755
+ s2h_tau_s=2e-12
+ s2h_11_d=0.0193041924
+ s2h_11_e=1.71376075e-14
+ s2h_11_fr=1.26533737e+09
+ s2h_11_g=-0.000575157309
+ s2h_11_f1=7.25826201e+10
+ s2h_11_q1=6.62662301
+ s2h_11_a1=-2.77464236e-05
+ s2h_11_b1=-0.00063275329
+ s2h_11_f2=1.64504978e+10
+ s2h_11_q2=0.205173916
+ s2h_11_a2=-0.0848125843
+ s2h_11_b2=-0.0180337134
+ s2h_12_d=0.00123487911
+ s2h_12_e=-7.22791964e-16
+ s2h_12_fr=2.55218705e+11
+ s2h_12_g=-0.00110006512
+ s2h_12_f1=5.22842173e+10
+ s2h_12_q1=8.13543461
+ s2h_12_a1=-6.59512402e-06
+ s2h_12_b1=4.36156133e-05
+ s2h_12_f2=7.3055333e+10
+ s2h_12_q2=4.71458795
+ s2h_12_a2=-4.15967459e-06
+ s2h_12_b2=-0.000178448712
+ s2h_21_d=-0.000749484119
+ s2h_21_e=8.14670459e-16
+ s2h_21_fr=9.21455004e+10
+ s2h_21_g=0.00646896429
+ s2h_21_f1=5.23478458e+10
+ s2h_21_q1=8.29505745
+ s2h_21_a1=-0.0065445337
+ s2h_21_b1=0.00883048553
+ s2h_21_f2=7.28041975e+10
+ s2h_21_q2=4.79796465
+ s2h_21_a2=0.0122887614
+ s2h_21_b2=-0.0145499909
+ s2h_22_d=0.000179527916
+ s2h_22_e=7.79897606e-15
+ s2h_22_fr=8.06347189e+10
+ s2h_22_g=-5.58166026e-05
+ s2h_22_f1=5.2345007e+10
+ s2h_22_q1=8.31888826
+ s2h_22_a1=0.00403977388
+ s2h_22_b1=-0.000898573992
+ s2h_22_f2=7.28025707e+10
+ s2h_22_q2=4.80723532
+ s2h_22_a2=0.00418269809
+ s2h_22_b2=0.000774952407
+ s2l_tau_s=2.5e-13
+ s2l_11_d=0.0347480417
+ s2l_11_e=2.1113068e-14
+ s2l_11_fr=1.02360223e+09
+ s2l_11_g=-0.00065404103
+ s2l_11_f1=6.94141908e+10
+ s2l_11_q1=8.4378749
+ s2l_11_a1=2.75694811e-05
+ s2l_11_b1=-0.000100569952
+ s2l_11_f2=2.43353598e+10
+ s2l_11_q2=0.136388499
+ s2l_11_a2=-0.242858751
+ s2l_11_b2=-0.0339725615
+ s2l_12_d=0.000606014556
+ s2l_12_e=-5.3153723e-16
+ s2l_12_fr=1.82705575e+11
+ s2l_12_g=-0.000473626372
+ s2l_12_f1=5.22857397e+10
+ s2l_12_q1=8.54892309
+ s2l_12_a1=-2.65312249e-05
+ s2l_12_b1=5.17255357e-05
+ s2l_12_f2=7.19233492e+10
+ s2l_12_q2=5.08188887
+ s2l_12_a2=6.22625778e-05
+ s2l_12_b2=-0.000184104046
+ s2l_21_d=-0.00350784763
+ s2l_21_e=4.47322799e-16
+ s2l_21_fr=8.87761895e+10
+ s2l_21_g=0.00234098219
+ s2l_21_f1=5.22681386e+10
+ s2l_21_q1=8.42593576
+ s2l_21_a1=-0.00225305058
+ s2l_21_b1=-7.23721515e-05
+ s2l_21_f2=7.20831422e+10
+ s2l_21_q2=5.08808488
+ s2l_21_a2=0.00503704451
+ s2l_21_b2=0.00123923918
+ s2l_22_d=0.0011802947
+ s2l_22_e=7.41942471e-15
+ s2l_22_fr=3.21571456e+11
+ s2l_22_g=-0.00103337574
+ s2l_22_f1=5.22631594e+10
+ s2l_22_q1=8.42797502
+ s2l_22_a1=0.00396892435
+ s2l_22_b1=-0.000851573646
+ s2l_22_f2=7.20804089e+10
+ s2l_22_q2=5.0885762
+ s2l_22_a2=0.00419186425
+ s2l_22_b2=0.000704605814
+ s1_rn_ohm=10.5682009
+ s1_gu_s=0.00928801009
+ s1_gcor_s=0.0104202694
+ s1_bcor_s=0.0157316699
+ s2h_rn_ohm=46.8795308
+ s2h_gu_s=0.00297773625
+ s2h_gcor_s=0.00344437947
+ s2h_bcor_s=0.0126002198
+ s2l_rn_ohm=598.207628
+ s2l_gu_s=0.00446242552
+ s2l_gcor_s=0.00365557929
+ s2l_bcor_s=0.0174028747
+ s2h_knee_v=0.125028457
+ s1_knee_hg_v=0.104807624
+ hg_icc_a=0.0107068571
+ iref_v=0.828314329
+ s2l_knee_v=0.406170481
+ s1_knee_lg_v=0.0771505817
+ lg_icc_a=0.010262515
