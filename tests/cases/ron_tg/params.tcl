set param(s1_sum.wn) 4.20
set param(s1_sum.wp) 8.40
set param(s1_sum.l) 0.50
set param(s1_sum.ron_tt_ohm) 1200
