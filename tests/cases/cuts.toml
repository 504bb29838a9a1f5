# Cuts of each net of each grid cell, as gazlet.grid draws them.
# Written by `python3 -m gazlet.checks.cuts --grid > tests/cases/cuts.toml`; do not edit.
# tests/cases/test_cuts.py fails when a drawing's count moves away from this table. Write it
# again with the same command once you have checked that the change is meant.

[gazlet_nfet_w1_l0p15_f1]
"B" = { licon = 1, mcon = 1 }
"D" = { licon = 3, mcon = 3, via1 = 1 }
"G" = { licon = 1, mcon = 1 }
"S" = { licon = 3, mcon = 3 }

[gazlet_nfet_w1_l0p5_f4_dummies]
"B" = { licon = 14, mcon = 13 }
"D" = { licon = 6, mcon = 6, via1 = 2 }
"G" = { licon = 4, mcon = 4 }
"S" = { licon = 17, mcon = 17 }

[gazlet_nfet_w2_l1_f8]
"B" = { licon = 31, mcon = 29 }
"D" = { licon = 20, mcon = 20, via1 = 4 }
"G" = { licon = 8, mcon = 8 }
"S" = { licon = 25, mcon = 25 }

[gazlet_pfet_w1_l0p15_f1]
"B" = { licon = 1, mcon = 1 }
"D" = { licon = 3, mcon = 3, via1 = 1 }
"G" = { licon = 1, mcon = 1 }
"S" = { licon = 3, mcon = 3 }

[gazlet_pfet_w1_l0p5_f4_dummies]
"B" = { licon = 14, mcon = 13 }
"D" = { licon = 6, mcon = 6, via1 = 2 }
"G" = { licon = 4, mcon = 4 }
"S" = { licon = 17, mcon = 17 }

[gazlet_pfet_w2_l1_f8]
"B" = { licon = 31, mcon = 29 }
"D" = { licon = 20, mcon = 20, via1 = 4 }
"G" = { licon = 8, mcon = 8 }
"S" = { licon = 25, mcon = 25 }

[gazlet_nfet_w10_l0p2_f2]
"B" = { licon = 3, mcon = 3 }
"D" = { licon = 29, mcon = 27, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 58, mcon = 54 }

[gazlet_nfet_w10_l1_f2]
"B" = { licon = 8, mcon = 8 }
"D" = { licon = 29, mcon = 27, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 58, mcon = 54 }

[gazlet_nfet_w2_l2_f2]
"B" = { licon = 14, mcon = 13 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_nfet_w2_l4_f2]
"B" = { licon = 25, mcon = 24 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_nfet_w0p5_l20_f2]
"B" = { licon = 120, mcon = 113 }
"D" = { licon = 1, mcon = 1, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 2, mcon = 2 }

[gazlet_pfet_w2_l3_f2]
"B" = { licon = 20, mcon = 19 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_pfet_w4_l1_f2]
"B" = { licon = 8, mcon = 8 }
"D" = { licon = 11, mcon = 10, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 22, mcon = 20 }

[gazlet_pfet_w0p42_l8_f2]
"B" = { licon = 49, mcon = 46 }
"D" = { licon = 1, mcon = 1, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 2, mcon = 2 }

[gazlet_pfet_w0p42_l4_f2]
"B" = { licon = 25, mcon = 24 }
"D" = { licon = 1, mcon = 1, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 2, mcon = 2 }

[gazlet_pfet_w2_l4_f2]
"B" = { licon = 25, mcon = 24 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_pfet_w2_l2_f2]
"B" = { licon = 14, mcon = 13 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_pfet_w4_l2_f2]
"B" = { licon = 14, mcon = 13 }
"D" = { licon = 11, mcon = 10, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 22, mcon = 20 }

[gazlet_pfet_w4_l0p3_f2]
"B" = { licon = 4, mcon = 4 }
"D" = { licon = 11, mcon = 10, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 22, mcon = 20 }

[gazlet_ptap_ring_w0p41]
"B" = { licon = 22, mcon = 22 }
"D" = { licon = 3, mcon = 3, via1 = 1 }
"G" = { licon = 1, mcon = 1 }
"S" = { licon = 3, mcon = 3 }

[gazlet_ptap_ring_w0p8]
"B" = { licon = 36, mcon = 36 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }

[gazlet_nwell_ring_w0p48]
"B" = { licon = 1, mcon = 1 }
"D" = { licon = 3, mcon = 3, via1 = 1 }
"G" = { licon = 1, mcon = 1 }
"S" = { licon = 3, mcon = 3 }
"W" = { licon = 34, mcon = 34 }

[gazlet_nwell_ring_w1]
"B" = { licon = 5, mcon = 5 }
"D" = { licon = 5, mcon = 5, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 10, mcon = 10 }
"W" = { licon = 34, mcon = 34 }

[gazlet_dnw_island_w1_l0p15_f1]
"B" = { licon = 22, mcon = 22 }
"D" = { licon = 3, mcon = 3, via1 = 1 }
"G" = { licon = 1, mcon = 1 }
"S" = { licon = 3, mcon = 3 }
"W" = { licon = 44, mcon = 44 }

[gazlet_dnw_island_w2_l0p5_f4]
"B" = { licon = 42, mcon = 42 }
"D" = { licon = 10, mcon = 10, via1 = 2 }
"G" = { licon = 4, mcon = 4 }
"S" = { licon = 15, mcon = 15 }
"W" = { licon = 62, mcon = 62 }

[gazlet_dnw_island_w2p5_l0p15_f2]
"B" = { licon = 34, mcon = 34 }
"D" = { licon = 7, mcon = 7, via1 = 1 }
"G" = { licon = 2, mcon = 2 }
"S" = { licon = 14, mcon = 14 }
"W" = { licon = 54, mcon = 54 }

[gazlet_nmirror_w2_l1_1to1]
"B" = { licon = 38, mcon = 36 }
"IN" = { licon = 18, mcon = 18, via1 = 2 }
"OUT" = { licon = 10, mcon = 10, via1 = 2 }
"S" = { licon = 37, mcon = 37 }

[gazlet_nmirror_w2_l1_1to2]
"B" = { licon = 31, mcon = 29 }
"IN" = { licon = 11, mcon = 11, via1 = 1 }
"OUT" = { licon = 10, mcon = 10, via1 = 2 }
"S" = { licon = 32, mcon = 32 }

[gazlet_nmirror_w2_l1_1to4]
"B" = { licon = 46, mcon = 43 }
"IN" = { licon = 15, mcon = 15, via1 = 1 }
"OUT" = { licon = 20, mcon = 20, via1 = 4 }
"S" = { licon = 42, mcon = 42 }

[gazlet_pmirror_w2_l1_1to1]
"B" = { licon = 38, mcon = 36 }
"IN" = { licon = 18, mcon = 18, via1 = 2 }
"OUT" = { licon = 10, mcon = 10, via1 = 2 }
"S" = { licon = 37, mcon = 37 }

[gazlet_pmirror_w2_l1_1to2]
"B" = { licon = 31, mcon = 29 }
"IN" = { licon = 11, mcon = 11, via1 = 1 }
"OUT" = { licon = 10, mcon = 10, via1 = 2 }
"S" = { licon = 32, mcon = 32 }

[gazlet_pmirror_w2_l1_1to4]
"B" = { licon = 46, mcon = 43 }
"IN" = { licon = 15, mcon = 15, via1 = 1 }
"OUT" = { licon = 20, mcon = 20, via1 = 4 }
"S" = { licon = 42, mcon = 42 }

[gazlet_npair_w2_l0p5_f2]
"B" = { licon = 9, mcon = 9 }
"DA" = { licon = 10, mcon = 10, via1 = 2, via2 = 2 }
"DB" = { licon = 10, mcon = 10, via1 = 2, via2 = 2 }
"GA" = { licon = 2, mcon = 2, via1 = 2, via2 = 2 }
"GB" = { licon = 2, mcon = 2, via1 = 2, via2 = 2 }
"S" = { licon = 34, mcon = 34, via1 = 6, via2 = 2 }

[gazlet_ppair_w2_l0p5_f4]
"B" = { licon = 14, mcon = 13 }
"DA" = { licon = 15, mcon = 15, via1 = 3, via2 = 2 }
"DB" = { licon = 15, mcon = 15, via1 = 3, via2 = 2 }
"GA" = { licon = 4, mcon = 4, via1 = 2, via2 = 2 }
"GB" = { licon = 4, mcon = 4, via1 = 2, via2 = 2 }
"S" = { licon = 44, mcon = 44, via1 = 8, via2 = 2 }

[gazlet_npair_w4_l0p5_f8]
"B" = { licon = 23, mcon = 22 }
"DA" = { licon = 55, mcon = 50, via1 = 5, via2 = 2 }
"DB" = { licon = 55, mcon = 50, via1 = 5, via2 = 2 }
"GA" = { licon = 8, mcon = 8, via1 = 2, via2 = 2 }
"GB" = { licon = 8, mcon = 8, via1 = 2, via2 = 2 }
"S" = { licon = 136, mcon = 124, via1 = 12, via2 = 2 }

[gazlet_npair_w2_l1_f2]
"B" = { licon = 15, mcon = 14 }
"DA" = { licon = 10, mcon = 10, via1 = 2, via2 = 2 }
"DB" = { licon = 10, mcon = 10, via1 = 2, via2 = 2 }
"GA" = { licon = 2, mcon = 2, via1 = 2, via2 = 2 }
"GB" = { licon = 2, mcon = 2, via1 = 2, via2 = 2 }
"S" = { licon = 34, mcon = 34, via1 = 6, via2 = 2 }

[gazlet_switch_w0p84_l0p15]
"CLK" = { licon = 3, mcon = 3, via1 = 3 }
"CLKB" = { licon = 3, mcon = 3, via1 = 3, via2 = 3 }
"IN" = { licon = 6, mcon = 6 }
"OUT" = { licon = 6, mcon = 6 }
"VNB" = { licon = 8, mcon = 8 }
"VPB" = { licon = 8, mcon = 8 }

[gazlet_switch_w2_l0p15]
"CLK" = { licon = 3, mcon = 3, via1 = 3 }
"CLKB" = { licon = 3, mcon = 3, via1 = 3, via2 = 3 }
"IN" = { licon = 22, mcon = 22 }
"OUT" = { licon = 22, mcon = 22 }
"VNB" = { licon = 8, mcon = 8 }
"VPB" = { licon = 8, mcon = 8 }

[gazlet_xres_w0p35_l10_s4]
"(unlabelled)" = { licon = 6 }
"B" = { licon = 86, mcon = 82 }
"N" = { licon = 1, mcon = 6 }
"P" = { licon = 1, mcon = 6 }

[gazlet_xres_w0p69_l5_s3]
"(unlabelled)" = { licon = 4 }
"B" = { licon = 68, mcon = 64 }
"N" = { licon = 1, mcon = 6 }
"P" = { licon = 1, mcon = 6 }

[gazlet_xres_w1p41_l20_s2]
"(unlabelled)" = { licon = 4 }
"B" = { licon = 140, mcon = 132 }
"N" = { licon = 2, mcon = 18 }
"P" = { licon = 2, mcon = 18 }

[gazlet_xres_w0p35_l68_s4]
"(unlabelled)" = { licon = 6 }
"B" = { licon = 318, mcon = 314 }
"N" = { licon = 1, mcon = 6 }
"P" = { licon = 1, mcon = 6 }

[gazlet_xres_w0p35_l53_s4]
"(unlabelled)" = { licon = 6 }
"B" = { licon = 258, mcon = 254 }
"N" = { licon = 1, mcon = 6 }
"P" = { licon = 1, mcon = 6 }

[gazlet_xres_w0p69_l8_s4]
"(unlabelled)" = { licon = 6 }
"B" = { licon = 86, mcon = 82 }
"N" = { licon = 1, mcon = 6 }
"P" = { licon = 1, mcon = 6 }

[gazlet_mimcap_u4p85_2x2_g2]
"BOTTOM_A" = { via2 = 24 }
"BOTTOM_B" = { via2 = 24 }
"DUMMY" = { via2 = 88, via3 = 48 }
"TOP_A" = { via3 = 7 }
"TOP_B" = { via3 = 7 }

[gazlet_mimcap_u4p85_3x3_g2]
"BOTTOM_A" = { via2 = 58 }
"BOTTOM_B" = { via2 = 46 }
"DUMMY" = { via2 = 110, via3 = 64 }
"TOP_A" = { via3 = 14 }
"TOP_B" = { via3 = 14 }

[gazlet_mimcap_u4p85_3x3_g3]
"BOTTOM_A" = { via2 = 12 }
"BOTTOM_B" = { via2 = 46 }
"BOTTOM_C" = { via2 = 47 }
"DUMMY" = { via2 = 110, via3 = 64 }
"TOP_A" = { via3 = 3 }
"TOP_B" = { via3 = 10 }
"TOP_C" = { via3 = 18 }

[gazlet_mimcap_u4p85_2x2_g1]
"BOTTOM_A" = { via2 = 46 }
"DUMMY" = { via2 = 88, via3 = 48 }
"TOP_A" = { via3 = 9 }
